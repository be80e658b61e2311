* Legs' operating point with the tracking gate forced

* set by the script
.param bit0=0 bit1=0 bit2=0 bit3=0 level0=0.325 relative=1 vtrk=0

* supplies
vq vddq 0 {vdd}
vz vss 0 0

* bias enabled, hold low
ven en 0 {vdd}
vhold hold 0 0
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
vc vctrl 0 {level0}

* bias, the ring's legs with the virtual ground held, and the track block
xbias vddq vss en nbias pbias vpre bias
xlegs vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk vgnd ring_legs
vg vgnd 0 0.3
xtrack vddq vss vctrl vpre hold nbias vtrk track

* tracking gate forced as in the ring's deck
etrk vtrk trkofs xlegs.pcopy 0 {relative}
vtrkofs trkofs 0 {vtrk}

.control
op
print all
quit
.endc
.end
