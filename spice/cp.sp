* Current-steering charge pump
.subckt cp vddq vss up upb dn dnb fup fdn hold vctrl vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias

* mode logic
Nhbp holdb hold vddq vddq pmos_lvt nfin=2 l=20n $ logic inverter
Nhbn holdb hold vss vss nmos_lvt nfin=2 l=20n $ logic inverter
Nfbp fdnb fdn vddq vddq pmos_lvt nfin=2 l=20n $ logic inverter
Nfbn fdnb fdn vss vss nmos_lvt nfin=2 l=20n $ logic inverter

* steering gates
* The two gates of a pair are the same complex gate, and each one waits for its
* partner: a switch turns off only after the partner's gate has passed, so both
* pairs switch make-before-break on both edges. The up pair is set by the rising
* edges of up and upb, and the down pair, through its own inverters, by the rising
* edges of dn and dnb, so a lag of the complements lengthens both pairs' pulses alike.

* up to vctrl, active low: hold ? !fup : !(up | gud)
Nuv1 uvs up vddq vddq pmos_lvt nfin=16 l=20n $ off edge; at 4 fins it had not finished when the pulse ended at ss
Nuv2 uvm gud uvs vddq pmos_lvt nfin=16 l=20n $ interlock, same as Nuv1
Nuv3 uvm holdb vddq vddq pmos_lvt nfin=2 l=20n $ hold path, static
Nuv4 guv hold uvm vddq pmos_lvt nfin=24 l=20n $ in series with every pull-up, so wider than Nuv1
Nuv5 guv fup uvm vddq pmos_lvt nfin=24 l=20n $ force path, in parallel with Nuv4 while fup is low
Nuv6 guv up uva vss nmos_lvt nfin=16 l=20n $ on edge into the 124 fins of the up switches; faster edges shrink the timing shift of the switch thresholds across the window
Nuv7 guv gud uva vss nmos_lvt nfin=8 l=20n $ interlock, holds guv low until gud has fallen
Nuv8 uva holdb vss vss nmos_lvt nfin=16 l=20n $ in series with the on edge, same as Nuv6
Nuv9 guv fup uvb vss nmos_lvt nfin=2 l=20n $ force path, static
Nuv10 uvb hold vss vss nmos_lvt nfin=2 l=20n $ force path, static

* up to dummy, active low: hold ? 1 : !(upb | guv), the same gate with its force input low
Nud1 uds upb vddq vddq pmos_lvt nfin=16 l=20n $ same as Nuv1
Nud2 udm guv uds vddq pmos_lvt nfin=16 l=20n $ same as Nuv2
Nud3 udm holdb vddq vddq pmos_lvt nfin=2 l=20n $ same as Nuv3
Nud4 gud hold udm vddq pmos_lvt nfin=24 l=20n $ same as Nuv4
Nud5 gud vss udm vddq pmos_lvt nfin=24 l=20n $ same as Nuv5, force input low
Nud6 gud upb uda vss nmos_lvt nfin=16 l=20n $ same as Nuv6
Nud7 gud guv uda vss nmos_lvt nfin=8 l=20n $ same as Nuv7
Nud8 uda holdb vss vss nmos_lvt nfin=16 l=20n $ same as Nuv8
Nud9 gud vss udb vss nmos_lvt nfin=2 l=20n $ same as Nuv9, force input low
Nud10 udb hold vss vss nmos_lvt nfin=2 l=20n $ same as Nuv10

* inverters of dn and dnb
* Their 16 + 16 fins load dn and dnb exactly as the up gates load up and upb.
Ndin dnx dn vss vss nmos_lvt nfin=16 l=20n $ input load equal to Nuv6
Ndip dnx dn vddq vddq pmos_lvt nfin=16 l=20n $ input load equal to Nuv1
Ndbn dnbx dnb vss vss nmos_lvt nfin=16 l=20n $ same as Ndin
Ndbp dnbx dnb vddq vddq pmos_lvt nfin=16 l=20n $ same as Ndip

