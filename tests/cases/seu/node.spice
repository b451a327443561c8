* one storage node held by resistors, for the sense of the strike sources
.subckt node_cell D LOAD Q VDD VSS
Rup x1 VDD 100k
Rdown x1 VSS 100k
Cx x1 VSS 10f
Rq Q x1 1
.ends
