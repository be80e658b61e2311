* Sampler clock load
.subckt sampler_clock_load vddl vss clk

* clock tail
Ntail x clk vss vss nmos_lvt l=20n nfin=4

* precharge devices
* The internal pair shares one node with the tail, so their drains swing as in the
* sampler. The output pair keeps its node at vddl, because only one output falls in a
* cycle and late. This gives the buffer power within 2 % of the full sampler at tt.
Nprechon o clk vddl vddl pmos_lvt l=20n nfin=1
Nprechop o clk vddl vddl pmos_lvt l=20n nfin=1
Nprechxn x clk vddl vddl pmos_lvt l=20n nfin=1
Nprechxp x clk vddl vddl pmos_lvt l=20n nfin=1

* wire load
Cwx x vss {2*cwire*cscale}
Csx x vss 0.4f $ the sampler's input pair sources on its tail, 8 fins at about 0.05 fF each from the kit's oxide and overlap, not simulated; a bare tail aborted 3.3 ps steps
Cwo o vss {2*cwire*cscale}
.ends sampler_clock_load