* down from vctrl, active high: hold ? fdn : !(dnx & gdd)
Ndv1 dvm dnx vddq vddq pmos_lvt nfin=32 l=20n $ on edge into the 124 fins of the down switches, twice Nuv6 for the PMOS
Ndv2 dvm gdd vddq vddq pmos_lvt nfin=16 l=20n $ interlock, holds gdv high until gdd has risen
Ndv3 dvm holdb vddq vddq pmos_lvt nfin=2 l=20n $ hold path, static
Ndv4 gdv hold dvm vddq pmos_lvt nfin=48 l=20n $ in series with every pull-up, so wider than Ndv1
Ndv5 gdv fdnb dvm vddq pmos_lvt nfin=2 l=20n $ force path, static
Ndv6 gdv dnx dvs vss nmos_lvt nfin=24 l=20n $ off edge, a stack of three into 124 switch fins
Ndv7 dvs gdd dva vss nmos_lvt nfin=24 l=20n $ interlock, same as Ndv6
Ndv8 dva holdb vss vss nmos_lvt nfin=24 l=20n $ in series with the off edge, same as Ndv6
Ndv9 gdv fdnb dvb vss nmos_lvt nfin=2 l=20n $ force path, static
Ndv10 dvb hold vss vss nmos_lvt nfin=2 l=20n $ force path, static

* down from dummy, active high: hold ? 0 : !(dnbx & gdv), the same gate with its force input high
Ndd1 ddm dnbx vddq vddq pmos_lvt nfin=32 l=20n $ same as Ndv1
Ndd2 ddm gdv vddq vddq pmos_lvt nfin=16 l=20n $ same as Ndv2
Ndd3 ddm holdb vddq vddq pmos_lvt nfin=2 l=20n $ same as Ndv3
Ndd4 gdd hold ddm vddq pmos_lvt nfin=48 l=20n $ same as Ndv4
Ndd5 gdd vddq ddm vddq pmos_lvt nfin=2 l=20n $ same as Ndv5, force input high
Ndd6 gdd dnbx dds vss nmos_lvt nfin=24 l=20n $ same as Ndv6
Ndd7 dds gdv dda vss nmos_lvt nfin=24 l=20n $ same as Ndv7
Ndd8 dda holdb vss vss nmos_lvt nfin=24 l=20n $ same as Ndv8
Ndd9 gdd vddq ddb vss nmos_lvt nfin=2 l=20n $ same as Ndv9, force input high
Ndd10 ddb hold vss vss nmos_lvt nfin=2 l=20n $ same as Ndv10

* up sources, 2.25 uA a fin from pbias, gates switched by the code
* rvt, because the off legs of lvt sources leaked 69 nA at ss and bent code 1 by 1.5 %.
Nu0a su0 pg0 u0_mid vddq pmos_rvt nfin=2 l=20n $ two-finger rvt unit, the pbias reference stack
Nu0b u0_mid pg0 vddq vddq pmos_rvt nfin=2 l=20n $ second finger
Nu1a su1 pg1 u1_mid vddq pmos_rvt nfin=4 l=20n $ binary weight
Nu1b u1_mid pg1 vddq vddq pmos_rvt nfin=4 l=20n $ second finger
Nu2a su2 pg2 u2_mid vddq pmos_rvt nfin=8 l=20n $ binary weight
Nu2b u2_mid pg2 vddq vddq pmos_rvt nfin=8 l=20n $ second finger
Nu3a su3 pg3 u3_mid vddq pmos_rvt nfin=16 l=20n $ binary weight
Nu3b u3_mid pg3 vddq vddq pmos_rvt nfin=16 l=20n $ second finger
Nu4a su4 pg4 u4_mid vddq pmos_rvt nfin=32 l=20n $ binary weight
Nu4b u4_mid pg4 vddq vddq pmos_rvt nfin=32 l=20n $ second finger
Nup0 pbias icp0 pg0 vss nmos_rvt nfin=1 l=20n $ passes pbias, rvt to keep leakage off pbias
Nup1 pbias icp1 pg1 vss nmos_rvt nfin=1 l=20n $ same pass device
Nup2 pbias icp2 pg2 vss nmos_rvt nfin=1 l=20n $ same pass device
Nup3 pbias icp3 pg3 vss nmos_rvt nfin=1 l=20n $ same pass device
Nup4 pbias icp4 pg4 vss nmos_rvt nfin=1 l=20n $ same pass device
Nuo0 pg0 icp0 vddq vddq pmos_lvt nfin=1 l=20n $ pulls an off leg's gate to vddq
Nuo1 pg1 icp1 vddq vddq pmos_lvt nfin=1 l=20n $ same pull-up
Nuo2 pg2 icp2 vddq vddq pmos_lvt nfin=1 l=20n $ same pull-up
Nuo3 pg3 icp3 vddq vddq pmos_lvt nfin=1 l=20n $ same pull-up
Nuo4 pg4 icp4 vddq vddq pmos_lvt nfin=1 l=20n $ same pull-up

