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
The drain rings about VDDRF through Lp1. The cascode keeps every terminal pair of both devices under 1.5 V.} -360 -120 0 0 0.2 0.2 {}

T {cascode} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -200 0 0 {name=M2 l=0.13u w=560u ng=280 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -230 0 1 {name=l1 lab=D}
C {lab_pin.sym} 40 -200 0 0 {name=l2 lab=VDDRF}
C {lab_pin.sym} 80 -200 0 1 {name=l3 lab=VSSRF}
C {lab_pin.sym} 80 -170 0 1 {name=l4 lab=MID}
T {W = 560u, ng = 280   twice the switch. MID stays low during the pulse, so the switch keeps its current
at ss_hot, and the extra drain capacitance is taken out of Cp1} 120 -250 0 0 0.2 0.2 {}
T {L = 0.13u            minimum length, its gate is static on VDDRF} 120 -225 0 0 0.2 0.2 {}

T {switch} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 40 0 0 {name=M1 l=0.13u w=280u ng=140 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 10 0 1 {name=l5 lab=MID}
C {lab_pin.sym} 40 40 0 0 {name=l6 lab=G}
C {lab_pin.sym} 80 40 0 1 {name=l7 lab=VSSRF}
C {lab_pin.sym} 80 70 0 1 {name=l8 lab=VSSRF}
T {W = 280u, ng = 140   peak 29 mA at ss_hot, 42 mA at tt and 57 mA at ff_cold with the filter in place.
More width loads the gate and slows its pulse at ss_hot, so the current does not grow} 120 -10 0 0 0.2 0.2 {}
T {L = 0.13u            minimum length for the fastest turn-on} 120 15 0 0 0.2 0.2 {}

T {wire loads} 600 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=MID}
C {lab_pin.sym} 620 -170 0 1 {name=l10 lab=VSSRF}
C {lab_pin.sym} 740 -230 0 1 {name=l11 lab=D}
C {lab_pin.sym} 740 -170 0 1 {name=l12 lab=VSSRF}
T {C = 10f   MID strap between the devices} 600 -140 0 0 0.2 0.2 {}
T {C = 40f   D route to the filter} 600 -115 0 0 0.2 0.2 {}
