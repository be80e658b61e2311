* Roavel ring chain with mismatch started from equal node pairs
.param vtune=0.325 tstop=3.5n tmax=1.5p enable=0.5n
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
vhold hold_src 0 0
rhold hold_src hold 1k

* band bits and control voltage ramped on at the enable time
vb0 b0_src 0 pwl(0 0 {enable} 0 {enable+300p} {band0*vdd})
rb0 b0_src b0 1k
vb1 b1_src 0 pwl(0 0 {enable} 0 {enable+300p} {band1*vdd})
rb1 b1_src b1 1k
vb2 b2_src 0 pwl(0 0 {enable} 0 {enable+300p} {band2*vdd})
rb2 b2_src b2 1k
vb3 b3_src 0 pwl(0 0 {enable} 0 {enable+300p} {band3*vdd})
rb3 b3_src b3 1k
vtune tune 0 pwl(0 0 {enable} 0 {enable+300p} {vtune})
rtune tune vctrl {7e3*rscale}

* The script puts the flat chain above and writes the bias and leg-bias operating
* point as initial conditions. Every ring node starts at 0 V, so each pair is equal.
.include spacing_initial.inc

.option method=trap reltol=1e-4
.tran {tmax} {tstop} 0 {tmax} uic

.control
set wr_singlescale
run
rusage all
wrdata spacing.txt v(p0) v(p4)
quit
.endc
.end
