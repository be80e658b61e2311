* Roavel ring chain with mismatch from the nominal running state
.param vtune=0.325 tstop=4n tmax=1.5p
.param band0=0 band1=0 band2=0 band3=0

* supplies and static controls
vddq vddq 0 {vdd}
vddl vddl 0 {vdd_lane}
ven en_src 0 {vdd}
ren en_src en 1k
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

* The script puts the flat chain above, with every transistor's own delvtrand, and
* writes the nominal run's last voltage of every net as initial conditions.
.include spacing_initial.inc

.option method=trap reltol=1e-4
* No uic: the operating point with every net held at its initial condition solves the
* devices' internal drain and thermal nodes, which .ic cannot reach. With uic they
* started at 0 V and kicked the ring for about 0.6 ns.
.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
run
rusage all
wrdata spacing.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(p0) v(p4)
quit
.endc
.end
