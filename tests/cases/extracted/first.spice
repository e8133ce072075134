* the larger area on the smaller diffusion length comes first
.subckt first A B nd VDD VDDV VSS
X0 nd A VSS VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.1428p ps=1.52u w=1u l=0.13u
X1 nd B VDDV VDD sg13_lv_pmos ad=0.21p pd=1.84u as=79.8f ps=0.8u w=0.42u l=0.13u
C0 nd A 1e-15
C1 B nd 2.5f
C2 nd VSS 0.5e-15
C3 A VSS 4e-15
Rfloat0 VSS 0 1e15
.ends first
