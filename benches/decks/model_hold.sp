* Preset level and hold path resistance

* set by the script
.param code0=1 code1=1 code2=0 code3=0 code4=0
.param iforce=13.5u

* supplies
vq vddq 0 {vdd}
vz vss 0 0

* enable, hold and pump code through 1 kOhm
ven ens 0 {vdd}
ren ens en 1k
vhold holds 0 {vdd}
rhold holds hold 1k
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

* idle detector outputs and no forcing, through 1 kOhm
vhi his 0 {vdd}
rhi his hi 1k
vlo los 0 0
rlo los lo 1k

* bias, pump and filter with C1 held at the preset
xbias vddq vss en nbias pbias vpre bias
xcp vddq vss lo hi lo hi lo lo hold vctrl vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias cp
xlpf vctrl vc1 vss lpf

* nbias and pbias copies into held drains
vsn sn 0 0.35
* Each copy is the same stack as its reference diode in the bias block (two lvt N
* fingers, two rvt P fingers), so that it carries the 4.5 uA that a user sees.
Nsna sn nbias snm vss nmos_lvt l=20n nfin=2
Nsnb snm nbias vss vss nmos_lvt l=20n nfin=2
vsp sp 0 0.35
Nspa sp pbias spm vddq pmos_rvt l=20n nfin=2
Nspb spm pbias vddq vddq pmos_rvt l=20n nfin=2
cwsnm snm 0 {cwire*cscale}
cwspm spm 0 {cwire*cscale}

* the ring's current legs on nbias, their virtual ground held near its running level
xlegs vddq vss vc1 lo lo lo hi nbias hold vtrk vgnd ring_legs
xtrack vddq vss vc1 vpre hold nbias vtrk track
vgnd vgnd 0 0.3

* current forced into vc1
itest 0 vc1 dc 0

* the same 1 nS shunt as the start-up run, so the final currents match it
.option rshunt=1e9
.dc itest -30u 30u 0.5u

* preset level and the final currents, with no forced current
.meas dc vpre0 find v(vc1) at=0
.meas dc nfinal find par('-i(vsn)') at=0
.meas dc pfinal find i(vsp) at=0
.meas dc legsfinal find par('-i(vgnd)') at=0

* slope of vc1 and vpre over the forced current
.meas dc vplus find v(vc1) at={iforce}
.meas dc vminus find v(vc1) at={-iforce}
.meas dc hold_ohm param='(vplus-vminus)/(2*iforce)'
.meas dc buffer_plus find v(vpre) at={iforce}
.meas dc buffer_minus find v(vpre) at={-iforce}
.meas dc buffer_ohm param='(buffer_plus-buffer_minus)/(2*iforce)'

.control
run
rusage all
quit
.endc
.end
