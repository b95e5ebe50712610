v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edge gate} -360 -300 0 0 0.5 0.5 {}
C {ipin.sym} -360 -220 0 0 {name=p1 lab=A}
C {ipin.sym} -360 -180 0 0 {name=p2 lab=B}
C {opin.sym} -260 -220 0 0 {name=p3 lab=Y}
C {iopin.sym} -260 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -260 -140 0 0 {name=p5 lab=VSS}

T {pull-up from A} -120 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=280u ng=140 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=B}
C {lab_pin.sym} 20 -80 0 1 {name=l3 lab=A}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=Y}
T {W = 280u, ng = 140   charges Y (first buffer stage, 380u of gate) from A, the slowest edge of the path at ss} 60 -150 0 0 0.2 0.2 {}
T {L = 0.13u           minimum length for the fastest edge} 60 -125 0 0 0.2 0.2 {}
T {body on A           its own well follows A, so no body effect delays the turn-on while A rises} 60 -100 0 0 0.2 0.2 {}

T {pull-down on B} -120 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=Y}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=VSS}
T {W = 120u, ng = 60   ends the pulse in about 30 ps against M1, which B turns off only late in its edge} 60 50 0 0 0.2 0.2 {}
T {L = 0.13u           minimum length} 60 75 0 0 0.2 0.2 {}

T {wire load} 400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 420 -100 0 0 {name=C1 model=cparasitic C=130f spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 420 -70 0 1 {name=l10 lab=VSS}
T {C = 130f  Y, the drain straps of both devices and the route to the buffer (drawn core)} 440 -40 0 0 0.2 0.2 {}
