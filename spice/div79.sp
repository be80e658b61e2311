* Divide-by-7/8/9 counter
.subckt div79 vddq vss ck s0 s1 fb

* five-stage shift register, each stage inverting
* fb is taken straight from stage 2, so ck to fb is one stage's clock-to-output delay.
* Stage 2 drives only stage 3 and the detector's clock pin besides its wire.
xstage1 vddq vss ck d1 qn1 qb1 div79_stage
xstage2 vddq vss ck qn1 fb qb2 div79_stage
xstage3 vddq vss ck fb qn3 qn3b div79_stage
xstage4 vddq vss ck qn3 qn4 qb4 div79_stage
xstage5 vddq vss ck qn4 qn5 qn5b div79_stage

* feedback into the first stage, d1 = not (s0 qn1 qn4 + s1 qn1 qn5b + qn3b qn4)
* With y the true stage states (y1 = qn1, y2 = not fb, y3 = qn3, y4 = not qn4, y5 = qn5),
* y1 next = ~y3 ~y4 + s0 y1 ~y4 + s1 y1 ~y5. The register then runs one cycle of 7, 8 or 9
* states with a single run of ones in each stage (9 for s1 s0 = 10 and 11), and every other
* state of the 32 reaches that cycle within 6 clocks, so the counter starts by itself.
Nna1 d1 s0 na1 vss nmos_lvt l=20n nfin=2 $ 2 fins like the stages, the three-high stack still meets a 3.2 GHz ck at ss
Nna2 na1 qn1 na2 vss nmos_lvt l=20n nfin=2 $ as Nna1
Nna3 na2 qn4 vss vss nmos_lvt l=20n nfin=2 $ as Nna1
Nnb1 d1 s1 nb1 vss nmos_lvt l=20n nfin=2 $ as Nna1
Nnb2 nb1 qn1 nb2 vss nmos_lvt l=20n nfin=2 $ as Nna1
Nnb3 nb2 qn5b vss vss nmos_lvt l=20n nfin=2 $ as Nna1
Nnc1 d1 qn3b nc1 vss nmos_lvt l=20n nfin=2 $ as Nna1
Nnc2 nc1 qn4 vss vss nmos_lvt l=20n nfin=2 $ as Nna1
Npa1 pa s0 vddq vddq pmos_lvt l=20n nfin=2 $ 2 fins, as the N side
Npa2 pa qn1 vddq vddq pmos_lvt l=20n nfin=2 $ as Npa1
Npa3 pa qn4 vddq vddq pmos_lvt l=20n nfin=2 $ as Npa1
Npb1 pb s1 pa vddq pmos_lvt l=20n nfin=2 $ as Npa1
Npb2 pb qn1 pa vddq pmos_lvt l=20n nfin=2 $ as Npa1
Npb3 pb qn5b pa vddq pmos_lvt l=20n nfin=2 $ as Npa1
Npc1 d1 qn3b pb vddq pmos_lvt l=20n nfin=2 $ as Npa1
Npc2 d1 qn4 pb vddq pmos_lvt l=20n nfin=2 $ as Npa1

* wire load
cw1 d1 vss {cwire*cscale}
cw2 na1 vss {cwire*cscale}
cw3 na2 vss {cwire*cscale}
cw4 nb1 vss {cwire*cscale}
cw5 nb2 vss {cwire*cscale}
cw6 nc1 vss {cwire*cscale}
cw7 pa vss {cwire*cscale}
cw8 pb vss {cwire*cscale}
cw9 qn1 vss {cwire*cscale}
cw10 qn3 vss {cwire*cscale}
cw11 qn4 vss {cwire*cscale}
cw12 qn5 vss {cwire*cscale}
cw13 qn3b vss {cwire*cscale}
cw14 qn5b vss {cwire*cscale}
cw15 qb1 vss {cwire*cscale}
cw16 qb2 vss {cwire*cscale}
cw17 qb4 vss {cwire*cscale}
.ends div79

* One counter stage, qn = not d at the rising edge of ck
* s floats while ck is low and b may float while ck is high, so the stages carry no keeper
* only because the drift is small. In the divider check at ss (105 C) with ck stopped for
* 4 ns low and then 4 ns high, s drifted by 83 mV at most and fb stayed within
* 0.1 mV of its rail. Keep the inverters between s and fb when resizing.
.subckt div79_stage vddq vss ck d qn qb

* input stage, transparent while ck is low (a = not d)
Np1 x1 d vddq vddq pmos_lvt l=20n nfin=2 $ 2 fins like the divide-by-2, ck pin 8 fins a stage
Np2 a ck x1 vddq pmos_lvt l=20n nfin=2 $ as Np1
Nn1 a d vss vss nmos_lvt l=20n nfin=2 $ as Np1

* precharged stage, evaluates on the rising edge of ck
Np3 b ck vddq vddq pmos_lvt l=20n nfin=2 $ as Np1
Nn2 b a x2 vss nmos_lvt l=20n nfin=2 $ as Np1
Nn3 x2 ck vss vss nmos_lvt l=20n nfin=2 $ as Np1

* output stage, s = not d after the edge, held while ck is low
Np4 s b vddq vddq pmos_lvt l=20n nfin=2 $ as Np1
Nn4 s ck x3 vss nmos_lvt l=20n nfin=2 $ as Np1
Nn5 x3 b vss vss nmos_lvt l=20n nfin=2 $ as Np1

* output inverters
Np5 qb s vddq vddq pmos_lvt l=20n nfin=1 $ 1 fin keeps the load on s small
Nn6 qb s vss vss nmos_lvt l=20n nfin=1 $ as Np5
Np6 qn qb vddq vddq pmos_lvt l=20n nfin=2 $ 2 fins for the next stage, the gate and a clock pin
Nn7 qn qb vss vss nmos_lvt l=20n nfin=2 $ as Np6

* wire load
cw1 x1 vss {cwire*cscale}
cw2 a vss {cwire*cscale}
cw3 b vss {cwire*cscale}
cw4 x2 vss {cwire*cscale}
cw5 s vss {cwire*cscale}
cw6 x3 vss {cwire*cscale}
.ends div79_stage
