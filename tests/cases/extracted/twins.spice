* a port and an internal net whose names differ only in case
.subckt twins D Q VDD VDDV VSS
X0 d D VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u
X1 Q d VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u
C0 d VSS 1f
.ends twins
