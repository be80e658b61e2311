* Roavel settling run: transistor bias, detector, pump and filter, fitted oscillator and divider
.param tstop=200n tmax=2p vstart=0.325
.param code0=0 code1=1 code2=1 code3=1 code4=0
.param f0=4e9 k1=1.6e9 k2=0 divide=16 delay=100p theta0=0 fnom=4e9

* supplies
vddq vddq 0 {vdd}

* static controls
* These pins are tied straight to their levels, because through 1 kOhm the solver
* stalled on the en node with "timestep too small" at tt and ff.
ven en 0 {vdd}

* supplies at their level from the start
* Under uic a node without an initial condition starts at 0 V, and the devices'
* charge on a supply would step with it.
.ic v(vddq)={vdd} v(en)={vdd}
vhold hold 0 0
vfup fup 0 0
vfdn fdn 0 0
vicp0 icp0 0 {code0*vdd}
vicp1 icp1 0 {code1*vdd}
vicp2 icp2 0 {code2*vdd}
vicp3 icp3 0 {code3*vdd}
vicp4 icp4 0 {code4*vdd}

* reference: PWL source with 20 ps edges into the reference driver (two inverters of kit devices)
.include loop_reference.inc
xrefdrv vddq 0 refsrc ref reference_driver

* bias, detector, pump and filter as connected in the PLL
xbias vddq 0 en nbias pbias vpre bias
xpfd vddq 0 ref fb up upb dn dnb pfd
xcp vddq 0 up upb dn dnb fup fdn hold vctrl vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias cp
xlpf vctrl vc1 0 lpf
cwup up 0 {cwire*cscale}
cwupb upb 0 {cwire*cscale}
cwdn dn 0 {cwire*cscale}
cwdnb dnb 0 {cwire*cscale}
cwfb fb 0 {cwire*cscale}

* oscillator and divider fitted to the transistor ring and dividers at this corner
.include oscdiv.sp
xosc vddq 0 vctrl fb oscdiv f0={f0} k1={k1} k2={k2} v0={vstart} n={divide} delay={delay} fnom={fnom}

* start from the preset, with bias and pump at their operating point
.ic v(vctrl)={vstart} v(vc1)={vstart} v(xosc.x)={cos(theta0)} v(xosc.y)={sin(theta0)}
.include loop_initial.inc

* Every node is shunted by 1 GOhm, as in the pump's operating point, because a few
* pump nodes are held only by leakage while it is idle.
.option method=trap reltol=1e-4 rshunt=1e9
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
run
rusage all
wrdata loop.txt v(ref) v(fb) v(vctrl) v(vc1) v(up) v(dn) v(refsrc)
quit
.endc
.end
