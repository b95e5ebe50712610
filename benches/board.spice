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

* static pins through 1 kohm
.param code=0 prbs=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
Vtrim3 trim3_s 0 {vdd*bit3}
Rtrim3 trim3_s trim3 1k
Vtrim2 trim2_s 0 {vdd*bit2}
Rtrim2 trim2_s trim2 1k
Vtrim1 trim1_s 0 {vdd*bit1}
Rtrim1 trim1_s trim1 1k
Vtrim0 trim0_s 0 {vdd*bit0}
Rtrim0 trim0_s trim0 1k
Vprbs prbs_s 0 {vdd*prbs}
Rprbs prbs_s prbs_en 1k

* logic inputs through 50 ohm
Rclk clk_s clk 50
Rdata data_s data 50
Rrst rst_s rst_n 50

* pad and 50 ohm load
Cpad out 0 100f
Rload out 0 50

* tester meter on the width monitor
Cwmon wmon 0 10p
Rwmon wmon 0 10meg

Xdut clk data rst_n prbs_en trim3 trim2 trim1 trim0 out wmon vdd vss vddrf vssrf biedgepulser
