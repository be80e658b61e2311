* Constant-gm bias and preset buffer

* Core current is n*Vt*ln(4)/Rs in weak inversion (gm/ID near 25), 4.5 uA at tt.
* It is PTAT over the scaled resistor, so it moves little over corners:
* 4.54 uA at tt, 4.91 uA at ss (105 C, Rs x1.15), 4.59 uA at ff (-20 C, Rs x0.85).
.subckt bias vddq vss en nbias pbias vpre

* enable inverter
Nenp enb en vddq vddq pmos_lvt nfin=1 l=20n
Nenn enb en vss vss nmos_lvt nfin=1 l=20n

* beta multiplier, 1:4 at l=40n so DIBL stays small
Nc1 ng ng vss vss nmos_lvt nfin=2 l=40n
Nc2 pg ng ns vss nmos_lvt nfin=8 l=40n
Rs ns vss {13.5k*rscale}
Nc3 ng pg vddq vddq pmos_lvt nfin=2 l=40n
Nc4 pg pg vddq vddq pmos_lvt nfin=2 l=40n

* clamp the core off while en is low
Ndn ng enb vss vss nmos_lvt nfin=1 l=20n
Ndp pg en vddq vddq pmos_lvt nfin=1 l=20n

* start-up
* The long pull-up gives 1.7 to 3 uA, so the core's copy of 10 uA or more
* holds sx near ground once it runs and the kick device stays off.
Nsu1 sx enb vddq vddq pmos_lvt nfin=1 l=500n
Nsu2 sx ng vss vss nmos_lvt nfin=8 l=20n
Nsu3 pg sx vss vss nmos_lvt nfin=1 l=40n
Nsu4 sx enb vss vss nmos_lvt nfin=1 l=20n

* output diodes for the users' mirrors, 4.5 uA each
Nop nbias pg vddq vddq pmos_lvt nfin=2 l=40n
Nnb nbias nbias vss vss nmos_lvt nfin=2 l=40n
Non pbias ng vss vss nmos_lvt nfin=2 l=40n
Npb pbias pbias vddq vddq pmos_lvt nfin=2 l=40n

* preset ladder, 2.5 uA
Nlad lt enb vddq vddq pmos_lvt nfin=4 l=20n
Rl1 lt tap {147k*rscale}
Rl2 tap vss {133k*rscale}

* preset amplifier, slvt pair for the 0.3 V input common mode
Nbt bt ng vss vss nmos_lvt nfin=2 l=40n
Nb1 bx tap bt vss nmos_slvt nfin=4 l=40n
Nb2 og vpre bt vss nmos_slvt nfin=4 l=40n
Nb3 bx bx vddq vddq pmos_lvt nfin=2 l=40n
Nb4 og bx vddq vddq pmos_lvt nfin=2 l=40n
Nbo og enb vss vss nmos_lvt nfin=1 l=20n
* The amplifier pole is kept dominant, so the loop is stable with vpre open
* and rings only mildly with 50 pF behind the hold switch.
Cog og vss {100f*cscale}

* follower output, 100 uA sink so a forced pump current can be absorbed
Nbf vddq og vpre vss nmos_slvt nfin=40 l=20n
Nbs vpre ng vss vss nmos_lvt nfin=44 l=40n

* wire load
Cw1 enb vss {cwire}
Cw2 ng vss {cwire}
Cw3 pg vss {cwire}
Cw4 ns vss {cwire}
Cw5 sx vss {cwire}
Cw6 nbias vss {cwire}
Cw7 pbias vss {cwire}
Cw8 lt vss {cwire}
Cw9 tap vss {cwire}
Cw10 bt vss {cwire}
Cw11 bx vss {cwire}
Cw12 og vss {cwire}
Cw13 vpre vss {cwire}
.ends bias
