* Behavioural oscillator and feedback divider
* A quadrature oscillator at the divided frequency, fitted to the ring's tuning
* curve (f0 + k1 dv + k2 dv^2 at the VCO, dv = vctrl - v0) and to the ring-tap
* to feedback delay. Running at VCO/N keeps the integration error negligible.
.subckt oscdiv vddq vss vctrl fb f0=4e9 k1=1.6e9 k2=0 v0=0.325 n=16 delay=100p theta0=0 fnom=4e9

* angular frequency in rad/ns at the divider output
bomega omega vss v = 6.283185307e-9/n*(f0 + k1*(v(vctrl,vss) - v0) + k2*(v(vctrl,vss) - v0)*(v(vctrl,vss) - v0))

* integrators on 1 pF, so that currents stay near a milliampere
bx vss x i = 1e-3*(-v(omega)*v(y) + 0.5*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
cx x vss 1p
by vss y i = 1e-3*(v(omega)*v(x) + 0.5*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
cy y vss 1p

* output edge, late by the divider delay at the nominal frequency
bfb fbi vss v = v(vddq,vss)*0.5*(1 + tanh(70*(-sin(6.283185307*delay*fnom/n)*v(x) + cos(6.283185307*delay*fnom/n)*v(y))))
rfb fbi fb 100
.ends oscdiv
