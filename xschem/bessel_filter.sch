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
T {Third-order Bessel bandpass for current drive into 50 ohm, in modified ladder form after "A 9-pJ/Pulse 1.42-Vpp
OOK CMOS UWB Pulse Generator for the 3.1-10.6-GHz FCC Band" (Bourdel et al., Section III, Table 1 and Fig. 5).
Values come from python/biedgepulser/filter_design.py: prototype g = 1.4631, 0.8427, 0.2926, band transform
at 7 GHz with 7 GHz of -3 dB width, then a fit of this seven-element ladder inside 0.4 to 1.5 nH that follows
the target within 0.5 dB in band, and the 0.43 pF drain node taken out of Cp1 (doc/filter.rst).
The inductors are lumped models (Q = 10 at 6.5 GHz). Capacitors are square cap_cmim, side for 1.5 fF/um2 plus 40 aF/um of edge.} -360 -100 0 0 0.2 0.2 {}

T {input resonator} 0 -300 0 0 0.3 0.3 {}
C {xschem/inductor_q10.sym} 60 -200 0 0 {name=L1 l=0.83n spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 60 -170 0 1 {name=l2 lab=VDDRF}
C {sg13g2_pr/cap_cmim.sym} 180 -200 0 0 {name=C1 model=cap_cmim w=14.21e-6 l=14.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -230 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 180 -170 0 1 {name=l4 lab=VDDRF}
T {Lp1 = 0.83n   returns to VDDRF and biases the driver drain} 60 -140 0 0 0.2 0.2 {}
T {Cp1 = 305f    0.735 pF of node capacitance less 0.43 pF of drain node (driver and its strap)} 60 -115 0 0 0.2 0.2 {}

T {series resonator} 600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 660 -200 0 0 {name=C2 model=cap_cmim w=16.70e-6 l=16.70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -230 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 660 -170 0 1 {name=l6 lab=N2}
C {xschem/inductor_q10.sym} 780 -200 0 0 {name=L2 l=1.5n spiceprefix=X}
C {lab_pin.sym} 780 -230 0 1 {name=l7 lab=N2}
C {lab_pin.sym} 780 -170 0 1 {name=l8 lab=N3}
T {Cs1 = 421f    also blocks the drain bias from N3} 660 -140 0 0 0.2 0.2 {}
T {Ls1 = 1.5n    at the top of the usable range} 660 -115 0 0 0.2 0.2 {}

T {output resonator} 1200 -300 0 0 0.3 0.3 {}
C {xschem/inductor_q10.sym} 1260 -200 0 0 {name=L3 l=1.5n spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 1 {name=l9 lab=N3}
C {lab_pin.sym} 1260 -170 0 1 {name=l10 lab=VSSRF}
C {sg13g2_pr/cap_cmim.sym} 1380 -200 0 0 {name=C4 model=cap_cmim w=11.67e-6 l=11.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 1 {name=l11 lab=N3}
C {lab_pin.sym} 1380 -170 0 1 {name=l12 lab=VSSRF}
T {Lp2 = 1.5n    the prototype asks 3.9 nH, so the fit holds it at the top of the range} 1260 -140 0 0 0.2 0.2 {}
T {Cp2 = 206f    Lp2 and Cp2 return to VSSRF, not VDDRF: VDDRF bounce reached OUT through them and left
only 1.7 dB under the mask at 1.6 GHz (ff_cold), against 10.5 dB with this return} 1260 -115 0 0 0.2 0.2 {}

T {output coupling} 1800 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -200 0 0 {name=C5 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -230 0 1 {name=l13 lab=N3}
C {lab_pin.sym} 1860 -170 0 1 {name=l14 lab=OUT}
T {C3 = 2.0p   the series output capacitor of the modified ladder, at its 2 pF bound: the fit wants the
50 ohm level at N3, which a smaller C3 would raise} 1860 -140 0 0 0.2 0.2 {}

T {wire loads} 2300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2320 -200 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l15 lab=N3}
C {lab_pin.sym} 2320 -170 0 1 {name=l16 lab=VSSRF}
C {sg13g2_pr/cap_cpara.sym} 2440 -200 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2440 -230 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 2440 -170 0 1 {name=l18 lab=VSSRF}
T {C = 20f   N3 between the inductors} 2300 -140 0 0 0.2 0.2 {}
T {C = 20f   OUT route to the pad} 2300 -115 0 0 0.2 0.2 {}
