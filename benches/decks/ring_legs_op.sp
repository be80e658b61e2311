* Ring legs operating point
* The script puts the corner header and the ring netlist here.
.param band0=0 band1=0 band2=0 band3=0 level=0.325 vground=0.3

* supplies and the bias block
vq vddq 0 {vdd}
vz vss 0 0
vb vddb 0 {vdd}
ven en 0 {vdd}
xbias vddb vss en nbias pbias vpre bias

* band bits, control, and vgnd held at a typical level
vh hold 0 {vdd}
vc vctrl 0 {level}
vg vgnd 0 {vground}
vbit0 b0 0 {band0*vdd}
vbit1 b1 0 {band1*vdd}
vbit2 b2 0 {band2*vdd}
vbit3 b3 0 {band3*vdd}
xlegs vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk vgnd ring_legs

* A 10 Gohm shunt lets the solver pass the stacks that are off, whose middle nodes
* float at the cold corners.
.option rshunt=1e10
.control
op
print v(nbias) v(xlegs.pcopy) v(xlegs.nloc) v(xlegs.nf) v(vtrk)
print i(vg)
print all
.endc
.end
