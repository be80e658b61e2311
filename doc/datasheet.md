# Roavel datasheet

Roavel is a receive-clock PLL for a serial-link macro in ASAP7. An integer-N charge-pump loop locks a four-stage ring oscillator to a 250 MHz reference at 3.5, 4.0 or 4.5 GHz, and eight phase buffers deliver the ring's eight phases, 45 degrees apart, to the data and edge samplers of four quarter-rate lanes at 14, 16 or 18 Gb/s. A controller on the reference clock starts the bias, finds the ring's band by frequency count, calibrates the loop gain, closes the loop and reports lock. Once the loop is closed, a slow tracking path moves the ring's current so that the control voltage stays near its preset while the die's temperature moves.

The design is pre-layout. The analog blocks are schematics on the ASAP7 predictive models with estimated wire loads, and nothing is extracted. Only the controller has been placed and routed.

| Rate | VCO | N | Divider | RATE code and `div_sel` (`s1 s0`) |
|---|---|---|---|---|
| 14 Gb/s | 3.5 GHz | 14 | 2 x 7 | 0 (00) |
| 16 Gb/s | 4.0 GHz | 16 | 2 x 8 | 1 (01) |
| 18 Gb/s | 4.5 GHz | 18 | 2 x 9 | 2 (10) |

| Block | Cell | Design |
|---|---|---|
| Bias | `bias` | Constant-gm bias with start-up, 4.5 uA references on `nbias` and `pbias`, and a buffered 0.325 V preset `vpre`, the gap between an sram and an slvt threshold on one current amplified 1.551 times by a two-stage amplifier |
| Detector | `pfd` | Tri-state phase-frequency detector of two resettable flip-flops with a three-stage reset delay, with complements `upb` and `dnb` from matched stages |
| Charge pump | `cp` | Current-steering pump with a replica amplifier whose input pairs all drain into diodes, 5-bit code in 4.5 uA steps, a hold switch from `vc1` to `vpre`, and forced up and down |
| Loop filter | `lpf` | R 7 kOhm from `vctrl` to `vc1`, C1 30 pF on `vc1`, C2 0.75 pF on `vctrl` |
| Ring | `ring` | Four pseudo-differential stages with cross-coupled latches on a decoupled virtual ground, each node loaded by gate capacitance. A fine leg on `vctrl`, a base leg and four binary band legs, each band leg with a fine leg of its own, set its current. The legs take a filtered copy of `nbias`, which `hold` bypasses, with a threshold current added that flattens the low bands over temperature, and half of the copy is steered by `vtrk` |
| Tracking | `track` | Integrator of `vctrl` against `vpre` onto `vtrk`, which re-centres `vctrl` on `vpre` slowly while the loop stays closed, so the loop holds lock as the die's temperature moves |
| Divide-by-2 | `div2` | TSPC divide-by-2 on the ring tap of `p0`, giving `ckdiv2` |
| Divide-by-7, 8 or 9 | `div79` | Five TSPC stages in an inverting shift register with an AOI332 feedback gate, giving `fb` and entering its cycle from any state within 6 clocks |
| Phase buffers | `phase_buffer`, eight | Non-inverting buffers, input stage on `vddq`, output stage on `vddl`, each driving four sampler clock inputs |
| Controller | `roavel_ctrl` | SystemVerilog on `clk_ref` with a free-running counter in the `ckdiv2` domain and 8-bit registers |

The loop is set for Icp R Kvco of 64 uA x 7 kOhm x 1.6 GHz/V at N = 16. The gain calibration measures that product and scales the pump code with N, which holds the bandwidth at every rate. The pump works over a control window of 0.20 to 0.45 V on `vctrl`, and the controller's reach is 0.225 to 0.425 V. The StrongARM sampler (`sampler`) is the buffers' load in every bench and is not part of the IP.

## Operating conditions

| Supply | Pin | Range | Typical | Blocks |
|---|---|---|---|---|
| Quiet supply | `vddq` | 0.665 to 0.735 V | 0.70 V | Bias, detector, pump, ring, dividers and the buffers' input stages |
| Lane supply | `vddl` | 0.665 to 0.735 V | 0.70 V | The buffers' output stages (and the samplers in the benches) |
| Ground | `vss` | | 0 V | Shared by every block |

The temperature range is -20 to 105 °C. The reference is 250 MHz. The benches drive `ref` through a 200 Ohm source resistance and two inverters, which gives the detector a real edge.

Sign-off judges every row at five corners. The corner's `vdd` sets `vddq` and its `vdd_lane` sets `vddl`. `rscale` and `cscale` scale every resistor and capacitor of the blocks, `cwire` is the wire load on every local net (scaled by `cscale`), and `vt_sigma_fin` is the one-sigma threshold offset of a single fin, divided by the square root of the fin count in the mismatch runs.

