* Netlist whose top instantiates a subcircuit that is not defined
.subckt top vdd vss in out
xp vdd vss in out pair
.ends top
