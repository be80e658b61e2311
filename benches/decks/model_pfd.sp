* Detector reset pulse and switching delay into the pump

* set by the script
.param code0=0 code1=1 code2=1 code3=1 code4=0
.param ihalf=32u vhold=0.325
.param first=0.3n spacing=2n lead=1n maxstep=1.5p

.param edge=20p high=1n
.param t2={first+spacing} t3={first+2*spacing}
.param tstop={first+3*spacing}
.param half={vdd/2}

* supplies
* The detector's supply ramps up from zero, because the operating point of its
* latches is ill-posed, while bias and pump start at their operating point.
vq vddq 0 {vdd}
vp vddp 0 pwl(0 0 100p {vdd})
vz vss 0 0

* reference and feedback with real edges through two-inverter drivers
* Two aligned edges clear the power-up state and give the reset pulse, then the
* reference leads by the set time.
vrefs refs 0 pwl(0 0
+ {first} 0 {first+edge} {vdd} {first+high} {vdd} {first+high+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+high} {vdd} {t2+high+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+high} {vdd} {t3+high+edge} 0)
vfbs fbs 0 pwl(0 0
+ {first} 0 {first+edge} {vdd} {first+high} {vdd} {first+high+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+high} {vdd} {t2+high+edge} 0
+ {t3+lead} 0 {t3+lead+edge} {vdd} {t3+lead+high} {vdd} {t3+lead+high+edge} 0)
xrefdrv vddq vss refs ref reference_driver
xfbdrv vddq vss fbs fb reference_driver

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

* detector, bias and pump, vctrl held by a source
xpfd vddp vss ref fb up upb dn dnb pfd
xbias vddq vss en nbias pbias vpre bias
xcp vddq vss up upb dn dnb lo lo lo vctrl vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias cp
xlpf vctrl vc1 vss lpf
cwup up vss {cwire*cscale}
cwupb upb vss {cwire*cscale}
cwdn dn vss {cwire*cscale}
cwdnb dnb vss {cwire*cscale}
vsu vctrl vx 0
vvx vx 0 {vhold}

* Shunt every node by 1 nS, because the kit flip-flops' floating inner nodes
* otherwise stall Newton at femtosecond steps.
.option method=trap rshunt=1e9
.tran 1p {tstop} 0 {maxstep}

* overlap of up and dn for aligned edges
.meas tran up_rise when v(up)={half} rise=1 td={t2-0.2n}
.meas tran up_fall when v(up)={half} fall=1 td={t2-0.2n}
.meas tran dn_rise when v(dn)={half} rise=1 td={t2-0.2n}
.meas tran dn_fall when v(dn)={half} fall=1 td={t2-0.2n}
.meas tran reset param='min(up_fall,dn_fall)-max(up_rise,dn_rise)'

* reference edge at the detector to half the up current
.meas tran ref_edge when v(ref)={half} rise=1 td={t3-0.2n}
.meas tran up_half when i(vsu)={ihalf} rise=1 td={t3-0.2n}
.meas tran switching param='up_half-ref_edge'
.meas tran plateau find i(vsu) at={t3+lead-0.1n}

.control
run
rusage all
quit
.endc
.end
