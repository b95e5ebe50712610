* pulse core alone, gate pulse at every trim code
* supplies through the package, with the on-chip decoupling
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

* clock through 50 ohm and the package into the kit's latch clock gate, which makes GCLK in the top level
* The width at G depends on the time since the rising edge, so the bench sets high to the
* clock's high phase before the pulse in the whole circuit, and after to the delay to the pulse.
.param rise=0.2n high=2.2n after=1.9n
.csparam stop={rise+high+after}
Vclk clk_source 0 PWL(0 0 {rise} 0 {rise+100p} {vdd} {rise+high} {vdd} {rise+high+100p} 0)
Rclk clk_source clk_feed 50
Lclk clk_feed clk_chip 0.5n
Xclock in_chip clk_chip vdd_chip vdd_chip vss_chip sg13g2_lgcp_1
XCw_in in_chip vss_chip cparasitic c=8f

* DAC code pins through 1 kohm and the package
.param code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
Vcode3 code3_source 0 {vdd*bit3}
Rcode3 code3_source code3_feed 1k
Lcode3 code3_feed code3 0.5n
Vcode2 code2_source 0 {vdd*bit2}
Rcode2 code2_source code2_feed 1k
Lcode2 code2_feed code2 0.5n
Vcode1 code1_source 0 {vdd*bit1}
Rcode1 code1_source code1_feed 1k
Lcode1 code1_feed code1 0.5n
Vcode0 code0_source 0 {vdd*bit0}
Rcode0 code0_source code0_feed 1k
Lcode0 code0_feed code0 0.5n
Xdac code3 code2 code1 code0 tune_chip fix_chip vdd_chip vss_chip trim_dac

* drain load: strap, filter, pad and 50 ohm, as in the top level and on the board
XCw_drain d_chip vssrf_chip cparasitic c=30f
XRw_drain filter_in d_chip Rparasitic r=0.05
Xfilter filter_in out_chip vddrf_chip vssrf_chip bessel_filter
XCw_out out_chip vssrf_chip cparasitic c=20f
Cpad out_chip 0 100f
Lout out_chip out_feed 0.2n
Rout out_feed out 0.05
Rload out 0 50

Xcore in_chip fix_chip tune_chip d_chip g vdd_chip vss_chip vddrf_chip vssrf_chip pulse_core

* codes first_code to last_code in one session, with steps up to max_step
* The model bench runs it coarse at one code to find the gate pulse, then at every code with
* breakpoints that hold the step under 1 ps around the pulse, then once at the kept code for
* each mismatch sample.
.param first_code=0 last_code=15 max_step=1p
.csparam first_code={first_code}
.csparam last_code={last_code}
.csparam max_step={max_step}
.control
set num_threads=1
save g vssrf_chip xcore.xfixed.xn xcore.xtuned.xn xcore.a xcore.b
let code = first_code
while code <= last_code
  alterparam code = $&code
  reset
  tran 1p $&stop 0 $&max_step
  set gatefile = gate_$&code
  wrdata $gatefile v(g) v(vssrf_chip) v(xcore.xfixed.xn) v(xcore.xtuned.xn) v(xcore.a) v(xcore.b)
  let code = code + 1
end
.endc

.end
