v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Driver} -360 -300 0 0 0.5 0.5 {}
C {iopin.sym} -360 -220 0 0 {name=p1 lab=D}
C {ipin.sym} -360 -180 0 0 {name=p2 lab=G}
C {iopin.sym} -260 -220 0 0 {name=p3 lab=VDDRF}
C {iopin.sym} -260 -180 0 0 {name=p4 lab=VSSRF}
T {The gate has no bias, so the driver conducts only during the pulse (class C).
The drain rings about VDDRF through Lp1. At ff_cold it bottoms out near 0.25 V and the current compresses,
and at ss_hot it stays linear. The drain peak after the pulse (VDDRF + 1.45 V at ff_cold) sets the stress.} -360 -120 0 0 0.2 0.2 {}

T {cascode, isolated p-well} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -200 0 0 {name=M2 l=0.13u w=560u ng=280 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -230 0 1 {name=l1 lab=D}
C {lab_pin.sym} 40 -200 0 0 {name=l2 lab=VDDRF}
C {lab_pin.sym} 80 -200 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 80 -170 0 1 {name=l4 lab=MID}
T {W = 560u, ng = 280   wide, so MID stays low during the pulse and the drain can swing down to 0.25 V
before the current compresses. Its drain is most of the 0.43 pF taken out of Cp1} 120 -250 0 0 0.2 0.2 {}
T {L = 0.13u            minimum length, its gate is static on VDDRF} 120 -225 0 0 0.2 0.2 {}
T {bulk on MID          drawn in its own p-well over nBuLay (nmosi), so its drain-bulk voltage equals its drain-source
voltage (1.46 V at most, ff_cold). With the bulk on VSSRF it would be the whole drain peak of 2.75 V.} 120 -200 0 0 0.2 0.2 {}

T {switch} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 40 0 0 {name=M1 l=0.13u w=116u ng=58 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 10 0 1 {name=l5 lab=MID}
C {lab_pin.sym} 40 40 0 0 {name=l6 lab=G}
C {lab_pin.sym} 80 40 0 1 {name=l7 lab=VSSRF}
C {lab_pin.sym} 80 70 0 1 {name=l8 lab=VSSRF}
T {W = 116u, ng = 58    sets the drive: 110u gave 0.92 Vpp at ss_hot and 1.43 V on the cascode at ff_cold,
130u gave 1.04 Vpp and 1.52 V (pulse bench). The gate takes 162 fF of charge per volt at tt, against 403 fF
for the former 280u switch. With it the ss_hot trim lands at 75.4 ps, where the 280u switch left 84.9 ps} 120 -10 0 0 0.2 0.2 {}
T {L = 0.13u            minimum length for the fastest turn-on} 120 15 0 0 0.2 0.2 {}

T {MID lift} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 240 0 0 {name=M3 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 210 0 1 {name=l13 lab=VDDRF}
C {lab_pin.sym} 40 240 0 0 {name=l14 lab=D}
C {lab_pin.sym} 80 240 0 1 {name=l15 lab=MID}
C {lab_pin.sym} 80 270 0 1 {name=l16 lab=MID}
T {W = 40u, ng = 20     gate on D, in the cascode p-well. When the drain rings up after the pulse it lifts MID
toward VDDRF within tens of ps, so the cascode drain-source voltage follows its drain-gate voltage instead
of the full drain peak. It loads D (about 30 fF, inside the drain node taken out of Cp1) and not the gate.} 120 190 0 0 0.2 0.2 {}

T {wire loads} 600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 620 -200 0 0 {name=C1 model=cparasitic C=180f spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=MID}
C {lab_pin.sym} 620 -170 0 1 {name=l10 lab=VSSRF}
C {sg13g2_pr/cap_cpara.sym} 740 -200 0 0 {name=C2 model=cparasitic C=170f spiceprefix=X}
C {lab_pin.sym} 740 -230 0 1 {name=l11 lab=D}
C {lab_pin.sym} 740 -170 0 1 {name=l12 lab=VSSRF}
C {sg13g2_pr/cap_cpara.sym} 860 -200 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l17 lab=VDDRF}
C {lab_pin.sym} 860 -170 0 1 {name=l18 lab=MID}
T {C = 180f  MID straps between the switch and cascode rows (drawn core)} 600 -140 0 0 0.2 0.2 {}
T {C = 170f  D trunk to the filter (drawn core)} 600 -115 0 0 0.2 0.2 {}
T {C = 50f   estimate of the cascode p-well to nBuLay junction, about 500 um2} 600 -90 0 0 0.2 0.2 {}
