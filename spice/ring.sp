* Four-stage pseudo-differential ring
.subckt ring vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk p0 p1 p2 p3 p4 p5 p6 p7 tap

* Each stage output lags its input by 225 degrees, so pk lags p0 by k x 45 degrees and
* the crossed feedback of stage 4 closes the ring. Every device is a stack of two 20 nm
* fingers of super-low Vt, P and N alike, so their strengths move together over the
* corners and the rise and fall at the nodes stay matched. The latch is half the main
* inverter, too weak to hold the 11-00-11-00 state, so the ring starts from equal pairs.

* stage 1
Nmpp1a p1 p4 mpp1m vddq pmos_slvt l=20n nfin=318 $ P/N of 318:202 matches rise and fall at every corner
Nmpp1b mpp1m p4 vddq vddq pmos_slvt l=20n nfin=318
Nmnp1a p1 p4 mnp1m vss nmos_slvt l=20n nfin=202 $ vgnd 0.33 V at 4 GHz at tt, 0.19 V in the top band at ss, where the legs need it
Nmnp1b mnp1m p4 vgnd vss nmos_slvt l=20n nfin=202
Nlpp1a p1 p5 lpp1m vddq pmos_slvt l=20n nfin=159 $ latch at half strength, same P/N
Nlpp1b lpp1m p5 vddq vddq pmos_slvt l=20n nfin=159
Nlnp1a p1 p5 lnp1m vss nmos_slvt l=20n nfin=101
Nlnp1b lnp1m p5 vgnd vss nmos_slvt l=20n nfin=101
Nmpp5a p5 p0 mpp5m vddq pmos_slvt l=20n nfin=318
Nmpp5b mpp5m p0 vddq vddq pmos_slvt l=20n nfin=318
Nmnp5a p5 p0 mnp5m vss nmos_slvt l=20n nfin=202
Nmnp5b mnp5m p0 vgnd vss nmos_slvt l=20n nfin=202
Nlpp5a p5 p1 lpp5m vddq pmos_slvt l=20n nfin=159
Nlpp5b lpp5m p1 vddq vddq pmos_slvt l=20n nfin=159
Nlnp5a p5 p1 lnp5m vss nmos_slvt l=20n nfin=101
Nlnp5b lnp5m p1 vgnd vss nmos_slvt l=20n nfin=101

* stage 2
Nmpp6a p6 p1 mpp6m vddq pmos_slvt l=20n nfin=318
Nmpp6b mpp6m p1 vddq vddq pmos_slvt l=20n nfin=318
Nmnp6a p6 p1 mnp6m vss nmos_slvt l=20n nfin=202
Nmnp6b mnp6m p1 vgnd vss nmos_slvt l=20n nfin=202
Nlpp6a p6 p2 lpp6m vddq pmos_slvt l=20n nfin=159
Nlpp6b lpp6m p2 vddq vddq pmos_slvt l=20n nfin=159
Nlnp6a p6 p2 lnp6m vss nmos_slvt l=20n nfin=101
Nlnp6b lnp6m p2 vgnd vss nmos_slvt l=20n nfin=101
Nmpp2a p2 p5 mpp2m vddq pmos_slvt l=20n nfin=318
Nmpp2b mpp2m p5 vddq vddq pmos_slvt l=20n nfin=318
Nmnp2a p2 p5 mnp2m vss nmos_slvt l=20n nfin=202
Nmnp2b mnp2m p5 vgnd vss nmos_slvt l=20n nfin=202
Nlpp2a p2 p6 lpp2m vddq pmos_slvt l=20n nfin=159
Nlpp2b lpp2m p6 vddq vddq pmos_slvt l=20n nfin=159
Nlnp2a p2 p6 lnp2m vss nmos_slvt l=20n nfin=101
Nlnp2b lnp2m p6 vgnd vss nmos_slvt l=20n nfin=101

