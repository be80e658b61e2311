* Tracking preset and the tracking gate's reach

* set by the script
.param level=0.325

* supplies
vq vddq 0 {vdd}
vl vddl 0 {vdd_lane}
vz vss 0 0

* bias enabled, band 8
ven en 0 {vdd}
vhold hold 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
vc vctrl 0 {level}

* bias, ring with its tracking block, divide-by-2 and the loaded phase buffers
xosc vddq vddl vss en vctrl b0 b1 b2 b3 hold nbias pbias vpre p0 p1 p2 p3 p4 p5 p6 p7
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap ckdiv2 ckdiv2b ring_pll_loads

* A shunt of 1 GOhm, as in the transient, would hold vtrk's ends far in (0.114 and
* 0.428 V at ff_hot), because the integrator's outputs carry about a nanoampere.
.option rshunt=1e14

* preset with hold high, then each end of vtrk with hold low and vctrl far off vpre
* The low end is read with vctrl at 0.45 V, above vpre, where the integrator pulls vtrk
* down, and the high end at 0.2 V, the window's ends.
.control
op
print v(vpre) v(xosc.xring.xlegs.pcopy) v(xosc.vtrk)
alter vhold dc=0
alter vc dc=0.45
op
print v(xosc.vtrk)
alter vc dc=0.2
op
print v(xosc.vtrk)
quit
.endc
.end
