* skordel_fill_1: filler, rails and ties only
.subckt skordel_fill_1 VDD VSS
.ends
