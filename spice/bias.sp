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
* A two-finger rvt diode at 0.87 uA a fin sits where its Vgs does not move from
* tt to ss to ff (350 mV within 1.2 mV), and the divider takes it to the preset.
* The divider's ratio also makes up the buffer's own offset of -2 to -4.6 mV.
Nrfa rf pg rf_mid vddq pmos_lvt nfin=2 l=20n $ copy of the core unit
Nrfb rf_mid pg vddq vddq pmos_lvt nfin=2 l=20n $ second finger
Nrda rf rf rd_mid vss nmos_rvt nfin=5 l=20n $ five fins put 4.3 uA at the zero-drift density
Nrdb rd_mid rf vss vss nmos_rvt nfin=5 l=20n $ second finger
Rt1 rf tap {130k*rscale}
Rt2 tap vss {1.87meg*rscale}

* preset amplifier, slvt pair for the 0.33 V input common mode
Nbta bt ng bt_mid vss nmos_lvt nfin=2 l=20n $ 4.5 uA tail, copy of the core unit
Nbtb bt_mid ng vss vss nmos_lvt nfin=2 l=20n $ second finger
Nb1a bx tap b1_mid vss nmos_slvt nfin=4 l=20n $ weak inversion for the most gm per current
Nb1b b1_mid tap bt vss nmos_slvt nfin=4 l=20n $ second finger
Nb2a og vpre b2_mid vss nmos_slvt nfin=4 l=20n $ same as Nb1
Nb2b b2_mid vpre bt vss nmos_slvt nfin=4 l=20n $ second finger
Nb3a bx bx b3_mid vddq pmos_lvt nfin=2 l=20n $ mirror load
Nb3b b3_mid bx vddq vddq pmos_lvt nfin=2 l=20n $ second finger
Nb4a og bx b4_mid vddq pmos_lvt nfin=2 l=20n $ same as Nb3
Nb4b b4_mid bx vddq vddq pmos_lvt nfin=2 l=20n $ second finger
Nbo og enb vss vss nmos_lvt nfin=1 l=20n $ turns the follower off while en is low
* The amplifier pole is kept dominant, so the loop is stable with vpre open
* and rings only mildly with C1 behind the hold switch.
Cog og vss {100f*cscale}

* follower output, 100 uA sink so a forced pump current can be absorbed
* The follower is wide so that og stays low enough for Nb4 to keep its headroom at ss.
Nbf vddq og vpre vss nmos_slvt nfin=160 l=20n $ 160 fins: og near 0.49 V, offset -4.6 mV at ss against -11 mV with 40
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
Cw9 rf vss {cwire*cscale}
Cw10 tap vss {cwire*cscale}
Cw11 bt vss {cwire*cscale}
Cw12 bx vss {cwire*cscale}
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
Cw24 rf_mid vss {cwire*cscale}
Cw25 rd_mid vss {cwire*cscale}
Cw26 bt_mid vss {cwire*cscale}
Cw27 b1_mid vss {cwire*cscale}
Cw28 b2_mid vss {cwire*cscale}
Cw29 b3_mid vss {cwire*cscale}
Cw30 b4_mid vss {cwire*cscale}
Cw31 bs_mid vss {cwire*cscale}
Cw32 pbx vss {cwire*cscale}
.ends bias
