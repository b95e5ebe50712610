v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bessel bandpass filter} -360 -300 0 0 0.5 0.5 {}
C {iopin.sym} -360 -220 0 0 {name=p1 lab=IN}
C {opin.sym} -260 -220 0 0 {name=p2 lab=OUT}
C {iopin.sym} -260 -180 0 0 {name=p3 lab=VDDRF}
C {iopin.sym} -260 -140 0 0 {name=p4 lab=VSSRF}
T {Third-order Bessel bandpass in modified ladder form, after "A 9-pJ/Pulse 1.42-Vpp OOK CMOS UWB Pulse Generator
for the 3.1-10.6-GHz FCC Band" (Bourdel et al., Section III and Table 1), refitted in transient with the cascoded driver.
All shunt elements return to VDDRF, and Lp1 biases the driver drain. The inductors are lumped models (Q = 10 at 6.5 GHz).
Its own transimpedance peaks near 7.3 GHz rather than 6.5 GHz, to offset the roll-off of the drain current pulse,
so the output pulse spans 3.3 to 10 GHz at -10 dB.
Capacitors are square cap_cmim, side = size for 1.5 fF/um2 plus 40 aF/um of edge.} -360 -100 0 0 0.2 0.2 {}

T {input resonator} 0 -300 0 0 0.3 0.3 {}
C {xschem/inductor_q10.sym} 60 -200 0 0 {name=L1 l=1.11n spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 60 -170 0 1 {name=l2 lab=VDDRF}
C {sg13g2_pr/cap_cmim.sym} 180 -200 0 0 {name=C1 model=cap_cmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -230 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 180 -170 0 1 {name=l4 lab=VDDRF}
T {Lp1 = 1.11n   above the 0.46 nH of the reference, so less current builds up in Lp1 during the pulse
and the drain overshoot stays under the 1.5 V rating at ff_cold} 60 -140 0 0 0.2 0.2 {}
T {Cp1 = 167f    with about 0.3 pF of driver drain it tunes Lp1 to the band} 60 -100 0 0 0.2 0.2 {}

T {series resonator} 600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 660 -200 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -230 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 660 -170 0 1 {name=l6 lab=N2}
C {xschem/inductor_q10.sym} 780 -200 0 0 {name=L2 l=0.44n spiceprefix=X}
C {lab_pin.sym} 780 -230 0 1 {name=l7 lab=N2}
C {lab_pin.sym} 780 -170 0 1 {name=l8 lab=N3}
T {Cs1 = 603f} 660 -140 0 0 0.2 0.2 {}
T {Ls1 = 0.44n   near the low end of the usable range, tilts the band up against the roll-off of the 75 ps pulse} 660 -115 0 0 0.2 0.2 {}

T {output resonator} 1200 -300 0 0 0.3 0.3 {}
C {xschem/inductor_q10.sym} 1260 -200 0 0 {name=L3 l=0.63n spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 1 {name=l9 lab=N3}
C {lab_pin.sym} 1260 -170 0 1 {name=l10 lab=VDDRF}
C {sg13g2_pr/cap_cmim.sym} 1380 -200 0 0 {name=C4 model=cap_cmim w=15.8e-6 l=15.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 1 {name=l11 lab=N3}
C {lab_pin.sym} 1380 -170 0 1 {name=l12 lab=VDDRF}
T {Lp2 = 0.63n} 1260 -140 0 0 0.2 0.2 {}
T {Cp2 = 377f} 1260 -115 0 0 0.2 0.2 {}

T {output coupling} 1800 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -200 0 0 {name=C5 model=cap_cmim w=17.6e-6 l=17.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -230 0 1 {name=l13 lab=N3}
C {lab_pin.sym} 1860 -170 0 1 {name=l14 lab=OUT}
T {C3 = 467f   kept under 0.5 pF, because the supply bounce reaches OUT through C3
and a larger value puts it into the 0.96 to 1.61 GHz mask} 1860 -140 0 0 0.2 0.2 {}

T {wire loads} 2300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2320 -200 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l15 lab=N3}
C {lab_pin.sym} 2320 -170 0 1 {name=l16 lab=VSSRF}
C {sg13g2_pr/cap_cpara.sym} 2440 -200 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2440 -230 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 2440 -170 0 1 {name=l18 lab=VSSRF}
T {C = 20f   N3 between the inductors} 2300 -140 0 0 0.2 0.2 {}
T {C = 20f   OUT route to the pad} 2300 -115 0 0 0.2 0.2 {}
