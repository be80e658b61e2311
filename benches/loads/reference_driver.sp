* Reference driver of the benches: the reference's source resistance and two
* inverters of kit devices, so the detector's clock input sees a real edge.
.subckt reference_driver vddq vss src out
rsrc src in 200 $ source resistance of an on-chip reference buffer
Nd1n mid in vss vss nmos_lvt nfin=2 l=20n $ first inverter, light load on the source
Nd1p mid in vddq vddq pmos_lvt nfin=2 l=20n $ equal to the N so both edges match
Nd2n out mid vss vss nmos_lvt nfin=4 l=20n $ twice the first, for the detector's clock input
Nd2p out mid vddq vddq pmos_lvt nfin=4 l=20n $ equal to the N so both edges match
cwin in vss {cwire*cscale} $ wire load of each node
cwmid mid vss {cwire*cscale}
cwout out vss {cwire*cscale}
.ends reference_driver
