* Current-steering charge pump
.subckt cp vddq vss up upb dn dnb fup fdn hold vctrl vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias

* mode logic
Nhbp holdb hold vddq vddq pmos_lvt nfin=2 l=20n
Nhbn holdb hold vss vss nmos_lvt nfin=2 l=20n
Nfbp fdnb fdn vddq vddq pmos_lvt nfin=2 l=20n
Nfbn fdnb fdn vss vss nmos_lvt nfin=2 l=20n

* up to vctrl, active low: hold ? !fup : upb
Nuv1 uvm up vddq vddq pmos_lvt nfin=2 l=20n
Nuv2 uvm holdb vddq vddq pmos_lvt nfin=2 l=20n
Nuv3 guv fup uvm vddq pmos_lvt nfin=2 l=20n
Nuv4 guv hold uvm vddq pmos_lvt nfin=2 l=20n
Nuv5 guv up uva vss nmos_lvt nfin=2 l=20n
Nuv6 uva holdb vss vss nmos_lvt nfin=2 l=20n
Nuv7 guv fup uvb vss nmos_lvt nfin=2 l=20n
Nuv8 uvb hold vss vss nmos_lvt nfin=2 l=20n

* up to dummy, active low: hold ? 1 : up
Nud1 gud upb vddq vddq pmos_lvt nfin=2 l=20n
Nud2 gud holdb vddq vddq pmos_lvt nfin=2 l=20n
Nud3 gud upb uda vss nmos_lvt nfin=2 l=20n
Nud4 uda holdb vss vss nmos_lvt nfin=2 l=20n

* down from vctrl, active high: hold ? fdn : dn
Ndv1 dvm dnb vddq vddq pmos_lvt nfin=2 l=20n
Ndv2 dvm holdb vddq vddq pmos_lvt nfin=2 l=20n
Ndv3 gdv fdnb dvm vddq pmos_lvt nfin=2 l=20n
Ndv4 gdv hold dvm vddq pmos_lvt nfin=2 l=20n
Ndv5 gdv dnb dva vss nmos_lvt nfin=2 l=20n
Ndv6 dva holdb vss vss nmos_lvt nfin=2 l=20n
Ndv7 gdv fdnb dvb vss nmos_lvt nfin=2 l=20n
Ndv8 dvb hold vss vss nmos_lvt nfin=2 l=20n

* down from dummy, active high: hold ? 0 : dnb
Ndd1 ddm dn vddq vddq pmos_lvt nfin=2 l=20n
Ndd2 gdd hold ddm vddq pmos_lvt nfin=2 l=20n
Ndd3 gdd dn vss vss nmos_lvt nfin=2 l=20n
Ndd4 gdd hold vss vss nmos_lvt nfin=2 l=20n

* up sources, 2.25 uA a fin from pbias, gates switched by the code
Nu0 su pg0 vddq vddq pmos_lvt nfin=2 l=40n
Nu1 su pg1 vddq vddq pmos_lvt nfin=4 l=40n
Nu2 su pg2 vddq vddq pmos_lvt nfin=8 l=40n
Nu3 su pg3 vddq vddq pmos_lvt nfin=16 l=40n
Nu4 su pg4 vddq vddq pmos_lvt nfin=32 l=40n
Nup0 pbias icp0 pg0 vss nmos_lvt nfin=1 l=20n
Nup1 pbias icp1 pg1 vss nmos_lvt nfin=1 l=20n
Nup2 pbias icp2 pg2 vss nmos_lvt nfin=1 l=20n
Nup3 pbias icp3 pg3 vss nmos_lvt nfin=1 l=20n
Nup4 pbias icp4 pg4 vss nmos_lvt nfin=1 l=20n
Nuo0 pg0 icp0 vddq vddq pmos_lvt nfin=1 l=20n
Nuo1 pg1 icp1 vddq vddq pmos_lvt nfin=1 l=20n
Nuo2 pg2 icp2 vddq vddq pmos_lvt nfin=1 l=20n
Nuo3 pg3 icp3 vddq vddq pmos_lvt nfin=1 l=20n
Nuo4 pg4 icp4 vddq vddq pmos_lvt nfin=1 l=20n

* down sinks from the replica amplifier
* The code switches sit at the source and are rvt, because lvt leaked 0.3 uA
* through the legs that are off at ss and bent the low codes by 7 %.
Nd0 sd ngate ns0 vss nmos_lvt nfin=2 l=40n
Nd1 sd ngate ns1 vss nmos_lvt nfin=4 l=40n
Nd2 sd ngate ns2 vss nmos_lvt nfin=8 l=40n
Nd3 sd ngate ns3 vss nmos_lvt nfin=16 l=40n
Nd4 sd ngate ns4 vss nmos_lvt nfin=32 l=40n
Nds0 ns0 icp0 vss vss nmos_rvt nfin=8 l=20n
Nds1 ns1 icp1 vss vss nmos_rvt nfin=16 l=20n
Nds2 ns2 icp2 vss vss nmos_rvt nfin=32 l=20n
Nds3 ns3 icp3 vss vss nmos_rvt nfin=64 l=20n
Nds4 ns4 icp4 vss vss nmos_rvt nfin=128 l=20n

