* Constant-gm bias and preset buffer

* Core current is n*Vt*ln(4)/Rs in weak inversion, 4.5 uA at tt.
* It is PTAT over the scaled resistor, so it moves little over corners:
* 4.52 uA at tt, 4.84 uA at ss (105 C, Rs x1.15), 4.66 uA at ff (-20 C, Rs x0.85).
.subckt bias vddq vss en nbias pbias vpre

* enable inverter
Nenp enb en vddq vddq pmos_lvt nfin=1 l=20n $ logic only
Nenn enb en vss vss nmos_lvt nfin=1 l=20n $ logic only

* beta multiplier, 1:4, two-finger stacks keep DIBL small
Nc1a ng ng c1_mid vss nmos_lvt nfin=2 l=20n $ unit diode, same stack as the users' mirrors
Nc1b c1_mid ng vss vss nmos_lvt nfin=2 l=20n $ second finger
Nc2a pg ng c2_mid vss nmos_lvt nfin=8 l=20n $ four units for ln(4) across Rs
Nc2b c2_mid ng ns vss nmos_lvt nfin=8 l=20n $ second finger
Rs ns vss {15.1k*rscale}
Nc3a ng pg c3_mid vddq pmos_lvt nfin=2 l=20n $ 1:1 PMOS mirror
Nc3b c3_mid pg vddq vddq pmos_lvt nfin=2 l=20n $ second finger
Nc4a pg pg c4_mid vddq pmos_lvt nfin=2 l=20n $ same as Nc3
Nc4b c4_mid pg vddq vddq pmos_lvt nfin=2 l=20n $ second finger

* clamp the core off while en is low
Ndn ng enb vss vss nmos_lvt nfin=1 l=20n $ pulls ng to ground, no current while on
Ndp pg en vddq vddq pmos_lvt nfin=1 l=20n $ pulls pg to vddq

* start-up
* The resistor pull-up gives 2.6 to 3.9 uA, so the core's copy in Nsu2 holds sx
* near ground once the core runs and the kick device stays off.
Nsu1 sw enb vddq vddq pmos_lvt nfin=1 l=20n $ switch of the pull-up, the resistor sets its current
Rsu sw sx {220k*rscale}
Nsu2 sx ng vss vss nmos_lvt nfin=8 l=20n $ carries several times the pull-up once ng is up
Nsu3a pg sx su3_mid vss nmos_lvt nfin=1 l=20n $ weak kick, pulls pg down until the core conducts
Nsu3b su3_mid sx vss vss nmos_lvt nfin=1 l=20n $ second finger
Nsu4 sx enb vss vss nmos_lvt nfin=1 l=20n $ holds the kick off while en is low

* reference diodes for the users' mirrors, 4.5 uA each
Nopa nbias pg op_mid vddq pmos_lvt nfin=2 l=20n $ copy of the core unit
Nopb op_mid pg vddq vddq pmos_lvt nfin=2 l=20n $ second finger
Nnba nbias nbias nb_mid vss nmos_lvt nfin=2 l=20n $ two-finger lvt stack, the users copy it
Nnbb nb_mid nbias vss vss nmos_lvt nfin=2 l=20n $ second finger
Nona pbias ng on_mid vss nmos_lvt nfin=2 l=20n $ copy of the core unit
Nonb on_mid ng vss vss nmos_lvt nfin=2 l=20n $ second finger
* The pbias stack is rvt because the pump's up sources are rvt, whose off legs
* leak a tenth of lvt ones at 105 C. Rpb lowers the stack's drain voltage to what
* the sources see at mid-window, which brings the pump step from 4.37 to 4.5 uA.
Npba pbx pbias pb_mid vddq pmos_rvt nfin=2 l=20n $ two-finger rvt stack, the pump's up unit
Npbb pb_mid pbias vddq vddq pmos_rvt nfin=2 l=20n $ second finger
Rpb pbx pbias {27k*rscale}

* preset reference
* The preset is the gap between the threshold flavours, which the kit shifts alike over
* process and temperature. Nrb (sram) and Nra (slvt) carry the same current, so the gap
* at rv hardly moves with the core current and so with rscale. Nrb's gate is the top of
* the stack, so rv is Vgs(sram) - Vgs(slvt), about 210 mV.
Nrsa rx pg rs_mid vddq pmos_lvt nfin=1 l=20n $ half a core unit, 2.25 uA
Nrsb rs_mid pg vddq vddq pmos_lvt nfin=1 l=20n $ second finger
Nraa rx rx ra_mid vss nmos_slvt nfin=22 l=20n $ 0.1 uA a fin, where the gap spreads least over the box
Nrab ra_mid rx rv vss nmos_slvt nfin=22 l=20n $ second finger
Nrba rv rx rb_mid vss nmos_sram nfin=22 l=20n $ same fins as Nra, so both run at one density
Nrbb rb_mid rx vss vss nmos_sram nfin=22 l=20n $ second finger

