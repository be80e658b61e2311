* Tracking preset and the tracking gate's reach

* set by the script
.param level=0.325

* supplies
vq vddq 0 {vdd}
vz vss 0 0

* bias enabled, band 8
ven en 0 {vdd}
vhold hold 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
vc vctrl 0 {level}

* bias, the ring's legs with the virtual ground held, and the track block
* The ring itself is left out, because its operating point failed at ss_cold without
* the 1 GOhm node shunt, and vtrk drives only the tracking half's gate.
xbias vddq vss en nbias pbias vpre bias
xlegs vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk vgnd ring_legs
vg vgnd 0 0.3
xtrack vddq vss vctrl vpre hold nbias vtrk track

* preset with hold high, then each end of vtrk with hold low
* The low end is read with vctrl at 0.45 V, above vpre, where the integrator pulls vtrk
* down, and the high end at 0.2 V, the window's ends. No node shunt is set, because
* one of 1 GOhm held vtrk's ends far in (0.114 and 0.428 V at ff_hot): the
* integrator's outputs carry about a nanoampere.
.control
op
print v(vpre) v(xlegs.pcopy) v(vtrk)
alter vhold dc=0
alter vc dc=0.45
op
print v(vtrk)
alter vc dc=0.2
op
print v(vtrk)
quit
.endc
.end
