* skordel_tap_1: well and substrate tie
.subckt skordel_tap_1 VDD VSS
.ends
