* Ring tracking integrator
.subckt track vddq vss vctrl vpre hold nbias vtrk

* tail reference from nbias
Nrefa pref nbias refm1 vss nmos_lvt l=20n nfin=1 $ a long stack of one fin takes a few hundred nA from nbias
Nrefb refm1 nbias refm2 vss nmos_lvt l=20n nfin=1
Nrefc refm2 nbias refm3 vss nmos_lvt l=20n nfin=1
Nrefd refm3 nbias refm4 vss nmos_lvt l=20n nfin=1
Nrefe refm4 nbias refm5 vss nmos_lvt l=20n nfin=1
Nreff refm5 nbias refm6 vss nmos_lvt l=20n nfin=1
Nrefg refm6 nbias refm7 vss nmos_lvt l=20n nfin=1
Nrefh refm7 nbias vss vss nmos_lvt l=20n nfin=1
Nprefa pref pref prefm vddq pmos_lvt l=20n nfin=4 $ diode of the tail mirror, 4:1 into the tail
Nprefb prefm pref vddq vddq pmos_lvt l=20n nfin=4

* tail
* The integrator stays on while hold is high, because its few nA into the preset switch
* move vtrk by microvolts.
Ntaila tail pref tailm vddq pmos_lvt l=20n nfin=1 $ a quarter of the reference
Ntailb tailm pref vddq vddq pmos_lvt l=20n nfin=1

* input pair, P for the low common mode
Nina da vctrl inam tail pmos_slvt l=20n nfin=4 $ weak inversion for a wide, predictable gm
Ninb inam vctrl tail tail pmos_slvt l=20n nfin=4
Ninc db vpre incm tail pmos_slvt l=20n nfin=4
Nind incm vpre tail tail pmos_slvt l=20n nfin=4

* output, each side divided by 40
* The pair's currents are divided before they reach the capacitor, so its gm over
* the capacitor puts the loop near a kilohertz with a capacitor of tens of pF.
Nda da da dam vss nmos_rvt l=20n nfin=40 $ 40:1 divider of the vctrl side, rvt for a tenth of lvt's leakage hot
Ndb dam da vss vss nmos_rvt l=20n nfin=40
Noa z da oam vss nmos_rvt l=20n nfin=1
Nob oam da vss vss nmos_rvt l=20n nfin=1
Nza z z zm vddq pmos_rvt l=20n nfin=1 $ turns the vctrl side into a source into vtrk
Nzb zm z vddq vddq pmos_rvt l=20n nfin=1
Nzc vtrk z zcm vddq pmos_rvt l=20n nfin=1
Nzd zcm z vddq vddq pmos_rvt l=20n nfin=1
Ndc db db dcm vss nmos_rvt l=20n nfin=40 $ 40:1 divider of the vpre side
Ndd dcm db vss vss nmos_rvt l=20n nfin=40
Noc vtrk db ocm vss nmos_rvt l=20n nfin=1
Nod ocm db vss vss nmos_rvt l=20n nfin=1

* integrating capacitor with a zero
* The zero cancels the pole of the legs' gate filter, which has the same resistor and
* capacitor, so the outer loop can cross above that pole. The capacitor is tied to
* vddq, the tracking devices' source, so a supply step moves their current little.
Rz vtrk ct {4meg*rscale} $ equal to the legs' filter resistor
Ct ct vddq {15p*cscale} $ equal to the legs' filter capacitor
Nshort ct hold vtrk vss nmos_lvt l=20n nfin=8 $ shorts Rz while hold is high, so the preset charges Ct at once

* wire load
Cwvtrk vtrk vss {cwire*cscale}
Cwct ct vss {cwire*cscale}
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
Cwoam oam vss {cwire*cscale}
Cwzm zm vss {cwire*cscale}
Cwzcm zcm vss {cwire*cscale}
Cwdcm dcm vss {cwire*cscale}
Cwocm ocm vss {cwire*cscale}
.ends track
