* Pump output noise with up and dn both on

* set by the script
.param code0=0 code1=1 code2=1 code3=1 code4=0 level=0.325

* supplies
vq vddq 0 {vdd} ac 0
vz vss 0 0

* enable and pump code through 1 kOhm
ven ens 0 {vdd}
ren ens en 1k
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

* detector outputs as in the reset pulse, mode pins low, through 1 kOhm
vhi his 0 {vdd}
rhi his hi 1k
vlo los 0 0
rlo los lo 1k

* bias, pump and filter, vctrl held at the lock point through an ammeter
xbias vddq vss en nbias pbias vpre bias
xcp vddq vss hi lo hi lo lo lo lo vctrl vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias cp
xlpf vctrl vc1 vss lpf
vsu vctrl vx 0
vvx vx 0 {level}
hsense sense 0 vsu 1
rsense sense 0 1k

* Same shunt as the pump tables, for the operating point at ff
.option rshunt=1e9

.control
op
print i(vsu)
noise v(sense) vq dec 10 1e4 1e9
setplot noise1
wrdata pump_noise.txt onoise_spectrum
rusage all
quit
.endc
.end