* preset amplifier, PMOS input for the 0.21 V common mode
Nata at pg at_mid vddq pmos_lvt nfin=4 l=20n $ 9 uA tail, two core units, for slew at Cc
Natb at_mid pg vddq vddq pmos_lvt nfin=4 l=20n $ second finger
Na1a ad fb a1_mid vddq pmos_slvt nfin=8 l=20n $ slvt leaves the tail 0.2 V at 0.665 V and -20 C
Na1b a1_mid fb at vddq pmos_slvt nfin=8 l=20n $ second finger
Na2a ao rv a2_mid vddq pmos_slvt nfin=8 l=20n $ same as Na1
Na2b a2_mid rv at vddq pmos_slvt nfin=8 l=20n $ second finger
Na3a ad ad a3_mid vss nmos_lvt nfin=4 l=20n $ mirror load
Na3b a3_mid ad vss vss nmos_lvt nfin=4 l=20n $ second finger
Na4a ao ad a4_mid vss nmos_lvt nfin=4 l=20n $ same as Na3
Na4b a4_mid ad vss vss nmos_lvt nfin=4 l=20n $ second finger

* second stage
* Na5 runs at the density of Na3, so ao rests at ad and the first stage has no
* systematic offset, whatever level og needs.
Na5a og ao a5_mid vss nmos_lvt nfin=16 l=20n $ four times Na3 for four times its current
Na5b a5_mid ao vss vss nmos_lvt nfin=16 l=20n $ second finger
Na6a og pg a6_mid vddq pmos_lvt nfin=8 l=20n $ 18 uA load, so og rises fast enough to charge C1
Na6b a6_mid pg vddq vddq pmos_lvt nfin=8 l=20n $ second finger
Nbo og enb vss vss nmos_lvt nfin=1 l=20n $ turns the follower off while en is low
Nbq ao enb vss vss nmos_lvt nfin=1 l=20n $ holds Na5 off while en is low
* Miller compensation. Rz puts its zero near the pole of the follower with C1 (about
* 10 MHz), and both track rscale and cscale, so C1 settles within 5 mV in 24 to 70 ns.
Rz og cz {34k*rscale}
Cc cz ao {0.5p*cscale}

* feedback divider, gain 1.551 from rv to vpre, which gives 323.2 to 326.8 mV over the box
Rf1 vpre fb {551k*rscale}
Rf2 fb vss {1meg*rscale}

* follower output, 100 uA sink so a forced pump current can be absorbed
* The follower is wide so that og stays low enough for Na6 to keep its headroom at ss.
Nbf vddq og vpre vss nmos_slvt nfin=160 l=20n $ 160 fins: og 0.45 to 0.54 V over the box
Nbsa vpre ng bs_mid vss nmos_lvt nfin=44 l=20n $ 22 core units, 100 uA
Nbsb bs_mid ng vss vss nmos_lvt nfin=44 l=20n $ second finger

* wire load
Cw1 enb vss {cwire*cscale}
Cw2 ng vss {cwire*cscale}
Cw3 pg vss {cwire*cscale}
Cw4 ns vss {cwire*cscale}
Cw5 sx vss {cwire*cscale}
Cw6 sw vss {cwire*cscale}
Cw7 nbias vss {cwire*cscale}
Cw8 pbias vss {cwire*cscale}
Cw9 rx vss {cwire*cscale}
Cw10 rv vss {cwire*cscale}
Cw11 at vss {cwire*cscale}
Cw12 ad vss {cwire*cscale}
Cw13 og vss {cwire*cscale}
Cw14 vpre vss {cwire*cscale}
Cw15 c1_mid vss {cwire*cscale}
Cw16 c2_mid vss {cwire*cscale}
Cw17 c3_mid vss {cwire*cscale}
Cw18 c4_mid vss {cwire*cscale}
Cw19 su3_mid vss {cwire*cscale}
Cw20 op_mid vss {cwire*cscale}
Cw21 nb_mid vss {cwire*cscale}
Cw22 on_mid vss {cwire*cscale}
Cw23 pb_mid vss {cwire*cscale}
Cw24 rs_mid vss {cwire*cscale}
Cw25 ra_mid vss {cwire*cscale}
Cw26 rb_mid vss {cwire*cscale}
Cw27 at_mid vss {cwire*cscale}
Cw28 a1_mid vss {cwire*cscale}
Cw29 a2_mid vss {cwire*cscale}
Cw30 a3_mid vss {cwire*cscale}
Cw31 bs_mid vss {cwire*cscale}
Cw32 pbx vss {cwire*cscale}
Cw33 a4_mid vss {cwire*cscale}
Cw34 a5_mid vss {cwire*cscale}
Cw35 a6_mid vss {cwire*cscale}
Cw36 ao vss {cwire*cscale}
Cw37 cz vss {cwire*cscale}
Cw38 fb vss {cwire*cscale}
.ends bias
