// OOK clock gate

module ook_gate (
  input  logic CLK,
  input  logic DATA,
  input  logic RST_N,
  input  logic PRBS_EN,
  output logic GCLK
);

  logic rst_sync_n;
  logic prbs_bit;
  logic bit_sel;
  logic enable;

  // synchronise the release of RST_N
  reset_sync reset_sync (
    .clk        (CLK),
    .rst_n      (RST_N),
    .rst_sync_n (rst_sync_n)
  );

  // PRBS9 source
  prbs9 prbs (
    .clk    (CLK),
    .rst_n  (rst_sync_n),
    .enable (PRBS_EN),
    .q9     (prbs_bit)
  );

  // choose the bit and clear it in reset
  // The latch below takes its input only while CLK is low, so a reset never
  // cuts a high phase of GCLK short.
  assign bit_sel = PRBS_EN ? prbs_bit : DATA;
  assign enable  = bit_sel & rst_sync_n;

  // pass a high phase of CLK for each 1
  sg13g2_lgcp_1 clock_gate (
    .CLK  (CLK),
    .GATE (enable),
    .GCLK (GCLK)
  );

endmodule
