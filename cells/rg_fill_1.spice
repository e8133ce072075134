* rg_fill_1: filler, rails, wells and implants only
.subckt rg_fill_1 VDD VDDV VSS
.ends rg_fill_1
