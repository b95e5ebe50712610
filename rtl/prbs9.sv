// PRBS9 register, x^9 + x^5 + 1

module prbs9 (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic q9
);

  localparam logic [9:1] SEED = 9'b1_0000_0000;

  logic       shift_clk;
  logic [9:1] state;

  // gate the shift clock with the kit's latch clock gate
  // The register then sits still while PRBS_EN is low, as in every transistor
  // bench but one, and shifts on the rising edge whose bit it has just sent.
  sg13g2_lgcp_1 shift_gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (shift_clk)
  );

  // shift Q1 to Q9 and feed back Q9 xor Q5
  always_ff @(posedge shift_clk or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else
      state <= {state[8:1], state[9] ^ state[5]};
  end

  assign q9 = state[9];

endmodule
