* Preset settling of C1 through the hold switch

* set by the script
.param vprefinal=0.325
.param thold=10n tstop=100n maxstep=20p

.param edge=20p

* supplies
vq vddq 0 {vdd}
vz vss 0 0

* bias running, C1 discharged, hold rises
* The pump's static pins are tied to the rails, as in the start-up run.
vhold holds 0 pwl(0 0 {thold} 0 {thold+edge} {vdd})
rhold holds hold 1k
xbias vddq vss vddq nbias pbias vpre bias
xcp vddq vss vss vddq vss vddq vss vss hold vctrl vc1 vpre vddq vddq vss vss vss nbias pbias cp
xlpf vctrl vc1 vss lpf

* distance from the preset level of the hold path run
bdevc devc 0 v={abs(v(vc1)-vprefinal)}

* filter discharged, as after reset
.ic v(vc1)=0 v(vctrl)=0

* the same integration and shunt as the start-up run
.option method=gear rshunt=1e9
.tran 1p {tstop} 0 {maxstep}

* C1 into 5 mV of the preset, and its 1/e point, from hold
.meas tran c1_start find v(devc) at={thold}
.meas tran c1_settle when v(devc)=5m fall=last
.meas tran c1_tau when v(devc)={vprefinal*exp(-1)} fall=last
.meas tran c1_end find v(devc) at={tstop-1p}

.control
run
rusage all
quit
.endc
.end