* stage 3
Nmpp3a p3 p6 mpp3m vddq pmos_slvt l=20n nfin=318
Nmpp3b mpp3m p6 vddq vddq pmos_slvt l=20n nfin=318
Nmnp3a p3 p6 mnp3m vss nmos_slvt l=20n nfin=202
Nmnp3b mnp3m p6 vgnd vss nmos_slvt l=20n nfin=202
Nlpp3a p3 p7 lpp3m vddq pmos_slvt l=20n nfin=159
Nlpp3b lpp3m p7 vddq vddq pmos_slvt l=20n nfin=159
Nlnp3a p3 p7 lnp3m vss nmos_slvt l=20n nfin=101
Nlnp3b lnp3m p7 vgnd vss nmos_slvt l=20n nfin=101
Nmpp7a p7 p2 mpp7m vddq pmos_slvt l=20n nfin=318
Nmpp7b mpp7m p2 vddq vddq pmos_slvt l=20n nfin=318
Nmnp7a p7 p2 mnp7m vss nmos_slvt l=20n nfin=202
Nmnp7b mnp7m p2 vgnd vss nmos_slvt l=20n nfin=202
Nlpp7a p7 p3 lpp7m vddq pmos_slvt l=20n nfin=159
Nlpp7b lpp7m p3 vddq vddq pmos_slvt l=20n nfin=159
Nlnp7a p7 p3 lnp7m vss nmos_slvt l=20n nfin=101
Nlnp7b lnp7m p3 vgnd vss nmos_slvt l=20n nfin=101

* stage 4
Nmpp0a p0 p3 mpp0m vddq pmos_slvt l=20n nfin=318
Nmpp0b mpp0m p3 vddq vddq pmos_slvt l=20n nfin=318
Nmnp0a p0 p3 mnp0m vss nmos_slvt l=20n nfin=202
Nmnp0b mnp0m p3 vgnd vss nmos_slvt l=20n nfin=202
Nlpp0a p0 p4 lpp0m vddq pmos_slvt l=20n nfin=159
Nlpp0b lpp0m p4 vddq vddq pmos_slvt l=20n nfin=159
Nlnp0a p0 p4 lnp0m vss nmos_slvt l=20n nfin=101
Nlnp0b lnp0m p4 vgnd vss nmos_slvt l=20n nfin=101
Nmpp4a p4 p7 mpp4m vddq pmos_slvt l=20n nfin=318
Nmpp4b mpp4m p7 vddq vddq pmos_slvt l=20n nfin=318
Nmnp4a p4 p7 mnp4m vss nmos_slvt l=20n nfin=202
Nmnp4b mnp4m p7 vgnd vss nmos_slvt l=20n nfin=202
Nlpp4a p4 p0 lpp4m vddq pmos_slvt l=20n nfin=159
Nlpp4b lpp4m p0 vddq vddq pmos_slvt l=20n nfin=159
Nlnp4a p4 p0 lnp4m vss nmos_slvt l=20n nfin=101
Nlnp4b lnp4m p0 vgnd vss nmos_slvt l=20n nfin=101

* node load
* Gate capacitance sets the charge of a cycle, so that 4 GHz takes about 1.9 mA at tt.
* Capacitors here would follow the passives' 15 % spread, which the legs' current already
* carries through the bias resistors. An N gate to ground and a P gate to vddq on each node
* keep the load even over the swing, because one is inverted where the other is not.
Ncn0 vss p0 vss vss nmos_lvt l=20n nfin=250 $ N and P together near 24 fF over the swing at tt
Ncp0 vddq p0 vddq vddq pmos_lvt l=20n nfin=250
Ncn1 vss p1 vss vss nmos_lvt l=20n nfin=250
Ncp1 vddq p1 vddq vddq pmos_lvt l=20n nfin=250
Ncn2 vss p2 vss vss nmos_lvt l=20n nfin=250
Ncp2 vddq p2 vddq vddq pmos_lvt l=20n nfin=250
Ncn3 vss p3 vss vss nmos_lvt l=20n nfin=250
Ncp3 vddq p3 vddq vddq pmos_lvt l=20n nfin=250
Ncn4 vss p4 vss vss nmos_lvt l=20n nfin=250
Ncp4 vddq p4 vddq vddq pmos_lvt l=20n nfin=250
Ncn5 vss p5 vss vss nmos_lvt l=20n nfin=250
Ncp5 vddq p5 vddq vddq pmos_lvt l=20n nfin=250
Ncn6 vss p6 vss vss nmos_lvt l=20n nfin=250
Ncp6 vddq p6 vddq vddq pmos_lvt l=20n nfin=250
Ncn7 vss p7 vss vss nmos_lvt l=20n nfin=250
Ncp7 vddq p7 vddq vddq pmos_lvt l=20n nfin=250

