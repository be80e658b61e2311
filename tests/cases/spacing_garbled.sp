* Netlist with a transistor line that lost its model and fin count
.subckt top vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=4
Nn out in vss l=20n
.ends top
