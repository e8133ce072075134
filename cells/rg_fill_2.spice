* rg_fill_2: filler, rails, wells and implants only
.subckt rg_fill_2 VDD VDDV VSS
.ends rg_fill_2
