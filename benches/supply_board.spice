* supplies ramped by the deck, through the package, and every input held low
Lvdd vdd_pin vdd_l 0.5n
Rvdd vdd_l vdd 0.2
Vvss vss_pin 0 0
Lvss vss_pin vss_l 0.5n
Rvss vss_l vss 0.2
Lvddrf vddrf_pin vddrf_l 0.5n
Rvddrf vddrf_l vddrf 0.2
Vvssrf vssrf_pin 0 0
Lvssrf vssrf_pin vssrf_l 0.1n
Rvssrf vssrf_l vssrf 0.05

* every input held low through the package
Rclk 0 clk_l 50
Lclk clk_l clk 0.5n
Rdata 0 data_l 50
Ldata data_l data 0.5n
Rrst 0 rst_l 50
Lrst rst_l rst_n 0.5n
Rprbs 0 prbs_l 1k
Lprbs prbs_l prbs_en 0.5n
Rtrim3 0 trim3_l 1k
Ltrim3 trim3_l trim3 0.5n
Rtrim2 0 trim2_l 1k
Ltrim2 trim2_l trim2 0.5n
Rtrim1 0 trim1_l 1k
Ltrim1 trim1_l trim1 0.5n
Rtrim0 0 trim0_l 1k
Ltrim0 trim0_l trim0 0.5n

* pad, load and meter through the package
Cpad out_pad 0 100f
Lout out_pad out_l 0.2n
Rout out_l out 0.05
Rload out 0 50
Lwmon wmon wmon_l 0.5n
Cwmon wmon_l 0 10p
Rwmon wmon_l 0 10meg

Xdut clk data rst_n prbs_en trim3 trim2 trim1 trim0 out_pad wmon vdd vss vddrf vssrf biedgepulser
.include ../spice/biedgepulser.spice
