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

* kit inverter into the detector flip-flop's clock input
vdin din 0 {detector_trip} ac 0
xstage vss vddq din dout INVx2_ASAP7_75t_R
xff vss vddq dout vddq vddq vddq qn DFFASRHQNx1_ASAP7_75t_R
cwout dout vss {cwire*cscale}

.option rshunt=1e9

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
