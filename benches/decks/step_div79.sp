* Largest-step probe part: counter at N = 16 on the first divider
vs0 s0_src 0 {vdd}
rs0 s0_src s0 1k
vs1 s1_src 0 0
rs1 s1_src s1 1k
xdiv79 vddq 0 ckdiv2 s0 s1 fb div79
cw_fb fb 0 {cwire*cscale}
.meas tran fb_first when v(fb)={vdd/2} rise=1 td=1n
.meas tran fb_span trig v(fb) val={vdd/2} rise=1 td=1n targ v(fb) val={vdd/2} rise=2 td=1n
