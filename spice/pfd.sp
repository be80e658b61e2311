* Phase-frequency detector
.subckt pfd vddq vss ref fb up upb dn dnb

* state flip-flops, cleared together through rstn
xffup vss vddq ref vddq rstn vddq qnup DFFASRHQNx1_ASAP7_75t_R
xffdn vss vddq fb vddq rstn vddq qndn DFFASRHQNx1_ASAP7_75t_R

* up and upb through two matched stages
* Each output comes from an INVx2 whose input is one stage from qnup: a transmission
* gate for up, an inverter for upb. With the pump's 32 input fins on each output the
* complements cross within 1.5 ps of each other on both edges at every corner.
Nupgn tup vddq qnup vss nmos_rvt nfin=2 l=20n $ passes the falling edge as fast as the inverter's P raises iup
Nupgp tup vss qnup vddq pmos_rvt nfin=2 l=20n $ passes the rising edge as fast as the inverter's N lowers iup
Nupin iup qnup vss vss nmos_rvt nfin=3 l=20n $ sets the lag of up's falling edge
Nupip iup qnup vddq vddq pmos_rvt nfin=4 l=20n $ sets the lag of up's rising edge
xupdrv vss vddq tup up INVx2_ASAP7_75t_R
xupbdrv vss vddq iup upb INVx2_ASAP7_75t_R

* dn and dnb, the same stages
Ndngn tdn vddq qndn vss nmos_rvt nfin=2 l=20n $ same as Nupgn
Ndngp tdn vss qndn vddq pmos_rvt nfin=2 l=20n $ same as Nupgp
Ndnin idn qndn vss vss nmos_rvt nfin=3 l=20n $ same as Nupin
Ndnip idn qndn vddq vddq pmos_rvt nfin=4 l=20n $ same as Nupip
xdndrv vss vddq tdn dn INVx2_ASAP7_75t_R
xdnbdrv vss vddq idn dnb INVx2_ASAP7_75t_R

* reset when both are set
* The NAND takes its own inverters off qnup and qndn, so the reset loop does not
* carry the pass gate or the pump load. The loop runs through the flip-flops' slow
* clear (RESETN to QN is about 100 ps at ss), which gives a shortest pulse of about
* 74 ps at ff and 143 ps at ss. Any further stage in the loop would push ss past 150 ps.
Nurn rup qnup vss vss nmos_rvt nfin=2 l=20n $ two fins drive the NAND input within the reset budget
Nurp rup qnup vddq vddq pmos_rvt nfin=2 l=20n $ equal to the N
Ndrn rdn qndn vss vss nmos_rvt nfin=2 l=20n $ same as Nurn
Ndrp rdn qndn vddq vddq pmos_rvt nfin=2 l=20n $ same as Nurp
xrst vss vddq rup rdn rstn NAND2xp5_ASAP7_75t_R

* wire load
cw1 qnup vss {cwire*cscale}
cw2 qndn vss {cwire*cscale}
cw3 rstn vss {cwire*cscale}
cw4 tup vss {cwire*cscale}
cw5 iup vss {cwire*cscale}
cw6 tdn vss {cwire*cscale}
cw7 idn vss {cwire*cscale}
cw8 rup vss {cwire*cscale}
cw9 rdn vss {cwire*cscale}
.ends pfd
