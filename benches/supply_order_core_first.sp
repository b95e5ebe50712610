* VDD up first, VDDRF only once the core has settled

* VDD ramped up in 1 ns through its package feed, VDDRF only at 30 ns
Vvdd vdd_pin 0 PWL(0 0 1n 0 2n {vdd})
Lvdd vdd_pin vdd_l 0.5n
Rvdd vdd_l vdd 0.2
Vvss vss_pin 0 0
Lvss vss_pin vss_l 0.5n
Rvss vss_l vss 0.2
Vvddrf vddrf_pin 0 PWL(0 0 30n 0 31n {vdd_rf})
Lvddrf vddrf_pin vddrf_l 0.5n
Rvddrf vddrf_l vddrf 0.2
Vvssrf vssrf_pin 0 0
Lvssrf vssrf_pin vssrf_l 0.1n
Rvssrf vssrf_l vssrf 0.05

* every input held low through the package
Rclk 0 clk_l 50
Lclk clk_l clk 0.5n
Rdata 0 data_l 50
Ldata data_l data 0.5n
Rrst 0 rst_l 50
Lrst rst_l rst_n 0.5n
Rprbs 0 prbs_l 1k
Lprbs prbs_l prbs_en 0.5n
Rtrim3 0 trim3_l 1k
Ltrim3 trim3_l trim3 0.5n
Rtrim2 0 trim2_l 1k
Ltrim2 trim2_l trim2 0.5n
Rtrim1 0 trim1_l 1k
Ltrim1 trim1_l trim1 0.5n
Rtrim0 0 trim0_l 1k
Ltrim0 trim0_l trim0 0.5n

* pad, load and meter through the package
Cpad out_pad 0 100f
Lout out_pad out_l 0.2n
Rout out_l out 0.05
Rload out 0 50
Lwmon wmon wmon_l 0.5n
Cwmon wmon_l 0 10p
Rwmon wmon_l 0 10meg

Xdut clk data rst_n prbs_en trim3 trim2 trim1 trim0 out_pad wmon vdd vss vddrf vssrf biedgepulser
.include ../spice/biedgepulser.spice

.control
set num_threads=1
save xdut.gate out vvdd#branch vdd
tran 2p 45n 0 20p
meas tran gate_max max v(xdut.gate) from=2n to=30n
meas tran out_max max v(out) from=2n to=30n
meas tran out_min min v(out) from=2n to=30n
meas tran i_idle avg i(vvdd) from=20n to=30n
meas tran gate_late max v(xdut.gate) from=30n to=45n
meas tran late_max max v(out) from=30n to=45n
meas tran late_min min v(out) from=30n to=45n
let gate_max_v = gate_max
let out_pp_mv = (out_max-out_min)*1e3
let idle_ua = -i_idle*1e6
let gate_vddrf_up_v = gate_late
let out_vddrf_up_mv = (late_max-late_min)*1e3
print gate_max_v out_pp_mv idle_ua gate_vddrf_up_v out_vddrf_up_mv
.endc

.end