| Corner | Process | vdd (`vddq`) | vdd_lane (`vddl`) | Temperature | rscale | cscale | cwire | vt_sigma_fin | Chosen for |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 0.70 V | 0.70 V | 25 °C | 1.0 | 1.0 | 0.15 fF | 20 mV | typical rows, random jitter, power |
| ss | ss | 0.665 V | 0.665 V | 105 °C | 1.15 | 1.15 | 0.15 fF | 20 mV | slowest buffers, supply-induced jitter |
| ss_cold | ss | 0.665 V | 0.665 V | -20 °C | 1.15 | 1.15 | 0.15 fF | 20 mV | slowest ring |
| ss_lowrc | ss | 0.735 V | 0.735 V | 105 °C | 0.85 | 0.85 | 0.15 fF | 20 mV | least band overlap |
| ff_hot | ff | 0.735 V | 0.735 V | 105 °C | 0.85 | 0.85 | 0.15 fF | 20 mV | fastest ring |

The operating box is every combination of slow or fast devices, -20 or 105 °C, 0.665 or 0.735 V and passives at 0.85 or 1.15, with tt inside it. At 0.7 V these FinFETs run faster hot than cold, so the corners were chosen by measuring the ring's band ends, the band overlap and the pump's net charge at all 16 points of the box, not by pairing heat with slow devices. The other eleven points are run outside CI by `make crossings` (the ring table, the pump bench and the divider check at each point, named like `ss_m20_0p665_r1p15`).

## Analog ports

The top cell is the subcircuit `pll`. It holds every analog block but not the controller, whose pins connect as given in the next section.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| `vddq` | supply | | Quiet supply |
| `vddl` | supply | | Lane supply of the buffers' output stages |
| `vss` | supply | | Ground |
| `en` | in | `vddq` | Bias enable, from the controller's `en` |
| `ref` | in | `vddq` | 250 MHz reference to the detector |
| `b0` to `b3` | in | `vddq` | Ring band bits, from the controller's `band[3:0]` |
| `s0`, `s1` | in | `vddq` | Divide select of `div79` (00 for 7, 01 for 8, 10 for 9), from the controller's `div_sel` |
| `icp0` to `icp4` | in | `vddq` | Pump code, 4.5 uA a step, from the controller's `icp[4:0]` |
| `hold` | in | `vddq` | Ties `vc1` to `vpre`, makes the pump ignore the detector, bypasses the ring's leg-bias filter and presets the tracking path |
| `fup`, `fdn` | in | `vddq` | Force the pump up or down while `hold` is high |
| `ck0` to `ck7` | out | `vddl` | Sampler clocks, `ck`k lagging `ck0` by k x 45 degrees, each driving four sampler clock inputs |
| `fb` | out | `vddq` | Divided clock at the detector, 250 MHz in lock |
| `ckdiv2` | out | `vddq` | VCO/2 from `div2`, to the controller's counter |
| `vctrl` | analog | `vddq` | Control voltage, the pump output and C2 |
| `vc1` | analog | `vddq` | C1 node of the filter |
| `up`, `dn` | out | `vddq` | Detector pulses into the pump |

The nets between the blocks (`up`, `upb`, `dn`, `dnb`, `fb`, `ckdiv2`, `ckdiv2b`) each carry `cwire` of wire load inside the cell, and the tracking block loads `vtrk` itself. Note that the ring nodes `p0` to `p7` and the tap are internal, and you reach the phases only through the buffers.

Inside `pll` the ring has a port `vtrk` after `hold` (`ring vddq vss vctrl b0 b1 b2 b3 nbias hold vtrk p0 ... p7 tap`, and `vtrk` before `vgnd` on `ring_legs`). It is the gate of the tracking part (32 of 40 fins) of the P mirror that copies the bias into the legs' local diode, and the tracking block drives it.

| Pin | Block | Direction | Function |
|---|---|---|---|
| `vtrk` | `ring` | in | Gate of the legs' tracking part. A lower `vtrk` raises the legs' current and the ring's frequency |
| `vddq` | `track` | supply | Quiet supply, which also holds the far end of the tracking capacitor |
| `vss` | `track` | supply | Ground |
| `vctrl` | `track` | in | Control voltage, compared with `vpre` |
| `vpre` | `track` | in | Preset from the bias block, where the tracking path holds `vctrl` |
| `hold` | `track` | in | Shorts the zero resistor while high |
| `nbias` | `track` | in | Bias reference, from which the integrator takes its tail current |
| `vtrk` | `track` | out | Integrated difference of `vctrl` and `vpre`, to the ring |

