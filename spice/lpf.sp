* Loop filter
.subckt lpf vctrl vc1 vss

* zero resistor, Icp R = 0.45 V at code 14
R1 vctrl vc1 {7k*rscale}

* integrating capacitor, 30 pF to keep the slow closed-loop pole near 180 ns
C1 vc1 vss {30p*cscale}

* ripple capacitor, C1/40 for 70 degrees of phase margin
C2 vctrl vss {0.75p*cscale}
.ends lpf
