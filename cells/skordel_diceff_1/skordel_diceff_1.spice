* skordel_diceff_1: rising-edge flip-flop, a DICE master and a DICE slave
.include ../skordel_dicelatch_1/skordel_dicelatch_1.spice

* the master is transparent while CLK is low, the slave while CLK is high
.subckt skordel_diceff_1 D CLK Q VDD VSS
XMNCLK clkb CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPCLK clkb CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xm D clkb mq VDD VSS skordel_dicelatch_1
Xs mq CLK Q VDD VSS skordel_dicelatch_1
.ends
