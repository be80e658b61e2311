* Roavel ring with its loads at a fixed control voltage
.param vtune=0.325 tstop=4.5n tmax=1.5p
.param band0=0 band1=0 band2=0 band3=0

* supplies and static controls
vddq vddq 0 {vdd}
vddl vddl 0 {vdd_lane}
ven en_src 0 {vdd}
ren en_src en 1k
vb0 b0_src 0 {band0*vdd}
rb0 b0_src b0 1k
vb1 b1_src 0 {band1*vdd}
rb1 b1_src b1 1k
vb2 b2_src 0 {band2*vdd}
rb2 b2_src b2 1k
vb3 b3_src 0 {band3*vdd}
rb3 b3_src b3 1k
* Hold is low as in the closed loop, so the legs' gate filter keeps its operating point
* and the step that the ring's start puts on it through the legs' gate-drain capacitance.
* With hold high the bypass drains that step over tens of nanoseconds, and the frequency drifts.
vhold hold_src 0 0
rhold hold_src hold 1k

* control voltage through the filter resistor
vtune tune 0 {vtune}
rtune tune vctrl {7e3*rscale}

* ring, first divider, phase buffers and 32 sampler clock loads as in the PLL
xbias vddq 0 en nbias pbias vpre bias
xring vddq 0 vctrl b0 b1 b2 b3 nbias hold p0 p1 p2 p3 p4 p5 p6 p7 tap ring
xdiv2 vddq 0 tap ckdiv2 ckdiv2b div2
xbuf0 vddq vddl 0 p0 ck0 phase_buffer
xbuf1 vddq vddl 0 p1 ck1 phase_buffer
xbuf2 vddq vddl 0 p2 ck2 phase_buffer
xbuf3 vddq vddl 0 p3 ck3 phase_buffer
xbuf4 vddq vddl 0 p4 ck4 phase_buffer
xbuf5 vddq vddl 0 p5 ck5 phase_buffer
xbuf6 vddq vddl 0 p6 ck6 phase_buffer
xbuf7 vddq vddl 0 p7 ck7 phase_buffer
xload0_0 vddl 0 ck0 sampler_clock_load
xload0_1 vddl 0 ck0 sampler_clock_load
xload0_2 vddl 0 ck0 sampler_clock_load
xload0_3 vddl 0 ck0 sampler_clock_load
xload1_0 vddl 0 ck1 sampler_clock_load
xload1_1 vddl 0 ck1 sampler_clock_load
xload1_2 vddl 0 ck1 sampler_clock_load
xload1_3 vddl 0 ck1 sampler_clock_load
xload2_0 vddl 0 ck2 sampler_clock_load
xload2_1 vddl 0 ck2 sampler_clock_load
xload2_2 vddl 0 ck2 sampler_clock_load
xload2_3 vddl 0 ck2 sampler_clock_load
xload3_0 vddl 0 ck3 sampler_clock_load
xload3_1 vddl 0 ck3 sampler_clock_load
xload3_2 vddl 0 ck3 sampler_clock_load
xload3_3 vddl 0 ck3 sampler_clock_load
xload4_0 vddl 0 ck4 sampler_clock_load
xload4_1 vddl 0 ck4 sampler_clock_load
xload4_2 vddl 0 ck4 sampler_clock_load
xload4_3 vddl 0 ck4 sampler_clock_load
xload5_0 vddl 0 ck5 sampler_clock_load
xload5_1 vddl 0 ck5 sampler_clock_load
xload5_2 vddl 0 ck5 sampler_clock_load
xload5_3 vddl 0 ck5 sampler_clock_load
xload6_0 vddl 0 ck6 sampler_clock_load
xload6_1 vddl 0 ck6 sampler_clock_load
xload6_2 vddl 0 ck6 sampler_clock_load
xload6_3 vddl 0 ck6 sampler_clock_load
xload7_0 vddl 0 ck7 sampler_clock_load
xload7_1 vddl 0 ck7 sampler_clock_load
xload7_2 vddl 0 ck7 sampler_clock_load
xload7_3 vddl 0 ck7 sampler_clock_load
cw_ckdiv2 ckdiv2 0 {cwire*cscale}
cw_ckdiv2b ckdiv2b 0 {cwire*cscale}

* start from unequal node pairs, with the bias and ring legs at their operating point
.ic v(vctrl)={vtune} v(p0)=0 v(p4)={vdd}
.include osc_initial.inc

* eight tap periods after 2 ns of start-up
.meas tran span trig v(tap) val={vdd/2} td=2n rise=1 targ v(tap) val={vdd/2} td=2n rise=9

.option method=trap reltol=1e-4
.tran 1p {tstop} 0 {tmax} uic

.control
run
rusage all
quit
.endc
.end
