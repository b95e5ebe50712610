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
The sections are thin-oxide MOS capacitors in inversion, about 12.5 fF/um2 against 1.5 fF/um2 of MIM.
The RF ones are NMOS on the substrate at VSSRF and the core ones PMOS in their own n-well at VDD,
so the core sections put no charge into the RF ground. L = 2 um and 5 um fingers keep the channel
resistance of each section near 0.1 ohm, under its damping resistor.} -360 -120 0 0 0.2 0.2 {}

T {RF, undamped} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -200 0 0 {name=M1 l=2u w=5250u ng=1050 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -200 0 0 {name=lM1g lab=VDDRF}
C {lab_pin.sym} 80 -230 0 1 {name=lM1d lab=VSSRF}
C {lab_pin.sym} 80 -170 0 1 {name=lM1s lab=VSSRF}
C {lab_pin.sym} 80 -200 0 1 {name=lM1b lab=VSSRF}
T {w = 5250u, l = 2u, ng = 1050   131 pF at 1.08 V, keeps the VDDRF droop under 3% during the drain pulse} 120 -210 0 0 0.2 0.2 {}

T {RF, damped bulk} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 40 0 0 {name=M2 l=2u w=14000u ng=2800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 40 0 0 {name=lM2g lab=RFBULK}
C {lab_pin.sym} 80 10 0 1 {name=lM2d lab=VSSRF}
C {lab_pin.sym} 80 70 0 1 {name=lM2s lab=VSSRF}
C {lab_pin.sym} 80 40 0 1 {name=lM2b lab=VSSRF}
T {w = 14000u, l = 2u, ng = 2800   350 pF, near three times the undamped section} 120 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 160 0 0 {name=R1 w=40e-6 l=0.65e-6 model=rppd body=VSSRF spiceprefix=X b=0 m=3}
C {lab_pin.sym} 80 130 0 1 {name=lR1p lab=VDDRF}
C {lab_pin.sym} 80 190 0 1 {name=lR1m lab=RFBULK}
T {w = 40u, l = 0.65u, m = 3   2.0 ohm, loop Q under 1 near 0.43 GHz with 0.5 nH and 0.1 nH of feeds} 120 150 0 0 0.2 0.2 {}

T {core, undamped} 700 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=M3 l=2u w=4000u ng=800 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -200 0 0 {name=lM3g lab=VSS}
C {lab_pin.sym} 780 -230 0 1 {name=lM3s lab=VDD}
C {lab_pin.sym} 780 -170 0 1 {name=lM3d lab=VDD}
C {lab_pin.sym} 780 -200 0 1 {name=lM3b lab=VDD}
T {w = 4000u, l = 2u, ng = 800   98 pF, the delay cells and the edge gate draw 30 mA edges from the core supply} 820 -210 0 0 0.2 0.2 {}

T {core, damped bulk} 700 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 40 0 0 {name=M4 l=2u w=10000u ng=2000 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 40 0 0 {name=lM4g lab=COREBULK}
C {lab_pin.sym} 780 10 0 1 {name=lM4s lab=VDD}
C {lab_pin.sym} 780 70 0 1 {name=lM4d lab=VDD}
C {lab_pin.sym} 780 40 0 1 {name=lM4b lab=VDD}
T {w = 10000u, l = 2u, ng = 2000   246 pF} 820 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 160 0 0 {name=R2 w=20e-6 l=0.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 780 130 0 1 {name=lR2p lab=COREBULK}
C {lab_pin.sym} 780 190 0 1 {name=lR2m lab=VSS}
T {w = 20u, l = 0.7u, m = 4   3.2 ohm, loop Q under 1 near 0.37 GHz with 1 nH of feeds} 820 150 0 0 0.2 0.2 {}

T {between the domains} 1400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1460 -200 0 0 {name=C5 model=cap_cmim w=75e-6 l=75e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1460 -170 0 1 {name=l10 lab=VSSRF}
T {m = 2   17 pF of MIM, because nothing biases a MOS capacitor between two grounds.
Without it the core domain rings against the RF domain near 20 GHz
through its two 0.5 nH feeds and the first buffer stage, which takes its input from the core domain,
and the ring puts 1.7 V across that stage at ff_cold} 1480 -150 0 0 0.2 0.2 {}
