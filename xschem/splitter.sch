v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {splitter} 0 -760 0 0 0.6 0.6 {}
T {OUTP follows IN through two inverters. OUTN takes one inverter behind a pass gate, so both paths see two stages.} 0 -700 0 0 0.25 0.25 {}
C {ipin.sym} 40 -560 0 0 {name=p1 lab=IN}
C {opin.sym} 1300 -560 0 0 {name=p2 lab=OUTP}
C {opin.sym} 1300 -160 0 0 {name=p3 lab=OUTN}
C {iopin.sym} 40 -640 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -600 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 320 -630 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 320 -600 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -570 2 0 {name=l4 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -480 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -480 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 320 -510 2 0 {name=l6 lab=N1}
C {lab_pin.sym} 320 -480 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -450 2 0 {name=l8 lab=VSS}
T {Wp = 1.6u, Wn = 0.4u   skewed for a fast N1 rise, which balances the pass-gate path to within 1.4 ps} 160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -600 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 720 -630 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 720 -600 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 720 -570 2 0 {name=l12 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -480 0 0 {name=M3 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -480 0 0 {name=l13 lab=N1}
C {lab_pin.sym} 720 -510 2 0 {name=l14 lab=OUTP}
C {lab_pin.sym} 720 -480 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 720 -450 2 0 {name=l16 lab=VSS}
T {Wp = 2u, Wn = 1u   drives two pair gates and the route, about 12 fF} 560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -280 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 320 -310 2 0 {name=l18 lab=IN}
C {lab_pin.sym} 320 -280 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -250 2 0 {name=l20 lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -160 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 320 -190 2 0 {name=l22 lab=IN}
C {lab_pin.sym} 320 -160 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 320 -130 2 0 {name=l24 lab=N2}
T {pass gate, Wn = 0.5u, Wp = 1u, always on   stands in for the delay of the first inverter} 160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -280 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -280 0 0 {name=l25 lab=N2}
C {lab_pin.sym} 720 -310 2 0 {name=l26 lab=VDD}
C {lab_pin.sym} 720 -280 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 720 -250 2 0 {name=l28 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=M7 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -160 0 0 {name=l29 lab=N2}
C {lab_pin.sym} 720 -190 2 0 {name=l30 lab=OUTN}
C {lab_pin.sym} 720 -160 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 720 -130 2 0 {name=l32 lab=VSS}
T {Wp = 2u, Wn = 1u   same as the OUTP driver} 560 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 1020 -630 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1020 -600 2 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1020 -570 2 0 {name=l36 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -480 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -480 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 1020 -510 2 0 {name=l38 lab=OUTP}
C {lab_pin.sym} 1020 -480 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 -450 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -280 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -280 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 1020 -310 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1020 -280 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -250 2 0 {name=l44 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -160 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 1020 -190 2 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 1020 -160 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 -130 2 0 {name=l48 lab=VSS}
T {cross-coupled pair, Wp = 1u, Wn = 0.5u   pulls the two crossings together} 860 -420 0 0 0.2 0.2 {}
