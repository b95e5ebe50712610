* one pulse from a single clock cycle

* reset, then a 1 taken on the rising edge and sent on the falling edge
Vrst rst_s 0 PWL(0 0 0.1n 0 0.2n {vdd})
Vdata data_s 0 {vdd}
Vclk clk_s 0 PWL(0 0 0.5n 0 0.6n {vdd} 1.2n {vdd} 1.3n 0)