While `hold` is high the ring's legs tie `vtrk` to the diode of their bias copy and the tracking block shorts its zero resistor, so the tracking capacitor is preset at once and the band search and calibration see the ring with both halves of the copy equal. When `hold` falls, the integrator moves `vtrk` until `vctrl` sits at `vpre`, with an outer-loop bandwidth of a few kilohertz (4.0 kHz at tt, schematic design runs on 40eb79f), far below the loop's.

## Controller

The controller `roavel_ctrl` runs on the 250 MHz `clk_ref`. Every pin but `ckdiv2` and `rst_n` is synchronous to `clk_ref`, and every output comes from a flop with an asynchronous reset.

| Pin | Direction | Width | Connects to | Function |
|---|---|---|---|---|
| `clk_ref` | in | 1 | | 250 MHz reference clock |
| `rst_n` | in | 1 | | Asynchronous reset, active low |
| `ckdiv2` | in | 1 | `ckdiv2` | VCO/2, clock of the counter domain |
| `reg_addr` | in | 4 | | Register address |
| `reg_wdata` | in | 8 | | Write data |
| `reg_write` | in | 1 | | Write strobe, one `clk_ref` cycle |
| `reg_rdata` | out | 8 | | Read data of `reg_addr`, combinational from the registers |
| `en` | out | 1 | `en` | Bias enable |
| `hold` | out | 1 | `hold` | Preset hold, pump pulses ignored, leg-bias filter bypassed, tracking path preset |
| `fup`, `fdn` | out | 1 each | `fup`, `fdn` | Pump forced up or down, only while `hold` is high |
| `band` | out | 4 | `b3` to `b0` | Ring band |
| `icp` | out | 5 | `icp4` to `icp0` | Pump code |
| `div_sel` | out | 2 | `s1`, `s0` | Divide select, equal to the rate code |
| `locked` | out | 1 | | Lock status |
| `lol` | out | 1 | | Loss of lock, held until a relock or a reset |
| `cal_fail` | out | 1 | | Calibration failed because the target is out of reach |

You must release `rst_n` synchronously to `clk_ref`. The reference domain's flops take it directly and the flow's constraints cut it, which leaves the recovery and removal of its release untimed. The counter domain leaves reset two `ckdiv2` edges after the release. In an event-driven simulation, give `rst_n` a falling edge rather than a low initial value, because the counter domain sees no clock while the ring is stopped.

Writes take effect at the `clk_ref` edge on which `reg_write` is high. Reserved bits and addresses 0xD to 0xF read as zero.

| Address | Name | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | RATE | [1:0] | read, write | 1 | Rate code, driven on `div_sel`. A write of 0 to 2 restarts the sequence, and a write of 3 is ignored |
| 0x1 | CONTROL | [0] relock, [1] restart | read, write | 0 | Relock restarts the sequence after loss of lock. Writing 1 to restart begins again from the Bias step and clears `lol`, `locked` and `cal_fail`. Restart reads as zero |
| 0x2 | BAND_OVERRIDE | [3:0] band, [7] enable | read, write | 0x08 | Band override, which skips band search |
| 0x3 | CODE_OVERRIDE | [4:0] code, [7] enable | read, write | 0x0E | Pump code override, which skips gain calibration |
| 0x4 | STATUS | [2:0] state, [4] locked, [5] lol, [6] cal_fail | read | 0x00 | State 0 Bias, 1 band search, 2 forced up, 3 forced down, 4 division, 5 Close, 6 Lock, 7 failed |
| 0x5 | BAND | [3:0] | read | 8 | Band on the output |
| 0x6 | CODE | [4:0] | read | 3 | Pump code on the output |
| 0x7 | SEARCH_COUNT | [7:0] | read | 0 | Count of the kept band in its fresh trial, saturating at 255 |
| 0x8, 0x9 | UP_COUNT_LOW, UP_COUNT_HIGH | [7:0], [3:0] | read | 0 | Forced-up count, bits 7 to 0 and 11 to 8 |
| 0xA, 0xB | DOWN_COUNT_LOW, DOWN_COUNT_HIGH | [7:0], [3:0] | read | 0 | Forced-down count, bits 7 to 0 and 11 to 8 |
| 0xC | LOCK_DIFFERENCE | [7:0] | read | 0 | Accumulated count difference of the Lock step, two's complement, saturating at ±127 |

The overrides take effect on the outputs in the next cycle, but the sequencer reads their enables only when it leaves a step, so set them before a restart. The steps of the sequence, their times, the band search, the gain calibration and the rules for `locked` and `lol` are given in the Controller document, section Sequence.

