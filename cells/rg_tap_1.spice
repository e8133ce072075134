* rg_tap_1: NWell tie to VDD and substrate tie to VSS
.subckt rg_tap_1 VDD VDDV VSS
.ends rg_tap_1
