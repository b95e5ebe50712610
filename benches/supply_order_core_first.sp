* VDD up first, VDDRF only once the core has settled

* VDD ramped up in 1 ns, VDDRF only at 30 ns
Vvdd vdd_pin 0 PWL(0 0 1n 0 2n {vdd})
Vvddrf vddrf_pin 0 PWL(0 0 30n 0 31n {vdd_rf})
.include supply_board.spice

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
