* Roavel pump charge a reference cycle, detector driven
.param vstart=0.325
.param code0=0 code1=1 code2=1 code3=1 code4=0
.param tstop=12n maxstep=2.5p

* supplies
vq vddq 0 {vdd}
vz vss 0 0

* enable, pump code and mode pins through 1 kOhm
ven ens 0 {vdd}
ren ens en 1k
vlo los 0 0
rlo los lo 1k
vc0 c0s 0 {code0*vdd}
rc0 c0s icp0 1k
vc1 c1s 0 {code1*vdd}
rc1 c1s icp1 1k
vc2 c2s 0 {code2*vdd}
rc2 c2s icp2 1k
vc3 c3s 0 {code3*vdd}
rc3 c3s icp3 1k
vc4 c4s 0 {code4*vdd}
rc4 c4s icp4 1k

* reference and feedback drivers, their PWL sources follow the circuit
xrefdrv vddq vss refs ref reference_driver
xfbdrv vddq vss fbs fb reference_driver

* bias, detector, pump and filter as connected in the PLL
xbias vddq vss en nbias pbias vpre bias
xpfd vddq vss ref fb up upb dn dnb pfd
xcp vddq vss up upb dn dnb lo lo lo vpump vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias cp
xlpf vctrl vc1 vss lpf
cwup up vss {cwire*cscale}
cwupb upb vss {cwire*cscale}
cwdn dn vss {cwire*cscale}
cwdnb dnb vss {cwire*cscale}
cwref ref vss {cwire*cscale}
cwfb fb vss {cwire*cscale}

* probe of the pump current into the filter
vprobe vpump vctrl 0
.ic v(vctrl)={vstart} v(vc1)={vstart}

* detector clear and steering gates idle
* The flip-flops' keepers and the reset loop leave the operating point ill-posed,
* and from node sets alone the detector came up with both outputs at mid-rail, so
* its first pulses kicked vctrl and the dummy node by 1.9 fC. Its idle levels are
* initial conditions, and the pump's interlocked gate pairs only need node sets.
.ic v(xpfd.qnup)={vdd} v(xpfd.qndn)={vdd} v(xpfd.rstn)={vdd}
.ic v(xpfd.xffup.x)={vdd} v(xpfd.xffdn.x)={vdd} v(xpfd.del1)=0 v(xpfd.del2)={vdd} v(xpfd.rst)=0
.ic v(xpfd.tup)={vdd} v(xpfd.tdn)={vdd} v(xpfd.iup)=0 v(xpfd.idn)=0 v(xpfd.rup)=0 v(xpfd.rdn)=0
.ic v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}
.nodeset v(xcp.guv)={vdd} v(xcp.gud)=0 v(xcp.gdv)=0 v(xcp.gdd)={vdd} v(xcp.dnx)={vdd} v(xcp.dnbx)=0

* Shunt every node by 1 nS, because without it the operating point failed at ff.
.option method=trap rshunt=1e9 reltol=1e-4 itl1=1000 itl2=500
.tran 1p {tstop} 0 {maxstep}

.control
run
rusage all
quit
.endc
.end
