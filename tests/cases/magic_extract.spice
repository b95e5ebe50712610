* small flat extraction in the form Magic writes
.subckt pulse_core_flat IN OUT VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=0.17p pd=1.34u as=0.17p ps=1.34u w=0.5u l=0.13u M=4
X1 OUT IN VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
C0 OUT VSS 2.1f $ **FLOATING
C1 body_1 VSS 0.3f
.ends
