v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pulse buffer} -360 -300 0 0 0.5 0.5 {}
C {ipin.sym} -360 -220 0 0 {name=p1 lab=IN}
C {opin.sym} -260 -220 0 0 {name=p2 lab=OUT}
C {iopin.sym} -260 -180 0 0 {name=p3 lab=VDD}
C {iopin.sym} -260 -140 0 0 {name=p4 lab=VSS}
C {iopin.sym} -260 -100 0 0 {name=p5 lab=VDDRF}
C {iopin.sym} -260 -60 0 0 {name=p6 lab=VSSRF}
T {Only two stages are used, both on VDDRF, because each stage in this kit narrows a 75 ps pulse.
Fan-outs of 2.6 and about 1 keep the driver gate edges short enough that a 75 ps pulse reaches 0.93 of VDDRF at ss_hot.
VDD carries no device. With VDD at 0, IN stays low, so OUT and the driver gate stay low.} -360 -20 0 0 0.2 0.2 {}

T {first stage} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=M1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -230 0 1 {name=l1 lab=VDDRF}
C {lab_pin.sym} 40 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 80 -200 0 1 {name=l3 lab=VDDRF}
C {lab_pin.sym} 80 -170 0 1 {name=l4 lab=INB}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -60 0 0 {name=M2 l=0.13u w=88u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -90 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 40 -60 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 80 -60 0 1 {name=l7 lab=VSSRF}
C {lab_pin.sym} 80 -30 0 1 {name=l8 lab=VSSRF}
T {Wp = 160u, ng = 80   ends the pulse at INB about as fast as M2 starts it} 120 -250 0 0 0.2 0.2 {}
T {Wn = 88u, ng = 44    light on Y, and still pulls INB fully low in a 60 ps pulse at ss_cold} 120 -130 0 0 0.2 0.2 {}
T {L = 0.13u            minimum length in every stage} 120 -105 0 0 0.2 0.2 {}

T {output stage} 500 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=M3 l=0.13u w=240u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 1 {name=l9 lab=VDDRF}
C {lab_pin.sym} 540 -200 0 0 {name=l10 lab=INB}
C {lab_pin.sym} 580 -200 0 1 {name=l11 lab=VDDRF}
C {lab_pin.sym} 580 -170 0 1 {name=l12 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -60 0 0 {name=M4 l=0.13u w=110u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -90 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 540 -60 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 580 -60 0 1 {name=l15 lab=VSSRF}
C {lab_pin.sym} 580 -30 0 1 {name=l16 lab=VSSRF}
T {Wp = 240u, ng = 120  the driver gate and its strap (about 0.45 pF) rise at full height in a 60 ps pulse at ss_cold, while INB stays light enough not to narrow the pulse} 620 -250 0 0 0.2 0.2 {}
T {Wn = 110u, ng = 55   ends the drain current about as sharply as it starts} 620 -130 0 0 0.2 0.2 {}

T {wire loads} 1000 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1020 -200 0 0 {name=C1 model=cparasitic C=110f spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l17 lab=INB}
C {lab_pin.sym} 1020 -170 0 1 {name=l18 lab=VSSRF}
C {sg13g2_pr/cap_cpara.sym} 1140 -200 0 0 {name=C2 model=cparasitic C=120f spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 1140 -170 0 1 {name=l20 lab=VSSRF}
T {C = 110f  INB, mostly its drain straps beside the VDDRF and VSSRF straps (drawn core)} 1000 -140 0 0 0.2 0.2 {}
T {C = 120f  OUT strap across the driver fingers (drawn core)} 1000 -115 0 0 0.2 0.2 {}
