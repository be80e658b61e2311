* Ring tracking integrator
.subckt track vddq vss vctrl vpre hold nbias vtrk

* tail reference from nbias
Nrefa pref nbias refm1 vss nmos_lvt l=20n nfin=1 $ a stack of eight fingers of one fin takes 0.55 uA from nbias at tt
Nrefb refm1 nbias refm2 vss nmos_lvt l=20n nfin=1
Nrefc refm2 nbias refm3 vss nmos_lvt l=20n nfin=1
Nrefd refm3 nbias refm4 vss nmos_lvt l=20n nfin=1
Nrefe refm4 nbias refm5 vss nmos_lvt l=20n nfin=1
Nreff refm5 nbias refm6 vss nmos_lvt l=20n nfin=1
Nrefg refm6 nbias refm7 vss nmos_lvt l=20n nfin=1
Nrefh refm7 nbias vss vss nmos_lvt l=20n nfin=1
Nprefa pref pref prefm vddq pmos_lvt l=20n nfin=6 $ diode of the tail mirror, 6:1 into the tail
Nprefb prefm pref vddq vddq pmos_lvt l=20n nfin=6

* tail
* The integrator stays on while hold is high, because its nanoampere into the preset switch
* move vtrk by microvolts.
Ntaila tail pref tailm vddq pmos_lvt l=20n nfin=1 $ a sixth of the reference, 96 nA at tt
Ntailb tailm pref vddq vddq pmos_lvt l=20n nfin=1

* input pair, P for the low common mode
Nina da vctrl inam tail pmos_slvt l=20n nfin=4 $ weak inversion for a wide, predictable gm
Ninb inam vctrl tail tail pmos_slvt l=20n nfin=4
Ninc db vpre incm tail pmos_slvt l=20n nfin=4
Nind incm vpre tail tail pmos_slvt l=20n nfin=4

* output, each side divided by about 80
* The pair's currents are divided before they reach the capacitor, so its gm over
* the capacitor puts the outer loop near 4 kHz with a capacitor of a few pF. The
* outputs and the P mirror are stacks of four, because with two their drain voltage,
* far from that of their diodes, gave the integrator an offset of 12 mV fast and hot.
Nda da da dam vss nmos_rvt l=20n nfin=40 $ divider of the vctrl side, rvt for a tenth of lvt's leakage hot
Ndb dam da vss vss nmos_rvt l=20n nfin=40
Noaa z da oam1 vss nmos_rvt l=20n nfin=1 $ a stack of four fingers of one fin
Noab oam1 da oam2 vss nmos_rvt l=20n nfin=1
Noac oam2 da oam3 vss nmos_rvt l=20n nfin=1
Noad oam3 da vss vss nmos_rvt l=20n nfin=1
Nzaa z z zam1 vddq pmos_rvt l=20n nfin=1 $ turns the vctrl side into a source into vtrk
Nzab zam1 z zam2 vddq pmos_rvt l=20n nfin=1
Nzac zam2 z zam3 vddq pmos_rvt l=20n nfin=1
Nzad zam3 z vddq vddq pmos_rvt l=20n nfin=1
Nzca vtrk z zcm1 vddq pmos_rvt l=20n nfin=1
Nzcb zcm1 z zcm2 vddq pmos_rvt l=20n nfin=1
Nzcc zcm2 z zcm3 vddq pmos_rvt l=20n nfin=1
Nzcd zcm3 z vddq vddq pmos_rvt l=20n nfin=1
Ndc db db dcm vss nmos_rvt l=20n nfin=40 $ divider of the vpre side
Ndd dcm db vss vss nmos_rvt l=20n nfin=40
Noca vtrk db ocm1 vss nmos_rvt l=20n nfin=1
Nocb ocm1 db ocm2 vss nmos_rvt l=20n nfin=1
Nocc ocm2 db ocm3 vss nmos_rvt l=20n nfin=1
Nocd ocm3 db vss vss nmos_rvt l=20n nfin=1

* integrating capacitor with a zero
* The zero cancels the pole of the legs' gate filter, which has the same time constant,
* so the outer loop can cross above that pole. The capacitor is tied to
* vddq, the tracking devices' source, so a supply step moves their current little.
Rz vtrk ct {12meg*rscale} $ Rz Ct equal to Rf Cf of the legs' filter
Ct ct vddq {5p*cscale} $ a 15 pF capacitor took 225 ns to preset after power-up, beyond the 64-cycle Bias step
Nholdp holdb hold vddq vddq pmos_lvt l=20n nfin=1 $ logic only
Nholdn holdb hold vss vss nmos_lvt l=20n nfin=1 $ logic only
Nshortn ct hold vtrk vss nmos_lvt l=20n nfin=8 $ shorts Rz while hold is high, so the preset charges Ct at once
Nshortp ct holdb vtrk vddq pmos_lvt l=20n nfin=8 $ transmission gate, as the preset switch

* wire load
Cwvtrk vtrk vss {cwire*cscale}
Cwct ct vss {cwire*cscale}
Cwholdb holdb vss {cwire*cscale}
Cwpref pref vss {cwire*cscale}
Cwtail tail vss {cwire*cscale}
Cwda da vss {cwire*cscale}
Cwdb db vss {cwire*cscale}
Cwz z vss {cwire*cscale}
* stack middle nodes
Cwrefm1 refm1 vss {cwire*cscale}
Cwrefm2 refm2 vss {cwire*cscale}
Cwrefm3 refm3 vss {cwire*cscale}
Cwrefm4 refm4 vss {cwire*cscale}
Cwrefm5 refm5 vss {cwire*cscale}
Cwrefm6 refm6 vss {cwire*cscale}
Cwrefm7 refm7 vss {cwire*cscale}
Cwprefm prefm vss {cwire*cscale}
Cwtailm tailm vss {cwire*cscale}
Cwinam inam vss {cwire*cscale}
Cwincm incm vss {cwire*cscale}
Cwdam dam vss {cwire*cscale}
Cwdcm dcm vss {cwire*cscale}
Cwoam1 oam1 vss {cwire*cscale}
Cwoam2 oam2 vss {cwire*cscale}
Cwoam3 oam3 vss {cwire*cscale}
Cwzam1 zam1 vss {cwire*cscale}
Cwzam2 zam2 vss {cwire*cscale}
Cwzam3 zam3 vss {cwire*cscale}
Cwzcm1 zcm1 vss {cwire*cscale}
Cwzcm2 zcm2 vss {cwire*cscale}
Cwzcm3 zcm3 vss {cwire*cscale}
Cwocm1 ocm1 vss {cwire*cscale}
Cwocm2 ocm2 vss {cwire*cscale}
Cwocm3 ocm3 vss {cwire*cscale}
.ends track
