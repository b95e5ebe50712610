* one pulse from a single clock cycle

* reset, then a 1 taken on the rising edge and sent on the falling edge
* CLK stays high for 2.2 ns, so the delay cells settle from the rising edge before the falling edge starts the pulse, as they do at 100 MHz.
Vrst rst_s 0 PWL(0 0 0.1n 0 0.2n {vdd})
Vdata data_s 0 {vdd}
Vclk clk_s 0 PWL(0 0 0.5n 0 0.6n {vdd} 2.7n {vdd} 2.8n 0)
