* Bias and ring leg start-up

* set by the script
.param nfinal=4.5u pfinal=4.5u legsfinal=1m vprefinal=0.325
.param ten=10n tstop=250n maxstep=20p

.param edge=20p

* supplies
vq vddq 0 {vdd}
vz vss 0 0

* start-up copy: en and hold rise together, as after reset
* The pump's static pins are tied to the rails, because through 1 kOhm they stalled
* Newton at the en edge.
ven ens 0 pwl(0 0 {ten} 0 {ten+edge} {vdd})
ren ens ena 1k
xbiasa vddq vss ena nba pba vprea bias
xcpa vddq vss vss vddq vss vddq vss vss ena vca vc1a vprea vddq vddq vss vss vss nba pba cp
xlpfa vca vc1a vss lpf

* nbias and pbias copies into held drains
vsn sn 0 0.35
* Each copy is the same stack as its reference diode in the bias block (two lvt N
* fingers, two rvt P fingers), so that it carries the 4.5 uA that a user sees.
Nsna sn nba snm vss nmos_lvt l=20n nfin=2
Nsnb snm nba vss vss nmos_lvt l=20n nfin=2
vsp sp 0 0.35
Nspa sp pba spm vddq pmos_rvt l=20n nfin=2
Nspb spm pba vddq vddq pmos_rvt l=20n nfin=2
cwsnm snm 0 {cwire*cscale}
cwspm spm 0 {cwire*cscale}

* the ring's current legs on nbias, their virtual ground held near its running level
* and vctrl at the preset
xlegs vddq vss vpa vss vss vss vddq nba ena vtrk vgnd ring_legs
xtrack vddq vss vpa vprea ena nba vtrk track
vgnd vgnd 0 0.3
vpa vpa 0 {vprefinal}

* distance from the final values, which the script takes from the hold path run
bdevn devn 0 v={abs(-i(vsn)/nfinal-1)}
bdevp devp 0 v={abs(i(vsp)/pfinal-1)}
bdevl devl 0 v={abs(-i(vgnd)/legsfinal-1)}

* filters discharged, as after reset, and the tracking capacitor at vddq, as it powers up
.ic v(vc1a)=0 v(vca)=0 v(xtrack.ct)={vdd} v(vtrk)={vdd}

* Gear integration, because trap rings on the copies' currents at their held drains.
* Every node is shunted by 1 nS, because the operating point with the bias off does
* not converge at ff otherwise.
.option method=gear rshunt=1e9
.tran 1p {tstop} 0 {maxstep}

* bias and ring legs within 1 % of their final current, from en
.meas tran nstart when v(devn)=0.01 fall=last
.meas tran pstart when v(devp)=0.01 fall=last
.meas tran legsstart when v(devl)=0.01 fall=last
.meas tran nend find v(devn) at={tstop-1p}
.meas tran pend find v(devp) at={tstop-1p}
.meas tran legsend find v(devl) at={tstop-1p}

.control
run
rusage all
quit
.endc
.end
