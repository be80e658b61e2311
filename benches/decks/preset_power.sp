* Bias block supply current

* supplies
vq vddq 0 {vdd}
vz vss 0 0

* bias enabled, its reference diodes unloaded
ven en 0 {vdd}
xbias vddq vss en nbias pbias vpre bias

* the same 1 nS shunt as the hold path run
.option rshunt=1e9
.dc vz 0 1m 1m

* power from vddq
.meas dc bias_current find par('-i(vq)') at=0
.meas dc bias_power param='bias_current*vdd'

.control
run
rusage all
quit
.endc
.end
