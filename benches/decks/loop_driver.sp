* Roavel reference driver into the detector
.param tedge=0.3n tstop=0.45n tmax=1.5p

* supplies and a detector with its feedback input low
vddq vddq 0 {vdd}

* supplies at their level from the start
* Under uic a node without an initial condition starts at 0 V, and the devices'
* charge on a supply would step with it.
.ic v(vddq)={vdd}
vfb fb 0 0

* reference: PWL source with 20 ps edges into the reference driver (two inverters of kit devices)
vrefsrc refsrc 0 pwl(0 0 {tedge} 0 {tedge+20p} {vdd})
xrefdrv vddq 0 refsrc ref reference_driver
xpfd vddq 0 ref fb up upb dn dnb pfd

* source edge at mid supply to detector input at mid supply
.meas tran driver_delay trig v(refsrc) val={vdd/2} rise=1 targ v(ref) val={vdd/2} rise=1

.option method=trap reltol=1e-4
.tran 1p {tstop} 0 {tmax} uic

.control
run
rusage all
quit
.endc
.end