The routed controller has 2,394 instances without fill on 281.2 um² at 44.4 % utilisation. The flow times `clk_ref` at 4000 ps and `ckdiv2` at 315 ps (3.16 GHz, the top of the ring's highest band at ff) at the slow and fast Liberty corners with a 5 % derate (routed layout, `signoff sim signoff/roavel.toml flow --corner tt` on c125c67).

## Performance

The table gives the five corners from the closing sign-off run of 5347f68. The lock-point, power and jitter tables further down still come from the three-corner release (CI run of 5428480, corners tt, ss and ff at -20 °C) and say so.

The table gives every row of the specification and the project's own rows `pump_charge` and `leg_bias_noise`. Each figure is in the unit of its limit. A limit marked tt or ss applies at that corner alone, and a stretch row is printed but gates nothing. Model figures come from the C++ loop model with parameters measured by the schematic block benches at the corner. Schematic figures come from the pre-layout transistors with estimated wire loads. The flow rows come from one run that times the slow and fast Liberty corners together, and their figure stands in the tt column.

The closing sign-off run of 5347f68 (`taskset -c 0-3 bash .ci/run` on a clean clone with an empty HOME) judged every row at the five corners. Its spec stage ended `OPEN` with 25 of 27 items passed, every row of the table met, and its faults stage caught all four planted faults. The run ended `SIGNOFF OPEN` with exit 0. The two drift rows are not built and stand in the pending list, and the last column names the pending items that bear on a row.

<!-- figures begin -->
| Row | Limit | tt | ss | ss_cold | ss_lowrc | ff_hot | Source | Run | Pending item |
|---|---|---|---|---|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.81 | 2.558 | 2.522 | 3.257 | 3.191 | schematic, band 0 at 0.200 V in the ring table | closing sign-off run of 5347f68, `model` bench |  |
| range_high | at least 4.5 GHz | 5.508 | 4.792 | 5.213 | 5.654 | 5.737 | schematic, band 15 at 0.450 V in the ring table | closing sign-off run of 5347f68, `model` bench |  |
| band_overlap | at least 3 % | 9.836 | 7.895 | 11.83 | 5.845 | 6.853 | schematic, ring table | closing sign-off run of 5347f68, `model` bench |  |
| bandwidth_low | at least 5 MHz | 9.227 | 9.295 | 9.863 | 9.456 | 9.075 | model | closing sign-off run of 5347f68, `model` bench |  |
| bandwidth_high | at most 15 MHz | 9.947 | 10.52 | 10.3 | 9.81 | 9.819 | model | closing sign-off run of 5347f68, `model` bench |  |
| peaking | at most 1.5 dB | 0.7509 | 0.619 | 0.5946 | 0.9309 | 0.9574 | model | closing sign-off run of 5347f68, `model` bench |  |
| lock_time | at most 3 us | 2.138 | 2.274 | 2.526 | 1.942 | 1.962 | model, lock from reset with band search and calibration, worst rate | closing sign-off run of 5347f68, `model` bench | `ring_table_offset`: model's ring row 0.26 to 1.07 % off the loop's ring runs |
| lock_typical | at most 10 ps, tt | 2.289 |  |  |  |  | schematic bias, detector, pump and filter with fitted oscillator and divider, N = 16 | closing sign-off run of 5347f68, `loop` bench |  |
| lock_corners | at most 10 ps | 2.289 | 1.945 | 0.2446 | 2.59 | 3.47 | as lock_typical | closing sign-off run of 5347f68, `loop` bench |  |
| ref_spur | at most -32 dBc | -74.01 | -74.47 | -71.24 | -58.1 | -56.4 | schematic, whole loop in lock, worst rate | closing sign-off run of 5347f68, `inlock` bench |  |
| ref_spur_stretch | at most -35 dBc, stretch | -74.01 | -74.47 | -71.24 | -58.1 | -56.4 | schematic, as ref_spur | closing sign-off run of 5347f68, `inlock` bench |  |
| power | at most 20 mW, tt | 2.012 |  |  |  |  | schematic, whole loop in lock with buffers and sampler clock loads, worst rate (N = 18) | closing sign-off run of 5347f68, `inlock` bench |  |
| lock_count | 0 | 0 | 0 | 0 | 0 | 0 | schematic, every rate | closing sign-off run of 5347f68, `inlock` bench |  |
| lock_correction | 1 | 1 | 1 | 1 | 1 | 1 | schematic, every rate | closing sign-off run of 5347f68, `inlock` bench |  |
| model_agreement | at most 20 % | 4.942 | 8.204 | 4.473 | 11.63 | 9.855 | model against schematic on a 100 ps step, worst rate | closing sign-off run of 5347f68, `inlock` bench | `lock_offset_ff_trace`: part of the model's offset at ff not traced |
| logic_bench | 0 failures, tt | 0 |  |  |  |  | RTL around the model, 33 cases at the three parameter sets | closing sign-off run of 5347f68, `logic` bench | `lock_detector_small_error`: `locked` rises for a few windows at 0.3 % error |
| logic_reset | 0 unknown outputs, tt | 0 |  |  |  |  | RTL, Icarus reset test | closing sign-off run of 5347f68, `logic` bench |  |
| random_jitter | at most 4 ps rms, tt | 1.819 |  |  |  |  | estimate, model with schematic device noise and ISF, worst rate | closing sign-off run of 5347f68, `model` bench | `rj_single_isf_call`, `isf_ring_device_noise`: one ISF call, upper estimate of the ring devices |
| random_jitter_stretch | at most 3 ps rms, tt, stretch | 1.819 |  |  |  |  | estimate, as random_jitter | closing sign-off run of 5347f68, `model` bench | as random_jitter |
| phase_spacing | at most 2.5 ps | 1.525 | 1.357 | 1.735 | 1.348 | 1.764 | schematic, 10 mismatch seeds at 3.5 GHz, no trim | closing sign-off run of 5347f68, `spacing` bench | `spacing_ci_rate`: seeds at 3.5 GHz alone |
| supply_jitter | at most 2 ps pp, ss |  | 0.3397 |  |  |  | estimate from the schematic ISF, ring node to sampler pin, 10 mV peak on `vddl`, 10 MHz to 1 GHz, worst rate | closing sign-off run of 5347f68, `psij` bench | `psij_isf_pulse_phase`: estimate moves with the ring's phase |
| supply_jitter_agreement | at most 20 %, ss |  | 2.354 |  |  |  | schematic, ISF against direct ripple transients, worst tone and rate | closing sign-off run of 5347f68, `psij` bench | `psij_slow_tone_rates`, `psij_pulse_linearity`: 10 MHz at one rate in CI, halving check on earlier pulses |
| flow_setup_slack | at least 0 ns | 0.00039 |  |  |  |  | routed layout, worse of the slow and fast Liberty corners | closing sign-off run of 5347f68, `flow` bench | `flow_setup_margin`: 0.39 ps at the slow corner |
| flow_hold_slack | at least 0 ns | 0.02036 |  |  |  |  | routed layout, worse of the slow and fast Liberty corners | as flow_setup_slack |  |
| flow_violations | 0 | 0 |  |  |  |  | routed layout, detailed router's count | as flow_setup_slack |  |
| pump_charge (project row) | at most 0.2 fC | 0.0627 | 0.073 | 0.0532 | 0.1017 | 0.0956 | schematic, net pump charge a cycle with aligned inputs, worst of codes 9, 14 and 20 at 0.20, 0.325 and 0.45 V | closing sign-off run of 5347f68, `pump` bench |  |
| leg_bias_noise (project row) | at most 2 | 1.064 | 1.029 | 1.036 | 1.084 | 1.124 | schematic, leg-current noise at 1 MHz with the bias block over that with the filter input held quiet, larger of bands 0 and 15 | closing sign-off run of 5347f68, `legs` bench |  |
<!-- figures end -->

The model's lock points behind the loop rows are below (model, CI run of 5428480). The band and code are the controller's choice at each rate, and Kvco is measured over every band.

| Lock point (model, CI run of 5428480) | tt | ss | ff |
|---|---|---|---|
| band at N = 14, 16, 18 | 2, 5, 8 | 4, 8, 13 | 0, 2, 5 |
| pump code at N = 14, 16, 18 | 11, 13, 15 | 13, 16, 20 | 9, 12, 13 |
| worst gain error after calibration (%) | -5.0 | -4.1 | -1.9 |
| lock time at N = 14, 16, 18 (us from reset) | 2.130, 2.242, 2.190 | 2.062, 2.406, 2.482 | 1.962, 1.794, 1.902 |
| static phase offset at N = 14, 16, 18 (ps) | +0.70, +1.11, +0.91 | +0.13, +0.28, +0.37 | +1.26, +0.38, +2.42 |
| reach, band 0 at 0.225 V and band 15 at 0.425 V (GHz) | 2.936, 5.535 | 2.706, 4.781 | 3.258, 6.261 |
| Kvco over every band at 0.225, 0.325 and 0.425 V (GHz/V) | 1.52 to 1.90 | 0.83 to 1.33 | 1.96 to 2.41 |
| Kvco spread across the window, worst band (%, plan at most 10) | 2.45 | 7.26 | 1.04 |

## Power

The power row is the whole transistor loop in lock, with both supplies, the eight buffers and their 32 sampler clock loads. The reference driver of the bench has a supply of its own and is not counted.

| In-lock power at tt (schematic, `inlock` bench, CI run of 5428480) | N = 14 | N = 16 | N = 18 |
|---|---|---|---|
| `vddq` and `vddl` together (mW) | 1.462 | 1.720 | 1.959 |

The ring bench gives the ring and the buffers apart, at the band nearest 4.0 GHz. Its tt column comes from `signoff sim signoff/roavel.toml ring --corner tt` on 8b48202 and its ss and ff columns from the same command on 90e1f8f, whose ring, bias and buffers are those of 5428480.

| Block at 4.0 GHz (schematic, ring bench) | tt | ss | ff |
|---|---|---|---|
| ring with its taps and leg bias (mW) | 1.350 | 1.620 | 1.336 |
| eight buffers with their sampler loads (mW) | 0.124 | 0.094 | 0.214 |

The in-lock power is not split by supply, and the bias, detector, pump and dividers are not measured on their own. At the four crossings the ring draws 1.289 to 1.508 mW at 4.0 GHz (schematic, ring bench runs of the Crossings record).

## Jitter and phase noise

Note that the source tables of this section come from the three-corner release (CI run of 5428480, corners tt, ss and ff at -20 °C), before the ring, bias, pump and tracking path were redesigned. In the closing sign-off run of e3eed94 the random jitter at tt reads 1.787, 1.818 and 1.769 ps rms at N = 14, 16 and 18 (estimate), with the ring devices at 1.106 to 1.137 ps, the legs' bias at 1.141 to 1.179 ps, the pump at 0.638 to 0.660 ps and the filter resistor at 0.420 to 0.465 ps.

Every figure in this section is an estimate. Because ngspice has no periodic noise analysis and its devices are silent in transient, the random jitter is computed by the loop model from device noise that the block benches measure with `.noise` and from the ring's impulse sensitivity function (ISF). Each source is shaped by the linear loop at each rate's lock point and integrated from 100 kHz to 125 MHz, and `rj_rms_ps` is the worst rate. The method, its sources and its limits are in the Random jitter document, sections Sources and transfers and Limits of the estimate.

| Random jitter at tt (estimate, ps rms, `model` bench, CI run of 5428480) | N = 14 | N = 16 | N = 18 |
|---|---|---|---|
| Ring devices | 1.136 | 1.109 | 1.093 |
| Ring leg bias | 0.961 | 0.934 | 0.918 |
| Pump | 0.615 | 0.619 | 0.618 |
| Filter resistor | 0.403 | 0.348 | 0.308 |
| Reference at -150 dBc/Hz (assumed) | 0.098 | 0.100 | 0.102 |
| Divider and detector | 0.059 | 0.060 | 0.061 |
| Phase buffers | 0.008 | 0.007 | 0.007 |
| Total | 1.664 | 1.619 | 1.590 |

The ring and its legs set about 80 % of the power. The ring's noise comes from one call of the ISF tool at N = 16 (band 5 at 0.2946 V, kicks placed from the tool's own free run), scaled to the other rates by their frequency squared. That call gives -85.0 dBc/Hz at 1 MHz free-running, -88.4 dBc/Hz from the ring devices and -87.8 dBc/Hz from the legs and bias. The closed-loop phase noise at 1 MHz is -102.9, -102.2 and -101.5 dBc/Hz at N = 14, 16 and 18. The ring devices' share is an upper estimate, and the reference floor is assumed, not measured.

