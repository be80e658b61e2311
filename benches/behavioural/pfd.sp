* Behavioural phase-frequency detector
.subckt pfd vddq vss ref fb up upb dn dnb
aadc [ref fb] [dref dfb] adc
aup high dref low rst dup dupb ff
adn high dfb low rst ddn ddnb ff
aand [dup ddn] rst and
ahigh high pullup
alow low pulldown
adac [dup dupb ddn ddnb] [up upb dn dnb] dac
.model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=2p fall_delay=2p)
.model and d_and(rise_delay=50p fall_delay=10p)
.model pullup d_pullup
.model pulldown d_pulldown
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends pfd
