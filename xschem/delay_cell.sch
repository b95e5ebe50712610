v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell} 0 -1160 0 0 0.6 0.6 {}
T {XN and XP rise through their loads and fall through the tail. Each output edge is set by the rising node only, because the NAND latch ignores the early falling node.} 0 -1100 0 0 0.25 0.25 {}
C {ipin.sym} 40 -960 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 -920 0 0 {name=p2 lab=INN}
C {opin.sym} 2300 -960 0 0 {name=p3 lab=OUTP}
C {opin.sym} 2300 -920 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 40 -880 0 0 {name=p5 lab=VCTRL}
C {iopin.sym} 40 -1040 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -80 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 160 -660 0 0 {name=R1 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -690 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} 160 -630 2 0 {name=l2 lab=NREF}
T {l = 150u, w = 0.5u   78 kohm, about 9.6 uA reference at tt} 40 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -300 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -300 0 0 {name=l3 lab=NREF}
C {lab_pin.sym} 180 -330 2 0 {name=l4 lab=NREF}
C {lab_pin.sym} 180 -300 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 180 -270 2 0 {name=l6 lab=VSS}
T {W = 1u, L = 0.5u   reference diode, one tail finger} 40 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M2 l=0.5u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l7 lab=NREF}
C {lab_pin.sym} 420 -330 2 0 {name=l8 lab=TAIL}
C {lab_pin.sym} 420 -300 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 420 -270 2 0 {name=l10 lab=VSS}
T {W = 24u, ng = 24   24 fingers of the reference, about 225 uA at tt and 130 uA at ss_cold, well above the load current} 300 -180 0 0 0.2 0.2 {}
T {L = 0.5u            mirror accuracy} 300 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -480 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 420 -510 2 0 {name=l12 lab=XN}
C {lab_pin.sym} 420 -450 2 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 420 -480 2 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -480 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 660 -510 2 0 {name=l16 lab=XP}
C {lab_pin.sym} 660 -450 2 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 660 -480 2 0 {name=l18 lab=VSS}
T {W = 2u, L = 0.13u   full tail switched with the low node under 0.1 V} 380 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -760 0 0 {name=M31 l=1.42u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -760 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 440 -760 2 0 {name=l136 lab=VDD}
C {lab_pin.sym} 440 -790 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 440 -730 2 0 {name=l20 lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -760 0 0 {name=M32 l=1.42u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -760 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 680 -760 2 0 {name=l138 lab=VDD}
C {lab_pin.sym} 680 -790 2 0 {name=l21 lab=VDD}
C {lab_pin.sym} 680 -730 2 0 {name=l22 lab=XP}
T {W = 1.2u, L = 1.42u   fixed load, gate on VSS, carries most of the charging current at full drive like an inverter, so the delay follows MOS speed as the edge gate and buffer do} 380 -680 0 0 0.2 0.2 {}
T {W/L sets the window, 69 to 108 ps at tt, and the long channel keeps its mismatch near that of the detectors} 380 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -920 0 0 {name=M5 l=0.35u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -920 0 0 {name=l23 lab=VCTRL}
C {lab_pin.sym} 420 -950 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 420 -920 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 420 -890 2 0 {name=l26 lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -920 0 0 {name=M6 l=0.35u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -920 0 0 {name=l27 lab=VCTRL}
C {lab_pin.sym} 660 -950 2 0 {name=l28 lab=VDD}
C {lab_pin.sym} 660 -920 2 0 {name=l29 lab=VDD}
C {lab_pin.sym} 660 -890 2 0 {name=l30 lab=XP}
T {W = 1.05u, L = 0.35u  tuned load, equal to one finger of the DAC replica} 380 -860 0 0 0.2 0.2 {}
T {L = 0.35u            shorter L lowers the cold corner scale, longer L lowers mismatch} 380 -835 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -620 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 800 -650 2 0 {name=l31 lab=XN}
C {lab_pin.sym} 800 -590 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 -620 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 880 -650 2 0 {name=l33 lab=XP}
C {lab_pin.sym} 880 -590 2 0 {name=l34 lab=VSS}
T {route of XN and XP, 6 fF each (drawn core)} 760 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -920 0 0 {name=M8 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -920 0 0 {name=l35 lab=XN}
C {lab_pin.sym} 1020 -950 2 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1020 -920 2 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1020 -890 2 0 {name=l38 lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -800 0 0 {name=M7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -800 0 0 {name=l39 lab=XN}
C {lab_pin.sym} 1020 -830 2 0 {name=l40 lab=SN}
C {lab_pin.sym} 1020 -800 2 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 -770 2 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -620 0 0 {name=M10 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -620 0 0 {name=l43 lab=XP}
C {lab_pin.sym} 1020 -650 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1020 -620 2 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1020 -590 2 0 {name=l46 lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=M9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 1020 -530 2 0 {name=l48 lab=SP}
C {lab_pin.sym} 1020 -500 2 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1020 -470 2 0 {name=l50 lab=VSS}
T {detectors, L = 0.3u   their gates are the fixed load of XN and XP, about 8 fF each, and the long channel keeps the trip mismatch low} 900 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -920 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -920 0 0 {name=l51 lab=SN}
C {lab_pin.sym} 1260 -950 2 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1260 -920 2 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1260 -890 2 0 {name=l54 lab=LN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -920 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -920 0 0 {name=l55 lab=LP}
C {lab_pin.sym} 1420 -950 2 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1420 -920 2 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1420 -890 2 0 {name=l58 lab=LN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -800 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -800 0 0 {name=l59 lab=SN}
C {lab_pin.sym} 1260 -830 2 0 {name=l60 lab=LN}
C {lab_pin.sym} 1260 -800 2 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1260 -770 2 0 {name=l62 lab=NA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -800 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -800 0 0 {name=l63 lab=LP}
C {lab_pin.sym} 1420 -830 2 0 {name=l64 lab=NA}
C {lab_pin.sym} 1420 -800 2 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1420 -770 2 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -620 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -620 0 0 {name=l67 lab=SP}
C {lab_pin.sym} 1260 -650 2 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1260 -620 2 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1260 -590 2 0 {name=l70 lab=LP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -620 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -620 0 0 {name=l71 lab=LN}
C {lab_pin.sym} 1420 -650 2 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1420 -620 2 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1420 -590 2 0 {name=l74 lab=LP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -500 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -500 0 0 {name=l75 lab=SP}
C {lab_pin.sym} 1260 -530 2 0 {name=l76 lab=LP}
C {lab_pin.sym} 1260 -500 2 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1260 -470 2 0 {name=l78 lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -500 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -500 0 0 {name=l79 lab=LN}
C {lab_pin.sym} 1420 -530 2 0 {name=l80 lab=NB}
C {lab_pin.sym} 1420 -500 2 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1420 -470 2 0 {name=l82 lab=VSS}
T {NAND latch, W = 2u   LN = not(SN and LP), LP = not(SP and LN), sized so that its own mismatch stays below the detectors'} 1200 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -920 0 0 {name=M20 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -920 0 0 {name=l83 lab=LP}
C {lab_pin.sym} 1680 -950 2 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1680 -920 2 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1680 -890 2 0 {name=l86 lab=DN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -800 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -800 0 0 {name=l87 lab=LP}
C {lab_pin.sym} 1680 -830 2 0 {name=l88 lab=DN1}
C {lab_pin.sym} 1680 -800 2 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1680 -770 2 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -620 0 0 {name=M22 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -620 0 0 {name=l91 lab=LN}
C {lab_pin.sym} 1680 -650 2 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1680 -620 2 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1680 -590 2 0 {name=l94 lab=DP1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -500 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -500 0 0 {name=l95 lab=LN}
C {lab_pin.sym} 1680 -530 2 0 {name=l96 lab=DP1}
C {lab_pin.sym} 1680 -500 2 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1680 -470 2 0 {name=l98 lab=VSS}
T {OUTN taper 12u/2u, 16u/64u, 440u/88u   skewed for the rising edge, the only one that times the pulse, with a falling edge that still settles within the shortest clock phase} 1560 -430 0 0 0.2 0.2 {}
T {440u PMOS   A feeds the edge gate's pulse current into Y, so it must stay near VDD while Y charges (A stalled at 0.9 V with 220u against the 280u gate)} 1560 -405 0 0 0.2 0.2 {}
T {OUTP drives only a 3 fF stub, so after DP1 (12u/2u), which matches DN1 for the latch, it stays at 2u/1u to save energy} 1560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -920 0 0 {name=M24 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -920 0 0 {name=l103 lab=DN1}
C {lab_pin.sym} 1920 -950 2 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1920 -920 2 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1920 -890 2 0 {name=l106 lab=DN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -800 0 0 {name=M23 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -800 0 0 {name=l107 lab=DN1}
C {lab_pin.sym} 1920 -830 2 0 {name=l108 lab=DN2}
C {lab_pin.sym} 1920 -800 2 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1920 -770 2 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -920 0 0 {name=M26 l=0.13u w=440u ng=220 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -920 0 0 {name=l111 lab=DN2}
C {lab_pin.sym} 2160 -950 2 0 {name=l112 lab=VDD}
C {lab_pin.sym} 2160 -920 2 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2160 -890 2 0 {name=l114 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -800 0 0 {name=M25 l=0.13u w=88u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -800 0 0 {name=l115 lab=DN2}
C {lab_pin.sym} 2160 -830 2 0 {name=l116 lab=OUTN}
C {lab_pin.sym} 2160 -800 2 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2160 -770 2 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -620 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -620 0 0 {name=l119 lab=DP1}
C {lab_pin.sym} 1920 -650 2 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1920 -620 2 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1920 -590 2 0 {name=l122 lab=DP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -500 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -500 0 0 {name=l123 lab=DP1}
C {lab_pin.sym} 1920 -530 2 0 {name=l124 lab=DP2}
C {lab_pin.sym} 1920 -500 2 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1920 -470 2 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -620 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -620 0 0 {name=l127 lab=DP2}
C {lab_pin.sym} 2160 -650 2 0 {name=l128 lab=VDD}
C {lab_pin.sym} 2160 -620 2 0 {name=l129 lab=VDD}
C {lab_pin.sym} 2160 -590 2 0 {name=l130 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -500 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -500 0 0 {name=l131 lab=DP2}
C {lab_pin.sym} 2160 -530 2 0 {name=l132 lab=OUTP}
C {lab_pin.sym} 2160 -500 2 0 {name=l133 lab=VSS}
C {lab_pin.sym} 2160 -470 2 0 {name=l134 lab=VSS}
