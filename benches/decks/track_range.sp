* Ring frequency with the tracking gate forced

* set by the script
.param bit0=0 bit1=0 bit2=0 bit3=0
.param level0=0.325 level1=0.325 level2=0.325 count=1
.param vtrk=0.34 pcopy=0.34
.param start=1.5n step=2.6n maxstep=1.65p

.param ramp=20p
.param tstop={start+count*step}

* supplies
vq vddq 0 {vdd}
vl vddl 0 {vdd_lane}
vz vss 0 0

* control inputs through 1 kOhm, bias enabled
* The operating point is solved with hold high, as in the ring table, and hold falls at
* once after it, so the filtered gate keeps the level that the bypass gave it. With hold
* low in the operating point the node shunt drew the filtered gate about 1.4 mV under
* the local diode through the filter's 4 MOhm, and band 8 read 1.7 % slow at tt; at
* ss_cold that operating point failed.
ven ens 0 {vdd}
ren ens en 1k
vhold holds 0 pwl(0 {vdd} 20p {vdd} 40p 0)
rhold holds hold 1k
vb0 b0s 0 {bit0*vdd}
rb0 b0s b0 1k
vb1 b1s 0 {bit1*vdd}
rb1 b1s b1 1k
vb2 b2s 0 {bit2*vdd}
rb2 b2s b2 1k
vb3 b3s 0 {bit3*vdd}
rb3 b3s b3 1k

* control levels, as in the ring table's staircase
vctrls vcs 0 pwl(0 {level0}
+ {start+step} {level0} {start+step+ramp} {level1}
+ {start+2*step} {level1} {start+2*step+ramp} {level2})
rctrl vcs vctrl 100
cctrl vctrl vss {0.75p*cscale}

* bias, ring with its tracking block, divide-by-2 and the loaded phase buffers
xosc vddq vddl vss en vctrl b0 b1 b2 b3 hold nbias pbias vpre p0 p1 p2 p3 p4 p5 p6 p7
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap ckdiv2 ckdiv2b ring_pll_loads

* tracking gate and the copy's diode forced
* The copy's diode is held at its own level, read from an operating point of the bias
* and the legs, so that while hold is high the preset switch between it and the forced
* tracking gate moves neither it nor the fixed half's current.
vtrkforce xosc.vtrk 0 {vtrk}
vcopyforce xosc.xring.xlegs.pcopy 0 {pcopy}

* wire on vctrl and the clock lines
cwvc vctrl vss {cwire*cscale}
cwck0 ck0 vss {cwire*cscale}
cwck1 ck1 vss {cwire*cscale}
cwck2 ck2 vss {cwire*cscale}
cwck3 ck3 vss {cwire*cscale}
cwck4 ck4 vss {cwire*cscale}
cwck5 ck5 vss {cwire*cscale}
cwck6 ck6 vss {cwire*cscale}
cwck7 ck7 vss {cwire*cscale}

* split one pair for the operating point, so the ring starts at once
.ic v(p0)=0.5 v(p1)=0.55 v(p2)=0.55 v(p3)=0.55 v(p4)=0.6 v(p5)=0.55 v(p6)=0.55 v(p7)=0.55

* node shunt and solver as in the ring table
.option method=trap rshunt=1e9
.tran 1p {tstop} 0 {maxstep}

* supply and tap record, the crossings found by the script
.meas tran supply find v(vddq) at={start}

.control
set wr_singlescale
run
wrdata ring_tap.txt v(tap)
rusage all
quit
.endc
.end
