* StrongARM sampler
.subckt sampler vddl vss clk inp inn outp outn

* clock tail
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 $ resolves 20 mV within the high half cycle

* input pair
Ninp xn inp tail vss nmos_lvt l=20n nfin=4
Ninn xp inn tail vss nmos_lvt l=20n nfin=4

* cross-coupled pair
Nncrossn outn outp xn vss nmos_lvt l=20n nfin=2
Nncrossp outp outn xp vss nmos_lvt l=20n nfin=2
Npcrossn outn outp vddl vddl pmos_lvt l=20n nfin=2
Npcrossp outp outn vddl vddl pmos_lvt l=20n nfin=2

* precharge
Nprechon outn clk vddl vddl pmos_lvt l=20n nfin=1 $ one fin each resets the nodes in the low half
Nprechop outp clk vddl vddl pmos_lvt l=20n nfin=1
Nprechxn xn clk vddl vddl pmos_lvt l=20n nfin=1
Nprechxp xp clk vddl vddl pmos_lvt l=20n nfin=1

* wire load
Ctail tail vss {cwire*cscale}
Cxn xn vss {cwire*cscale}
Cxp xp vss {cwire*cscale}
Coutn outn vss {cwire*cscale}
Coutp outp vss {cwire*cscale}
.ends sampler
