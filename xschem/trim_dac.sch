v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac} 0 -2260 0 0 0.6 0.6 {}
T {Every tap sits below the replica's gate, so a tap sets the load overdrive rather than a fraction of VDD. Code 0 selects T0 (most overdrive, narrowest pulse) and code 15 selects T15.} 0 -2200 0 0 0.25 0.25 {}
C {ipin.sym} 40 -2100 0 0 {name=p1 lab=CODE3}
C {ipin.sym} 40 -2060 0 0 {name=p2 lab=CODE2}
C {ipin.sym} 40 -2020 0 0 {name=p3 lab=CODE1}
C {ipin.sym} 40 -1980 0 0 {name=p4 lab=CODE0}
C {opin.sym} 1700 -2100 0 0 {name=p5 lab=VTUNE}
C {opin.sym} 1700 -2060 0 0 {name=p6 lab=VFIX}
C {iopin.sym} 40 -1900 0 0 {name=p7 lab=VDD}
C {iopin.sym} 40 -80 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1840 0 0 {name=M1 l=0.35u w=3.15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -1840 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 220 -1870 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -1840 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -1810 2 0 {name=l4 lab=TOP}
T {replica, W = 3.15u, L = 0.35u, ng = 3   three fingers of the cell's tuned load device} 260 -1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -1700 0 0 {name=R16 w=1.5e-6 l=15.63e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1730 2 0 {name=l5 lab=TOP}
C {lab_pin.sym} 200 -1670 2 0 {name=l6 lab=T15}
T {2.7 kohm   sets the top of the window, 113 ps at tt (drawn core)} 260 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -1600 0 0 {name=R15 w=3e-6 l=1.531e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1630 2 0 {name=l7 lab=T15}
C {lab_pin.sym} 200 -1570 2 0 {name=l8 lab=T14}
C {sg13g2_pr/rppd.sym} 200 -1500 0 0 {name=R14 w=3e-6 l=1.517e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1530 2 0 {name=l9 lab=T14}
C {lab_pin.sym} 200 -1470 2 0 {name=l10 lab=T13}
C {sg13g2_pr/rppd.sym} 200 -1400 0 0 {name=R13 w=3e-6 l=1.534e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1430 2 0 {name=l11 lab=T13}
C {lab_pin.sym} 200 -1370 2 0 {name=l12 lab=T12}
C {sg13g2_pr/rppd.sym} 200 -1300 0 0 {name=R12 w=3e-6 l=1.538e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1330 2 0 {name=l13 lab=T12}
C {lab_pin.sym} 200 -1270 2 0 {name=l14 lab=T11}
C {sg13g2_pr/rppd.sym} 200 -1200 0 0 {name=R11 w=3e-6 l=1.504e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1230 2 0 {name=l15 lab=T11}
C {lab_pin.sym} 200 -1170 2 0 {name=l16 lab=T10}
C {sg13g2_pr/rppd.sym} 200 -1100 0 0 {name=R10 w=3e-6 l=1.501e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1130 2 0 {name=l17 lab=T10}
C {lab_pin.sym} 200 -1070 2 0 {name=l18 lab=T9}
C {sg13g2_pr/rppd.sym} 200 -1000 0 0 {name=R9 w=3e-6 l=1.141e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1030 2 0 {name=l19 lab=T9}
C {lab_pin.sym} 200 -970 2 0 {name=l20 lab=T8}
C {sg13g2_pr/rppd.sym} 200 -900 0 0 {name=R8 w=4.5e-6 l=1.387e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -930 2 0 {name=l21 lab=T8}
C {lab_pin.sym} 200 -870 2 0 {name=l22 lab=T7}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=R7 w=4.5e-6 l=1.408e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -830 2 0 {name=l23 lab=T7}
C {lab_pin.sym} 200 -770 2 0 {name=l24 lab=T6}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=R6 w=4.5e-6 l=1.419e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -730 2 0 {name=l25 lab=T6}
C {lab_pin.sym} 200 -670 2 0 {name=l26 lab=T5}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=R5 w=4.5e-6 l=1.422e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -630 2 0 {name=l27 lab=T5}
C {lab_pin.sym} 200 -570 2 0 {name=l28 lab=T4}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=R4 w=4.5e-6 l=0.604e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -530 2 0 {name=l29 lab=T4}
C {lab_pin.sym} 200 -470 2 0 {name=l30 lab=T3}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R3 w=4.5e-6 l=0.604e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 2 0 {name=l31 lab=T3}
C {lab_pin.sym} 200 -370 2 0 {name=l32 lab=T2}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2 w=4.5e-6 l=0.599e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 2 0 {name=l33 lab=T2}
C {lab_pin.sym} 200 -270 2 0 {name=l34 lab=T1}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R1 w=4.5e-6 l=0.593e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 2 0 {name=l35 lab=T1}
C {lab_pin.sym} 200 -170 2 0 {name=l36 lab=T0}
T {segments of about 50 ohm (codes 0 to 4) and 130 ohm (codes 5 to 15)   1.7 and 4.3 mV at tt, steps of 2 and 3 to 5 ps, fine at the bottom where the pulse at ss_cold grows fastest, and long above so that ff_cold, whose window is the narrowest, reaches 75 ps at code 12} 260 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R17 w=1.5e-6 l=10.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 2 0 {name=l37 lab=T0}
C {lab_pin.sym} 400 -170 2 0 {name=l38 lab=TR}
C {sg13g2_pr/rhigh.sym} 560 -200 0 0 {name=R19 w=2e-6 l=0.79e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -230 2 0 {name=l199 lab=TR}
C {lab_pin.sym} 560 -170 2 0 {name=l198 lab=VFIX}
T {1.9 kohm rppd and 0.64 kohm rhigh (R19)   place VFIX so that code 0 gives 59 ps at tt. R19's -2300 ppm/K narrows the window at hot and widens it at cold, so code 0 still forms a full pulse at ss_cold while ss_hot reaches 68 ps} 460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R18 w=0.75e-6 l=26.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 2 0 {name=l39 lab=VFIX}
C {lab_pin.sym} 400 -70 2 0 {name=l40 lab=VSS}
T {9.3 kohm   string current 33 uA at tt} 460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1840 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1840 0 0 {name=l41 lab=CODE0}
C {lab_pin.sym} 620 -1870 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 620 -1840 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} 620 -1810 2 0 {name=l44 lab=C0B}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1740 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1740 0 0 {name=l45 lab=CODE0}
C {lab_pin.sym} 620 -1770 2 0 {name=l46 lab=C0B}
C {lab_pin.sym} 620 -1740 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 -1710 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1840 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -1840 0 0 {name=l49 lab=CODE1}
C {lab_pin.sym} 820 -1870 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 820 -1840 2 0 {name=l51 lab=VDD}
C {lab_pin.sym} 820 -1810 2 0 {name=l52 lab=C1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1740 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1740 0 0 {name=l53 lab=CODE1}
C {lab_pin.sym} 820 -1770 2 0 {name=l54 lab=C1B}
C {lab_pin.sym} 820 -1740 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 820 -1710 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1840 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -1840 0 0 {name=l57 lab=CODE2}
C {lab_pin.sym} 1020 -1870 2 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1020 -1840 2 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 -1810 2 0 {name=l60 lab=C2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1740 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -1740 0 0 {name=l61 lab=CODE2}
C {lab_pin.sym} 1020 -1770 2 0 {name=l62 lab=C2B}
C {lab_pin.sym} 1020 -1740 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 -1710 2 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1840 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -1840 0 0 {name=l65 lab=CODE3}
C {lab_pin.sym} 1220 -1870 2 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1220 -1840 2 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1220 -1810 2 0 {name=l68 lab=C3B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1740 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -1740 0 0 {name=l69 lab=CODE3}
C {lab_pin.sym} 1220 -1770 2 0 {name=l70 lab=C3B}
C {lab_pin.sym} 1220 -1740 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 -1710 2 0 {name=l72 lab=VSS}
T {code complements, minimum inverters   the pins are static} 600 -1680 0 0 0.2 0.2 {}
T {switch tree, NMOS W = 0.3u, L = 0.13u   every tap stays below 0.6 V, at least 0.6 V under the gate at each corner, and no DC current flows} 600 -1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1500 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1500 0 0 {name=l73 lab=C0B}
C {lab_pin.sym} 620 -1530 2 0 {name=l74 lab=T0}
C {lab_pin.sym} 620 -1500 2 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 -1470 2 0 {name=l76 lab=L1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1420 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1420 0 0 {name=l77 lab=CODE0}
C {lab_pin.sym} 620 -1450 2 0 {name=l78 lab=T1}
C {lab_pin.sym} 620 -1420 2 0 {name=l79 lab=VSS}
C {lab_pin.sym} 620 -1390 2 0 {name=l80 lab=L1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1320 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1320 0 0 {name=l81 lab=C0B}
C {lab_pin.sym} 620 -1350 2 0 {name=l82 lab=T2}
C {lab_pin.sym} 620 -1320 2 0 {name=l83 lab=VSS}
C {lab_pin.sym} 620 -1290 2 0 {name=l84 lab=L1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1240 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1240 0 0 {name=l85 lab=CODE0}
C {lab_pin.sym} 620 -1270 2 0 {name=l86 lab=T3}
C {lab_pin.sym} 620 -1240 2 0 {name=l87 lab=VSS}
C {lab_pin.sym} 620 -1210 2 0 {name=l88 lab=L1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1140 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1140 0 0 {name=l89 lab=C0B}
C {lab_pin.sym} 620 -1170 2 0 {name=l90 lab=T4}
C {lab_pin.sym} 620 -1140 2 0 {name=l91 lab=VSS}
C {lab_pin.sym} 620 -1110 2 0 {name=l92 lab=L1_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1060 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1060 0 0 {name=l93 lab=CODE0}
C {lab_pin.sym} 620 -1090 2 0 {name=l94 lab=T5}
C {lab_pin.sym} 620 -1060 2 0 {name=l95 lab=VSS}
C {lab_pin.sym} 620 -1030 2 0 {name=l96 lab=L1_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -960 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -960 0 0 {name=l97 lab=C0B}
C {lab_pin.sym} 620 -990 2 0 {name=l98 lab=T6}
C {lab_pin.sym} 620 -960 2 0 {name=l99 lab=VSS}
C {lab_pin.sym} 620 -930 2 0 {name=l100 lab=L1_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -880 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -880 0 0 {name=l101 lab=CODE0}
C {lab_pin.sym} 620 -910 2 0 {name=l102 lab=T7}
C {lab_pin.sym} 620 -880 2 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 -850 2 0 {name=l104 lab=L1_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -780 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -780 0 0 {name=l105 lab=C0B}
C {lab_pin.sym} 620 -810 2 0 {name=l106 lab=T8}
C {lab_pin.sym} 620 -780 2 0 {name=l107 lab=VSS}
C {lab_pin.sym} 620 -750 2 0 {name=l108 lab=L1_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -700 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -700 0 0 {name=l109 lab=CODE0}
C {lab_pin.sym} 620 -730 2 0 {name=l110 lab=T9}
C {lab_pin.sym} 620 -700 2 0 {name=l111 lab=VSS}
C {lab_pin.sym} 620 -670 2 0 {name=l112 lab=L1_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l113 lab=C0B}
C {lab_pin.sym} 620 -630 2 0 {name=l114 lab=T10}
C {lab_pin.sym} 620 -600 2 0 {name=l115 lab=VSS}
C {lab_pin.sym} 620 -570 2 0 {name=l116 lab=L1_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -520 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -520 0 0 {name=l117 lab=CODE0}
C {lab_pin.sym} 620 -550 2 0 {name=l118 lab=T11}
C {lab_pin.sym} 620 -520 2 0 {name=l119 lab=VSS}
C {lab_pin.sym} 620 -490 2 0 {name=l120 lab=L1_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -420 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -420 0 0 {name=l121 lab=C0B}
C {lab_pin.sym} 620 -450 2 0 {name=l122 lab=T12}
C {lab_pin.sym} 620 -420 2 0 {name=l123 lab=VSS}
C {lab_pin.sym} 620 -390 2 0 {name=l124 lab=L1_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -340 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -340 0 0 {name=l125 lab=CODE0}
C {lab_pin.sym} 620 -370 2 0 {name=l126 lab=T13}
C {lab_pin.sym} 620 -340 2 0 {name=l127 lab=VSS}
C {lab_pin.sym} 620 -310 2 0 {name=l128 lab=L1_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -240 0 0 {name=l129 lab=C0B}
C {lab_pin.sym} 620 -270 2 0 {name=l130 lab=T14}
C {lab_pin.sym} 620 -240 2 0 {name=l131 lab=VSS}
C {lab_pin.sym} 620 -210 2 0 {name=l132 lab=L1_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -160 0 0 {name=l133 lab=CODE0}
C {lab_pin.sym} 620 -190 2 0 {name=l134 lab=T15}
C {lab_pin.sym} 620 -160 2 0 {name=l135 lab=VSS}
C {lab_pin.sym} 620 -130 2 0 {name=l136 lab=L1_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1460 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -1460 0 0 {name=l137 lab=C1B}
C {lab_pin.sym} 920 -1490 2 0 {name=l138 lab=L1_0}
C {lab_pin.sym} 920 -1460 2 0 {name=l139 lab=VSS}
C {lab_pin.sym} 920 -1430 2 0 {name=l140 lab=L2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1280 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -1280 0 0 {name=l141 lab=CODE1}
C {lab_pin.sym} 920 -1310 2 0 {name=l142 lab=L1_1}
C {lab_pin.sym} 920 -1280 2 0 {name=l143 lab=VSS}
C {lab_pin.sym} 920 -1250 2 0 {name=l144 lab=L2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1100 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -1100 0 0 {name=l145 lab=C1B}
C {lab_pin.sym} 920 -1130 2 0 {name=l146 lab=L1_2}
C {lab_pin.sym} 920 -1100 2 0 {name=l147 lab=VSS}
C {lab_pin.sym} 920 -1070 2 0 {name=l148 lab=L2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -920 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -920 0 0 {name=l149 lab=CODE1}
C {lab_pin.sym} 920 -950 2 0 {name=l150 lab=L1_3}
C {lab_pin.sym} 920 -920 2 0 {name=l151 lab=VSS}
C {lab_pin.sym} 920 -890 2 0 {name=l152 lab=L2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -740 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -740 0 0 {name=l153 lab=C1B}
C {lab_pin.sym} 920 -770 2 0 {name=l154 lab=L1_4}
C {lab_pin.sym} 920 -740 2 0 {name=l155 lab=VSS}
C {lab_pin.sym} 920 -710 2 0 {name=l156 lab=L2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -560 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -560 0 0 {name=l157 lab=CODE1}
C {lab_pin.sym} 920 -590 2 0 {name=l158 lab=L1_5}
C {lab_pin.sym} 920 -560 2 0 {name=l159 lab=VSS}
C {lab_pin.sym} 920 -530 2 0 {name=l160 lab=L2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -380 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -380 0 0 {name=l161 lab=C1B}
C {lab_pin.sym} 920 -410 2 0 {name=l162 lab=L1_6}
C {lab_pin.sym} 920 -380 2 0 {name=l163 lab=VSS}
C {lab_pin.sym} 920 -350 2 0 {name=l164 lab=L2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l165 lab=CODE1}
C {lab_pin.sym} 920 -230 2 0 {name=l166 lab=L1_7}
C {lab_pin.sym} 920 -200 2 0 {name=l167 lab=VSS}
C {lab_pin.sym} 920 -170 2 0 {name=l168 lab=L2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1370 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -1370 0 0 {name=l169 lab=C2B}
C {lab_pin.sym} 1220 -1400 2 0 {name=l170 lab=L2_0}
C {lab_pin.sym} 1220 -1370 2 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1220 -1340 2 0 {name=l172 lab=L3_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1010 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -1010 0 0 {name=l173 lab=CODE2}
C {lab_pin.sym} 1220 -1040 2 0 {name=l174 lab=L2_1}
C {lab_pin.sym} 1220 -1010 2 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 -980 2 0 {name=l176 lab=L3_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -650 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -650 0 0 {name=l177 lab=C2B}
C {lab_pin.sym} 1220 -680 2 0 {name=l178 lab=L2_2}
C {lab_pin.sym} 1220 -650 2 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1220 -620 2 0 {name=l180 lab=L3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -290 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -290 0 0 {name=l181 lab=CODE2}
C {lab_pin.sym} 1220 -320 2 0 {name=l182 lab=L2_3}
C {lab_pin.sym} 1220 -290 2 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1220 -260 2 0 {name=l184 lab=L3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1190 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -1190 0 0 {name=l185 lab=C3B}
C {lab_pin.sym} 1520 -1220 2 0 {name=l186 lab=L3_0}
C {lab_pin.sym} 1520 -1190 2 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1520 -1160 2 0 {name=l188 lab=VTUNE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -470 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -470 0 0 {name=l189 lab=CODE3}
C {lab_pin.sym} 1520 -500 2 0 {name=l190 lab=L3_1}
C {lab_pin.sym} 1520 -470 2 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1520 -440 2 0 {name=l192 lab=VTUNE}
C {sg13g2_pr/cap_cmim.sym} 1700 -900 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -930 2 0 {name=l193 lab=VDD}
C {lab_pin.sym} 1700 -870 2 0 {name=l194 lab=VTUNE}
C {sg13g2_pr/cap_cmim.sym} 1700 -700 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -730 2 0 {name=l195 lab=VDD}
C {lab_pin.sym} 1700 -670 2 0 {name=l196 lab=VFIX}
T {cap_cmim 25u x 25u, 0.94 pF, returned to VDD   the loads see VDD - VCTRL, so supply bounce does not move their overdrive} 1560 -640 0 0 0.2 0.2 {}
