* Roavel bias, ring legs and tracking operating point at the preset
.param vstart=0.325
.param band0=0 band1=0 band2=0 band3=0

* supplies and static controls
vddq vddq 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vhold hold_src 0 {vdd}
rhold hold_src hold 1k
vb0 b0_src 0 {band0*vdd}
rb0 b0_src b0 1k
vb1 b1_src 0 {band1*vdd}
rb1 b1_src b1 1k
vb2 b2_src 0 {band2*vdd}
rb2 b2_src b2 1k
vb3 b3_src 0 {band3*vdd}
rb3 b3_src b3 1k

* vctrl held at the preset
vvctrl vctrl 0 {vstart}

* blocks as connected in the PLL
xbias vddq 0 en nbias pbias vpre bias
xring vddq 0 vctrl b0 b1 b2 b3 nbias hold vtrk p0 p1 p2 p3 p4 p5 p6 p7 tap ring

* tracking held at its preset
* With hold low the tracking capacitor has no DC path, so the first solution takes the
* preset from the copy's diode with hold high, and the second holds vtrk there with hold
* low, as the runs start.
vtrack_set vtrk_set 0 0
rtrack_set vtrk_set vtrk 1e15
xtrack vddq 0 vctrl vpre hold nbias vtrk track

* Every node is shunted by 1 TOhm, because at ss_cold the ring's gate-capacitance
* loads left the matrix singular without it. 1 GOhm pulled the filtered leg gate 2.6 mV
* down through the filter resistor and ran the ring 1.6 % slow at ss.
.option reltol=1e-4 rshunt=1e12
.control
op
let preset = v(xring.xlegs.pcopy)
alter vtrack_set dc = preset
alter rtrack_set = 1e-3
alter vhold dc = 0
op
rusage all
print all
quit
.endc
.end
