* Largest-step probe: detector alone behind the reference drivers
.param tstop=12.5n tmax=2.5p
.param edge=20p high=2n

* supplies
vddq vddq 0 {vdd}

* supplies at their level from the start
* Under uic a node without an initial condition starts at 0 V, and the devices'
* charge on a supply would step with it.
.ic v(vddq)={vdd}

* reference and feedback at 250 MHz, aligned, then the reference 100 ps ahead, then behind
vrefs refs 0 pwl(0 0
+ 0.5n 0 {0.5n+edge} {vdd} {0.5n+high} {vdd} {0.5n+high+edge} 0
+ 4.5n 0 {4.5n+edge} {vdd} {4.5n+high} {vdd} {4.5n+high+edge} 0
+ 8.6n 0 {8.6n+edge} {vdd} {8.6n+high} {vdd} {8.6n+high+edge} 0)
vfbs fbs 0 pwl(0 0
+ 0.5n 0 {0.5n+edge} {vdd} {0.5n+high} {vdd} {0.5n+high+edge} 0
+ 4.6n 0 {4.6n+edge} {vdd} {4.6n+high} {vdd} {4.6n+high+edge} 0
+ 8.5n 0 {8.5n+edge} {vdd} {8.5n+high} {vdd} {8.5n+high+edge} 0)
xrefdrv vddq 0 refs ref reference_driver
xfbdrv vddq 0 fbs fb reference_driver

* detector, outputs loaded with wire only
xpfd vddq 0 ref fb up upb dn dnb pfd
cw_up up 0 {cwire*cscale}
cw_upb upb 0 {cwire*cscale}
cw_dn dn 0 {cwire*cscale}
cw_dnb dnb 0 {cwire*cscale}

* up pulse for the leading reference edge
.meas tran up_width trig v(up) val={vdd/2} rise=1 td=4n targ v(up) val={vdd/2} fall=1 td=4n

.option method=trap reltol=1e-4
.tran 1p {tstop} 0 {tmax} uic

.control
run
rusage all
quit
.endc
.end
