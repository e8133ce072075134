* inverter whose NMOS drain stops just short of the limit
.subckt under A Y VDD VDDV VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2852p pd=2.2u as=0.1428p ps=1.52u w=0.42u l=0.13u
X1 Y A VDDV VDD sg13_lv_pmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u
C0 A Y 1.5e-16
C1 Y VSS 0.25f
.ends under
