* Roavel PLL top level
.subckt pll vddq vddl vss en ref b0 b1 b2 b3 s0 s1 icp0 icp1 icp2 icp3 icp4 hold fup fdn
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb ckdiv2 vctrl vc1 up dn

* bias and preset
xbias vddq vss en nbias pbias vpre bias

* detector, pump and filter
xpfd vddq vss ref fb up upb dn dnb pfd
xcp vddq vss up upb dn dnb fup fdn hold vctrl vc1 vpre icp0 icp1 icp2 icp3 icp4 nbias pbias cp
xlpf vctrl vc1 vss lpf

* oscillator
xring vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk p0 p1 p2 p3 p4 p5 p6 p7 tap ring

* tracking of the ring's centre
xtrack vddq vss vctrl vpre hold nbias vtrk track

* feedback divider
xdiv2 vddq vss tap ckdiv2 ckdiv2b div2
xdiv79 vddq vss ckdiv2 s0 s1 fb div79

* phase buffers on the lane supply
xbuf0 vddq vddl vss p0 ck0 phase_buffer
xbuf1 vddq vddl vss p1 ck1 phase_buffer
xbuf2 vddq vddl vss p2 ck2 phase_buffer
xbuf3 vddq vddl vss p3 ck3 phase_buffer
xbuf4 vddq vddl vss p4 ck4 phase_buffer
xbuf5 vddq vddl vss p5 ck5 phase_buffer
xbuf6 vddq vddl vss p6 ck6 phase_buffer
xbuf7 vddq vddl vss p7 ck7 phase_buffer

* wire load on the nets between blocks
* The bias block loads nbias, pbias and vpre itself, the ring its phases and tap, and the
* tracking block vtrk.
cw_up up vss {cwire*cscale}
cw_upb upb vss {cwire*cscale}
cw_dn dn vss {cwire*cscale}
cw_dnb dnb vss {cwire*cscale}
cw_fb fb vss {cwire*cscale}
cw_ckdiv2 ckdiv2 vss {cwire*cscale}
cw_ckdiv2b ckdiv2b vss {cwire*cscale}
.ends pll
