* Four-stage pseudo-differential ring
.subckt ring vddq vss vctrl b0 b1 b2 b3 nbias p0 p1 p2 p3 p4 p5 p6 p7 tap

* Each stage output lags its input by 225 degrees, so pk lags p0 by k x 45 degrees
* and the crossed feedback of stage 4 closes the ring. Devices are at l=60n, which
* slows the ring to 4 GHz at about 0.15 mA and lowers its flicker noise. The NMOS
* are slvt so the virtual ground stays near 0.26 V at tt and 0.15 V at ss, which the
* legs need for headroom. P/N is 50 rvt to 12 slvt (latch 24:6) so the 20-80 % rise
* and fall at the ring nodes match, which keeps Gamma_dc near zero for flicker and
* slow supply noise. The latch is half the main inverter, too weak to hold the
* 11-00-11-00 state, so the ring starts from equal pairs.

* stage 1
Nmpp1 p1 p4 vddq vddq pmos_rvt l=60n nfin=50 $ rise time equal to the fall at the ring node
Nmnp1 p1 p4 vgnd vss nmos_slvt l=60n nfin=12 $ low Vt keeps vgnd up for the legs
Nmpp5 p5 p0 vddq vddq pmos_rvt l=60n nfin=50
Nmnp5 p5 p0 vgnd vss nmos_slvt l=60n nfin=12
Nlpp1 p1 p5 vddq vddq pmos_rvt l=60n nfin=24 $ latch at half strength, same P/N
Nlnp1 p1 p5 vgnd vss nmos_slvt l=60n nfin=6
Nlpp5 p5 p1 vddq vddq pmos_rvt l=60n nfin=24
Nlnp5 p5 p1 vgnd vss nmos_slvt l=60n nfin=6

* stage 2
Nmpp6 p6 p1 vddq vddq pmos_rvt l=60n nfin=50
Nmnp6 p6 p1 vgnd vss nmos_slvt l=60n nfin=12
Nmpp2 p2 p5 vddq vddq pmos_rvt l=60n nfin=50
Nmnp2 p2 p5 vgnd vss nmos_slvt l=60n nfin=12
Nlpp6 p6 p2 vddq vddq pmos_rvt l=60n nfin=24
Nlnp6 p6 p2 vgnd vss nmos_slvt l=60n nfin=6
Nlpp2 p2 p6 vddq vddq pmos_rvt l=60n nfin=24
Nlnp2 p2 p6 vgnd vss nmos_slvt l=60n nfin=6

* stage 3
Nmpp3 p3 p6 vddq vddq pmos_rvt l=60n nfin=50
Nmnp3 p3 p6 vgnd vss nmos_slvt l=60n nfin=12
Nmpp7 p7 p2 vddq vddq pmos_rvt l=60n nfin=50
Nmnp7 p7 p2 vgnd vss nmos_slvt l=60n nfin=12
Nlpp3 p3 p7 vddq vddq pmos_rvt l=60n nfin=24
Nlnp3 p3 p7 vgnd vss nmos_slvt l=60n nfin=6
Nlpp7 p7 p3 vddq vddq pmos_rvt l=60n nfin=24
Nlnp7 p7 p3 vgnd vss nmos_slvt l=60n nfin=6

* stage 4
Nmpp0 p0 p3 vddq vddq pmos_rvt l=60n nfin=50
Nmnp0 p0 p3 vgnd vss nmos_slvt l=60n nfin=12
Nmpp4 p4 p7 vddq vddq pmos_rvt l=60n nfin=50
Nmnp4 p4 p7 vgnd vss nmos_slvt l=60n nfin=12
Nlpp0 p0 p4 vddq vddq pmos_rvt l=60n nfin=24
Nlnp0 p0 p4 vgnd vss nmos_slvt l=60n nfin=6
Nlpp4 p4 p0 vddq vddq pmos_rvt l=60n nfin=24
Nlnp4 p4 p0 vgnd vss nmos_slvt l=60n nfin=6

* tap inverters, p0 to the divider
Ntp0 tap p0 vddq vddq pmos_lvt l=20n nfin=2 $ drives the divider clock input
Ntn0 tap p0 vss vss nmos_lvt l=20n nfin=2
Ntp1 t1 p1 vddq vddq pmos_lvt l=20n nfin=2
Ntn1 t1 p1 vss vss nmos_lvt l=20n nfin=2
Ntp2 t2 p2 vddq vddq pmos_lvt l=20n nfin=2
Ntn2 t2 p2 vss vss nmos_lvt l=20n nfin=2
Ntp3 t3 p3 vddq vddq pmos_lvt l=20n nfin=2
Ntn3 t3 p3 vss vss nmos_lvt l=20n nfin=2
Ntp4 t4 p4 vddq vddq pmos_lvt l=20n nfin=2
Ntn4 t4 p4 vss vss nmos_lvt l=20n nfin=2
Ntp5 t5 p5 vddq vddq pmos_lvt l=20n nfin=2
Ntn5 t5 p5 vss vss nmos_lvt l=20n nfin=2
Ntp6 t6 p6 vddq vddq pmos_lvt l=20n nfin=2
Ntn6 t6 p6 vss vss nmos_lvt l=20n nfin=2
Ntp7 t7 p7 vddq vddq pmos_lvt l=20n nfin=2
Ntn7 t7 p7 vss vss nmos_lvt l=20n nfin=2