* steering switches, slvt for the 0.2 V of overdrive at the window ends
* Fin counts are 1/14 in the replica, so code 14 sees the replica's drop.
Nsuv vctrl guv su vddq pmos_slvt nfin=56 l=20n
Nsud dummy gud su vddq pmos_slvt nfin=56 l=20n
Nsdv vctrl gdv sd vss nmos_slvt nfin=28 l=20n
Nsdd dummy gdd sd vss nmos_slvt nfin=28 l=20n

* replica branch, one unit with its switches always on
Nrp rpu pbias vddq vddq pmos_lvt nfin=2 l=40n $ one 4.5 uA unit of the up sources
Nrsp rep vss rpu vddq pmos_slvt nfin=4 l=20n $ switches at 1/14 of the output pair, same drop at code 14
Nrsn rep vddq rpd vss nmos_slvt nfin=2 l=20n
Nrn rpd ngate rcs vss nmos_lvt nfin=2 l=40n $ one unit of the down sinks, same gate as Nd0
Nrcs rcs vddq vss vss nmos_rvt nfin=8 l=20n $ copy of the on code switch of that unit

* replica amplifier, complementary input for the 0.2 to 0.45 V window
Nant ant nbias vss vss nmos_lvt nfin=2 l=40n $ 4.5 uA tail, the sinks' current density
Nan1 anx rep ant vss nmos_slvt nfin=4 l=40n $ slvt pair keeps gain at the 0.45 V top of the window
Nan2 ngate vctrl ant vss nmos_slvt nfin=4 l=40n
Nan3 anx anx vddq vddq pmos_lvt nfin=1 l=40n $ one-fin mirror at the sinks' density keeps the offset low; the first cut had 19 mV at ss
Nan4 ngate anx vddq vddq pmos_lvt nfin=1 l=40n
Napt apt pbias vddq vddq pmos_lvt nfin=2 l=40n $ 4.5 uA tail of the PMOS half for the 0.2 V bottom of the window
Nap1 apy rep apt vddq pmos_slvt nfin=4 l=40n
Nap2 ngate vctrl apt vddq pmos_slvt nfin=4 l=40n
Nap3 apy apy vss vss nmos_lvt nfin=1 l=40n $ one-fin mirror, as in the NMOS half
Nap4 ngate apy vss vss nmos_lvt nfin=1 l=40n
Cng ngate vss {6p*cscale} $ 64.8 degrees of margin at ff; 2 pF gave 59 at tt and 4 pF 57.4 at ff

* dummy buffer, same amplifier in unity gain
Nbnt bnt nbias vss vss nmos_lvt nfin=2 l=40n $ same 4.5 uA tails as the replica amplifier
Nbn1 bnx vctrl bnt vss nmos_slvt nfin=4 l=40n
Nbn2 dummy dummy bnt vss nmos_slvt nfin=4 l=40n
Nbn3 bnx bnx vddq vddq pmos_lvt nfin=2 l=40n $ two-fin loads, the output stage drives the dummy node
Nbn4 dummy bnx vddq vddq pmos_lvt nfin=2 l=40n
Nbpt bpt pbias vddq vddq pmos_lvt nfin=2 l=40n
Nbp1 bpy vctrl bpt vddq pmos_slvt nfin=4 l=40n
Nbp2 dummy dummy bpt vddq pmos_slvt nfin=4 l=40n
Nbp3 bpy bpy vss vss nmos_lvt nfin=2 l=40n
Nbp4 dummy bpy vss vss nmos_lvt nfin=2 l=40n
Cdm dummy vss {0.5p*cscale} $ holds the dummy node through the steering edges

* hold switch, 128 + 128 slvt fins give about 60 Ohm at 0.31 V and ss
Nhn vc1 hold vpre vss nmos_slvt nfin=128 l=20n
Nhp vc1 holdb vpre vddq pmos_slvt nfin=128 l=20n

* wire load
Cw1 holdb vss {cwire}
Cw2 fdnb vss {cwire}
Cw3 uvm vss {cwire}
Cw4 uva vss {cwire}
Cw5 uvb vss {cwire}
Cw6 guv vss {cwire}
Cw7 gud vss {cwire}
Cw8 uda vss {cwire}
Cw9 dvm vss {cwire}
Cw10 dva vss {cwire}
Cw11 dvb vss {cwire}
Cw12 gdv vss {cwire}
Cw13 ddm vss {cwire}
Cw14 gdd vss {cwire}
Cw15 su vss {cwire}
Cw16 sd vss {cwire}
Cw17 pg0 vss {cwire}
Cw18 pg1 vss {cwire}
Cw19 pg2 vss {cwire}
Cw20 pg3 vss {cwire}
Cw21 pg4 vss {cwire}
Cw22 ns0 vss {cwire}
Cw23 ns1 vss {cwire}
Cw24 ns2 vss {cwire}
Cw25 ns3 vss {cwire}
Cw26 ns4 vss {cwire}
Cw27 ngate vss {cwire}
Cw28 dummy vss {cwire}
Cw29 rpu vss {cwire}
Cw30 rep vss {cwire}
Cw31 rpd vss {cwire}
Cw32 rcs vss {cwire}
Cw33 ant vss {cwire}
Cw34 anx vss {cwire}
Cw35 apt vss {cwire}
Cw36 apy vss {cwire}
Cw37 bnt vss {cwire}
Cw38 bnx vss {cwire}
Cw39 bpt vss {cwire}
Cw40 bpy vss {cwire}
.ends cp