The ISF of the free-running ring at tt comes from `make isf-tt` on f9ff886, at band 4 and 0.367 V (4.000 GHz). It gives -84.7 dBc/Hz at 1 MHz from all sources, -88.4 dBc/Hz from the ring devices and -87.2 dBc/Hz from the legs and bias through the virtual ground (estimate, schematic). On that commit the buffers' input stage still sat on `vddl`, which changes nothing in this deck, because it holds both supplies at the same voltage.

| Ring ISF at tt (estimate, schematic, `make isf-tt` on f9ff886) | p0 | p4 | vgnd |
|---|---|---|---|
| Gamma_rms | 0.259 | 0.265 | 6.95 |
| Gamma_dc | -0.146 | -0.149 | -6.95 |
| q_max | 34.7 fC | 34.7 fC | 806 fC |

Gamma_dc of the ring nodes is large because each fall ends in a slow approach to the virtual ground, although the mid-swing rise and fall match. The legs and bias reach the clock through the virtual ground, whose Gamma_dc equals its Gamma_rms, and their flicker noise is upconverted at full weight.

The supply-induced jitter is the peak-to-peak delay from ring node `p0` to the rising edge at sampler clock pin `ck0` for 10 mV peak ripple on `vddl`, predicted from the buffer's supply ISF over 10 MHz to 1 GHz. In the CI run of 5428480 (`psij` bench at ss) the worst rate gives 0.344 ps pp against 2 ps, and the ISF agrees with the direct ripple transients within 11.46 %. The rates apart come from design runs of `benches/psij.py` at ss, one rate a run, recorded on 41dda13 with the buffers' input stage on `vddq`, which was committed next, in 69b4fb7.