* tap inverters, p0 to the divider
* A super-low-Vt P against a stack of regular-Vt N puts the threshold near 0.46 V,
* above the ring's low level at ff, which a plain inverter's 0.35 V is not.
Ntp0 tap p0 vddq vddq pmos_slvt l=20n nfin=12 $ drives the 8-fin clock input of the divide-by-2
Ntn0a tap p0 tn0m vss nmos_rvt l=20n nfin=5 $ 12:5 for the threshold
Ntn0b tn0m p0 vss vss nmos_rvt l=20n nfin=5
Ntp1 t1 p1 vddq vddq pmos_slvt l=20n nfin=12
Ntn1a t1 p1 tn1m vss nmos_rvt l=20n nfin=5
Ntn1b tn1m p1 vss vss nmos_rvt l=20n nfin=5
Ntp2 t2 p2 vddq vddq pmos_slvt l=20n nfin=12
Ntn2a t2 p2 tn2m vss nmos_rvt l=20n nfin=5
Ntn2b tn2m p2 vss vss nmos_rvt l=20n nfin=5
Ntp3 t3 p3 vddq vddq pmos_slvt l=20n nfin=12
Ntn3a t3 p3 tn3m vss nmos_rvt l=20n nfin=5
Ntn3b tn3m p3 vss vss nmos_rvt l=20n nfin=5
Ntp4 t4 p4 vddq vddq pmos_slvt l=20n nfin=12
Ntn4a t4 p4 tn4m vss nmos_rvt l=20n nfin=5
Ntn4b tn4m p4 vss vss nmos_rvt l=20n nfin=5
Ntp5 t5 p5 vddq vddq pmos_slvt l=20n nfin=12
Ntn5a t5 p5 tn5m vss nmos_rvt l=20n nfin=5
Ntn5b tn5m p5 vss vss nmos_rvt l=20n nfin=5
Ntp6 t6 p6 vddq vddq pmos_slvt l=20n nfin=12
Ntn6a t6 p6 tn6m vss nmos_rvt l=20n nfin=5
Ntn6b tn6m p6 vss vss nmos_rvt l=20n nfin=5
Ntp7 t7 p7 vddq vddq pmos_slvt l=20n nfin=12
Ntn7a t7 p7 tn7m vss nmos_rvt l=20n nfin=5
Ntn7b tn7m p7 vss vss nmos_rvt l=20n nfin=5

* divider clock-input replicas on the other taps
* Each replica output carries the gate load of the node that the divider's clock
* devices drive. Bare outputs switched within one 3.3 ps step and aborted the runs.
* The load is a capacitor, because gate loads as devices, drain and source on the
* rail, left the operating point singular at ss_cold.
Ndp1 d1 t1 vddq vddq pmos_lvt l=20n nfin=4 $ 4 P and 4 N lvt fins, the divide-by-2 clock pin
Ndn1 d1 t1 vss vss nmos_lvt l=20n nfin=4
Cdl1 d1 vss 0.4f $ 8 fins of gate as on node s of the divide-by-2, about 0.05 fF a fin from the kit's oxide and overlap, not simulated; not a passive, so unscaled
Ndp2 d2 t2 vddq vddq pmos_lvt l=20n nfin=4
Ndn2 d2 t2 vss vss nmos_lvt l=20n nfin=4
Cdl2 d2 vss 0.4f
Ndp3 d3 t3 vddq vddq pmos_lvt l=20n nfin=4
Ndn3 d3 t3 vss vss nmos_lvt l=20n nfin=4
Cdl3 d3 vss 0.4f
Ndp4 d4 t4 vddq vddq pmos_lvt l=20n nfin=4
Ndn4 d4 t4 vss vss nmos_lvt l=20n nfin=4
Cdl4 d4 vss 0.4f
Ndp5 d5 t5 vddq vddq pmos_lvt l=20n nfin=4
Ndn5 d5 t5 vss vss nmos_lvt l=20n nfin=4
Cdl5 d5 vss 0.4f
Ndp6 d6 t6 vddq vddq pmos_lvt l=20n nfin=4
Ndn6 d6 t6 vss vss nmos_lvt l=20n nfin=4
Cdl6 d6 vss 0.4f
Ndp7 d7 t7 vddq vddq pmos_lvt l=20n nfin=4
Ndn7 d7 t7 vss vss nmos_lvt l=20n nfin=4
Cdl7 d7 vss 0.4f

