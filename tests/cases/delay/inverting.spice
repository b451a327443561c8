* Q is the complement of D
.subckt inverting_latch D LOAD Q VDD VSS
Bq Q VSS V = V(VDD,VSS) - V(D,VSS)
.ends
