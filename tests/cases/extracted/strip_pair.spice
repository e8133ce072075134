* a drain strip just past the limit that Magic split between two 0.42 um devices
.subckt strip_pair A B Y VDD VDDV VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.286p pd=2.2u as=0.1428p ps=1.52u w=0.42u l=0.13u
X1 Y B VSS VSS sg13_lv_nmos ad=0.286p pd=2.2u as=0.1428p ps=1.52u w=0.42u l=0.13u
.ends strip_pair