* down sinks from the replica amplifier
* The code switches sit at the source and are rvt, because lvt leaked 0.3 uA
* through the legs that are off at ss and bent the low codes by 7 %.
Nd0a sd0 ngate d0_mid vss nmos_lvt nfin=2 l=20n $ unit of two fins, as the replica sink
Nd0b d0_mid ngate ns0 vss nmos_lvt nfin=2 l=20n $ second finger
Nd1a sd1 ngate d1_mid vss nmos_lvt nfin=4 l=20n $ binary weight
Nd1b d1_mid ngate ns1 vss nmos_lvt nfin=4 l=20n $ second finger
Nd2a sd2 ngate d2_mid vss nmos_lvt nfin=8 l=20n $ binary weight
Nd2b d2_mid ngate ns2 vss nmos_lvt nfin=8 l=20n $ second finger
Nd3a sd3 ngate d3_mid vss nmos_lvt nfin=16 l=20n $ binary weight
Nd3b d3_mid ngate ns3 vss nmos_lvt nfin=16 l=20n $ second finger
Nd4a sd4 ngate d4_mid vss nmos_lvt nfin=32 l=20n $ binary weight
Nd4b d4_mid ngate ns4 vss nmos_lvt nfin=32 l=20n $ second finger
Nds0 ns0 icp0 vss vss nmos_rvt nfin=8 l=20n $ four fins a sink fin keep its drop near 10 mV
Nds1 ns1 icp1 vss vss nmos_rvt nfin=16 l=20n $ same density as Nds0
Nds2 ns2 icp2 vss vss nmos_rvt nfin=32 l=20n $ same density as Nds0
Nds3 ns3 icp3 vss vss nmos_rvt nfin=64 l=20n $ same density as Nds0
Nds4 ns4 icp4 vss vss nmos_rvt nfin=128 l=20n $ same density as Nds0

* steering switches, one pair a code bit
* Each bit's pair carries its own unit currents, so every code sees the replica's
* drop. They are lvt, because slvt switches leaked from a dummy node pulled to a
* rail into vctrl at ss and set 1.6 % of mismatch.
Nsuv0 vctrl guv su0 vddq pmos_lvt nfin=4 l=20n $ one replica switch a unit
Nsud0 dummy gud su0 vddq pmos_lvt nfin=4 l=20n $ same as the vctrl side
Nsuv1 vctrl guv su1 vddq pmos_lvt nfin=8 l=20n $ binary weight
Nsud1 dummy gud su1 vddq pmos_lvt nfin=8 l=20n $ same as the vctrl side
Nsuv2 vctrl guv su2 vddq pmos_lvt nfin=16 l=20n $ binary weight
Nsud2 dummy gud su2 vddq pmos_lvt nfin=16 l=20n $ same as the vctrl side
Nsuv3 vctrl guv su3 vddq pmos_lvt nfin=32 l=20n $ binary weight
Nsud3 dummy gud su3 vddq pmos_lvt nfin=32 l=20n $ same as the vctrl side
Nsuv4 vctrl guv su4 vddq pmos_lvt nfin=64 l=20n $ binary weight
Nsud4 dummy gud su4 vddq pmos_lvt nfin=64 l=20n $ same as the vctrl side
Nsdv0 vctrl gdv sd0 vss nmos_lvt nfin=4 l=20n $ four fins a unit keep the switch on with 0.3 V of gate drive at 0.45 V and ss
Nsdd0 dummy gdd sd0 vss nmos_lvt nfin=4 l=20n $ same as the vctrl side
Nsdv1 vctrl gdv sd1 vss nmos_lvt nfin=8 l=20n $ binary weight
Nsdd1 dummy gdd sd1 vss nmos_lvt nfin=8 l=20n $ same as the vctrl side
Nsdv2 vctrl gdv sd2 vss nmos_lvt nfin=16 l=20n $ binary weight
Nsdd2 dummy gdd sd2 vss nmos_lvt nfin=16 l=20n $ same as the vctrl side
Nsdv3 vctrl gdv sd3 vss nmos_lvt nfin=32 l=20n $ binary weight
Nsdd3 dummy gdd sd3 vss nmos_lvt nfin=32 l=20n $ same as the vctrl side
Nsdv4 vctrl gdv sd4 vss nmos_lvt nfin=64 l=20n $ binary weight
Nsdd4 dummy gdd sd4 vss nmos_lvt nfin=64 l=20n $ same as the vctrl side

