* Behavioural phase buffer
.subckt phase_buffer vddq vddl vss in out
bout outi vss v = v(vddl,vss)*0.5*(1 + tanh(20*(v(in,vss) - 0.35)))
rout outi out 100
.ends phase_buffer
