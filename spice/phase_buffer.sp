* Phase buffer
.subckt phase_buffer vddl vss in out

* input stage
* The ring swings from its virtual ground (about 0.26 V at tt) to vddq, which leaves
* this PMOS little gate drive. P/N of 4:2 balances the stage and puts its threshold
* near the middle of the ring swing. The threshold tracks vddl, so on the rising
* (sampling) edge a higher vddl moves the crossing later while the faster stages
* move the edge earlier, and the two shifts oppose each other.
Nip mid in vddl vddl pmos_lvt l=20n nfin=4 $ matched edges at mid for a 0.26 V low level
Nin mid in vss vss nmos_lvt l=20n nfin=2 $ 2 fins keep the ring node load small

* output stage
Nop out mid vddl vddl pmos_lvt l=20n nfin=7 $ 7:7 matches rise and fall within 0.7 ps at the pins
Non out mid vss vss nmos_lvt l=20n nfin=7 $ 7 ps edges into four 8-fin clock inputs

* wire load
Cwmid mid vss {cwire*cscale}
Cwout out vss {cwire*cscale}
.ends phase_buffer