* replica branch, one unit with its switches always on
Nrpa rpu pbias rp_mid vddq pmos_rvt nfin=2 l=20n $ one 4.5 uA unit of the up sources
Nrpb rp_mid pbias vddq vddq pmos_rvt nfin=2 l=20n $ second finger
Nrsp rep vss rpu vddq pmos_lvt nfin=4 l=20n $ one unit's switch
Nrsn rep vddq rpd vss nmos_lvt nfin=4 l=20n $ one unit's switch
Nrna rpd ngate rn_mid vss nmos_lvt nfin=2 l=20n $ one unit of the down sinks, same gate as Nd0
Nrnb rn_mid ngate rcs vss nmos_lvt nfin=2 l=20n $ second finger
Nrcs rcs vddq vss vss nmos_rvt nfin=8 l=20n $ copy of the on code switch of that unit

* replica amplifier, complementary input for the 0.2 to 0.45 V window
* Every pair drain sits on a diode, and the PMOS half folds its currents into the
* NMOS half's diodes, so no input device works into ngate. With a pair drain on
* ngate, the pair went into triode at 0.45 V at ff, 105 C and the replica sat 16 mV
* low. The output mirror's diode copies a sink unit, so it sits at ngate's level.
Nanta ant nbias ant_mid vss nmos_lvt nfin=2 l=20n $ 4.5 uA tail, the nbias reference stack
Nantb ant_mid nbias vss vss nmos_lvt nfin=2 l=20n $ second finger
Nan1a anx rep an1_mid vss nmos_slvt nfin=2 l=20n $ slvt pair, on down to about 0.25 V
Nan1b an1_mid rep ant vss nmos_slvt nfin=2 l=20n $ second finger
Nan2a anz vctrl an2_mid vss nmos_slvt nfin=2 l=20n $ same as Nan1
Nan2b an2_mid vctrl ant vss nmos_slvt nfin=2 l=20n $ second finger
Napta apt pbias apt_mid vddq pmos_rvt nfin=2 l=20n $ 4.5 uA tail, the pbias reference stack
Naptb apt_mid pbias vddq vddq pmos_rvt nfin=2 l=20n $ second finger
Nap1a apy rep ap1_mid vddq pmos_slvt nfin=2 l=20n $ slvt pair, on up to about 0.4 V
Nap1b ap1_mid rep apt vddq pmos_slvt nfin=2 l=20n $ second finger
Nap2a apz vctrl ap2_mid vddq pmos_slvt nfin=2 l=20n $ same as Nap1
Nap2b ap2_mid vctrl apt vddq pmos_slvt nfin=2 l=20n $ second finger

