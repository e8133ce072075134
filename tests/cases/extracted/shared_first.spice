* a VSS column that Magic split between a 0.42 um and a 0.74 um device, the wider partner first
.subckt shared_first A B C D Y Z VDD VDDV VSS
X0 Z C VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.21p ps=1.42u w=0.74u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.21p ps=1.42u w=0.42u l=0.13u
X2 Y B VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.21p ps=1.42u w=0.52u l=0.13u
X3 Y D VDDV VDD sg13_lv_pmos ad=0.21p pd=1.42u as=0.1428p ps=1.52u w=0.42u l=0.13u
.ends shared_first
