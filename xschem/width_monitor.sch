v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Width monitor} -360 -300 0 0 0.5 0.5 {}
C {ipin.sym} -360 -220 0 0 {name=p1 lab=G}
C {opin.sym} -260 -220 0 0 {name=p2 lab=WMON}
C {iopin.sym} -260 -180 0 0 {name=p3 lab=VSSRF}
T {WMON settles to the driver gate voltage averaged over the clock period, f_CLK times the pulse area.
A tester reads it with a meter of 10 Mohm or more, at least 5 x 10 kohm x (34 pF + its own capacitance) after each code change.} -360 -120 0 0 0.2 0.2 {}

T {series resistor} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 40 -200 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=VSSRF spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -230 0 1 {name=l1 lab=G}
C {lab_pin.sym} 40 -170 0 1 {name=l2 lab=WMON}
T {w = 0.5u, l = 19u   10 kohm, so a 10 Mohm meter reads 0.1% low and 100 pF of tester at the pin still settles in 7 us} 80 -210 0 0 0.2 0.2 {}

T {averaging capacitor} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 40 0 0 {name=C1 model=cap_cmim w=75e-6 l=75e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 40 10 0 1 {name=l3 lab=WMON}
C {lab_pin.sym} 40 70 0 1 {name=l4 lab=VSSRF}
T {75u x 75u, m = 4   34 pF, tau = 0.34 us alone, ripple of one pulse about 0.3 mV around the 9 mV mean} 80 30 0 0 0.2 0.2 {}
