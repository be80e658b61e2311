* Roavel ring on its clean supply with the phase buffers on the lane supply
.param vtune=0.325
.param band0=0 band1=0 band2=0 band3=0

* clean supply and static controls
* The lane supply vddl has no source here: each run adds its own ripple or pulses.
vddq vddq 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* supplies at their level from the start
* Under uic a node without an initial condition starts at 0 V, and a capacitor on a
* supply keeps that charge as the supply steps up. The tracking capacitor on vddq
* then lifted vtrk near 1 V and turned the tracking part of the legs' copy off.
.ic v(vddq)={vdd} v(vddl)={vdd_lane} v(en)={vdd}
vb0 b0_src 0 {band0*vdd}
rb0 b0_src b0 1k
vb1 b1_src 0 {band1*vdd}
rb1 b1_src b1 1k
vb2 b2_src 0 {band2*vdd}
rb2 b2_src b2 1k
vb3 b3_src 0 {band3*vdd}
rb3 b3_src b3 1k
vhold hold_src 0 0
rhold hold_src hold 1k

* control voltage through the filter resistor
vtune tune 0 {vtune}
rtune tune vctrl {7e3*rscale}

* ring, first divider, phase buffers and 32 sampler clock loads as in the PLL
xosc vddq vddl 0 en vctrl b0 b1 b2 b3 hold nbias pbias vpre p0 p1 p2 p3 p4 p5 p6 p7
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap ckdiv2 ckdiv2b ring_pll_loads

* start from unequal node pairs, with the bias and ring legs at their operating point
.ic v(vctrl)={vtune} v(p0)=0 v(p4)={vdd}
.include psij_initial.inc
.option method=trap reltol=1e-4
