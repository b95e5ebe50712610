* board around biedgepulser

* supplies through the package
Vvdd vdd_pin 0 {vdd}
Lvdd vdd_pin vdd_l 0.5n
Rvdd vdd_l vdd 0.2
Vvss vss_pin 0 0
Lvss vss_pin vss_l 0.5n
Rvss vss_l vss 0.2
Vvddrf vddrf_pin 0 {vdd_rf}
Lvddrf vddrf_pin vddrf_l 0.5n
Rvddrf vddrf_l vddrf 0.2
Vvssrf vssrf_pin 0 0
Lvssrf vssrf_pin vssrf_l 0.1n
Rvssrf vssrf_l vssrf 0.05

* static pins through 1 kohm and the package
.param code=0 prbs=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
Vtrim3 trim3_s 0 {vdd*bit3}
Rtrim3 trim3_s trim3_l 1k
Ltrim3 trim3_l trim3 0.5n
Vtrim2 trim2_s 0 {vdd*bit2}
Rtrim2 trim2_s trim2_l 1k
Ltrim2 trim2_l trim2 0.5n
Vtrim1 trim1_s 0 {vdd*bit1}
Rtrim1 trim1_s trim1_l 1k
Ltrim1 trim1_l trim1 0.5n
Vtrim0 trim0_s 0 {vdd*bit0}
Rtrim0 trim0_s trim0_l 1k
Ltrim0 trim0_l trim0 0.5n
Vprbs prbs_s 0 {vdd*prbs}
Rprbs prbs_s prbs_l 1k
Lprbs prbs_l prbs_en 0.5n

* logic inputs through 50 ohm and the package
Rclk clk_s clk_l 50
Lclk clk_l clk 0.5n
Rdata data_s data_l 50
Ldata data_l data 0.5n
Rrst rst_s rst_l 50
Lrst rst_l rst_n 0.5n

* pad, then the package feed to the 50 ohm load, which v(out) reads
.param lout=0.2n
Cpad out_pad 0 100f
Lout out_pad out_l {lout}
Rout out_l out 0.05
Rload out 0 50

* tester meter on the width monitor, through the package
* A meter placed straight on WMON ties the RF domain to the bench ground through
* the monitor's capacitor and makes both RF rails ring, so it gets its feed too.
.param lwmon=0.5n
Lwmon wmon wmon_l {lwmon}
Cwmon wmon_l 0 10p
Rwmon wmon_l 0 10meg

Xdut clk data rst_n prbs_en trim3 trim2 trim1 trim0 out_pad wmon vdd vss vddrf vssrf biedgepulser
