* Sampler clock loads of the eight phases
.subckt sampler_loads vddl vss ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7

* four clock inputs on each phase
xload0_0 vddl vss ck0 sampler_clock_load
xload0_1 vddl vss ck0 sampler_clock_load
xload0_2 vddl vss ck0 sampler_clock_load
xload0_3 vddl vss ck0 sampler_clock_load
xload1_0 vddl vss ck1 sampler_clock_load
xload1_1 vddl vss ck1 sampler_clock_load
xload1_2 vddl vss ck1 sampler_clock_load
xload1_3 vddl vss ck1 sampler_clock_load
xload2_0 vddl vss ck2 sampler_clock_load
xload2_1 vddl vss ck2 sampler_clock_load
xload2_2 vddl vss ck2 sampler_clock_load
xload2_3 vddl vss ck2 sampler_clock_load
xload3_0 vddl vss ck3 sampler_clock_load
xload3_1 vddl vss ck3 sampler_clock_load
xload3_2 vddl vss ck3 sampler_clock_load
xload3_3 vddl vss ck3 sampler_clock_load
xload4_0 vddl vss ck4 sampler_clock_load
xload4_1 vddl vss ck4 sampler_clock_load
xload4_2 vddl vss ck4 sampler_clock_load
xload4_3 vddl vss ck4 sampler_clock_load
xload5_0 vddl vss ck5 sampler_clock_load
xload5_1 vddl vss ck5 sampler_clock_load
xload5_2 vddl vss ck5 sampler_clock_load
xload5_3 vddl vss ck5 sampler_clock_load
xload6_0 vddl vss ck6 sampler_clock_load
xload6_1 vddl vss ck6 sampler_clock_load
xload6_2 vddl vss ck6 sampler_clock_load
xload6_3 vddl vss ck6 sampler_clock_load
xload7_0 vddl vss ck7 sampler_clock_load
xload7_1 vddl vss ck7 sampler_clock_load
xload7_2 vddl vss ck7 sampler_clock_load
xload7_3 vddl vss ck7 sampler_clock_load
.ends sampler_loads
