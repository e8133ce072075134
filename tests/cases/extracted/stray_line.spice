.subckt stray_line A Y VDD VDDV VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u
L0 A Y 1n
.ends stray_line
