* Two-level netlist for the expansion tests
.subckt inv vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=4 $ comment after a device
Nn out in vss vss nmos_lvt
+ l=20n nfin=2
Cw out vss {cwire*cscale}
.ends inv

* a pair of inverters with an inner node
.subckt pair vdd vss a y
x1 vdd vss a mid inv
x2 vdd vss mid y inv
Rload y vss 10k
.ends pair

.subckt top vdd vss in out
xp vdd vss in out pair
Nkeep out in 0 vss nmos_slvt l=20n nfin=1
.ends top
