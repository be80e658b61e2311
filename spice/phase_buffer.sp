* Phase buffer
.subckt phase_buffer vddq vddl vss in out

* input stage on the quiet supply
* The ring swings from its virtual ground (0.19 to 0.43 V over bands and corners) to
* vddq. A super-low-Vt PMOS against a stack of regular-Vt NMOS puts the threshold near
* 0.47 V at every corner, above the ring's low level at ff, where the ring swing is
* smallest. The stage sits on vddq with the ring. On vddl its gate charge moved with the
* lane supply and pulled the ring's frequency (4.8 ps pp open loop for 10 mV at 10 MHz,
* ss), and its threshold moved the crossing on the ring's slow edge.
Nip mid in vddq vddq pmos_slvt l=20n nfin=32 $ 32 and 12+12 fins keep the trip-point sigma near 3 mV
Nina mid in inm vss nmos_rvt l=20n nfin=12 $ stack and regular Vt lift the threshold
Ninb inm in vss vss nmos_rvt l=20n nfin=12

* output stage on the lane supply
Nop out mid vddl vddl pmos_lvt l=20n nfin=20 $ 20:10 offsets the slower fall at mid, pin edges within 0.8 ps
Non out mid vss vss nmos_lvt l=20n nfin=10 $ edges near 4 ps into four 8-fin clock inputs

* wire load
Cwmid mid vss {cwire*cscale}
Cwinm inm vss {cwire*cscale}
Cwout out vss {cwire*cscale}
.ends phase_buffer
