* Ring with its PLL loads
.subckt ring_pll_loads vddq vddl vss en vctrl b0 b1 b2 b3 hold nbias pbias vpre p0 p1 p2 p3 p4 p5 p6 p7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap ckdiv2 ckdiv2b

* bias, ring and its tracking
xbias vddq vss en nbias pbias vpre bias
xring vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk p0 p1 p2 p3 p4 p5 p6 p7 tap ring
xtrack vddq vss vctrl vpre hold nbias vtrk track

* first divider on the tap
xdiv2 vddq vss tap ckdiv2 ckdiv2b div2

* phase buffers and their 32 sampler clock inputs
xbuf0 vddq vddl vss p0 ck0 phase_buffer
xbuf1 vddq vddl vss p1 ck1 phase_buffer
xbuf2 vddq vddl vss p2 ck2 phase_buffer
xbuf3 vddq vddl vss p3 ck3 phase_buffer
xbuf4 vddq vddl vss p4 ck4 phase_buffer
xbuf5 vddq vddl vss p5 ck5 phase_buffer
xbuf6 vddq vddl vss p6 ck6 phase_buffer
xbuf7 vddq vddl vss p7 ck7 phase_buffer
xloads vddl vss ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 sampler_loads

* wire load on the divider's outputs
cw_ckdiv2 ckdiv2 vss {cwire*cscale}
cw_ckdiv2b ckdiv2b vss {cwire*cscale}
.ends ring_pll_loads
