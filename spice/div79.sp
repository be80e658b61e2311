* Divide-by-7/8/9 counter
.subckt div79 vddq vss ck s0 s1 fb

* five-stage shift register, each stage inverting
* fb is taken straight from a counter stage, so ck to fb is one clock-to-output delay
* (40 ps at ff, 74 ps at ss). Stage 2 drives only stage 3 besides fb.
xstage1 vss vddq ck d1 qn1 DFFHQNx1_ASAP7_75t_R
xstage2 vss vddq ck qn1 fb DFFHQNx1_ASAP7_75t_R
xstage3 vss vddq ck fb qn3 DFFHQNx1_ASAP7_75t_R
xstage4 vss vddq ck qn3 qn4 DFFHQNx1_ASAP7_75t_R
xstage5 vss vddq ck qn4 qn5 DFFHQNx1_ASAP7_75t_R

* feedback into the first stage
* With y the true stage states (y1 = qn1, y2 = not fb, y3 = qn3, y4 = not qn4, y5 = qn5),
* y1 next = ~y3 ~y4 + s0 y1 ~y4 + s1 y1 ~y5. The ring then runs one cycle of 7, 8 or 9
* states with a single run of ones in each stage, and every other state of the 32 reaches
* that cycle within 6 clocks, so the counter starts from any power-up state.
xinv3 vss vddq qn3 qn3b INVxp33_ASAP7_75t_R
xinv5 vss vddq qn5 qn5b INVxp33_ASAP7_75t_R
xnext vss vddq s0 qn1 qn4 s1 qn1 qn5b qn3b qn4 d1 AOI332xp33_ASAP7_75t_R

* wire load
cw1 d1 vss {cwire*cscale}
cw2 qn1 vss {cwire*cscale}
cw3 qn3 vss {cwire*cscale}
cw4 qn4 vss {cwire*cscale}
cw5 qn5 vss {cwire*cscale}
cw6 qn3b vss {cwire*cscale}
cw7 qn5b vss {cwire*cscale}
.ends div79