* fold of the PMOS half
Nap3a apy apy ap3_mid vss nmos_lvt nfin=2 l=20n $ diode, low enough to keep the pair saturated at 0.2 V and ss
Nap3b ap3_mid apy vss vss nmos_lvt nfin=2 l=20n $ second finger
Nap5a apz apz ap5_mid vss nmos_lvt nfin=2 l=20n $ same as Nap3
Nap5b ap5_mid apz vss vss nmos_lvt nfin=2 l=20n $ second finger
Nap4a anz apy ap4_mid vss nmos_lvt nfin=2 l=20n $ copy of Nap3 into the NMOS half's vctrl side
Nap4b ap4_mid apy vss vss nmos_lvt nfin=2 l=20n $ second finger
Nap6a anx apz ap6_mid vss nmos_lvt nfin=2 l=20n $ copy of Nap5 into the NMOS half's replica side
Nap6b ap6_mid apz vss vss nmos_lvt nfin=2 l=20n $ second finger

* summing diodes and output mirrors
* Three fingers halve the mirrors' output conductance against two, and the push and
* copy devices see the same drain voltage error, so their errors cancel.
Nan3a anx anx an3_s1 vddq pmos_slvt nfin=2 l=20n $ diode of both halves' replica side; two left the replica 0.9 mV low at the centre at ff and 105 C
Nan3b an3_s1 anx an3_s2 vddq pmos_slvt nfin=2 l=20n $ second finger
Nan3c an3_s2 anx vddq vddq pmos_slvt nfin=2 l=20n $ third finger
Nan5a anz anz an5_s1 vddq pmos_slvt nfin=2 l=20n $ same as Nan3, vctrl side
Nan5b an5_s1 anz an5_s2 vddq pmos_slvt nfin=2 l=20n $ second finger
Nan5c an5_s2 anz vddq vddq pmos_slvt nfin=2 l=20n $ third finger
Nan4a ngate anx an4_s1 vddq pmos_slvt nfin=2 l=20n $ push, same as Nan3
Nan4b an4_s1 anx an4_s2 vddq pmos_slvt nfin=2 l=20n $ second finger
Nan4c an4_s2 anx vddq vddq pmos_slvt nfin=2 l=20n $ third finger
Nan6a anm anz an6_s1 vddq pmos_slvt nfin=2 l=20n $ copy, same as Nan5
Nan6b an6_s1 anz an6_s2 vddq pmos_slvt nfin=2 l=20n $ second finger
Nan6c an6_s2 anz vddq vddq pmos_slvt nfin=2 l=20n $ third finger
Nan7a anm anm an7_s1 vss nmos_lvt nfin=2 l=20n $ diode, the sink unit's fins; a third finger lifts anm to ngate's level, two left the replica 3.1 mV high at 0.2 V at ss
Nan7b an7_s1 anm an7_s2 vss nmos_lvt nfin=2 l=20n $ second finger
Nan7c an7_s2 anm an7_sw vss nmos_lvt nfin=2 l=20n $ third finger
Nan9 an7_sw vddq vss vss nmos_rvt nfin=8 l=20n $ copy of a unit's on code switch
Nan8a ngate anm an8_s1 vss nmos_lvt nfin=2 l=20n $ pull, same as Nan7
Nan8b an8_s1 anm an8_s2 vss nmos_lvt nfin=2 l=20n $ second finger
Nan8c an8_s2 anm an8_sw vss nmos_lvt nfin=2 l=20n $ third finger
Nan10 an8_sw vddq vss vss nmos_rvt nfin=8 l=20n $ same as Nan9
Cng ngate vss {4p*cscale} $ dominant pole, 68 degrees at ss_cold and more at the other corners

