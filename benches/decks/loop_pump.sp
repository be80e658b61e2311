* Roavel bias, pump and filter operating point at the preset
.param vstart=0.325
.param code0=0 code1=1 code2=1 code3=1 code4=0

* supplies and static controls
vddq vddq 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vhold hold_src 0 0
rhold hold_src hold 1k
vfup fup_src 0 0
rfup fup_src fup 1k
vfdn fdn_src 0 0
rfdn fdn_src fdn 1k
vicp0 icp0_src 0 {code0*vdd}
ricp0 icp0_src icp0 1k
vicp1 icp1_src 0 {code1*vdd}
ricp1 icp1_src icp1 1k
vicp2 icp2_src 0 {code2*vdd}
ricp2 icp2_src icp2 1k
vicp3 icp3_src 0 {code3*vdd}
ricp3 icp3_src icp3 1k
vicp4 icp4_src 0 {code4*vdd}
ricp4 icp4_src icp4 1k

* detector outputs idle, vctrl held at the preset
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vvctrl vctrl 0 {vstart}

* blocks as connected in the PLL
xbias vddq 0 en nbias pbias vpre bias
xcp vddq 0 up upb dn dnb fup fdn hold vctrl vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias cp
xlpf vctrl vc1 0 lpf

* Several pump nodes are held only by leakage while the pump is idle, and at ff the
* operating point converges only with a 1 GOhm shunt on every node.
.option reltol=1e-4 rshunt=1e9
.control
op
rusage all
print all
quit
.endc
.end
