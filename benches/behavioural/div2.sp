* Behavioural divide-by-2
.subckt div2 vddq vss ck q qb
aadc [ck] [dck] adc
aff dqb dck nset nreset dq dqb ff
alow nset pulldown
alow2 nreset pulldown
adac [dq dqb] [q qb] dac
.model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=2p fall_delay=2p)
.model pulldown d_pulldown
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends div2
