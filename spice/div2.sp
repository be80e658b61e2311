* TSPC divide-by-2
.subckt div2 vddq vss ck q qb

* input stage, transparent while ck is low (a = not s)
* Every clocked and data device is 2 fins of lvt. Tap to q is then 36 ps at ss, well inside
* the 91 ps half period of a 5.5 GHz clock, and the clock pin stays at 8 fins of gate.
np1 x1 s vddq vddq pmos_lvt l=20n nfin=2
np2 a ck x1 vddq pmos_lvt l=20n nfin=2
nn1 a s vss vss nmos_lvt l=20n nfin=2

* precharged stage, evaluates on the rising edge of ck
np3 b ck vddq vddq pmos_lvt l=20n nfin=2
nn2 b a x2 vss nmos_lvt l=20n nfin=2
nn3 x2 ck vss vss nmos_lvt l=20n nfin=2

* output stage, s toggles on every rising edge of ck and is held while ck is low
np4 s b vddq vddq pmos_lvt l=20n nfin=2
nn4 s ck x3 vss nmos_lvt l=20n nfin=2
nn5 x3 b vss vss nmos_lvt l=20n nfin=2

* output buffers
* q drives five flip-flop clock pins of the counter and one of the controller (about 3 fF),
* so its inverter has 4 fins. The first inverter keeps the load on the dynamic node s to
* 2 fins. qb is one small stage later than q and carries the same 4-fin driver.
np5 sb s vddq vddq pmos_lvt l=20n nfin=2
nn6 sb s vss vss nmos_lvt l=20n nfin=2
np6 q sb vddq vddq pmos_lvt l=20n nfin=4
nn7 q sb vss vss nmos_lvt l=20n nfin=4
np7 t sb vddq vddq pmos_lvt l=20n nfin=1
nn8 t sb vss vss nmos_lvt l=20n nfin=1
np8 qb t vddq vddq pmos_lvt l=20n nfin=4
nn9 qb t vss vss nmos_lvt l=20n nfin=4

* wire load
cw1 x1 vss {cwire*cscale}
cw2 a vss {cwire*cscale}
cw3 b vss {cwire*cscale}
cw4 x2 vss {cwire*cscale}
cw5 s vss {cwire*cscale}
cw6 x3 vss {cwire*cscale}
cw7 sb vss {cwire*cscale}
cw8 t vss {cwire*cscale}
.ends div2
