* Ring tap to feedback edge through both dividers

* set by the script
.param bit0=0 bit1=0 bit2=0 bit3=0
.param level=0.325 sel0=1 sel1=0
.param settle=1.5n cycles=1 tail=0.5n maxstep=1.5p

.param tstop={settle+cycles/250e6+tail}
.param half={vdd/2}

* supplies
* The counter's supply ramps up from zero, because the operating point of the
* kit flip-flops is ill-posed, while bias and ring start at their operating point.
vq vddq 0 {vdd}
vd vddd 0 pwl(0 0 100p {vdd})
vl vddl 0 {vdd_lane}
vz vss 0 0

* control inputs through 1 kOhm, bias enabled and its ring filter bypassed
ven ens 0 {vdd}
ren ens en 1k
vhold holds 0 {vdd}
rhold holds hold 1k
vb0 b0s 0 {bit0*vdd}
rb0 b0s b0 1k
vb1 b1s 0 {bit1*vdd}
rb1 b1s b1 1k
vb2 b2s 0 {bit2*vdd}
rb2 b2s b2 1k
vb3 b3s 0 {bit3*vdd}
rb3 b3s b3 1k
vs0 s0s 0 {sel0*vdd}
rs0 s0s s0 1k
vs1 s1s 0 {sel1*vdd}
rs1 s1s s1 1k
vref refs 0 0
rref refs ref 1k

* vctrl held through 100 Ohm and the ripple capacitor
vctrls vcs 0 {level}
rctrl vcs vctrl 100
cctrl vctrl vss {0.75p*cscale}
cwvc vctrl vss {cwire*cscale}

* bias, ring and feedback divider
xbias vddq vss en nbias pbias vpre bias
xring vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk p0 p1 p2 p3 p4 p5 p6 p7 tap ring
xtrack vddq vss vctrl vpre hold nbias vtrk track
xdiv2 vddd vss tap ckdiv2 ckdiv2b div2
xdiv79 vddd vss ckdiv2 s0 s1 fb div79
cwdiv ckdiv2 vss {cwire*cscale}
cwdivb ckdiv2b vss {cwire*cscale}
cwfb fb vss {cwire*cscale}

* the controller's counter clock on ckdiv2 and the detector on fb
* An inverter of two fins a side stands for the counter flip-flop's clock input, because
* no block of the PLL names a kit flip-flop for the signoff netlist to carry.
Ncountp countn ckdiv2 vddd vddd pmos_rvt nfin=2 l=20n
Ncountn countn ckdiv2 vss vss nmos_rvt nfin=2 l=20n
cwcount countn vss {cwire*cscale}
xpfd vddd vss ref fb up upb dn dnb pfd
cwup up vss {cwire*cscale}
cwupb upb vss {cwire*cscale}
cwdn dn vss {cwire*cscale}
cwdnb dnb vss {cwire*cscale}

* phase buffers, each with four sampler clock inputs
xbuf0 vddq vddl vss p0 ck0 phase_buffer
xbuf1 vddq vddl vss p1 ck1 phase_buffer
xbuf2 vddq vddl vss p2 ck2 phase_buffer
xbuf3 vddq vddl vss p3 ck3 phase_buffer
xbuf4 vddq vddl vss p4 ck4 phase_buffer
xbuf5 vddq vddl vss p5 ck5 phase_buffer
xbuf6 vddq vddl vss p6 ck6 phase_buffer
xbuf7 vddq vddl vss p7 ck7 phase_buffer
xloads vddl vss ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 sampler_loads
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

* Every node is shunted by 100 GOhm, the weakest that converged at ss_cold, where the
* ring's gate-capacitance loads leave internal nodes singular; 1 TOhm did not converge.
.option method=trap rshunt=1e11 klu
.tran 1p {tstop} 0 {maxstep}

* tap period over whole feedback cycles, and each feedback edge from the first tap
* edge after the settling time
.meas tran vco_span trig v(tap) val={half} rise=1 td={settle} targ v(tap) val={half} rise={16*cycles+1} td={settle}
.meas tran fb1 trig v(tap) val={half} rise=1 td={settle} targ v(fb) val={half} rise=1 td={settle}

.control
run
rusage all
quit
.endc
.end
