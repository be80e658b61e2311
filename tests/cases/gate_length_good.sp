* Inverter with a pull-down of two stacked 20 nm fingers
.subckt inv_stack vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=20n
Nna y a mid vss nmos_lvt nfin=2 l = 20n $ upper finger
Nnb mid a vss vss nmos_lvt
+ nfin=2 l=2e-8
.ends inv_stack
.control
noise v(y) va dec 10 1k 1g
.endc
