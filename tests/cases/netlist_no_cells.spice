* Netlist that holds none of the benches' cells
.subckt spare a b
r1 a b 1k
.ends spare
