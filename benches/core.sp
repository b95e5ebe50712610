* pulse core bench, one falling edge at the middle trim code

* feed the supplies through the package, with the on-chip decoupling
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd_feed 0.2
Lvdd vdd_feed vdd_chip 0.5n
Vvss vss_source 0 0
Rvss vss_source vss_feed 0.2
Lvss vss_feed vss_chip 0.5n
Vvddrf vddrf_source 0 {vdd_rf}
Rvddrf vddrf_source vddrf_feed 0.2
Lvddrf vddrf_feed vddrf_chip 0.5n
Vvssrf vssrf_source 0 0
Rvssrf vssrf_source vssrf_feed 0.05
Lvssrf vssrf_feed vssrf_chip 0.1n
Xdecap vdd_chip vss_chip vddrf_chip vssrf_chip decap

* clock edge through 50 ohm with 100 ps edges
Vin in_source 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0)
Rin in_source in_feed 50
Lin in_feed in_chip 0.5n

* delay settings from the DAC at code 8, its code pins through the package
Vcode_high code_high_source 0 {vdd}
Lcode3 code_high_source code3 0.5n
Lcode2 0 code2 0.5n
Lcode1 0 code1 0.5n
Lcode0 0 code0 0.5n
Xdac code3 code2 code1 code0 tune_chip fix_chip vdd_chip vss_chip trim_dac

* first filter section as the drain load, then 50 ohm
Ldrain d_chip d_load 0.5n
Lshunt d_load shunt 1.1n
Rshunt shunt vddrf_chip 3.5
Cseries d_load out 0.6p
Rout out 0 50

Xcore in_chip fix_chip tune_chip d_chip g vdd_chip vss_chip vddrf_chip vssrf_chip pulse_core

.control
set num_threads=1
save g
tran 1p 4n 0 1p
meas tran g_peak max v(g) from=0.5n to=4n
let half = g_peak / 2
meas tran rise_t when v(g)=half rise=1
meas tran fall_t when v(g)=half fall=1
let width = (fall_t - rise_t) * 1e12

echo "width_ps = $&width"
echo "peak_v = $&g_peak"
.endc

.end
