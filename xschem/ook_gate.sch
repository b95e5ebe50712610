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

T {data select} -60 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -20 0 0 {name=l1 lab=DATA}
C {lab_pin.sym} -40 20 0 0 {name=l2 lab=Q9}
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

T {PRBS9, x^9 + x^5 + 1} -60 480 0 0 0.3 0.3 {}
T {x14 keeps Q9 inverted, so the reset seed is 100000000 and never all zero} -60 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 600 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 580 0 0 {name=l24 lab=SHIFT_CLK}
C {lab_pin.sym} -90 600 0 0 {name=l25 lab=FEEDBACK}
C {lab_pin.sym} -90 620 0 0 {name=l26 lab=RST_N}
C {lab_pin.sym} 90 580 0 1 {name=l27 lab=Q1}
C {lab_pin.sym} 90 600 0 1 {name=l28 lab=Q1_N}
T {dfrbp_1   smallest cell with an asynchronous reset} -60 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 250 600 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 580 0 0 {name=l29 lab=SHIFT_CLK}
C {lab_pin.sym} 160 600 0 0 {name=l30 lab=Q1}
C {lab_pin.sym} 160 620 0 0 {name=l31 lab=RST_N}
C {lab_pin.sym} 340 580 0 1 {name=l32 lab=Q2}
C {lab_pin.sym} 340 600 0 1 {name=l33 lab=Q2_N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 600 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 410 580 0 0 {name=l34 lab=SHIFT_CLK}
C {lab_pin.sym} 410 600 0 0 {name=l35 lab=Q2}
C {lab_pin.sym} 410 620 0 0 {name=l36 lab=RST_N}
C {lab_pin.sym} 590 580 0 1 {name=l37 lab=Q3}
C {lab_pin.sym} 590 600 0 1 {name=l38 lab=Q3_N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 750 600 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660 580 0 0 {name=l39 lab=SHIFT_CLK}
C {lab_pin.sym} 660 600 0 0 {name=l40 lab=Q3}
C {lab_pin.sym} 660 620 0 0 {name=l41 lab=RST_N}
C {lab_pin.sym} 840 580 0 1 {name=l42 lab=Q4}
C {lab_pin.sym} 840 600 0 1 {name=l43 lab=Q4_N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 600 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 910 580 0 0 {name=l44 lab=SHIFT_CLK}
C {lab_pin.sym} 910 600 0 0 {name=l45 lab=Q4}
C {lab_pin.sym} 910 620 0 0 {name=l46 lab=RST_N}
C {lab_pin.sym} 1090 580 0 1 {name=l47 lab=Q5}
C {lab_pin.sym} 1090 600 0 1 {name=l48 lab=Q5_N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 800 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 780 0 0 {name=l49 lab=SHIFT_CLK}
C {lab_pin.sym} -90 800 0 0 {name=l50 lab=Q5}
C {lab_pin.sym} -90 820 0 0 {name=l51 lab=RST_N}
C {lab_pin.sym} 90 780 0 1 {name=l52 lab=Q6}
C {lab_pin.sym} 90 800 0 1 {name=l53 lab=Q6_N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 250 800 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 780 0 0 {name=l54 lab=SHIFT_CLK}
C {lab_pin.sym} 160 800 0 0 {name=l55 lab=Q6}
C {lab_pin.sym} 160 820 0 0 {name=l56 lab=RST_N}
C {lab_pin.sym} 340 780 0 1 {name=l57 lab=Q7}
C {lab_pin.sym} 340 800 0 1 {name=l58 lab=Q7_N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 800 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 410 780 0 0 {name=l59 lab=SHIFT_CLK}
C {lab_pin.sym} 410 800 0 0 {name=l60 lab=Q7}
C {lab_pin.sym} 410 820 0 0 {name=l61 lab=RST_N}
C {lab_pin.sym} 590 780 0 1 {name=l62 lab=Q8}
C {lab_pin.sym} 590 800 0 1 {name=l63 lab=Q8_N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 750 800 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660 780 0 0 {name=l64 lab=SHIFT_CLK}
C {lab_pin.sym} 660 800 0 0 {name=l65 lab=Q8_N}
C {lab_pin.sym} 660 820 0 0 {name=l66 lab=RST_N}
C {lab_pin.sym} 840 780 0 1 {name=l67 lab=Q9_N}
C {lab_pin.sym} 840 800 0 1 {name=l68 lab=Q9}

T {feedback} 940 720 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1000 800 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 940 780 0 0 {name=l69 lab=Q9}
C {lab_pin.sym} 940 820 0 0 {name=l70 lab=Q5}
C {lab_pin.sym} 1060 800 0 1 {name=l71 lab=FEEDBACK}
T {xor2_1   taps 9 and 5} 940 840 0 0 0.2 0.2 {}
