* Behavioural divide-by-8
* Three toggle stages in ripple; only the divide-by-8 mode of the block.
.subckt div79 vddq vss ck s0 s1 fb
aadc [ck] [dck] adc
aff1 d1b dck low low d1 d1b ff
aff2 d2b d1b low low d2 d2b ff
aff3 d3b d2b low low d3 d3b ff
alow low pulldown
adac [d3] [fb] dac
.model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=2p fall_delay=2p)
.model pulldown d_pulldown
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends div79