* legs
xlegs vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk vgnd ring_legs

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
* stack middle nodes
Cwmpp0m mpp0m vss {cwire*cscale}
Cwmpp1m mpp1m vss {cwire*cscale}
Cwmpp2m mpp2m vss {cwire*cscale}
Cwmpp3m mpp3m vss {cwire*cscale}
Cwmpp4m mpp4m vss {cwire*cscale}
Cwmpp5m mpp5m vss {cwire*cscale}
Cwmpp6m mpp6m vss {cwire*cscale}
Cwmpp7m mpp7m vss {cwire*cscale}
Cwmnp0m mnp0m vss {cwire*cscale}
Cwmnp1m mnp1m vss {cwire*cscale}
Cwmnp2m mnp2m vss {cwire*cscale}
Cwmnp3m mnp3m vss {cwire*cscale}
Cwmnp4m mnp4m vss {cwire*cscale}
Cwmnp5m mnp5m vss {cwire*cscale}
Cwmnp6m mnp6m vss {cwire*cscale}
Cwmnp7m mnp7m vss {cwire*cscale}
Cwlpp0m lpp0m vss {cwire*cscale}
Cwlpp1m lpp1m vss {cwire*cscale}
Cwlpp2m lpp2m vss {cwire*cscale}
Cwlpp3m lpp3m vss {cwire*cscale}
Cwlpp4m lpp4m vss {cwire*cscale}
Cwlpp5m lpp5m vss {cwire*cscale}
Cwlpp6m lpp6m vss {cwire*cscale}
Cwlpp7m lpp7m vss {cwire*cscale}
Cwlnp0m lnp0m vss {cwire*cscale}
Cwlnp1m lnp1m vss {cwire*cscale}
Cwlnp2m lnp2m vss {cwire*cscale}
Cwlnp3m lnp3m vss {cwire*cscale}
Cwlnp4m lnp4m vss {cwire*cscale}
Cwlnp5m lnp5m vss {cwire*cscale}
Cwlnp6m lnp6m vss {cwire*cscale}
Cwlnp7m lnp7m vss {cwire*cscale}
Cwtn0m tn0m vss {cwire*cscale}
Cwtn1m tn1m vss {cwire*cscale}
Cwtn2m tn2m vss {cwire*cscale}
Cwtn3m tn3m vss {cwire*cscale}
Cwtn4m tn4m vss {cwire*cscale}
Cwtn5m tn5m vss {cwire*cscale}
Cwtn6m tn6m vss {cwire*cscale}
Cwtn7m tn7m vss {cwire*cscale}
.ends ring

* Ring current legs
.subckt ring_legs vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk vgnd

* bias copy at 20 times the current
* The filter below needs a large capacitor, which the bias block's 4.5 uA could not
* charge within the bias step, so nbias is copied into a local diode at the same
* current density first.
Ncopya pcopy nbias copym vss nmos_lvt l=20n nfin=40 $ 20 times the bias diode, 2 fins of lvt at 4.5 uA
Ncopyb copym nbias vss vss nmos_lvt l=20n nfin=40
Npcopya pcopy pcopy pcopym vddq pmos_lvt l=20n nfin=40 $ diode of the copy
Npcopyb pcopym pcopy vddq vddq pmos_lvt l=20n nfin=40
Npdrva nloc pcopy pdrvm vddq pmos_lvt l=20n nfin=8 $ fixed fifth of the 1:1 copy into the local diode
Npdrvb pdrvm pcopy vddq vddq pmos_lvt l=20n nfin=8
Ntrka nloc vtrk trkm vddq pmos_lvt l=20n nfin=32 $ tracking part: band 15 moves -20 % and +15.3 % at worst over the corners, past its 11.7 % move over temperature and the grid
Ntrkb trkm vtrk vddq vddq pmos_lvt l=20n nfin=32
Nloca nloc nloc locm vss nmos_lvt l=20n nfin=66 $ copy and threshold branch together at the bias diode's density
Nlocb locm nloc vss vss nmos_lvt l=20n nfin=66