* dummy buffer, a complementary mirror-loaded pair in unity gain at four times the replica amplifier's tail current
* Each millivolt between the dummy node and vctrl moves 0.07 to 0.1 fC a cycle at ss,
* because the source nodes of all five switch pairs swing between the two as the
* pulse starts and ends. Each half's own offset grows where its output sits far from
* its mirror node, so the pairs are rvt and the half without headroom at a window end
* is off there. With the pump idle at code 14 the node stays within 2.4 mV of vctrl
* across the window at the five corners, the most at ss_lowrc and 0.2 V.
Nbnta bnt nbias bnt_mid vss nmos_lvt nfin=8 l=20n $ four copies of the 4.5 uA tail
Nbntb bnt_mid nbias vss vss nmos_lvt nfin=8 l=20n $ second finger
Nbn1a bnx vctrl bn1_mid vss nmos_rvt nfin=8 l=20n $ rvt pair; lvt kept the NMOS half on at 0.2 V and ss
Nbn1b bn1_mid vctrl bnt vss nmos_rvt nfin=8 l=20n $ second finger
Nbn2a dummy dummy bn2_mid vss nmos_rvt nfin=8 l=20n $ pair, output fed back
Nbn2b bn2_mid dummy bnt vss nmos_rvt nfin=8 l=20n $ second finger
Nbn3a bnx bnx bn3_mid vddq pmos_slvt nfin=16 l=20n $ twice the pair's fins bring bnx to the output at the top of the window; 8 left -2.5 mV at 0.45 V and ss
Nbn3b bn3_mid bnx vddq vddq pmos_slvt nfin=16 l=20n $ second finger
Nbn4a dummy bnx bn4_mid vddq pmos_slvt nfin=16 l=20n $ mirror output
Nbn4b bn4_mid bnx vddq vddq pmos_slvt nfin=16 l=20n $ second finger
Nbpta bpt pbias bpt_mid vddq pmos_rvt nfin=8 l=20n $ four copies of the 4.5 uA tail
Nbptb bpt_mid pbias vddq vddq pmos_rvt nfin=8 l=20n $ second finger
Nbp1a bpy vctrl bp1_mid vddq pmos_rvt nfin=8 l=20n $ rvt pair; lvt kept the PMOS half on at 0.45 V and ss, 5 mV off there
Nbp1b bp1_mid vctrl bpt vddq pmos_rvt nfin=8 l=20n $ second finger
Nbp2a dummy dummy bp2_mid vddq pmos_rvt nfin=8 l=20n $ pair, output fed back
Nbp2b bp2_mid dummy bpt vddq pmos_rvt nfin=8 l=20n $ second finger
Nbp3a bpy bpy bp3_mid vss nmos_slvt nfin=8 l=20n $ slvt loads, as in the NMOS half, for the bottom of the window
Nbp3b bp3_mid bpy vss vss nmos_slvt nfin=8 l=20n $ second finger
Nbp4a dummy bpy bp4_mid vss nmos_slvt nfin=8 l=20n $ mirror output
Nbp4b bp4_mid bpy vss vss nmos_slvt nfin=8 l=20n $ second finger
Cdm dummy vss {0.5p*cscale} $ holds the dummy node through the steering edges

* hold switch
Nhn vc1 hold vpre vss nmos_slvt nfin=128 l=20n $ with the PMOS, about 60 Ohm at 0.31 V and ss
Nhp vc1 holdb vpre vddq pmos_slvt nfin=128 l=20n $ same fins as the NMOS