* divider loads on the other taps
Ndp1 d1 t1 vddq vddq pmos_lvt l=20n nfin=1 $ 3-fin gate load, the bench's divider stand-in
Ndn1 d1 t1 vss vss nmos_lvt l=20n nfin=2
Ndp2 d2 t2 vddq vddq pmos_lvt l=20n nfin=1
Ndn2 d2 t2 vss vss nmos_lvt l=20n nfin=2
Ndp3 d3 t3 vddq vddq pmos_lvt l=20n nfin=1
Ndn3 d3 t3 vss vss nmos_lvt l=20n nfin=2
Ndp4 d4 t4 vddq vddq pmos_lvt l=20n nfin=1
Ndn4 d4 t4 vss vss nmos_lvt l=20n nfin=2
Ndp5 d5 t5 vddq vddq pmos_lvt l=20n nfin=1
Ndn5 d5 t5 vss vss nmos_lvt l=20n nfin=2
Ndp6 d6 t6 vddq vddq pmos_lvt l=20n nfin=1
Ndn6 d6 t6 vss vss nmos_lvt l=20n nfin=2
Ndp7 d7 t7 vddq vddq pmos_lvt l=20n nfin=1
Ndn7 d7 t7 vss vss nmos_lvt l=20n nfin=2

* fine leg
* The source resistor flattens the leg's transconductance over 0.225-0.425 V, where
* the bare slvt device would vary 2:1. The wide device keeps gm R near 2 at the bottom
* of the window, where it runs in weak inversion. Kvco still falls at the top of the
* window, where the leg runs short of headroom above its 0.2 V source.
Nfine vgnd vctrl fsrc vss nmos_slvt l=40n nfin=40 $ Kvco near 1.9 GHz/V at 4 GHz, tt
Rfine fsrc vss {5.6k*rscale} $ 10 to 36 uA over the window at tt, 0.2 V at the top

* base leg
Nbase vgnd nbias vss vss nmos_lvt l=40n nfin=45 $ 101 uA puts band 0 near 3.4 GHz at 0.225 V

* band legs, binary from 9 uA
* Each leg's gate is switched between nbias and vss. A series switch in the drain
* would leave the off leg at zero Vds, where the source and drain swap and the
* transient solver stalls, and it would cost headroom at the slow corner.
Nband0 vgnd g0 vss vss nmos_lvt l=40n nfin=4 $ 2 to 4 % steps against 4 to 13 % of fine range
Nband1 vgnd g1 vss vss nmos_lvt l=40n nfin=8
Nband2 vgnd g2 vss vss nmos_lvt l=40n nfin=16
Nband3 vgnd g3 vss vss nmos_lvt l=40n nfin=32

* band gate switches
Nbinvp0 bn0 b0 vddq vddq pmos_lvt l=20n nfin=1 $ static, so minimum size
Nbinvn0 bn0 b0 vss vss nmos_lvt l=20n nfin=1
Npass0 g0 b0 nbias vss nmos_lvt l=20n nfin=1
Noff0 g0 bn0 vss vss nmos_lvt l=20n nfin=1
Nbinvp1 bn1 b1 vddq vddq pmos_lvt l=20n nfin=1
Nbinvn1 bn1 b1 vss vss nmos_lvt l=20n nfin=1
Npass1 g1 b1 nbias vss nmos_lvt l=20n nfin=1
Noff1 g1 bn1 vss vss nmos_lvt l=20n nfin=1
Nbinvp2 bn2 b2 vddq vddq pmos_lvt l=20n nfin=1
Nbinvn2 bn2 b2 vss vss nmos_lvt l=20n nfin=1
Npass2 g2 b2 nbias vss nmos_lvt l=20n nfin=1
Noff2 g2 bn2 vss vss nmos_lvt l=20n nfin=1
Nbinvp3 bn3 b3 vddq vddq pmos_lvt l=20n nfin=1
Nbinvn3 bn3 b3 vss vss nmos_lvt l=20n nfin=1
Npass3 g3 b3 nbias vss nmos_lvt l=20n nfin=1
Noff3 g3 bn3 vss vss nmos_lvt l=20n nfin=1

* virtual ground decoupling
Cvgnd vgnd vss {600f*cscale} $ pole near 330 MHz at tt, ripple under 1 mV

* wire load
Cwp0 p0 vss {cwire*cscale}
Cwp1 p1 vss {cwire*cscale}
Cwp2 p2 vss {cwire*cscale}
Cwp3 p3 vss {cwire*cscale}
Cwp4 p4 vss {cwire*cscale}
Cwp5 p5 vss {cwire*cscale}
Cwp6 p6 vss {cwire*cscale}
Cwp7 p7 vss {cwire*cscale}
Cwtap tap vss {cwire*cscale}
Cwt1 t1 vss {cwire*cscale}
Cwt2 t2 vss {cwire*cscale}
Cwt3 t3 vss {cwire*cscale}
Cwt4 t4 vss {cwire*cscale}
Cwt5 t5 vss {cwire*cscale}
Cwt6 t6 vss {cwire*cscale}
Cwt7 t7 vss {cwire*cscale}
Cwd1 d1 vss {cwire*cscale}
Cwd2 d2 vss {cwire*cscale}
Cwd3 d3 vss {cwire*cscale}
Cwd4 d4 vss {cwire*cscale}
Cwd5 d5 vss {cwire*cscale}
Cwd6 d6 vss {cwire*cscale}
Cwd7 d7 vss {cwire*cscale}
Cwvgnd vgnd vss {cwire*cscale}
Cwfsrc fsrc vss {cwire*cscale}
Cwg0 g0 vss {cwire*cscale}
Cwg1 g1 vss {cwire*cscale}
Cwg2 g2 vss {cwire*cscale}
Cwg3 g3 vss {cwire*cscale}
Cwbn0 bn0 vss {cwire*cscale}
Cwbn1 bn1 vss {cwire*cscale}
Cwbn2 bn2 vss {cwire*cscale}
Cwbn3 bn3 vss {cwire*cscale}
.ends ring
