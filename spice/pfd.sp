* Phase-frequency detector
.subckt pfd vddq vss ref fb up upb dn dnb

* state flip-flops, cleared together through rst
* The keepers and the reset loop leave the operating point ill-posed, so a deck
* starts the detector from uic, a supply ramp or initial conditions with both sides
* clear. From node sets alone the operating point can settle with up and dn at mid-rail.
xffup vddq vss ref rst rup qnup pfd_flop
xffdn vddq vss fb rst rdn qndn pfd_flop

* up and upb through two matched stages
Nupgn tup vddq qnup vss nmos_rvt nfin=3 l=20n $ passes qnup's fall, so up rises with upb's fall; two fins left upb 2.5 ps early at tt
Nupgp tup vss qnup vddq pmos_rvt nfin=2 l=20n $ passes qnup's rise in step with Nupin
Nupin iup qnup vss vss nmos_rvt nfin=3 l=20n $ sets upb's rise against up's fall
Nupip iup qnup vddq vddq pmos_rvt nfin=4 l=20n $ sets upb's fall against up's rise; three fins left it 2.5 ps late at ss
Nudn up tup vss vss nmos_rvt nfin=6 l=20n $ drives the pump's 32 gate fins
Nudp up tup vddq vddq pmos_rvt nfin=6 l=20n $ equal to the N so both edges match
Nubn upb iup vss vss nmos_rvt nfin=6 l=20n $ same as Nudn
Nubp upb iup vddq vddq pmos_rvt nfin=6 l=20n $ same as Nudp

* dn and dnb, the same stages
Ndngn tdn vddq qndn vss nmos_rvt nfin=5 l=20n $ wider than Nupgn, because the pump's dn inverters slow dn more than its gates slow up; three fins left dn 0.83 ps short at ss
Ndngp tdn vss qndn vddq pmos_rvt nfin=2 l=20n $ same as Nupgp
Ndnin idn qndn vss vss nmos_rvt nfin=3 l=20n $ same as Nupin
Ndnip idn qndn vddq vddq pmos_rvt nfin=4 l=20n $ same as Nupip
Nddn dn tdn vss vss nmos_rvt nfin=6 l=20n $ same as Nudn
Nddp dn tdn vddq vddq pmos_rvt nfin=6 l=20n $ same as Nudp
Ndbn dnb idn vss vss nmos_rvt nfin=6 l=20n $ same as Nudn
Ndbp dnb idn vddq vddq pmos_rvt nfin=6 l=20n $ same as Nudp

* reset when both are set, then the reset delay
Nurn rup qnup vss vss nmos_rvt nfin=1 l=20n $ reset path and keeper feedback, kept off the pump load
Nurp rup qnup vddq vddq pmos_rvt nfin=1 l=20n $ equal to the N
Ndrn rdn qndn vss vss nmos_rvt nfin=1 l=20n $ same as Nurn
Ndrp rdn qndn vddq vddq pmos_rvt nfin=1 l=20n $ same as Nurp
Nrn1 rstn rup rmid vss nmos_rvt nfin=2 l=20n $ series pair, twice the fins of a single N
Nrn2 rmid rdn vss vss nmos_rvt nfin=2 l=20n $ second of the pair
Nrp1 rstn rup vddq vddq pmos_rvt nfin=1 l=20n $ one fin, the release edge has the whole cycle
Nrp2 rstn rdn vddq vddq pmos_rvt nfin=1 l=20n $ same as Nrp1
Nd1na del1 rstn d1n vss nmos_rvt nfin=1 l=20n $ delay stage, a two-finger stack for 40 ps of pulse at ff
Nd1nb d1n rstn vss vss nmos_rvt nfin=1 l=20n $ second finger
Nd1pa del1 rstn d1p vddq pmos_rvt nfin=1 l=20n $ delay stage, a two-finger stack as the N
Nd1pb d1p rstn vddq vddq pmos_rvt nfin=1 l=20n $ second finger
Nd2n del2 del1 vss vss nmos_rvt nfin=1 l=20n $ delay stage, minimum size
Nd2p del2 del1 vddq vddq pmos_rvt nfin=1 l=20n $ delay stage, minimum size
Nd3n rst del2 vss vss nmos_rvt nfin=2 l=20n $ drives both flip-flops' clear inputs
Nd3p rst del2 vddq vddq pmos_rvt nfin=2 l=20n $ equal to the N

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
cw10 rmid vss {cwire*cscale}
cw11 del1 vss {cwire*cscale}
cw12 del2 vss {cwire*cscale}
cw13 rst vss {cwire*cscale}
cw14 d1n vss {cwire*cscale}
cw15 d1p vss {cwire*cscale}
.ends pfd

* Resettable flip-flop with D tied high
* qn falls on the rising clock edge and rises while rst is high. q is the
* inverse of qn from outside and closes the keeper that holds qn both ways.
.subckt pfd_flop vddq vss ck rst q qn
Np1 x1 rst vddq vddq pmos_rvt nfin=1 l=20n $ precharge stack, x has a half cycle to rise
Np2 x ck x1 vddq pmos_rvt nfin=1 l=20n $ second of the stack
Nn1 x rst vss vss nmos_rvt nfin=2 l=20n $ clears x within the reset delay
Np3 qn x vddq vddq pmos_rvt nfin=2 l=20n $ raises qn at clear
Nn2 qn ck m vss nmos_rvt nfin=2 l=20n $ clock edge sets qn through the series pair
Nn3 m x vss vss nmos_rvt nfin=2 l=20n $ second of the pair
Nkn1 qn q kn vss nmos_rvt nfin=1 l=20n $ keeper, a two-finger stack so the set and clear edges win
Nkn2 kn q vss vss nmos_rvt nfin=1 l=20n $ second finger
Nkp1 qn q kp vddq pmos_rvt nfin=1 l=20n $ keeper, holds qn high while ck is low after a clear
Nkp2 kp q vddq vddq pmos_rvt nfin=1 l=20n $ second finger
cw1 x1 vss {cwire*cscale}
cw2 x vss {cwire*cscale}
cw3 m vss {cwire*cscale}
cw4 kn vss {cwire*cscale}
cw5 kp vss {cwire*cscale}
.ends pfd_flop
