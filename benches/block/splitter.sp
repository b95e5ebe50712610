Splitter block bench

* supplies
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd_feed 0.2
Lvdd vdd_feed vdd_block 0.5n
Vvss vss_source 0 0
Rvss vss_source vss_feed 0.2
Lvss vss_feed vss_block 0.5n

* core decoupling stand-in, 25 pF
XCdec1 vdd_block vss_block cap_cmim w=75e-6 l=75e-6 m=1
XCdec2 vdd_block vss_block cap_cmim w=75e-6 l=75e-6 m=1
XCdec3 vdd_block vss_block cap_cmim w=75e-6 l=75e-6 m=1

* clock through 50 ohm, GCLK falls at about 0.3 ns and rises at about 1.6 ns
Vclk clk_source 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.5n {vdd} 1.6n 0)
Rclk clk_source clk 50

* GCLK driver stand-in for sg13g2_lgcp_1
XMgclkn gclk clk vss_block vss_block sg13_lv_nmos w=0.74u l=0.13u ng=1
XMgclkp gclk clk vdd_block vdd_block sg13_lv_pmos w=1.12u l=0.13u ng=1

Xsplit gclk outp outn vdd_block vss_block splitter
XCw_outp outp vss_block cparasitic c=6f
XCw_outn outn vss_block cparasitic c=6f

* next stage: both delay cells with their DAC at code 8
Vcode3 code3_source 0 {vdd}
Vcode2 code2_source 0 0
Vcode1 code1_source 0 0
Vcode0 code0_source 0 0
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Xdac code3 code2 code1 code0 vtune vfix vdd_block vss_block trim_dac
Xfix outp outn fix_p fix_n vfix vdd_block vss_block delay_cell
Xtune outp outn tune_p tune_n vtune vdd_block vss_block delay_cell

.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-18

.control
set num_threads=1
save v(vdd_source) v(gclk) v(outp) v(outn)
tran 1p 2.6n

let vsupply = v(vdd_source)[0]
let half = vsupply/2
let low = 0.2*vsupply
let high = 0.8*vsupply

* output crossings after the falling and the rising GCLK edge
meas tran in_fall when v(gclk)=half fall=1
meas tran in_rise when v(gclk)=half rise=1
meas tran p_fall when v(outp)=half fall=1
meas tran n_rise when v(outn)=half rise=1
meas tran p_rise when v(outp)=half rise=1
meas tran n_fall when v(outn)=half fall=1

* skew of OUTP against OUTN on each edge, and the worst
let skew_fall_ps = (p_fall - n_rise)*1e12
let skew_rise_ps = (p_rise - n_fall)*1e12
let skew_ps = max(abs(skew_fall_ps), abs(skew_rise_ps))
print skew_fall_ps skew_rise_ps skew_ps

* delay from GCLK to each output
let delay_p_fall_ps = (p_fall - in_fall)*1e12
let delay_n_rise_ps = (n_rise - in_fall)*1e12
let delay_p_rise_ps = (p_rise - in_rise)*1e12
let delay_n_fall_ps = (n_fall - in_rise)*1e12
print delay_p_fall_ps delay_n_rise_ps delay_p_rise_ps delay_n_fall_ps

* 20 to 80 percent edge times of both outputs
meas tran p_fall_start when v(outp)=high fall=1
meas tran p_fall_end when v(outp)=low fall=1
meas tran p_rise_start when v(outp)=low rise=1
meas tran p_rise_end when v(outp)=high rise=1
meas tran n_fall_start when v(outn)=high fall=1
meas tran n_fall_end when v(outn)=low fall=1
meas tran n_rise_start when v(outn)=low rise=1
meas tran n_rise_end when v(outn)=high rise=1
let edge_p_fall_ps = (p_fall_end - p_fall_start)*1e12
let edge_p_rise_ps = (p_rise_end - p_rise_start)*1e12
let edge_n_fall_ps = (n_fall_end - n_fall_start)*1e12
let edge_n_rise_ps = (n_rise_end - n_rise_start)*1e12
print edge_p_fall_ps edge_p_rise_ps edge_n_fall_ps edge_n_rise_ps
.endc

.end