| ss, schematic, design runs recorded on 41dda13 | ISF worst, 10 MHz to 1 GHz (ps pp) | Sensitivity (ps/mV) | Agreement at 10 MHz, 100 MHz, 1 GHz (%) |
|---|---|---|---|
| 3.5 GHz, band 4 at 0.3244 V | 0.344 | 0.0172 | 0.9, 2.6, 1.0 |
| 4.0 GHz, band 8 at 0.3072 V | 0.324 | 0.0161 | 1.5, 2.1, 0.1 |
| 4.5 GHz, band 13 at 0.2894 V | 0.281 | 0.0140 | 11.8, 11.8, 15.9 |

## Wire loads and crossings

No analog block is drawn, and doubling `cwire` to 0.30 fF stands in for the layout step. The Wire-load margins record, section Margins, gives the margin of every row of the model and in-lock benches at both loads, random jitter and the in-lock rows at each rate included, and its section Rows missed at 0.30 fF finds none. Its runs were made on 6f7bb5a, the circuits of this release (`make wire-margins`). The random-jitter estimate moves from 1.664 to 1.662 ps at tt, the least band overlap stays at 3.09 % at ss, and the largest moves are the in-lock spur at N = 16 at tt (from -78.3 to -89.5 dBc, a conservative figure that counts the loop's last movement from its preset as ripple) and the model's lowest bandwidth at tt (from 9.10 to 9.67 MHz, one step of pump code).

The Crossings record runs the ring table, the pump bench and the divider check at the twelve points of the box of process, temperature, supply and passives that are not sign-off corners, and at the four that are, and lists every figure, its budget and its run. These are design runs on the schematic, outside CI, generated by `make crossings` on 3f030f8, where the ring table and the pump bench ran and the divider check's runs of e3eed94 stand, since the files its decks read are unchanged. Every range, overlap, pump and divider figure holds there. The worst are band 0 at 0.225 V at 3.361 GHz (ss, -20 °C, 0.735 V, passives 0.85), band 15 at 0.425 V at 4.754 GHz (ss, 105 °C, 0.665 V, 1.15), the least band overlap 5.845 % (ss, 105 °C, 0.735 V, 0.85) and a net pump charge of 0.1311 fC (ff, 105 °C, 0.665 V, 0.85). The one miss is below.

| Point | Figure | Value | Limit | Run |
|---|---|---|---|---|
| ss, 105 °C, 0.665 V, passives 0.85 | Kvco spread across the window, band 8 | 11.43 % at 2.5 ps (14.21 % in the table's 3.3 ps staircases) | plan's 10 % | band 8 alone on 3f030f8 (tuning_ss_105_0p665_r0p85 for the table) |

The preset `vpre` holds 323.24 to 326.80 mV over the box and the five corners (`make preset-box` on c884c41).

## Plots

![Tuning curves at the five corners](tuning_corners.png)

Tuning curves of the 16 bands at the five corners from the model bench's ring tables, the ring with its bias, tracking path at its preset, `div2`, buffers and sampler clock loads (schematic, sign-off run of e7c7f89 on four cores). The dashed lines mark the controller's reach and the shaded band the three rates.

![Settling run at tt](lock_transient.png)

Settling run of the loop bench at tt and N = 16 from the preset with the reference 50 ps late, with the model from the same start (schematic bias, detector, pump and filter with oscillator and divider fitted to the transistors, CI run of 84204f0).

![Whole transistor loop across the step at tt, with the model](lock_transistor_tt.png)

Whole transistor loop at tt and N = 16 across a 100 ps reference step, with the model's `step` command started from the transistors' state at the step (schematic against model, `make loop-transistor` on 66bbe95).

![Closed-loop phase noise by source at tt](phase_noise_tt.png)

Closed-loop phase noise by source at tt and N = 16 (estimate from the schematic block benches and the model, `model` bench in the CI run of 5428480).

![ISF of the ring at tt](isf_tt.png)

ISF of `p0`, `p4` and the virtual ground at tt, band 4 at 0.367 V, with the node voltages over one cycle (estimate, schematic, `make isf-tt` on f9ff886).

![Routed controller, M2 to M7 with vias](controller_routed.png)

Routed controller, M2 to M7 with their vias, drawn by `make flow-image` from the run of `benches/flow.py` on the tree of c125c67 (routed layout).

## Known limitations

The controller's reset release must come synchronised to `clk_ref`, because it is not timed. At a frequency error of 0.3 %, `locked` rises for a few windows before the accumulated difference clears it with `lol`, and holding it back would take about eight windows more. The flow meets setup at the slow Liberty corner by 0.39 ps on the `ckdiv2` snapshot register, and a 20 ps setup repair margin did not widen it.

The ring-node rise and fall match within 0.836 ps at tt (schematic, `make ring CORNER=tt` on be322d1), and within 0.86, 0.34 and 0.47 ps at ff_hot, ss and ff at -20 °C (schematic design runs), but ss_cold and ss_lowrc were not run. The ring's Gamma_dc of -0.146 against a Gamma_rms of 0.259 at tt left the flicker of the legs and bias at about half of the ring's noise at 1 MHz in the previous ring, and the ISF has not been measured again on this ring. When the ring starts with `hold` low, its virtual ground kicks the filtered leg bias by about 1 mV and the ring runs about 0.3 % fast at tt until the filter settles. With `hold` low the filtered leg gate also sits 0.167, 0.244 and 0.138 mV under its bypassed level at tt, ff_hot and ss_cold through gate leakage, so the legs' current falls 0.21, 0.24 and 0.20 % over about 60 us after release (schematic design runs of this release). The loop absorbs both, but calibration and lock see slightly different rings, and the leak is not mended.

The model's ring row at the preset lies -0.61, -0.26 and -1.07 % from the loop's own ring runs at tt, ss and ff, for a cause not yet traced. The model's lock voltage and band choice carry that error. On 66bbe95 the whole transistor loop differed from the model by 9.19 % over 24 edges at ff against 7.35 % at tt, and part of the earlier offset at ff is not traced. The ring's divider clock-input replicas carry 0.4 fF on their outputs, the gate load of the divider node they stand for, so the ring table runs at 3.3 ps at every corner. The sampler clock loads of the benches carry the same on their tail. The ring bench still writes some of its decks in its script, and the in-lock bench keeps its short start run because it places the reference edges.

The random jitter uses one ISF call at N = 16, because the call at N = 14 failed the tool's sign check with the kicks placed from the rate's frequency, and its halving check (10.8 % against the tool's 10 %) with the kicks placed from the tool's own free run. Its ring-device share is an upper estimate, because the tool counts a low node's short-circuit current alone, although the on NMOS's channel noise mostly cancels through the virtual ground. For the supply-induced jitter, CI runs the 10 MHz tone only at the worst rate, the supply ISF's halving check ran on an earlier form of the pulses, and the estimate at 4.5 GHz moved from 0.281 to 0.455 ps with a preset 0.3 to 1 mV away at 2 ps steps, so the bench keeps its ring runs at 1.5 ps.

Sign-off runs the spacing seeds and start-ups at 3.5 GHz alone. There `startup_ns` can read about 0.05 ns short of the worst rate, since 4.0 GHz started slowest at tt (1.548 against 1.495 ns).

The Kvco spread across the window reaches 11.43 % at ss, 105 °C, 0.665 V and passives at 0.85 (band 8 at 2.5 ps, design run on 3f030f8), over the plan's 10 %, and the ring table's 3.3 ps staircases read it 2.8 points higher still. The fine leg's share of the ring current reaches 34.26 % at ff, 105 °C, 0.665 V and passives at 1.15, over the plan's 33 % (legs' operating point, design run on be322d1).

At a fixed band and control voltage the upper bands move by -4 to -12 % from -20 to 105 °C (band 15 at 0.425 V, -3.6 to -11.9 % over the box), and that move is left to the tracking path. The tracking part carries about 48 % of the local diode's current at tt. From the preset it moves band 15 by -20.0 to -24.0 % and by +24.3 to +43.4 % at the ends of `vtrk` at tt, ss, ss_cold and ff_hot, and by -23.1 % and +15.3 % at ss_lowrc, against the about 15.5 % that the ring's move over temperature and the band grid need (schematic, `make track-range` on cccd726). The rows `drift_margin` and `drift_phase_error` are not built, and neither is the controller's side of drift: relock at reset, the 64-cycle final band comparison (the controller counts 16 cycles, one count 0.89 % at N = 14) and a lock detector that withholds `locked` at small errors.

The supply term of the drift budget has not been measured on this ring. The first ring moved 0.07 %/mV with `vddq` at tt, which the tracking path must absorb as well, so you must hold `vddq` steady after calibration.
