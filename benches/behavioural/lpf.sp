* Behavioural loop filter
.subckt lpf vctrl vc1 vss
r1 vctrl vc1 {7k*rscale}
c1 vc1 vss {50p*cscale}
c2 vctrl vss {1.25p*cscale}
.ends lpf