* wire load
Cw1 holdb vss {cwire*cscale}
Cw2 fdnb vss {cwire*cscale}
Cw3 uvm vss {cwire*cscale}
Cw4 uva vss {cwire*cscale}
Cw5 uvb vss {cwire*cscale}
Cw6 guv vss {cwire*cscale}
Cw7 gud vss {cwire*cscale}
Cw8 uda vss {cwire*cscale}
Cw9 dvm vss {cwire*cscale}
Cw10 dva vss {cwire*cscale}
Cw11 dvb vss {cwire*cscale}
Cw12 gdv vss {cwire*cscale}
Cw13 ddm vss {cwire*cscale}
Cw14 gdd vss {cwire*cscale}
Cw15 pg0 vss {cwire*cscale}
Cw16 pg1 vss {cwire*cscale}
Cw17 pg2 vss {cwire*cscale}
Cw18 pg3 vss {cwire*cscale}
Cw19 pg4 vss {cwire*cscale}
Cw20 ns0 vss {cwire*cscale}
Cw21 ns1 vss {cwire*cscale}
Cw22 ns2 vss {cwire*cscale}
Cw23 ns3 vss {cwire*cscale}
Cw24 ns4 vss {cwire*cscale}
Cw25 ngate vss {cwire*cscale}
Cw26 dummy vss {cwire*cscale}
Cw27 rpu vss {cwire*cscale}
Cw28 rep vss {cwire*cscale}
Cw29 rpd vss {cwire*cscale}
Cw30 rcs vss {cwire*cscale}
Cw31 ant vss {cwire*cscale}
Cw32 anx vss {cwire*cscale}
Cw33 apt vss {cwire*cscale}
Cw34 apy vss {cwire*cscale}
Cw35 bnt vss {cwire*cscale}
Cw36 bnx vss {cwire*cscale}
Cw37 bpt vss {cwire*cscale}
Cw38 bpy vss {cwire*cscale}
Cw39 u0_mid vss {cwire*cscale}
Cw40 u1_mid vss {cwire*cscale}
Cw41 u2_mid vss {cwire*cscale}
Cw42 u3_mid vss {cwire*cscale}
Cw43 u4_mid vss {cwire*cscale}
Cw44 d0_mid vss {cwire*cscale}
Cw45 d1_mid vss {cwire*cscale}
Cw46 d2_mid vss {cwire*cscale}
Cw47 d3_mid vss {cwire*cscale}
Cw48 d4_mid vss {cwire*cscale}
Cw49 su0 vss {cwire*cscale}
Cw50 su1 vss {cwire*cscale}
Cw51 su2 vss {cwire*cscale}
Cw52 su3 vss {cwire*cscale}
Cw53 su4 vss {cwire*cscale}
Cw54 sd0 vss {cwire*cscale}
Cw55 sd1 vss {cwire*cscale}
Cw56 sd2 vss {cwire*cscale}
Cw57 sd3 vss {cwire*cscale}
Cw58 sd4 vss {cwire*cscale}
Cw59 rp_mid vss {cwire*cscale}
Cw60 rn_mid vss {cwire*cscale}
Cw61 ant_mid vss {cwire*cscale}
Cw62 an1_mid vss {cwire*cscale}
Cw63 an2_mid vss {cwire*cscale}
Cw64 apt_mid vss {cwire*cscale}
Cw65 ap1_mid vss {cwire*cscale}
Cw66 ap2_mid vss {cwire*cscale}
Cw67 bnt_mid vss {cwire*cscale}
Cw68 bn1_mid vss {cwire*cscale}
Cw69 bn2_mid vss {cwire*cscale}
Cw70 bn3_mid vss {cwire*cscale}
Cw71 bn4_mid vss {cwire*cscale}
Cw72 bpt_mid vss {cwire*cscale}
Cw73 bp1_mid vss {cwire*cscale}
Cw74 bp2_mid vss {cwire*cscale}
Cw75 bp3_mid vss {cwire*cscale}
Cw76 bp4_mid vss {cwire*cscale}
Cw77 uvs vss {cwire*cscale}
Cw78 uds vss {cwire*cscale}
Cw79 udm vss {cwire*cscale}
Cw80 udb vss {cwire*cscale}
Cw81 dvs vss {cwire*cscale}
Cw82 dds vss {cwire*cscale}
Cw83 dda vss {cwire*cscale}
Cw84 ddb vss {cwire*cscale}
Cw85 dnx vss {cwire*cscale}
Cw86 dnbx vss {cwire*cscale}
Cw87 an3_s1 vss {cwire*cscale}
Cw88 an3_s2 vss {cwire*cscale}
Cw89 an4_s1 vss {cwire*cscale}
Cw90 an4_s2 vss {cwire*cscale}
Cw91 an5_s1 vss {cwire*cscale}
Cw92 an5_s2 vss {cwire*cscale}
Cw93 an6_s1 vss {cwire*cscale}
Cw94 an6_s2 vss {cwire*cscale}
Cw95 an7_s1 vss {cwire*cscale}
Cw96 an7_s2 vss {cwire*cscale}
Cw97 an7_sw vss {cwire*cscale}
Cw98 an8_s1 vss {cwire*cscale}
Cw99 an8_s2 vss {cwire*cscale}
Cw100 an8_sw vss {cwire*cscale}
Cw101 anm vss {cwire*cscale}
Cw102 anz vss {cwire*cscale}
Cw103 ap3_mid vss {cwire*cscale}
Cw104 ap4_mid vss {cwire*cscale}
Cw105 ap5_mid vss {cwire*cscale}
Cw106 ap6_mid vss {cwire*cscale}
Cw107 apz vss {cwire*cscale}
.ends cp
