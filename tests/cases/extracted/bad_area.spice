.subckt bad_area A Y VDD VDDV VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.14x4p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u
.ends bad_area
