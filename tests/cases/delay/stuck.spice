* Q tied low, so that the rising measure fails
.subckt stuck_latch D LOAD Q VDD VSS
Rq Q VSS 1k
Rd D VSS 100k
.ends
