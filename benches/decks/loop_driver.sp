* Roavel reference driver into the detector
.param tedge=0.3n tstop=0.45n tmax=1.5p

* supplies and a detector with its feedback input low
vddq vddq 0 {vdd}
vfb fb 0 0

* reference: PWL source with 20 ps edges into two inverters of kit devices
vrefsrc refsrc 0 pwl(0 0 {tedge} 0 {tedge+20p} {vdd})
rrefsrc refsrc refin 200
Nref1n refmid refin 0 0 nmos_lvt nfin=2 l=20n $ first inverter, light load on the source
Nref1p refmid refin vddq vddq pmos_lvt nfin=2 l=20n $ equal to the N so both edges match
Nref2n ref refmid 0 0 nmos_lvt nfin=4 l=20n $ twice the first, for the detector's clock input
Nref2p ref refmid vddq vddq pmos_lvt nfin=4 l=20n $ equal to the N so both edges match
cref ref 0 {cwire*cscale}
cwrefmid refmid 0 {cwire*cscale}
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
