* Inverter with a long pull-down
.subckt inv_long vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=20n
Nn y a vss vss nmos_lvt nfin=2 l=60n
.ends inv_long
