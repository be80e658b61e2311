* Inverter with a device of no gate length
.subckt inv_bare vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=20n
Nn y a vss vss nmos_lvt
+ nfin=2
.ends inv_bare
