* VDDRF up while VDD is still at 0

* VDDRF ramped up in 1 ns, VDD only at 30 ns
Vvdd vdd_pin 0 PWL(0 0 30n 0 31n {vdd})
Vvddrf vddrf_pin 0 PWL(0 0 1n 0 2n {vdd_rf})
.include supply_board.spice

.control
set num_threads=1
save xdut.gate out vvddrf#branch vddrf
tran 2p 45n 0 20p
meas tran gate_max max v(xdut.gate) from=2n to=30n
meas tran out_max max v(out) from=2n to=30n
meas tran out_min min v(out) from=2n to=30n
meas tran irf_idle avg i(vvddrf) from=20n to=30n
meas tran gate_late max v(xdut.gate) from=30n to=45n
meas tran late_max max v(out) from=30n to=45n
meas tran late_min min v(out) from=30n to=45n
let gate_max_v = gate_max
let out_pp_mv = (out_max-out_min)*1e3
let idle_ua = -irf_idle*1e6
let gate_vdd_up_v = gate_late
let out_vdd_up_mv = (late_max-late_min)*1e3
print gate_max_v out_pp_mv idle_ua gate_vdd_up_v out_vdd_up_mv
.endc

.end
