* Ring tuning staircase with its loop loads

* set by the script
.param bit0=0 bit1=0 bit2=0 bit3=0
.param level0=0.200 level1=0.225 level2=0.275 level3=0.325 level4=0.375 level5=0.425 level6=0.450
.param start=1.5n step=1.95n maxstep=1.65p

.param ramp=20p
.param tstop={start+7*step}

* supplies
vq vddq 0 {vdd}
vl vddl 0 {vdd_lane}
vz vss 0 0

* control inputs through 1 kOhm, bias enabled
* Hold is low as in the closed loop. When the ring starts, its virtual ground rises
* about 40 mV above its operating point, and the legs' gate-drain capacitance puts
* about 1 mV of that on the filtered gate (tt). With hold low the filter keeps it for
* its 60 us time constant, as in the loop benches' runs, so every level sees the same
* offset; with hold high the bypass drains it over tens of nanoseconds, and the
* frequency would drift through the staircase.
ven ens 0 {vdd}
ren ens en 1k
* The operating point is solved with hold high, where the bypass ties the filtered gate
* to the local copy, because with hold low it fails at ff; hold falls at once after it.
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

* control staircase
* The 100 Ohm source and the ripple capacitor hold vctrl against the ring's kickback as
* the loop filter does, and settle within 0.1 ns of each step.
vctrls vcs 0 pwl(0 {level0}
+ {start+step} {level0} {start+step+ramp} {level1}
+ {start+2*step} {level1} {start+2*step+ramp} {level2}
+ {start+3*step} {level2} {start+3*step+ramp} {level3}
+ {start+4*step} {level3} {start+4*step+ramp} {level4}
+ {start+5*step} {level4} {start+5*step+ramp} {level5}
+ {start+6*step} {level5} {start+6*step+ramp} {level6})
rctrl vcs vctrl 100
cctrl vctrl vss {0.75p*cscale}

* bias, ring, divide-by-2 and the phase buffers, each with four sampler clock inputs
xosc vddq vddl vss en vctrl b0 b1 b2 b3 hold nbias pbias vpre p0 p1 p2 p3 p4 p5 p6 p7
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap ckdiv2 ckdiv2b ring_pll_loads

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

* Hold the ring nodes near the middle of their swing, one pair split, for the
* operating point only. The bias and the virtual ground then start near their running
* levels and the ring starts at once. Started from 0 V, the virtual ground's step
* kicked the legs' filter node, and the frequency drifted by 0.3 % over 20 ns.
.ic v(p0)=0.5 v(p1)=0.55 v(p2)=0.55 v(p3)=0.55 v(p4)=0.6 v(p5)=0.55 v(p6)=0.55 v(p7)=0.55

* A 1 Gohm shunt on every node lets the operating point converge in every band at every
* corner. At 10 Gohm band 10 found none at ss, -20 C, 0.665 V and passives at 1.15, and
* without a shunt bands failed at ff. The shunt draws under 1 nA a node and moves the
* frequency by far less than the table may move. The default solver is kept, because with
* KLU the ring's gate-capacitance loads left a singular matrix in the operating point of
* bands 12 to 15 slow and cold, which the default solver solves.
.option method=trap rshunt=1e9
.tran 1p {tstop} 0 {maxstep}

* supply and tap record
* The script finds the tap's crossings in the record itself. ngspice's trig and when
* count a crossing that falls between the first two samples after td, but time it by
* extrapolating the next two, which read one level of band 12 0.6 % low at ss.
.meas tran supply find v(vddq) at={start}

.control
set wr_singlescale
run
wrdata ring_tap.txt v(tap)
rusage all
quit
.endc
.end
