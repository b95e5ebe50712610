v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OOK clock gate} -600 -200 0 0 0.5 0.5 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -60 0 0 {name=p2 lab=DATA}
C {ipin.sym} -600 -20 0 0 {name=p3 lab=RST_N}
C {ipin.sym} -600 20 0 0 {name=p4 lab=PRBS_EN}
C {opin.sym} -500 -100 0 0 {name=p5 lab=GCLK}
C {iopin.sym} -500 -40 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 0 0 0 {name=p7 lab=VSS}
C {ipin.sym} -600 60 0 0 {name=p8 lab=PRBS}
C {opin.sym} -500 -60 0 0 {name=p9 lab=SHIFT_CLK}

T {data select} -60 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -20 0 0 {name=l1 lab=DATA}
C {lab_pin.sym} -40 20 0 0 {name=l2 lab=PRBS}
C {lab_pin.sym} -40 60 0 0 {name=l3 lab=PRBS_EN}
C {lab_pin.sym} 40 0 0 1 {name=l4 lab=BIT}
T {mux2_1   static select, speed is no concern} -60 80 0 0 0.2 0.2 {}

T {reset acts on the latch input only} 120 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -20 0 0 {name=l5 lab=RST_N}
C {lab_pin.sym} 140 20 0 0 {name=l6 lab=BIT}
C {lab_pin.sym} 260 0 0 1 {name=l7 lab=GATE}
T {and2_1   a half period of setup to spare} 140 40 0 0 0.2 0.2 {}

T {latch clock gate} 380 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 450 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -10 0 0 {name=l8 lab=CLK}
C {lab_pin.sym} 360 10 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 540 -10 0 1 {name=l10 lab=GCLK}
T {lgcp_1   GCLK drives only the splitter input,
a few fF, so the smallest drive is enough} 380 40 0 0 0.2 0.2 {}

T {wire loads} 640 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 660 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=GCLK}
C {lab_pin.sym} 660 30 0 1 {name=l12 lab=VSS}
T {C = 3f   20 um route to the splitter} 680 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 120 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 660 90 0 1 {name=l13 lab=CLK}
C {lab_pin.sym} 660 150 0 1 {name=l14 lab=VSS}
T {C = 4f   CLK from the block pin to both clock gates} 680 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 240 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l15 lab=GATE}
C {lab_pin.sym} 660 270 0 1 {name=l16 lab=VSS}
T {C = 1f   local route} 680 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 360 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 660 330 0 1 {name=l17 lab=SHIFT_CLK}
C {lab_pin.sym} 660 390 0 1 {name=l18 lab=VSS}
T {C = 6f   clock route along nine flip-flops} 680 350 0 0 0.2 0.2 {}

T {PRBS clock, stopped while PRBS_EN is low} -60 220 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 300 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} 40 300 0 1 {name=l20 lab=CLK_N}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 200 300 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 110 290 0 0 {name=l21 lab=CLK_N}
C {lab_pin.sym} 110 310 0 0 {name=l22 lab=PRBS_EN}
C {lab_pin.sym} 290 290 0 1 {name=l23 lab=SHIFT_CLK}
T {inv_1, lgcp_1   nine flip-flop clock pins,
about 25 fF with the route} 110 250 0 0 0.2 0.2 {}
T {The register shifts on the falling edge of CLK, so its bit settles
a half period before the rising edge that takes it into x3.} -60 340 0 0 0.2 0.2 {}
