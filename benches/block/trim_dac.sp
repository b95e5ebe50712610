Trim DAC block bench

.param code = 15

* supplies
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd_feed 0.2
Lvdd vdd_feed vdd_block 0.5n
Vvss vss_source 0 0
Rvss vss_source vss_feed 0.2
Lvss vss_feed vss_block 0.5n
Vvddrf vddrf_source 0 {vdd_rf}
Rvddrf vddrf_source vddrf_feed 0.2
Lvddrf vddrf_feed vddrf_block 0.5n
Vvssrf vssrf_source 0 0
Rvssrf vssrf_source vssrf_feed 0.05
Lvssrf vssrf_feed vssrf_block 0.1n
Xdecap vdd_block vss_block vddrf_block vssrf_block decap

* trim code pins through 1 kohm
Vcode3 code3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2 code2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Vdac_meter vdd_block vdd_dac 0
Xdac code3 code2 code1 code0 vtune vfix vdd_dac vss_block trim_dac

* overdrive probe, a copy of the cell's load device half way through its swing
Vprobe probe_drain 0 {vdd/2}
XMprobe probe_drain vtune vdd_block vdd_block sg13_lv_pmos w=0.7u l=0.35u ng=1

* loads: the delay pair as in the core, driven from a clock through 50 ohm
Vclk clk_source 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.5n {vdd} 1.6n 0)
Rclk clk_source clk 50
XMgclkn gclk clk vss_block vss_block sg13_lv_nmos w=0.74u l=0.13u ng=1
XMgclkp gclk clk vdd_block vdd_block sg13_lv_pmos w=1.12u l=0.13u ng=1
Xsplit gclk inp inn vdd_block vss_block splitter
XCw_inp inp vss_block cparasitic c=6f
XCw_inn inn vss_block cparasitic c=6f
Xfix inp inn fix_p a vfix vdd_block vss_block delay_cell
Xtune inp inn tune_p b vtune vdd_block vss_block delay_cell
XCw_a a vss_block cparasitic c=3f
XCw_b b vss_block cparasitic c=3f
Xgate a b y vdd_block vss_block edge_gate
XCw_y y vss_block cparasitic c=2f
Xbuffer y g vdd_block vss_block vddrf_block vssrf_block pulse_buffer
XCw_g g vssrf_block cparasitic c=15f
Xdriver vddrf_block g vddrf_block vssrf_block driver
XCw_fix_p fix_p vss_block cparasitic c=3f
XCw_tune_p tune_p vss_block cparasitic c=3f

.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-18
.csparam vsupply = {vdd}
.csparam pulse_code = {code}

.control
set num_threads=1

* tap voltage and probe overdrive for every code
let k = 0
while k < 16
  alter vcode3 dc = vsupply*(floor(k/8) - 2*floor(k/16))
  alter vcode2 dc = vsupply*(floor(k/4) - 2*floor(k/8))
  alter vcode1 dc = vsupply*(floor(k/2) - 2*floor(k/4))
  alter vcode0 dc = vsupply*(k - 2*floor(k/2))
  op
  let vt = v(vtune)
  let vov = @n.xmprobe.nsg13_lv_pmos[vgt]
  echo "vtune_$&k = $&vt"
  echo "vov_$&k = $&vov"
  if k = 15
    let vov_slowest = vov
  end
  let k = k + 1
end
let vfix_v = v(vfix)
print vov_slowest vfix_v

* pulse at the code given by the parameter
alter vcode3 dc = vsupply*(floor(pulse_code/8) - 2*floor(pulse_code/16))
alter vcode2 dc = vsupply*(floor(pulse_code/4) - 2*floor(pulse_code/8))
alter vcode1 dc = vsupply*(floor(pulse_code/2) - 2*floor(pulse_code/4))
alter vcode0 dc = vsupply*(pulse_code - 2*floor(pulse_code/2))
save v(vdd_block) v(vtune) v(vfix) v(a) v(b) i(vdac_meter)
tran 1p 3.6n

* string current while idle
meas tran dac_idle avg i(vdac_meter) from=3.2n to=3.6n
let istring_ua = dac_idle*1e6
print istring_ua

* kick seen by the loads, taken against VDD because the loads are PMOS
let tune_drive = v(vdd_block) - v(vtune)
let fix_drive = v(vdd_block) - v(vfix)
meas tran tune_rest avg tune_drive from=0.05n to=0.25n
meas tran tune_high max tune_drive from=0.25n to=3.6n
meas tran tune_low min tune_drive from=0.25n to=3.6n
meas tran fix_rest avg fix_drive from=0.05n to=0.25n
meas tran fix_high max fix_drive from=0.25n to=3.6n
meas tran fix_low min fix_drive from=0.25n to=3.6n
let kick_tune_mv = max(tune_high - tune_rest, tune_rest - tune_low)*1e3
let kick_fix_mv = max(fix_high - fix_rest, fix_rest - fix_low)*1e3
print kick_tune_mv kick_fix_mv
.endc

.end
