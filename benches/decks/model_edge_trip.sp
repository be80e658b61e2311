* Switching points of the phase buffer and the detector input stage

* set by the script
.param low=0.3

* supplies
vq vddq 0 {vdd}
vl vddl 0 {vdd_lane}
vz vss 0 0

* phase buffer from the ring's low level into four sampler clock inputs
vbin bsrc 0 {low}
ebsweep bin bsrc din 0 1
xbuf vddq vddl vss bin bout phase_buffer
xload0 vddl vss bout sampler_clock_load
xload1 vddl vss bout sampler_clock_load
xload2 vddl vss bout sampler_clock_load
xload3 vddl vss bout sampler_clock_load

* kit inverter into the detector flip-flop's clock input, one stage of each edge path
vdin din 0 0
xstage vss vddq din dout INVx2_ASAP7_75t_R
xff vss vddq dout vddq vddq vddq qn DFFASRHQNx1_ASAP7_75t_R
cwout dout vss {cwire*cscale}

* Shunt every node by 1 nS, because the flip-flop's inner nodes stall Newton otherwise.
.option rshunt=1e9

* one sweep moves both inputs, the buffer's from the ring's low level
.dc vdin 0 0.6 0.5m

.meas dc buffer_trip find v(bin) when v(bout)={vdd_lane/2} rise=1
.meas dc detector_trip find v(din) when v(dout)={vdd/2} fall=1

.end
