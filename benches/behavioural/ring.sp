* Behavioural ring oscillator
* Quadrature oscillator with amplitude control. The band and vctrl set the
* angular frequency; pk lags p0 by k x 45 degrees.
.subckt ring vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk p0 p1 p2 p3 p4 p5 p6 p7 tap
+ fbase=2.95e9 fstep=0.09e9 kvco=1.6e9 vmid=0.325

* band code and angular frequency
bband band vss v = (v(b0,vss) > 0.35) + 2*(v(b1,vss) > 0.35) + 4*(v(b2,vss) > 0.35) + 8*(v(b3,vss) > 0.35)
bomega omega vss v = 6.283185307e-9*(fbase + fstep*v(band) + kvco*(v(vctrl,vss) - vmid))

* integrators in units of ns, kicked at start
bx vss x i = 1e9*(-v(omega)*v(y) + 0.5*(1 - v(x)*v(x) - v(y)*v(y))*v(x)) + (time < 10p ? 1e11 : 0)
cx x vss 1
by vss y i = 1e9*(v(omega)*v(x) + 0.5*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
cy y vss 1

* eight phases and the divider tap
bp0 p0 vss v = v(vddq,vss)*0.5*(1 + tanh(12*v(x)))
bp1 p1 vss v = v(vddq,vss)*0.5*(1 + tanh(12*(0.70710678*v(x) + 0.70710678*v(y))))
bp2 p2 vss v = v(vddq,vss)*0.5*(1 + tanh(12*v(y)))
bp3 p3 vss v = v(vddq,vss)*0.5*(1 + tanh(12*(-0.70710678*v(x) + 0.70710678*v(y))))
bp4 p4 vss v = v(vddq,vss)*0.5*(1 - tanh(12*v(x)))
bp5 p5 vss v = v(vddq,vss)*0.5*(1 - tanh(12*(0.70710678*v(x) + 0.70710678*v(y))))
bp6 p6 vss v = v(vddq,vss)*0.5*(1 - tanh(12*v(y)))
bp7 p7 vss v = v(vddq,vss)*0.5*(1 - tanh(12*(-0.70710678*v(x) + 0.70710678*v(y))))
btap tap vss v = v(vddq,vss)*0.5*(1 - tanh(12*v(x)))
.ends ring
