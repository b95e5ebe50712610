* bessel filter AC bench


* hold the rails with ideal sources, which are AC ground
vrf VDDRF 0 {vdd_rf}
vsr VSSRF 0 0

* hold the driver off, so that it presents its drain capacitance at IN
xdrv D VSSRF VDDRF VSSRF driver
iin VDDRF D dc 0 ac 1
xfil D OUT VDDRF VSSRF bessel_filter

* load OUT with the pad and 50 ohm to the bench ground
cpad OUT 0 100f
rload OUT 0 50

.control
set num_threads=1
ac dec 400 0.5e9 20e9

* find the transimpedance and its -3 dB band
let zt_db = db(v(OUT))
meas ac zt_peak_db max zt_db
let near_top = zt_peak_db - 0.01
meas ac f_peak when zt_db=near_top rise=1
let edge = zt_peak_db - 3
meas ac f_low when zt_db=edge rise=1
meas ac f_high when zt_db=edge fall=1
let f_centre = sqrt(f_low*f_high)
let f_centre_ghz = f_centre/1e9
let bw3_ghz = (f_high - f_low)/1e9
let zt_peak_ohm = 10^(zt_peak_db/20)
let f_peak_ghz = f_peak/1e9

* compare the power taken in at IN with the power in the load, at the centre
let p_in = real(v(D))/2
let p_out = mag(v(OUT))^2/100
let loss = db(sqrt(p_in/p_out))
meas ac loss_db find loss at=$&f_centre

print f_centre_ghz bw3_ghz loss_db zt_peak_ohm f_peak_ghz
.endc
.end
