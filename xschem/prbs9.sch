v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRBS9 register} -600 -200 0 0 0.5 0.5 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=SHIFT_CLK}
C {ipin.sym} -600 -60 0 0 {name=p2 lab=RST_N}
C {opin.sym} -500 -100 0 0 {name=p3 lab=Q9}
C {iopin.sym} -500 -40 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 0 0 0 {name=p5 lab=VSS}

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