* threshold current into the local diode
* The copy above is PTAT, so alone it made the ring about 0.09 %/C faster hot. This branch
* puts a P device's source-gate voltage across Rct and adds Vsg/Rct to nloc, which falls
* as the die warms, so that their sum holds the ring's frequency at a fixed band and vctrl.
* Nct1 senses Vsg at a fixed current and drives the gate of the follower Nct2, which
* passes the resistor's whole current into nloc whatever its drain voltage.
Nctsa ctg nbias ctsm vss nmos_lvt l=20n nfin=4 $ twice the bias diode, 9 uA for Nct1
Nctsb ctsm nbias vss vss nmos_lvt l=20n nfin=4
Nct1a ctg ctx ct1m vddq pmos_slvt l=20n nfin=48 $ deep weak inversion: Vsg 0.17 V at tt falling 0.5 mV/C, 6 mV from ss to ff
Nct1b ct1m ctx vddq vddq pmos_slvt l=20n nfin=48
Rct vddq ctx {2.8k*rscale} $ 59 uA at tt against the copy's 90 uA, for a flat ring over -20 to 105 C
Nct2a ct2m ctg ctx vddq pmos_slvt l=20n nfin=40 $ low Vsd for the headroom above nloc at 0.665 V
Nct2b nloc ctg ct2m vddq pmos_slvt l=20n nfin=40
Cctg ctg vss {20f*cscale} $ dominant pole of the Vsg loop

* tracking preset
* While hold is high the tracking gate is tied to the copy's diode, so the band search
* and calibration see the ring of two equal halves. The switch is a transmission gate,
* because the tracking capacitor sits near vddq after power-up, where an N switch alone
* passed 18 uA and left the legs 22 % off after 250 ns.
Nholdp holdb hold vddq vddq pmos_lvt l=20n nfin=1 $ logic only
Nholdn holdb hold vss vss nmos_lvt l=20n nfin=1 $ logic only
Npresetn vtrk hold pcopy vss nmos_lvt l=20n nfin=8 $ 1.5 kOhm at tt, 2.8 kOhm slow and cold; off, it leaks under 10 pA
Npresetp vtrk holdb pcopy vddq pmos_lvt l=20n nfin=8 $ passes the high levels

* gate filter
Rf nloc nf {4meg*rscale} $ corner near 2.7 kHz with Cf; the legs' gate leakage drops under 1 mV across it
Cf nf vss {15p*cscale} $ with the bypass, settles within 1 % inside the 64-cycle Bias step at every corner
Nbypass nloc hold nf vss nmos_slvt l=20n nfin=64 $ bypasses the filter while hold is high; its on-resistance was half the charging time at 16 fins

* base leg
Nbasea vgnd nf basem vss nmos_lvt l=20n nfin=357 $ band 0 at 0.225 V 3 % under the reach at the fastest point of the box
Nbaseb basem nf vss vss nmos_lvt l=20n nfin=357

* band legs, binary
* A switch in each leg's source turns it on. Switching the gates instead put the
* switches' channel noise on the gates after the filter, where it outgrew the legs'
* own noise.
Nband0a vgnd nf band0m vss nmos_lvt l=20n nfin=47 $ 106 uA steps at tt, so band 0 to 1 overlaps 3.5 % at ss, 105 C, 0.735 V, passives 0.85
Nband0b band0m nf s0 vss nmos_lvt l=20n nfin=47
Nsw0 s0 b0 vss vss nmos_slvt l=20n nfin=47 $ as wide as its leg, so it drops 15 mV at tt
Nband1a vgnd nf band1m vss nmos_lvt l=20n nfin=94
Nband1b band1m nf s1 vss nmos_lvt l=20n nfin=94
Nsw1 s1 b1 vss vss nmos_slvt l=20n nfin=94
Nband2a vgnd nf band2m vss nmos_lvt l=20n nfin=188
Nband2b band2m nf s2 vss nmos_lvt l=20n nfin=188
Nsw2 s2 b2 vss vss nmos_slvt l=20n nfin=188
Nband3a vgnd nf band3m vss nmos_lvt l=20n nfin=376
Nband3b band3m nf s3 vss nmos_lvt l=20n nfin=376
Nsw3 s3 b3 vss vss nmos_slvt l=20n nfin=376

