* bessel filter AC bench

* hold the rails with ideal sources, which are AC ground
vdd VDD 0 {vdd}
vss VSS 0 0
vrf VDDRF 0 {vdd_rf}
vsr VSSRF 0 0

* hold the driver off through its buffer at rest, so that it presents its drain node at IN, with the strap of the top level
vy Y VSS 0
xbuf Y G VDD VSS VDDRF VSSRF pulse_buffer
xdrv D G VDDRF VSSRF driver
XCw_drain D VSSRF cparasitic c=30f
iin VDDRF D dc 0 ac 1
xfil D OUT VDDRF VSSRF bessel_filter

* load OUT with the pad and 50 ohm to the bench ground
cpad OUT 0 100f
rload OUT 0 50

.control
set num_threads=1
ac dec 400 0.5e9 25e9

* find the transimpedance peak
let zt_db = db(v(OUT))
meas ac zt_peak_db max zt_db
let near_top = zt_peak_db - 0.01
meas ac f_peak when zt_db=near_top rise=1
let zt_peak_ohm = 10^(zt_peak_db/20)
let f_peak_ghz = f_peak/1e9

* find the -3 dB and -10 dB bands
let edge3 = zt_peak_db - 3
meas ac f3_low when zt_db=edge3 rise=1
meas ac f3_high when zt_db=edge3 fall=last
let bw3_ghz = (f3_high - f3_low)/1e9
let f_centre_ghz = sqrt(f3_low*f3_high)/1e9
let edge10 = zt_peak_db - 10
meas ac f10_low when zt_db=edge10 rise=1
meas ac f10_high when zt_db=edge10 fall=last
let band10_low_ghz = f10_low/1e9
let band10_high_ghz = f10_high/1e9
let bw10_ghz = (f10_high - f10_low)/1e9

* take the deepest dip between two higher points inside the -10 dB band as the ripple
let n = length(zt_db)
let left = zt_db
let right = zt_db
let k = 1
while k < n
  let left[k] = max(left[k-1], zt_db[k])
  let k = k + 1
end
let k = n - 2
while k >= 0
  let right[k] = max(right[k+1], zt_db[k])
  let k = k - 1
end
let ripple_db = 0
let k = 0
while k < n
  if (frequency[k] >= f10_low) & (frequency[k] <= f10_high)
    let dip = min(left[k], right[k]) - zt_db[k]
    if dip > ripple_db
      let ripple_db = dip
    end
  end
  let k = k + 1
end

* attenuation from the peak at the mask corners and above the band
meas ac zt_0p96 find zt_db at=0.96e9
meas ac zt_1p61 find zt_db at=1.61e9
meas ac zt_14 find zt_db at=14e9
meas ac zt_20 find zt_db at=20e9
let att_0p96_db = zt_0p96 - zt_peak_db
let att_1p61_db = zt_1p61 - zt_peak_db
let att_14_db = zt_14 - zt_peak_db
let att_20_db = zt_20 - zt_peak_db

* compare the power taken in at IN with the power in the load, at the centre
let p_in = real(v(D))/2
let p_out = mag(v(OUT))^2/100
let loss = db(sqrt(p_in/p_out))
let f_centre = f_centre_ghz*1e9
meas ac loss_db find loss at=$&f_centre

print zt_peak_ohm f_peak_ghz f_centre_ghz bw3_ghz band10_low_ghz band10_high_ghz bw10_ghz ripple_db
print att_0p96_db att_1p61_db att_14_db att_20_db loss_db
wrdata filter_ac.txt mag(v(OUT)) ph(v(OUT))
.endc
.end
