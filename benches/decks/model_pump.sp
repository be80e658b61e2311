* Pump current into a held vctrl

* set by the script
.param code0=0 code1=0 code2=0 code3=0 code4=0
.param level0=0.20 level1=0.25 level2=0.30 level3=0.35 level4=0.40 level5=0.45

* supplies
vq vddq 0 {vdd}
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

* static detector outputs and mode pins through 1 kOhm
vhi his 0 {vdd}
rhi his hi 1k
vlo los 0 0
rlo los lo 1k

* up pump: up on, down off, hold low
xbu vddq vss en nbu pbu vpreu bias
xcpu vddq vss hi lo lo hi lo lo lo vcu vc1u vpreu icp0 icp1 icp2 icp3 icp4 nbu pbu cp
xlpfu vcu vc1u vss lpf
vsu vcu vx 0

* down pump: down on, up off, hold low
xbd vddq vss en nbd pbd vpred bias
xcpd vddq vss lo hi hi lo lo lo lo vcd vc1d vpred icp0 icp1 icp2 icp3 icp4 nbd pbd cp
xlpfd vcd vc1d vss lpf
vsd vx vcd 0

* vctrl held by a source
vvx vx 0 0.325

* Every node is shunted by 1 nS, because the pump's operating point does not converge
* at ff otherwise. It takes 0.3 nA at most from any node.
.option rshunt=1e9
* 10 mV points, between which the current is linear within 0.01 %
.dc vvx 0.15 0.5 0.01

* current out of each pump into vctrl, positive for both
.meas dc up0 find i(vsu) at={level0}
.meas dc up1 find i(vsu) at={level1}
.meas dc up2 find i(vsu) at={level2}
.meas dc up3 find i(vsu) at={level3}
.meas dc up4 find i(vsu) at={level4}
.meas dc up5 find i(vsu) at={level5}
.meas dc dn0 find i(vsd) at={level0}
.meas dc dn1 find i(vsd) at={level1}
.meas dc dn2 find i(vsd) at={level2}
.meas dc dn3 find i(vsd) at={level3}
.meas dc dn4 find i(vsd) at={level4}
.meas dc dn5 find i(vsd) at={level5}

.control
run
rusage all
quit
.endc
.end
