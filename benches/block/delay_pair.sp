Delay pair block bench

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
Xdac code3 code2 code1 code0 vtune vfix vdd_block vss_block trim_dac

* clock through 50 ohm, GCLK high from about 0.75 to 2.9 ns as in the trim bench
Vclk clk_source 0 pwl(0 {vdd} 0.7n {vdd} 0.8n 0 2.85n 0 2.95n {vdd})
Rclk clk_source clk 50

* GCLK driver stand-in for sg13g2_lgcp_1
XMgclkn gclk clk vss_block vss_block sg13_lv_nmos w=0.74u l=0.13u ng=1
XMgclkp gclk clk vdd_block vdd_block sg13_lv_pmos w=1.12u l=0.13u ng=1

* splitter and its routes to both cells
Xsplit gclk inp inn vdd_block vss_block splitter
XCw_inp inp vss_block cparasitic c=6f
XCw_inn inn vss_block cparasitic c=6f

* delay cells, each fed through its own ammeter
Vfix_meter vdd_block vdd_fix 0
Vtune_meter vdd_block vdd_tune 0
Xfix inp inn fix_p a vfix vdd_fix vss_block delay_cell
Xtune inp inn tune_p b vtune vdd_tune vss_block delay_cell

* edge gate on equal A and B routes, then the buffer and the driver gate
XCw_a a vss_block cparasitic c=3f
XCw_b b vss_block cparasitic c=3f
Xgate a b y vdd_block vss_block edge_gate
XCw_y y vss_block cparasitic c=2f
Xbuffer y g vdd_block vss_block vddrf_block vssrf_block pulse_buffer
XCw_g g vssrf_block cparasitic c=15f
Xdriver vddrf_block g vddrf_block vssrf_block driver

* OUTP stubs, as in the core
XCw_fix_p fix_p vss_block cparasitic c=3f
XCw_tune_p tune_p vss_block cparasitic c=3f

.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-18

.csparam vsupply = {vdd}
.csparam supply_rf = {vdd_rf}
.csparam pulse_code = {code}

.control
set num_threads=1
save v(vdd_source) v(a) v(b) v(y) v(g) i(vfix_meter) i(vtune_meter)

* every code, A-to-B delay and the pulse on the driver gate
let code_index = 0
while code_index < 16
  alter vcode3 dc = vsupply*(floor(code_index/8) - 2*floor(code_index/16))
  alter vcode2 dc = vsupply*(floor(code_index/4) - 2*floor(code_index/8))
  alter vcode1 dc = vsupply*(floor(code_index/2) - 2*floor(code_index/4))
  alter vcode0 dc = vsupply*(code_index - 2*floor(code_index/2))
  tran 1p 4.8n 0 1p
  let half = vsupply/2
  meas tran a_rise when v(a)=half rise=1 from=2.95n
  meas tran b_rise when v(b)=half rise=1 from=2.95n
  let w_ab = (b_rise - a_rise)*1e12

  * height, FWHM and WMON width of the pulse on the driver gate
  meas tran g_base avg v(g) from=0.05n to=0.5n
  meas tran g_top max v(g) from=2.95n to=4.8n
  let g_height = (g_top - g_base)/supply_rf
  let g_half = g_base + (g_top - g_base)/2
  let g_fwhm = 0
  if g_height > 0.1/supply_rf
    meas tran g_up when v(g)=g_half rise=1 from=2.95n
    meas tran g_down when v(g)=g_half fall=1 from=2.95n
    let g_fwhm = (g_down - g_up)*1e12
  end
  let g_excess = v(g) - g_base
  meas tran g_area integ g_excess from=2.95n to=4.8n
  let g_wmon = g_area/supply_rf*1e12
  echo "w_ab_ps_$&code_index = $&w_ab"
  echo "g_fwhm_ps_$&code_index = $&g_fwhm"
  echo "g_wmon_ps_$&code_index = $&g_wmon"
  echo "g_height_$&code_index = $&g_height"
  let code_index = code_index + 1
end

* both clock edges at the code given by the parameter
alter vcode3 dc = vsupply*(floor(pulse_code/8) - 2*floor(pulse_code/16))
alter vcode2 dc = vsupply*(floor(pulse_code/4) - 2*floor(pulse_code/8))
alter vcode1 dc = vsupply*(floor(pulse_code/2) - 2*floor(pulse_code/4))
alter vcode0 dc = vsupply*(pulse_code - 2*floor(pulse_code/2))
tran 1p 6.5n 0 1p
let half = vsupply/2

* rising GCLK, A must fall first so that no pulse leaves
meas tran a_fall when v(a)=half fall=1
meas tran b_fall when v(b)=half fall=1
let fall_order_ps = (b_fall - a_fall)*1e12
print fall_order_ps

* pulse width at the A/B level, falling GCLK
meas tran a_rise when v(a)=half rise=1 from=2.95n
meas tran b_rise when v(b)=half rise=1 from=2.95n
let w_ab_ps = (b_rise - a_rise)*1e12
print w_ab_ps

* 20 to 80 percent rise of A and B
let low = 0.2*vsupply
let high = 0.8*vsupply
meas tran a_low when v(a)=low rise=1 from=2.95n
meas tran a_high when v(a)=high rise=1 from=2.95n
meas tran b_low when v(b)=low rise=1 from=2.95n
meas tran b_high when v(b)=high rise=1 from=2.95n
let a_edge_ps = (a_high - a_low)*1e12
let b_edge_ps = (b_high - b_low)*1e12
print a_edge_ps b_edge_ps

* gate output while A and B fall, and on the pulse
meas tran y_spur max v(y) from=0.5n to=$&a_rise
meas tran y_peak max v(y) from=$&a_rise to=6.5n
let y_peak_v = y_peak
let y_spur_v = y_spur
print y_peak_v y_spur_v

* idle current of the fixed cell, which draws the most
meas tran fix_idle avg i(vfix_meter) from=6.1n to=6.5n
meas tran tune_idle avg i(vtune_meter) from=6.1n to=6.5n
let icell_ua = fix_idle*1e6
let icell_tune_ua = tune_idle*1e6
print icell_ua icell_tune_ua

* energy of both cells for both clock edges at 100 MHz, idle tail to 10 ns included
* The cells also carry the gate inputs and the charge that A passes through the gate to Y.
let cells = i(vfix_meter) + i(vtune_meter)
meas tran cells_charge integ cells from=0.5n to=6.5n
let e_cells_pj = vsupply*(cells_charge + (fix_idle + tune_idle)*4n)*1e12
print e_cells_pj
.endc

.end
