* Roavel closed loop on transistors
.param tstop=120n tmax=1.5p vstart=0.325
.param band0=0 band1=0 band2=0 band3=0
.param code0=0 code1=1 code2=1 code3=1 code4=0
.param sel0=1 sel1=0

* supplies, the reference driver on its own so that the PLL's power excludes it
vddq vddq 0 {vdd}
vddl vddl 0 {vdd_lane}
vddr vddr 0 {vdd}

* static controls through 1 kOhm
ven en_src 0 {vdd}
ren en_src en 1k

* supplies at their level from the start
* Under uic a node without an initial condition starts at 0 V, and a capacitor on a
* supply keeps that charge as the supply steps up. The tracking capacitor on vddq
* then lifted vtrk near 1 V and turned the tracking part of the legs' copy off.
.ic v(vddq)={vdd} v(vddl)={vdd_lane} v(vddr)={vdd} v(en)={vdd}
vhold hold_src 0 0
rhold hold_src hold 1k
vfup fup_src 0 0
rfup fup_src fup 1k
vfdn fdn_src 0 0
rfdn fdn_src fdn 1k
vb0 b0_src 0 {band0*vdd}
rb0 b0_src b0 1k
vb1 b1_src 0 {band1*vdd}
rb1 b1_src b1 1k
vb2 b2_src 0 {band2*vdd}
rb2 b2_src b2 1k
vb3 b3_src 0 {band3*vdd}
rb3 b3_src b3 1k
vicp0 icp0_src 0 {code0*vdd}
ricp0 icp0_src icp0 1k
vicp1 icp1_src 0 {code1*vdd}
ricp1 icp1_src icp1 1k
vicp2 icp2_src 0 {code2*vdd}
ricp2 icp2_src icp2 1k
vicp3 icp3_src 0 {code3*vdd}
ricp3 icp3_src icp3 1k
vicp4 icp4_src 0 {code4*vdd}
ricp4 icp4_src icp4 1k
vs0 s0_src 0 {sel0*vdd}
rs0 s0_src s0 1k
vs1 s1_src 0 {sel1*vdd}
rs1 s1_src s1 1k

* reference: PWL source with 20 ps edges into the reference driver (two inverters of kit devices)
.include loop_reference.inc
xrefdrv vddr 0 refsrc ref reference_driver

* PLL with 32 sampler clock loads
xpll vddq vddl 0 en ref b0 b1 b2 b3 s0 s1 icp0 icp1 icp2 icp3 icp4 hold fup fdn
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb ckdiv2 vctrl vc1 up dn pll
xloads vddl 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 sampler_loads

* start from the preset, with bias and pump at their operating point
.ic v(vctrl)={vstart} v(vc1)={vstart} v(xpll.p0)=0 v(xpll.p4)={vdd}
.include loop_initial.inc

* driver delay of the first reference edge
.meas tran driver_delay trig v(refsrc) val={vdd/2} rise=1 targ v(ref) val={vdd/2} rise=1

.option method=trap reltol=1e-4
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
run
rusage all
wrdata loop.txt v(ref) v(fb) v(vctrl) v(vc1) v(up) v(dn) v(refsrc)
wrdata supply.txt i(vddq) i(vddl) v(xpll.tap)
quit
.endc
.end
