* VDDRF up while VDD is still at 0

* VDD held at 0, VDDRF ramped up in 1 ns through its package feed
Vvdd vdd_pin 0 0
Lvdd vdd_pin vdd_l 0.5n
Rvdd vdd_l vdd 0.2
Vvss vss_pin 0 0
Lvss vss_pin vss_l 0.5n
Rvss vss_l vss 0.2
Vvddrf vddrf_pin 0 PWL(0 0 1n 0 2n {vdd_rf})
Lvddrf vddrf_pin vddrf_l 0.5n
Rvddrf vddrf_l vddrf 0.2
Vvssrf vssrf_pin 0 0
Lvssrf vssrf_pin vssrf_l 0.1n
Rvssrf vssrf_l vssrf 0.05

* every input held low
Rclk 0 clk 50
Rdata 0 data 50
Rrst 0 rst_n 50
Rprbs 0 prbs_en 1k
Rtrim3 0 trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k

* pad, load and meter
Cpad out 0 100f
Rload out 0 50
Cwmon wmon 0 10p
Rwmon wmon 0 10meg

Xdut clk data rst_n prbs_en trim3 trim2 trim1 trim0 out wmon vdd vss vddrf vssrf biedgepulser
.include ../spice/biedgepulser.spice

.control
set num_threads=1
save xdut.gate out vvddrf#branch vddrf
tran 2p 40n 0 20p
meas tran gate_max max v(xdut.gate) from=2n to=40n
meas tran out_max max v(out) from=2n to=40n
meas tran out_min min v(out) from=2n to=40n
meas tran irf_idle avg i(vvddrf) from=30n to=40n
let gate_max_v = gate_max
let out_pp_mv = (out_max-out_min)*1e3
let idle_ua = -irf_idle*1e6
print gate_max_v out_pp_mv idle_ua
.endc

.end
