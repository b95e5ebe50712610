v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decoupling} -360 -300 0 0 0.5 0.5 {}
C {iopin.sym} -360 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -260 -220 0 0 {name=p3 lab=VDDRF}
C {iopin.sym} -260 -180 0 0 {name=p4 lab=VSSRF}
T {Each domain has an undamped section, which supplies the pulse, and a larger bulk section behind rppd.
The bulk section damps the ring of the package feeds with the decoupling to a loop Q under 1 at every corner,
because an undamped ring near 1 GHz would put lines into the 0.96 to 1.61 GHz mask.
Every capacitor is a 75 x 75 um cap_cmim (8.45 pF), the largest valid side.} -360 -120 0 0 0.2 0.2 {}

T {RF, undamped} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 -200 0 0 {name=C1 model=cap_cmim w=75e-6 l=75e-6 m=15 spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l1 lab=VDDRF}
C {lab_pin.sym} 60 -170 0 1 {name=l2 lab=VSSRF}
T {m = 15   127 pF, keeps the VDDRF droop under 3% during the drain pulse at ff_cold} 80 -150 0 0 0.2 0.2 {}

T {RF, damped bulk} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 40 0 0 {name=C2 model=cap_cmim w=75e-6 l=75e-6 m=42 spiceprefix=X}
C {lab_pin.sym} 60 10 0 1 {name=l3 lab=VDDRF}
C {lab_pin.sym} 60 70 0 1 {name=l4 lab=RFBULK}
C {sg13g2_pr/rppd.sym} 60 160 0 0 {name=R1 w=40e-6 l=0.65e-6 model=rppd body=VSSRF spiceprefix=X b=0 m=3}
C {lab_pin.sym} 60 130 0 1 {name=l5 lab=RFBULK}
C {lab_pin.sym} 60 190 0 1 {name=l6 lab=VSSRF}
T {m = 42   355 pF, near three times the undamped section} 80 90 0 0 0.2 0.2 {}
T {w = 40u, l = 0.65u, m = 3   2.0 ohm, loop Q 0.84 at 0.43 GHz with 0.5 nH and 0.1 nH of feeds,
0.91 at either passive corner} 80 210 0 0 0.2 0.2 {}

T {core, undamped} 700 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 760 -200 0 0 {name=C3 model=cap_cmim w=75e-6 l=75e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 760 -230 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 760 -170 0 1 {name=l8 lab=VSS}
T {m = 12   101 pF, the delay cells and the edge gate draw 30 mA edges from the core supply} 780 -150 0 0 0.2 0.2 {}

T {core, damped bulk} 700 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 760 40 0 0 {name=C4 model=cap_cmim w=75e-6 l=75e-6 m=30 spiceprefix=X}
C {lab_pin.sym} 760 10 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 760 70 0 1 {name=l10 lab=COREBULK}
C {sg13g2_pr/rppd.sym} 760 160 0 0 {name=R2 w=20e-6 l=0.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 760 130 0 1 {name=l11 lab=COREBULK}
C {lab_pin.sym} 760 190 0 1 {name=l12 lab=VSS}
T {m = 30   253 pF} 780 90 0 0 0.2 0.2 {}
T {w = 20u, l = 0.7u, m = 4   3.2 ohm, loop Q 0.89 at 0.37 GHz with 1 nH of feeds,
under 0.96 at either passive corner} 780 210 0 0 0.2 0.2 {}

T {between the domains} 1400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1460 -200 0 0 {name=C5 model=cap_cmim w=75e-6 l=75e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1460 -170 0 1 {name=l14 lab=VSSRF}
T {m = 2   17 pF. Without it the core domain rings against the RF domain near 20 GHz
through its two 0.5 nH feeds and the first buffer stage, which takes its input from the core domain,
and the ring puts 1.7 V across that stage at ff_cold} 1480 100 0 0 0.2 0.2 {}
