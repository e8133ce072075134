.subckt wire_resistor A Y VDD VDDV VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u
R0 A A_1 12.5
C0 A_1 Y 1f
.ends wire_resistor
