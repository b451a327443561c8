* one resistance to charge Q and another to discharge it, so that rising and falling delays differ
.subckt rc_latch D LOAD Q VDD VSS
Bq D Q I = V(D,Q) > 0 ? V(D,Q) / 10e3 : V(D,Q) / 30e3
.ends
.subckt rc_kit Q D GATE VDD VSS
Bq D Q I = V(D,Q) > 0 ? V(D,Q) / 20e3 : V(D,Q) / 5e3
.ends
