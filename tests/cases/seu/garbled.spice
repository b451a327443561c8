* a netlist without the cell's subcircuit
.subckt other A Y
R1 A Y 1k
.ends
