* Roavel ring chain at a fixed control voltage from unequal node pairs
.param vtune=0.325 tstop=4n tmax=1.5p
.param band0=0 band1=0 band2=0 band3=0

* supplies and static controls
vddq vddq 0 {vdd}
vddl vddl 0 {vdd_lane}
ven en_src 0 {vdd}
ren en_src en 1k

* supplies at their level from the start
* Under uic a node without an initial condition starts at 0 V, and a capacitor on a
* supply keeps that charge as the supply steps up. The tracking capacitor on vddq
* then lifted vtrk near 1 V and turned the tracking part of the legs' copy off.
.ic v(vddq)={vdd} v(vddl)={vdd_lane} v(en)={vdd}
vb0 b0_src 0 {band0*vdd}
rb0 b0_src b0 1k
vb1 b1_src 0 {band1*vdd}
rb1 b1_src b1 1k
vb2 b2_src 0 {band2*vdd}
rb2 b2_src b2 1k
vb3 b3_src 0 {band3*vdd}
rb3 b3_src b3 1k
* Hold is low as in the closed loop, so the legs' gate filter keeps the level it starts at.
vhold hold_src 0 0
rhold hold_src hold 1k

* control voltage through the filter resistor
vtune tune 0 {vtune}
rtune tune vctrl {7e3*rscale}

* The script puts the flat chain above (ring_pll_loads with vss on ground) and writes
* the bias and leg-bias operating point, vctrl and an unequal pair p0, p4 as initial
* conditions.
.include spacing_initial.inc

.option method=trap reltol=1e-4
.tran {tmax} {tstop} 0 {tmax} uic

.control
set wr_singlescale
run
rusage all
wrdata spacing.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(p0) v(p4)
* The script puts the state prints here.
quit
.endc
.end
