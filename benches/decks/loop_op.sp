* Roavel bias, pump, filter and ring legs operating point at the preset
.param vstart=0.325
.param code0=0 code1=1 code2=1 code3=1 code4=0
.param band0=0 band1=0 band2=0 band3=0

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
vb0 b0_src 0 {band0*vdd}
rb0 b0_src b0 1k
vb1 b1_src 0 {band1*vdd}
rb1 b1_src b1 1k
vb2 b2_src 0 {band2*vdd}
rb2 b2_src b2 1k
vb3 b3_src 0 {band3*vdd}
rb3 b3_src b3 1k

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
xring vddq 0 vctrl b0 b1 b2 b3 nbias hold p0 p1 p2 p3 p4 p5 p6 p7 tap ring

.option reltol=1e-4
.control
op
rusage all
print all
quit
.endc
.end
