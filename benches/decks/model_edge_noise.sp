* Input-referred noise of the phase buffer and the detector input stage at their switching points

* set by the script
.param buffer_trip=0.47 detector_trip=0.35

* supplies
vq vddq 0 {vdd}
vl vddl 0 {vdd_lane}
vz vss 0 0

* phase buffer into four sampler clock inputs, input held quiet at its switching point
vbin bin 0 {buffer_trip} ac 0
xbuf vddq vddl vss bin bout phase_buffer
xload0 vddl vss bout sampler_clock_load
xload1 vddl vss bout sampler_clock_load
xload2 vddl vss bout sampler_clock_load
xload3 vddl vss bout sampler_clock_load

* detector flip-flop's clock input at its set edge
* qn falls when the clock's series pair overcomes the keeper's pull-up stack.
* The pair and the keeper are copied from pfd_flop with x high and q low, the
* levels they have before the set edge, so the sweep meets no feedback. qn
* carries the inverters it drives in pfd.
vdin din 0 {detector_trip} ac 0
Nset dout din setm vss nmos_rvt nfin=2 l=20n $ as Nn2 of pfd_flop
Nsetx setm vddq vss vss nmos_rvt nfin=2 l=20n $ as Nn3, x high
Nkeep1 dout vss keepm vddq pmos_rvt nfin=1 l=20n $ as Nkp1, q low
Nkeep2 keepm vss vddq vddq pmos_rvt nfin=1 l=20n $ as Nkp2
Nloadrn loadr dout vss vss nmos_rvt nfin=1 l=20n $ as Nurn, reset path inverter
Nloadrp loadr dout vddq vddq pmos_rvt nfin=1 l=20n $ as Nurp
Nloadin loadi dout vss vss nmos_rvt nfin=3 l=20n $ as Nupin, upb's first inverter
Nloadip loadi dout vddq vddq pmos_rvt nfin=4 l=20n $ as Nupip
Nloadtn loadt vddq dout vss nmos_rvt nfin=3 l=20n $ as Nupgn, up's pass gate
Nloadtp loadt vss dout vddq pmos_rvt nfin=2 l=20n $ as Nupgp
cwout dout vss {cwire*cscale}
cwsetm setm vss {cwire*cscale}
cwkeepm keepm vss {cwire*cscale}
cwloadr loadr vss {cwire*cscale}
cwloadi loadi vss {cwire*cscale}
cwloadt loadt vss {cwire*cscale}

.control
op
print v(bout) v(dout)
noise v(bout) vbin dec 10 1e5 1e12
setplot noise1
wrdata buffer_noise.txt inoise_spectrum
noise v(dout) vdin dec 10 1e5 1e12
setplot noise3
wrdata detector_noise.txt inoise_spectrum
rusage all
quit
.endc
.end
