* width monitor settling at 100 MHz

* 75 ps pulses of {vdd_rf} from a buffer-like 10 ohm source
.param period=10n width=75p edge=25p
Vpulse g_s 0 PULSE(0 {vdd_rf} 1n {edge} {edge} {width-edge} {period})
Rsource g_s g 10

* tester meter through the package
Lmeter wmon meter 0.5n
Cmeter meter 0 10p
Rmeter meter 0 10meg

Xdut g wmon 0 width_monitor

* start at the reading predicted from the pulse area and see that it holds
.param predicted={vdd_rf*width/period*10meg/(10meg+10k)}
.ic v(wmon)={predicted}

.control
set num_threads=1
save wmon g
tran 1p 201n 0 5p
meas tran first avg v(wmon) from=1n to=11n
meas tran last avg v(wmon) from=191n to=201n
meas tran low min v(wmon) from=191n to=201n
meas tran high max v(wmon) from=191n to=201n
let wmon_mv = last*1e3
let drift_uv = (last-first)*1e6
let ripple_uv = (high-low)*1e6
print wmon_mv drift_uv ripple_uv
.endc

.end
