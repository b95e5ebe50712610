* OOK symbols 10110010 at 16 Mb/s
.include board.spice
.include ../spice/prbs9_idle.spice
.include ../spice/biedgepulser.spice

* one symbol per 62.5 ns clock, each bit set 15.6 ns before its rising edge
Vrst rst_s 0 PWL(0 0 0.2n 0 0.3n {vdd})
Vclk clk_s 0 PULSE(0 {vdd} 2n 100p 100p 31.15n 62.5n)
Vdata data_s 0 PWL(0 {vdd}
+ 48.9n {vdd} 49n 0
+ 111.4n 0 111.5n {vdd}
+ 236.4n {vdd} 236.5n 0
+ 361.4n 0 361.5n {vdd}
+ 423.9n {vdd} 424n 0)

* The ook bench adds breakpoints every 1.6 ps from 0.5 to 1.7 ns after each
* falling clock edge, which keeps the step under 1 ps around every pulse.
.control
set num_threads=1
save out vddrf
tran 1p 481n 0 100p
wrdata ook v(out) v(vddrf)
.endc

.end
