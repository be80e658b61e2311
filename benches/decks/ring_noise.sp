* Ring leg current noise
* The script puts the corner header, the ring netlist and the bias block here, and
* chooses the gate bias: the bias block, a noiseless source at its level, or a noiseless
* source at the filter's input.
.param band0=0 band1=0 band2=0 band3=0 level=0.325 vground=0.3 quiet=0 quiet_level=0.33 quiet_input=0 input_level=0.3

* supplies
vq vddq 0 {vdd} ac 0
vz vss 0 0
ven en 0 {vdd}

* gate bias from the bias block, or from a quiet source in its place
xbias vddq vss en nbias_block pbias vpre bias
cwnb nbias_block vss {cwire*cscale}
rsel nbias_block nbias {1+1e12*quiet}
vquiet quiet_source 0 {quiet_level}
rquiet quiet_source nbias {1+1e12*(1-quiet)}

* filter input held by a quiet source
* This silences the whole gate bias ahead of the filter, the local diode and its copies too,
* so that only the legs' own noise and the filter's remain.
vinput input_source 0 {input_level}
rinput input_source xlegs.nloc {1+1e12*(1-quiet_input)}

* legs with the filter active, vgnd held through an ammeter
vh hold 0 0
vc vctrl 0 {level}
vbit0 b0 0 {band0*vdd}
vbit1 b1 0 {band1*vdd}
vbit2 b2 0 {band2*vdd}
vbit3 b3 0 {band3*vdd}
vg vsource 0 {vground}
vm vsource vgnd 0
xlegs vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk vgnd ring_legs

* tracking at its preset with its noise
* With hold low the tracking capacitor has no DC path, so the inductor holds vtrk at the
* copy's diode at DC alone, as the outer loop does.
xtrack vddq vss vctrl vpre hold nbias vtrk track
etrack track_dc 0 xlegs.pcopy 0 1
ltrack track_dc vtrk 1e9
hsense sense 0 vm 1
rsense sense 0 1k

.option rshunt=1e10
.control
op
print v(nbias) v(xlegs.nloc) i(vm)
noise v(sense) vq lin 1 1e6 1e6
print onoise_spectrum
noise v(sense) vq lin 1 1e8 1e8
print onoise_spectrum
.endc
.end