* fine leg
* The source x follows vctrl one constant gate voltage down, because the loop of M1
* and the P device holds M1 at its bias current. The P device then carries x/Rx less
* that current, linear in vctrl, and the two mirrors take it to vgnd with the
* headroom of a plain mirror.
Rbias vddq fd {100k*rscale} $ about 3 uA for M1
Nm1 fd vctrl x vss nmos_slvt l=20n nfin=12 $ single finger and super-low Vt for a low gate voltage
Nm3a x fd m3m vddq pmos_slvt l=20n nfin=80 $ low source-gate voltage leaves M1 its drain headroom
Nm3b m3m fd vddq vddq pmos_slvt l=20n nfin=80
Rx x vss {3.0k*rscale} $ Kvco near 1.8 GHz/V at 4 GHz, tt
Nm4a nfd fd m4m vddq pmos_slvt l=20n nfin=80 $ copy of the P device
Nm4b m4m fd vddq vddq pmos_slvt l=20n nfin=80
Nfda nfd nfd fdm vss nmos_lvt l=20n nfin=20 $ diode of the fine mirror
Nfdb fdm nfd vss vss nmos_lvt l=20n nfin=20
Nfinea vgnd nfd finem vss nmos_lvt l=20n nfin=72 $ 72:20 keeps the fine share of band 0 under 30 % at 0.45 V
Nfineb finem nfd vss vss nmos_lvt l=20n nfin=72

* fine legs of the bands
* Each band bit adds a fine leg in its band leg's ratio to the base, so that the fine
* share, and with it each band's reach, stays near that of band 0 in every band.
Nfine0a vgnd nfd fine0m vss nmos_lvt l=20n nfin=9 $ 9:47 against the base's 72:357
Nfine0b fine0m nfd fs0 vss nmos_lvt l=20n nfin=9
Nfsw0 fs0 b0 vss vss nmos_slvt l=20n nfin=9
Nfine1a vgnd nfd fine1m vss nmos_lvt l=20n nfin=18
Nfine1b fine1m nfd fs1 vss nmos_lvt l=20n nfin=18
Nfsw1 fs1 b1 vss vss nmos_slvt l=20n nfin=18
Nfine2a vgnd nfd fine2m vss nmos_lvt l=20n nfin=36
Nfine2b fine2m nfd fs2 vss nmos_lvt l=20n nfin=36
Nfsw2 fs2 b2 vss vss nmos_slvt l=20n nfin=36
Nfine3a vgnd nfd fine3m vss nmos_lvt l=20n nfin=71
Nfine3b fine3m nfd fs3 vss nmos_lvt l=20n nfin=71
Nfsw3 fs3 b3 vss vss nmos_slvt l=20n nfin=71

* virtual ground decoupling
Cvgnd vgnd vss {2p*cscale} $ pole near 450 MHz at tt and 350 MHz at ss

* wire load
Cwpcopy pcopy vss {cwire*cscale}
Cwnloc nloc vss {cwire*cscale}
Cwnf nf vss {cwire*cscale}
Cwctg ctg vss {cwire*cscale}
Cwctx ctx vss {cwire*cscale}
Cwfd fd vss {cwire*cscale}
Cwx x vss {cwire*cscale}
Cwnfd nfd vss {cwire*cscale}
Cwvgnd vgnd vss {cwire*cscale}
Cws0 s0 vss {cwire*cscale}
Cws1 s1 vss {cwire*cscale}
Cws2 s2 vss {cwire*cscale}
Cws3 s3 vss {cwire*cscale}
Cwfs0 fs0 vss {cwire*cscale}
Cwfs1 fs1 vss {cwire*cscale}
Cwfs2 fs2 vss {cwire*cscale}
Cwfs3 fs3 vss {cwire*cscale}
* stack middle nodes
Cwcopym copym vss {cwire*cscale}
Cwpcopym pcopym vss {cwire*cscale}
Cwpdrvm pdrvm vss {cwire*cscale}
Cwtrkm trkm vss {cwire*cscale}
Cwholdb holdb vss {cwire*cscale}
Cwlocm locm vss {cwire*cscale}
Cwctsm ctsm vss {cwire*cscale}
Cwct1m ct1m vss {cwire*cscale}
Cwct2m ct2m vss {cwire*cscale}
Cwbasem basem vss {cwire*cscale}
Cwband0m band0m vss {cwire*cscale}
Cwband1m band1m vss {cwire*cscale}
Cwband2m band2m vss {cwire*cscale}
Cwband3m band3m vss {cwire*cscale}
Cwm3m m3m vss {cwire*cscale}
Cwm4m m4m vss {cwire*cscale}
Cwfdm fdm vss {cwire*cscale}
Cwfinem finem vss {cwire*cscale}
Cwfine0m fine0m vss {cwire*cscale}
Cwfine1m fine1m vss {cwire*cscale}
Cwfine2m fine2m vss {cwire*cscale}
Cwfine3m fine3m vss {cwire*cscale}
.ends ring_legs
