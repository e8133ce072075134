.subckt bad_capacitor A Y VDD VDDV VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u
C0 A Y 3.5e-1.7
.ends bad_capacitor
