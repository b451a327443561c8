* seu_ff: a rising-edge flip-flop of two latches, master xm transparent while CLK is low and slave xs while it
* is high; the clock inverter's devices are added by the test after the latches are flattened
.subckt seu_ff D CLK Q VDD VSS
Xm D clkb mq VDD VSS skordel_dicelatch_1
Xs mq CLK Q VDD VSS skordel_dicelatch_1
.ends
