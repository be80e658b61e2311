# Roavel

Roavel is receive-clock IP for an ASAP7 serial-link macro. An integer-N charge-pump PLL makes eight evenly spaced phases at 3.5, 4.0 or 4.5 GHz from a 250 MHz reference, and the phases clock the data and edge samplers of four quarter-rate receive lanes at 14, 16 or 18 Gb/s. The design is pre-layout, on the ASAP7 predictive FinFET models, for a supply of 0.665 to 0.735 V and -20 to 105 °C. The ring, pump and filter and the phase buffers' input stages sit on the quiet supply `vddq`, and the buffers' output stages on the lane supply `vddl`.

```
              ┌───────┐ up, dn ┌───────┐ vctrl               ┌──────────────┐ p0..p7 ┌──────────────┐ ck0..ck7
  ref ───────►│  pfd  ├───────►│  cp   ├───┬─────┬──────────►│     ring     ├───────►│ phase_buffer ├───► 4 samplers each
         ┌───►│       │        │       │  lpf    │           │   4 stages   │        │  x8, vddl    │
         │    └───────┘        └───▲───┘     ┌───▼───┐       │              │        └──────────────┘
         │                         │ hold ──►│ track ├─vtrk─►│              │
         │                         │         └───▲───┘       └──▲────────┬──┘
         │      nbias, pbias, vpre │             │ vpre, nbias  │        │ tap of p0
         │                     ┌───┴───┐         │              │        ▼
         │                     │ bias  ├─────────┴───── nbias ──┘     ┌───────┐ ckdiv2 ┌───────┐
         │                     └───▲───┘                              │ div2  ├───┬───►│ div79 ├──┐
         │                         │ en                               └───────┘   │    └───▲───┘  │
         │ fb                  ┌───┴───────────────────────────────────────────┐  │        │      │
         │                     │ ctrl: en, hold, fup, fdn, icp,                │◄─┘ ckdiv2 │      │
         │                     │ band, div_sel, locked, lol                    ├───────────┘      │
         │                     └───────────────────────────────────────────────┘ div_sel          │
         └────────────────────────────────────────────────────────────────────────────────────────┘
```

The controller sets the band bits `b[3:0]`, the pump code `icp[4:0]`, the divide select (`div_sel`, pins `s1 s0` of `div79`), `hold`, `fup` and `fdn`. `hold` also bypasses the ring's leg-bias filter and presets the tracking path, which ties `vtrk` to the legs' bias copy so that band search and calibration see the ring at its preset. The divide ratio is 2 x 7, 2 x 8 or 2 x 9.

## Results

Every row of the specification at every corner, with its figure and the run that gave it. Schematic figures come from pre-layout transistors with estimated wire loads, model figures from the C++ loop model with parameters measured by the schematic block benches at the corner. `signoff/pending` lists every row that is not met or not built, with its reason. The Roavel datasheet in `doc/` gathers these rows with the operating conditions, the ports and registers of the IP, its power, jitter and plots, and its known limitations.

The figures come from the closing sign-off run of 5347f68 (`taskset -c 0-3 bash .ci/run` on a clean clone with an empty HOME, so sign-off ran four benches at once), which ended `SIGNOFF OPEN` with exit 0 after 4630 s, and its unit tests passed (414). Its spec stage ended `OPEN` with 25 of 27 items passed after 4196 s: every row below is met, and the two drift rows, `drift_margin` and `drift_phase_error`, are not built and stand in `signoff/pending`. Its faults stage caught all four faults, `upb_from_up`, `lock_window_long`, `leg_gate_unfiltered` and `flow_router_cut_short` (see Planted faults). The lock check passed. Against the closing run of e3eed94, whose benches ran at the smaller steps and without the loads on the divider clock replicas and sampler tails, every frequency of the table moved by 0.12 % or less and every phase figure by 0.34 ps or less (`lock_corners` at ss, 1.604 to 1.945 ps), within the 0.15 % and 0.5 ps that the steps of this release were held to. The in-lock power rose by 1.4 to 2.2 % through those loads (the power row at tt, 1.975 to 2.012 mW). At ss_cold the pump code at N = 14 rounded from 10 to 11 on the Kvco of the 3.3 ps ring table, so the least bandwidth there, now at N = 18, reads 9.863 against 9.296 MHz (see `ring_table_step_kvco` in `signoff/pending`).

| Row | Limit | tt | ss | ss_cold | ss_lowrc | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.81 | 2.558 | 2.522 | 3.257 | 3.191 | schematic, `model` bench ring table (band 0 at 0.200 V) |
| range_high | at least 4.5 GHz | 5.508 | 4.792 | 5.213 | 5.654 | 5.737 | schematic, as above (band 15 at 0.450 V) |
| band_overlap | at least 3 % | 9.836 | 7.895 | 11.83 | 5.845 | 6.853 | schematic, as above |
| bandwidth_low | at least 5 MHz | 9.227 | 9.295 | 9.863 | 9.456 | 9.075 | model, `model` bench (block benches at the corner, then `roavel_model report`) |
| bandwidth_high | at most 15 MHz | 9.947 | 10.52 | 10.3 | 9.81 | 9.819 | model, as above |
| peaking | at most 1.5 dB | 0.7509 | 0.619 | 0.5946 | 0.9309 | 0.9574 | model, as above |
| lock_time | at most 3 us | 2.138 | 2.274 | 2.526 | 1.942 | 1.962 | model, lock from reset with band search and calibration, worst of the three rates |
| lock_typical | at most 10 ps, tt | 2.289 |  |  |  |  | `loop` bench settling run, 48 cycles from the preset |
| lock_corners | at most 10 ps | 2.289 | 1.945 | 0.2446 | 2.59 | 3.47 | as above |
| ref_spur | at most -32 dBc | -74.01 | -74.47 | -71.24 | -58.1 | -56.4 | `inlock` bench (whole transistor loop in lock), worst of N = 14, 16 and 18 |
| ref_spur_stretch | -35 dBc, stretch | -74.01 | -74.47 | -71.24 | -58.1 | -56.4 | as above |
| power | at most 20 mW, tt | 2.012 |  |  |  |  | `inlock` bench, worst of the three rates |
| lock_count | 0 | 0 | 0 | 0 | 0 | 0 | `inlock` bench, every rate |
| lock_correction | 1 | 1 | 1 | 1 | 1 | 1 | `inlock` bench, every rate |
| model_agreement | at most 20 % | 4.942 | 8.204 | 4.473 | 11.63 | 9.855 | `inlock` bench, the model against the six edges after the 100 ps step, worst rate |
| random_jitter | at most 4 ps rms, tt | 1.819 |  |  |  |  | estimate, `model` bench: `.noise` and the ring ISF shaped by the linear loop, worst rate |
| random_jitter_stretch | 3 ps rms, tt, stretch | 1.819 |  |  |  |  | as above |
| phase_spacing | at most 2.5 ps | 1.525 | 1.357 | 1.735 | 1.348 | 1.764 | schematic, `spacing` bench, 10 mismatch seeds at 3.5 GHz, no trim |
| supply_jitter | at most 2 ps pp, ss |  | 0.3397 |  |  |  | estimate from the ISF, `psij` bench (schematic) |
| supply_jitter_agreement | at most 20 %, ss |  | 2.354 |  |  |  | `psij` bench, ISF against direct ripple transients |
| logic_bench | 0 failures, tt | 0 |  |  |  |  | `logic` bench around the model |
| logic_reset | 0, tt | 0 |  |  |  |  | `logic` bench, Icarus reset test |
| flow_setup_slack | at least 0 ns | 0.00039 |  |  |  |  | routed layout, `flow` bench |
| flow_hold_slack | at least 0 ns | 0.02036 |  |  |  |  | as above |
| flow_violations | 0 | 0 |  |  |  |  | as above |
| pump_charge (own row) | at most 0.2 fC | 0.0627 | 0.073 | 0.0532 | 0.1017 | 0.0956 | schematic, `pump` bench, worst of three codes and three levels |
| leg_bias_noise (own row) | at most 2 | 1.064 | 1.029 | 1.036 | 1.084 | 1.124 | schematic, `legs` bench, larger of bands 0 and 15 (the closing run; `signoff sim signoff/roavel.toml legs --corner C` on 8093b9b read the same) |

The pump bench at all 16 box points read at most 0.1311 fC on a7b1772 (see Crossings).

| In-lock run (schematic) | N = 14 | N = 16 | N = 18 |
|---|---|---|---|
| tt: spur (dBc), power (mW), model error (%) | -75.577, 1.5136, 4.9423 | -75.691, 1.7476, 4.0215 | -74.008, 2.0118, 2.6664 |
| ss: spur (dBc), power (mW), model error (%) | -74.473, 1.4964, 8.2039 | -76.652, 1.7785, 5.0895 | -74.637, 2.1046, 0.9105 |
| ss_cold: spur (dBc), power (mW), model error (%) | -71.481, 1.1825, 4.4735 | -71.24, 1.3815, 3.9035 | -73.98, 1.6381, 1.0154 |
| ss_lowrc: spur (dBc), power (mW), model error (%) | -61.976, 1.9947, 11.626 | -58.642, 2.277, 9.0979 | -58.099, 2.651, 7.3207 |
| ff_hot: spur (dBc), power (mW), model error (%) | -56.401, 2.2294, 9.8549 | -57.274, 2.4931, 7.6666 | -57.177, 2.8385, 5.8689 |

The spur is largest with fast devices and passives at 0.85 (-56.4 dBc at ff_hot, N = 14), 24.4 dB inside the row. The ring bench has no row, so sign-off does not run it. `make ring CORNER=tt` on bd66a2a gave 1.400 mW for the ring at 4 GHz, 0.825 ps of worst rise/fall asymmetry, a virtual-ground pole of 491 MHz, start-up in 1.453 ns, a fine-leg share of 29.54 % and bands 2, 5 and 9 for the three rates (see the ring's row under Design for ss_cold and ff_hot).

![Tuning curves at the five corners](doc/tuning_corners.png)

## Getting started

Two commands do all the set-up on a fresh machine (they install the Debian packages they need) and run the work:

```
make lock    # typical-corner loop bench, then doc/lock_transient.png
make test    # tests of the measurements, the model and the controller
```

`make lock` builds the model, runs `signoff sim signoff/roavel.toml loop --corner tt`, shows the bench's progress as it runs, and plots the phase error of the settling run with the model's beside it and the filter voltage. The bench took 358 s of CPU at tt in the CI run of 5428480. It exits 0 when the bench ran to its end and names any row that the run did not meet. `make ring CORNER=ss` runs the ring bench at one corner (outside CI, since no row reads it now), and `make signoff` runs the whole sign-off, as CI does.

The project needs the `signoff` command on `PATH`, together with ngspice 45 with OSDI, Verilator, Icarus Verilog, Yosys and g++, and the ASAP7 kit under `$PDK_ROOT`. `signoff` is the project's sign-off. `signoff run signoff/roavel.toml` judges every row of the specification at every corner, and only a last line of `SIGNOFF PASS` is signed off. A sign-off item that fails but stands in `signoff/pending` gives `SIGNOFF OPEN`, which CI accepts. CI fails at `SIGNOFF FAIL` or `SIGNOFF ERROR`. Today the two drift rows are not built and stand in `signoff/pending`, with the project's own findings and the misses in the operating box. The closing CI run's verdict is given under Results.

## Controller

The controller in `rtl/` is synthesisable SystemVerilog on the reference clock, with a free-running counter in the `ckdiv2` domain that the reference domain reads through a request and acknowledge handshake. After reset it waits 64 reference cycles for the bias, C1 and the ring's filtered leg bias, searches the band by frequency count with C1 at the preset, calibrates Icp R Kvco by forcing the pump up and down, closes the loop, and asserts `locked` after two exact gapless windows. `doc/controller.md` gives its ports, registers and sequence. `make synth` maps it to the kit's cells with Yosys (`read_slang`) and refuses any latch, and `make reset-test` runs the Icarus reset test.

## Controller flow

The controller goes through the kit's stock OpenROAD flow (`$FLOW_HOME`, platform `asap7`) from `benches/flow.py`, with its settings in `benches/flow/config.mk` and its constraints in `benches/flow/constraint.sdc`. The flow's Yosys reads the SystemVerilog with its slang front end, synthesises at the slow corner, and times and repairs the slow and fast Liberty corners together with a 5 % derate and 20 ps of hold margin. `clk_ref` runs at 4000 ps and `ckdiv2` at 315 ps, the 3.16 GHz that `ckdiv2` reaches at the top of the ring's highest band at ff. The two clocks are asynchronous, the register bus and the analog controls are timed against `clk_ref` with 800 ps outside, and `rst_n` is cut.

`make flow` runs the flow in `build/flow` and draws `doc/controller_routed.png` from the final GDS. The `flow` bench of sign-off runs the same script in its own folder. It prints the worse of the two corners' setup and hold slack from the flow's final report, the violations that the detailed router leaves, and the flow's CPU, and it prints no figure when the flow fails or a report, section or line is missing or cannot be read. The half adders of the kit's adder map were too slow for the counter at 315 ps, so the flow leaves the increments to ABC.

| Figure (routed layout) | slow | fast |
|---|---|---|
| setup slack (ps, at least 0) | 0.39 | 161.22 |
| hold slack (ps, at least 0) | 71.65 | 20.36 |
| violations after detailed routing | 0 | |
| instances without fill, area, utilisation | 2,394, 281.2 um², 44.4 % | |
| CPU of the flow | 465 s on two threads | |

The figures come from `signoff sim signoff/roavel.toml flow --corner tt` on c125c67, run with an empty HOME under `env -i` as in CI, and the flow bench of the CI run of 5428480 gave the same figures for 446 s of CPU. The worst setup path at the slow corner runs from the request synchroniser's output to the counter's snapshot register in the `ckdiv2` domain, whose enable reaches all 14 flops, and its 0.39 ps of slack stands in `signoff/pending` as a thin margin.

The `flow_router_cut_short` fault stops the detailed router after its second iteration. Applied to a copy of the same tree, and again by the faults check of the CI run of 5428480 (405 s of CPU), it gave 13 violations and a setup slack of -0.22 ps at the slow corner for 387 s of CPU on one thread, so `flow_violations` fails.

![Routed controller, M2 to M7 with vias](doc/controller_routed.png)

The routed controller, M2 to M7 with their vias, drawn by `make flow-image` from the run of `benches/flow.py` on the tree of c125c67 (routed layout).

## Loop model

`model/` holds the event-driven C++17 loop model around the Verilated controller (`make model` builds `build/model/roavel_model`). Between events the filter's state is advanced in closed form, the ring's phase follows its measured table over band and vctrl, and the detector, pump, dividers, bias start and preset settling follow their block measurements. Its parameter file is written by `benches/pll_blocks.py` from the schematic block benches at a corner.

| Command | Gives |
|---|---|
| `roavel_model report --params F` | bandwidth, peaking, lock time and `locked_after_settle` over the three rates, from a lock from reset with the controller |
| `roavel_model step --params F ...` | the phase-error trajectory after a reference step, from a given filter and edge state |
| `roavel_model logic --params-dir D` | the logic bench's cases |

The detector and pump apply, at each detector reset, the measured net charge a cycle against the skew of the detector's inputs near zero (`pfd_charge_skew_s` and `pfd_charge_c_n14` to `_n18`, measured by `benches/pump_charge.py` at each rate's lock vctrl and at the code that the nominal gain asks for there) less the charge that the model's own pump tables already give at that skew, so the model's static phase offset is the transistors'. Outside the table's span the end correction is held. The report prints that offset as `static_offset_ps_nNN`. `tests/model/test_pulse.cpp` checks it against the closed form -q0/Icp for a known extra charge q0 of either sign.

Lock time is the time from reset after which the phase error at the detector stays within 10 ps, and the model checks that `locked` rises no earlier. Bandwidth and peaking come from the linear loop at the lock point with the code that the controller chose. The model turns the bias on at once after the measured start time rather than ramping it.

The `logic` bench closes the controller around the model with the parameter sets `tests/cases/params_{tt,ss,ff}.txt`, which `make model-params` generates from the block benches. Its cases are every rate at every set, an unreachable target, targets just inside and just outside the reach at the top and the bottom, a VCO held 0.7 % off frequency, relock, register access and overrides, the calibration code against the counts, and a reset in the middle of each step. It prints `failures` with each failing case, and the reset test's `reset_unknown_outputs`.

## Loop bench

The `loop` bench runs at every corner at N = 16 and gives the lock rows. The whole transistor loop cannot settle from a preset within a bench's minutes, so the bench makes the settling run that the specification allows in that case. The bias, detector, pump and filter are transistors, and the oscillator and divider are a behavioural quadrature oscillator at VCO/16 (`benches/behavioural/oscdiv.sp`), fitted at the corner to the transistor ring's frequency, slope and curvature around the preset and to the ring-tap to feedback delay of the transistor dividers. The loop starts at the preset with the reference 50 ps late at the detector and takes no step. `phase_error_end_ps` is the largest phase error at the detector over the last 8 of 48 reference cycles, where an ideal loop's start tail is under 3 ps. The run takes 2.5 ps steps.

The bench finds its own preset first, with the in-lock bench's search: a ring run in band 4 at 0.325 V places the first band to try from a band step of 3.6 %, neighbours are tried while they lie nearer the target, a second run 25 mV toward the target gives Kvco in the band that is kept, and secant steps follow until the ring is within 5e-5 of 4.0 GHz, every run at the loop's 2.5 ps. These runs hold `hold` low, with the ring's leg-bias filter started at its operating point, as in the closed loop. The pump code holds Icp R Kvco at its nominal 64 uA x 7 kOhm x 1.6 GHz/V.

`model_phase_error_end_ps` is the model's figure for the same sequence. The model's `step` command starts from the run's own first reference and feedback edges and its preset filter state, with the pump, detector and pump-charge tables of the bench's own runs and a ring row fitted to the preset search's runs, and runs the same 48 cycles. The plot below draws both.

![Settling run at tt](doc/lock_transient.png)

`make loop-transistor CORNER=c` runs the whole transistor loop across a 100 ps step outside sign-off (four cycles in lock, the step, 24 cycles, `benches/pll_bench.py whole`) and compares 24 edges with the model's `step` command from the transistors' state at the step. Its runs on 66bbe95, whose circuits and benches are those of the closing CI run below, one corner a run with three running at once beside a fourth run:

| Whole transistor loop, 24 cycles after the step (schematic against model) | tt | ss | ff |
|---|---|---|---|
| `model_error_pct` over 24 edges (%) | 7.35 | 6.49 | 9.19 |
| `model_error_pct` over the first six edges (%) | 7.13 | 6.17 | 8.89 |
| transistor phase error on the last edge (ps) | +6.6 | +6.4 | +6.9 |
| model phase error on the last edge (ps) | +11.0 | +8.8 | +13.1 |
| `phase_error_end_ps`, largest over the last 8 cycles (ps) | 6.57 | 6.41 | 6.85 |
| `count_error`, `correction_ok` | 0, 1 | 0, 1 | 0, 1 |
| model bench's ring row against the loop's own ring runs at the preset (%) | -0.61 | -0.26 | -1.07 |
| CPU of the loop run, of the whole run (s) | 624, 795 | 595, 750 | 657, 863 |

Both end on the step's overshoot tail, which decays with the slow pole of about 180 ns, so these late errors are no static offset. On 7f3c3c9, with the kit detector and 1.5 ps steps, the same runs gave 6.56, 4.95 and 8.74 % over 24 edges; the model now sits 4.4, 2.4 and 6.2 ps above the transistors on the last edge, on a tail that both still carry. Before the mends of this release the same runs gave 17.55, 19.11 and 12.11 % over 24 edges, with the transistors at -8.3, -12 and -1.5 ps late in the run against the model's +9.2, +7 and +10.5 ps. The pump's net charge of 0.5 to 1.7 fC a cycle from the detector's lagging complements set that offset, and the model, which had no pulse charge, did not see it. The plot below is the tt run.

![Whole transistor loop across the step at tt, with the model](doc/lock_transistor_tt.png)

## In-lock bench

The `inlock` bench runs the whole transistor loop (`spice/pll.sp` with 32 sampler clock loads) in lock at each divide and corner, nine runs in all. At its divide it finds its own band, vctrl and Kvco (the search above, with the target at 250 MHz times N) and the pump code for the nominal loop gain. It starts the loop with the filter at the lock voltage, the bias, pump and the ring's leg bias at their operating points, and div79 inside its cycle with fb low (`divider_start_lines` in `benches/pll_bench.py`). A start run with no reference edge gives the first feedback edge and the tap-to-feedback delay, and the reference source is then placed so that its edge reaches the detector with that feedback edge, through the measured delay of the reference driver. The step run holds 4 cycles in lock, steps the reference 100 ps late at the detector and runs 6 cycles more, at 2.5 ps steps and `reltol=1e-3`. Against 1.5 ps steps and `reltol=1e-4` each moved every phase error by under 0.3 ps.

| Figure | From the step run |
|---|---|
| `ref_spur_dbc` | the 250 MHz Fourier component of vctrl over the last in-lock cycle, A, times the band's Kvco as a narrowband FM sideband, 20 log10(Kvco A / 2 f_ref) |
| `power_mw` | the mean power of `vddq` and `vddl` over the 4 in-lock cycles, with the eight buffers and their 32 sampler clock loads; the reference driver has a supply of its own |
| `count_error` | feedback edges against reference edges over the ten cycles |
| `correction_ok` | 1 when the filter charge moves against the phase error in every cycle after the step whose error is 10 ps or more |
| `model_error_pct` | 100 times the largest difference between the model's and the transistors' phase error over the six edges after the step, over the 100 ps step |

The model's `step` command starts from the transistors' state half a period before the first stepped reference edge (vc1, vctrl and the next reference and feedback edge times), with the bench's own pump, detector and pump-charge tables and a ring row fitted to its preset runs. The spur is a conservative figure, because over the four in-lock cycles the loop still moves a few picoseconds from its preset, and that movement is part of the ripple. `tests/test_inlock.py` checks the spur on a sine of known amplitude, the power on a known current, and the failures on short or missing records.

## Pump bench

The `pump` bench drives the transistor bias, detector, pump and filter through the reference driver with aligned reference and feedback edges, and prints `net_charge_fc`, the largest magnitude of the pump's net charge a reference cycle over vctrl 0.20, 0.325 and 0.45 V and pump codes 9, 14 and 20 (the codes that the controller chooses across the rates and corners). The project's own row `pump_charge` in `signoff/roavel.toml` holds it to 0.2 fC at every corner, about 3 ps of static phase offset at 64 uA. The charge is read from the pump's output current, integrated over each cycle less the idle current, by `benches/pump_charge.py`, whose `net_charge` also gives the model bench its charge tables against skew at each rate's lock point. Each run starts the detector from its idle levels as initial conditions, because from node sets alone it came up with both outputs at mid-rail and its first pulses kicked vctrl by about 2 fC.

Before the mend, each complement trailed its signal by 15.5, 22.6 and 11.1 ps at tt, ss and ff, and the pump delivered 0.82, 1.70 and 0.54 fC a cycle (design runs of the pump bench on the circuits of 394e5b5). After it the complements cross within 1.1, 1.4 and 1.0 ps, and the shortest and longest pulses are 101, 143 and 74 ps. The kit flip-flops of that detector then gave way to flip-flops of own devices, which cost a tenth of their CPU. With them the pump's own error showed: the dummy buffer held the dummy node 2.5 mV below vctrl at 0.45 V and ss, and the replica sat 7.5 mV below vctrl at 0.2 V and ss. With both mended, the pump bench reads 0.072, 0.121 and 0.078 fC at tt, ss and ff (design runs of the pump bench on 73b1a88), against 0.074, 0.194 and 0.075 fC with the kit detector.

## Legs bench

The `legs` bench reads the ring legs' current noise at 1 MHz and 100 MHz with `hold` low, so that the leg-bias filter is active, in bands 0 and 15 at vctrl 0.325 V with the virtual ground held at 0.3 V. It runs the ring bench's noise deck (`benches/decks/ring_noise.sp`) twice a band: once with the bias block, and once with the filter's input `nloc` held by a noiseless source at its own level, which silences the bias block, the local diode and its copies and leaves the legs' own noise and the filter's. It prints both densities for each band and `leg_bias_noise_ratio`, the larger of the two bands' ratios at 1 MHz. The project's own row `leg_bias_noise` in `signoff/roavel.toml` holds that ratio to 2 at every corner, the point where the bias adds as much noise as the legs themselves. Note that the ring bench's `leg_noise_own` figures hold `nbias` quiet instead, so the local diode's noise stays in their reference, and with the base leg's lower gate on `nloc` that reference rose with the slip and the ratio read 1.002 at tt. A virtual ground of 0.25 or 0.35 V in place of 0.3 V moved the ratio by under 0.1 % at tt (design runs on 8093b9b).

## Supply-induced jitter

The `psij` bench holds the ring on its clean supply and puts 10 mV peak ripple on `vddl`, at each rate at ss, the corner of its rows. Its circuit is the ring as it sits in the PLL, `ring_pll_loads` (bias, ring, divide-by-2 on the tap, eight phase buffers, each with four sampler clock inputs), the same subcircuit that the preset search and the ISF tool run. The jitter is the peak-to-peak delay from the ring node `p0` to the rising edge at the sampler clock pin `ck0`, less its spread with no ripple. The direct run is one transient a rate, with the tones joined at their peaks after a quiet stretch: half a 10 MHz period from trough to peak, one 100 MHz period and three 1 GHz periods, as a PWL source on `vddl`, at 200 steps a cycle.

The prediction comes from the ISF tool's `supply` command on the same circuit. Twenty pairs of +10 mV and -10 mV pulses on the buffers' supply, T/20 wide and four cycles apart, give the buffer's supply impulse response h(tau), the edge shift per volt-second of supply at tau before the edge, and the lasting shift of the ring's own edges. `jitter_pp_ps` is the worst over the rates of 2 A |H(f)| over a log sweep from 10 MHz to 1 GHz (an estimate from the ISF), and `agreement_pct` the worst over rates and tones of the difference between the ISF's shifts at the run's own edges and the direct figure, over the direct figure. Half a 10 MHz period is 50 ns of transient, two thirds of a rate's CPU, so CI runs that tone at the rate where the ISF predicts the most jitter and 100 MHz and 1 GHz at every rate. `make psij-rates CORNER=ss` runs every tone at every rate.

| ss, schematic (direct / ISF at the run's edges / agreement) | 10 MHz | 100 MHz | 1 GHz | ISF worst, 10 MHz to 1 GHz | ps/mV |
|---|---|---|---|---|---|
| 3.5 GHz, band 4 at 0.3244 V | 0.340 / 0.343 / 0.9 % | 0.334 / 0.343 / 2.6 % | 0.329 / 0.332 / 1.0 % | 0.344 ps pp | 0.0172 |
| 4.0 GHz, band 8 at 0.3072 V | 0.326 / 0.321 / 1.5 % | 0.328 / 0.321 / 2.1 % | 0.315 / 0.314 / 0.1 % | 0.324 ps pp | 0.0161 |
| 4.5 GHz, band 13 at 0.2894 V | 0.318 / 0.281 / 11.8 % | 0.317 / 0.280 / 11.8 % | 0.326 / 0.274 / 15.9 % | 0.281 ps pp | 0.0140 |

These are design runs of `benches/psij.py` at ss, one rate a run (`--rates 14`, `--rates 18`, and `make psij-motion` for 4.0 GHz), recorded on 41dda13 with the buffers' input stage on `vddq`, the circuit of this release. The committed buffer of 41dda13 still has its input stage on `vddl`, and the move to `vddq` was committed next, in 69b4fb7, so these runs were made on that change before it was committed. The bench has since judged every tone but the fastest over half a period, and its preset search has changed. In the CI run of 5428480 the direct figures at 100 MHz and 1 GHz lie within 0.018 ps of these, the 10 MHz tone at 3.5 GHz reads 0.340 ps direct against 0.343 ps from the ISF, and the worst agreement is 11.5 % at 4.5 GHz and 1 GHz.

The first buffer had its input stage on `vddl`. Its gate charge then moved with the lane supply and pulled the ring itself: at ss and 4.0 GHz the ring node's own edges moved 4.81 ps pp open loop for half a 10 MHz period of 10 mV, 0.98 ps at 100 MHz and 0.12 ps at 1 GHz (measured against a run at the nominal lane supply, `make psij-motion CORNER=ss` on 76df568), while the rows, measured from the ring node, saw 0.65 ps. Near the loop bandwidth the loop cannot remove such a movement, so the input stage now sits on `vddq` with the ring. The same run gives 0.071, 0.014 and 0.006 ps pp at the ring node, and the buffer's own jitter fell from 0.647 to 0.326 ps pp at 4.0 GHz, because the input threshold no longer moves on the ring's slow edge. The bench prints the ISF's estimate of that movement as `ring_pushing_pp_ps` (open loop, a whole 10 MHz period).

## Phase spacing

The `spacing` bench measures how evenly the eight phases arrive at the sampler clock pins when every transistor carries its own threshold offset and nothing is trimmed. Its circuit is the ring with its PLL loads as one description (`benches/loads/ring_pll_loads.sp`: bias, ring, div2 on the tap, eight phase buffers and 32 sampler clock loads), with vctrl fed at 0.325 V through the 7 kOhm filter resistor and `hold` low, as in the loop's ring runs. ASAP7 has no mismatch models, so the bench writes a flat copy of that chain with `delvtrand` on each of its 400 transistors. The offset is `vt_sigma_fin` (20 mV at every corner) over the square root of the device's fin count, times a standard normal drawn from the seed and the device's own hierarchical name. A seed is therefore the same die at every corner and rate. Seeds 1 to 10 are used. The expansion takes the cells from the netlist that sign-off supplies, so the flat copy is the netlist that is judged.

At each rate the bench probes bands at 0.325 V and takes the band nearest the rate. The nominal chain (no mismatch) then runs from an unequal pair to its running state, and the last voltage of every net is saved. Each seed starts from that state. The seed runs do not use `uic`, because the devices' internal drain and thermal nodes cannot take an initial condition, and the operating point with every net held solves them. With `uic` they started at 0 V and kicked the ring for about 0.6 ns. After 0.5 ns of settling, four cycles are measured at 2 ps steps.

| Figure | Meaning |
|---|---|
| `spacing_error_ps` | largest over seeds, rates and the eight adjacent pairs (ck0 to ck1, and so on, up to ck7 to the next ck0) of the mean rising-edge spacing at the sampler pins less T/8, where T is the seed's own period, averaged over four cycles |
| `nominal_error_ps` | the same from the nominal run, the asymmetry of the chain with no mismatch |
| `settling_change_ps` | the first seed of each rate runs eight cycles, and this is the largest change of a pair's spacing between its first and second four. Above 0.1 ps the bench fails as unsettled |
| `startup_ns` | start-up from equal node pairs with the same seeds, worst over seeds and rates, timed as in the ring bench (from the enable of the band bits and vctrl to the rising mid-level crossing of the fifth full-swing cycle of p0) |

Each start-up run lasts 3 ns. A seed that has not made five full-swing cycles by then is run again for 12 ns, and if it has still not started, the bench names the seed and exits with an error, so the row cannot pass.

A mismatch error grows with the stage delay and with the ring's edge time, and both are largest at 3.5 GHz at every corner in the nominal runs. Sign-off therefore runs the seeds and start-ups at 3.5 GHz alone, and the nominal runs at every rate. The bench picks the rate from the nominal runs, and if the longest stage delay and the slowest edge fell at different rates, both would take the seeds. `make spacing-rates CORNER=c` runs the seeds and start-ups at every rate.

| Spacing bench (schematic, 3.5 GHz, 10 seeds) | tt | ss | ff |
|---|---|---|---|
| band at 3.5, 4.0 and 4.5 GHz | 2, 4, 8 | 4, 8, 13 | 0, 2, 4 |
| `spacing_error_ps` (at most 2.5) | 1.468 | 1.328 | 1.763 |
| worst seed and pair | 1, ck7 to ck0 | 1, ck7 to ck0 | 5, ck0 to ck1 |
| `nominal_error_ps`, worst rate | 0.011 | 0.017 | 0.007 |
| `settling_change_ps` | 0.001 | 0.004 | 0.013 |
| `startup_ns` | 1.495 | 1.690 | 1.433 |
| CPU time of the bench (s) | 334 | 308 | 311 |

These come from `signoff sim signoff/roavel.toml spacing --corner X` on 2ff7ee4, two corners at a time on a shared machine. The spacing bench of the CI run of 5428480 gave the same figures, for 397, 320 and 343 s of CPU at tt, ss and ff. Every corner meets the specification's 2.5 ps, and the error lies within the plan's budget of 1.9 ps for ring and buffer mismatch with tap and wire asymmetry. Every seed started at every corner, within 1.3 to 1.7 ns.

`make spacing-rates` at each corner confirms that 3.5 GHz gives the largest spacing error. Its start-up is the slowest at ss and ff but not at tt, where 4.0 GHz takes 1.548 ns against 1.495 ns, so sign-off's `startup_ns` can read up to about 0.05 ns short of the worst rate.

| `make spacing-rates` (schematic, 10 seeds a rate) | tt | ss | ff |
|---|---|---|---|
| `spacing_error_ps` at 3.5, 4.0 and 4.5 GHz | 1.468, 1.287, 1.065 | 1.328, 1.120, 0.972 | 1.763, 1.405, 1.154 |
| `startup_ns` at 3.5, 4.0 and 4.5 GHz | 1.495, 1.548, 1.445 | 1.690, 1.629, 1.518 | 1.433, 1.305, 1.354 |
| CPU time of the bench (s) | 736 | 688 | 731 |

The ss run was made on 2ff7ee4 and the tt and ff runs on 69e8ab5, whose bench is the same. The 3.5 GHz figures equal those of the sign-off runs above, because the seeds, bands and steps are the same.

## Random jitter and the ISF tool

The ISF tool in `isf/` (`build/isf/roavel_isf`, C++17) runs ngspice around the project's blocks. Its `ring` command injects 30 small charge kicks (0.6 fC on the ring nodes, 1.7 % of q_max) into one transient of the ring with its PLL loads, on `p0`, `p4` and the virtual ground `vgnd`, and reads each kick's phase shift from the edges that follow. The two ring nodes of opposite polarity stand for all eight, because the stages are alike. Halved kicks check the linearity, and the sign of the ISF is checked against the node's slope. `.noise` at 16 bias points across the cycle, with the ring nodes held at their transient values, gives each node's short-circuit noise current, white and flicker, and with the ISF the ring's phase noise by source after Hajimiri and Lee. `doc/isf.md` gives the method, the formulas and the tests, and `doc/isf_tt.png` the ISF at tt.

| Ring at tt, 4.0 GHz, band 4 at 0.367 V (estimate, schematic) | p0 | p4 | vgnd |
|---|---|---|---|
| Gamma_rms | 0.259 | 0.265 | 6.95 |
| Gamma_dc | -0.146 | -0.149 | -6.95 |
| q_max | 34.7 fC | 34.7 fC | 806 fC |

The free-running ring gives -84.7 dBc/Hz at 1 MHz, the ring devices -88.4 dBc/Hz and the legs and bias through `vgnd` -87.2 dBc/Hz (`make isf-tt` on f9ff886). Gamma_dc is not small: the fall ends in a slow approach to the virtual ground, so matched mid-swing edges did not remove it, and the flicker of the legs and bias through `vgnd` is about half of the ring's noise at 1 MHz.

The `model` bench at tt turns these into the random jitter (`doc/random_jitter.md`). Each source is shaped by the linear loop at each rate's lock point and integrated from 100 kHz to 125 MHz: the ring from the ISF tool (one call at N = 16, scaled to the other rates by their frequency squared), the pump from `.noise` with up and dn on over the reset pulse's share of the period, the filter resistor, the reference at an assumed floor of -150 dBc/Hz, the divider and detector and the phase buffers from the edge jitter of their stages. `rj_rms_ps` is the worst rate.

| Random jitter at tt (estimate, ps rms) | N = 14 | N = 16 | N = 18 |
|---|---|---|---|
| Ring devices | 1.136 | 1.109 | 1.093 |
| Ring leg bias | 0.961 | 0.934 | 0.918 |
| Pump | 0.615 | 0.619 | 0.618 |
| Filter resistor | 0.403 | 0.348 | 0.308 |
| Reference at -150 dBc/Hz (assumed) | 0.098 | 0.100 | 0.102 |
| Divider and detector | 0.059 | 0.060 | 0.061 |
| Phase buffers | 0.008 | 0.007 | 0.007 |
| Total | 1.664 | 1.619 | 1.590 |

These come from the `model` bench at tt in the CI run of 5428480, whose ISF call ran at band 5 and 0.2946 V with its kicks placed from its own free run. The call read 4.0264 GHz free-running, -85.0 dBc/Hz at 1 MHz from all sources, -88.4 dBc/Hz from the ring devices and -87.8 dBc/Hz from the legs and bias, with 3.8 % in its halving check, and took 115 s of CPU. `rj_rms_ps` is 1.664 ps, against 4 ps and the stretch row's 3 ps, and the ring and its legs set about 80 % of the power. The plan budgeted 2.0 ps for the ring and 1.0 ps for the pump and filter resistor, and the estimate gives 1.49 and 0.74 ps at N = 14. In the CI run of 84204f0, whose call placed its kicks from the rate's frequency, the ring devices read 0.974 ps at N = 14 and `rj_rms_ps` 1.556 ps, because a half kick two cycles after its full one came about 3 ps later in the cycle and the Gamma samples moved with it (see the ISF tool's page). The ring's ISF is measured at N = 16 alone. The tool's call at N = 14 (band 2 at 0.324 V at tt) failed its sign check on `p4` with the kicks placed from the rate's frequency, and with its own free run it passed that check but read 10.8 % on `p0` in its halving check against the bound of 10 % (`roavel_isf ring` on 6f7bb5a).

![Closed-loop phase noise by source at tt](doc/phase_noise_tt.png)

![ISF of the ring at tt](doc/isf_tt.png)

## Doubled wire loads

On ASAP7 no analog block is drawn, so the layout step is the wire load doubled. `make wire-margins` reruns the `model` and `inlock` benches at every corner with `cwire` at 0.15 fF and at 0.30 fF and writes `doc/wire_margins.md`, the margin of every row that the two benches give at both loads, random jitter and the in-lock rows at each rate included. Every row holds at 0.30 fF. The ring's frequencies drop about 0.1 % and the least overlap (3.09 % at ss) does not move, because the ring nodes carry about 90 fF of devices against 0.15 fF of wire. The random-jitter estimate moves from 1.664 to 1.662 ps at tt. The model's bandwidth and lock time move most among the model rows, by up to 11 % of the limit, because a Kvco change under 0.6 % moves the controller's pump code by one step at some rates. The in-lock spur moves by up to 11 dB (N = 16 at tt, from -78.3 to -89.5 dBc), because the spur figure takes the loop's last few picoseconds of movement from its preset as ripple, and the model's agreement by up to 1.4 points of its 20 %. The runs were made on 6f7bb5a, the circuits of this release, and took 12950 s of CPU (user and system time of the whole `signoff sim`, six at a time on the eight-core machine).

## Crossings

The five corners come from the measured worst cases of the box of the specification's ranges: process (ss, ff), temperature (-20 and 105 °C), supply (0.665 and 0.735 V, `vdd` and `vdd_lane` together) and passives (0.85 and 1.15, `rscale` and `cscale` together). Four of the box's 16 points are corners (ss, ss_cold, ss_lowrc and ff_hot), and `make crossings` runs the ring table of the model bench (`benches/crossing_tuning.py`), the pump bench and the divider check at the other twelve and generates `doc/crossings.md` with every figure, its budget and its run. These are design runs on the schematic, outside CI. A point is named by its process, temperature (m20 for -20 °C), supply and passives, such as `ss_m20_0p665_r1p15`, and the table checks each run's deck header against its point and refuses a run whose inputs changed after it.

| Figure, worst of the 16 points (schematic) | Limit | Value | Point |
|---|---|---|---|
| range_low: band 0 at 0.200 V (GHz) | at most 3.5 | 3.311 | ss_m20_0p735_r0p85 |
| range_high: band 15 at 0.450 V (GHz) | at least 4.5 | 4.792 | ss_105_0p665_r1p15 (ss) |
| band_overlap (%) | at least 3 | 5.845 | ss_105_0p735_r0p85 (ss_lowrc) |
| band 0 at 0.225 V (GHz) | at most 3.465 | 3.361 | ss_m20_0p735_r0p85 |
| band 15 at 0.425 V (GHz) | at least 4.545 | 4.754 | ss_105_0p665_r1p15 (ss) |
| Kvco spread across the window (%) | at most 10 | 14.21, missed (11.43 at 2.5 ps) | ss_105_0p665_r0p85 |
| pump_charge (fC) | at most 0.2 | 0.1311 | ff_105_0p665_r0p85 |
| divider check failures | 0 | 0 | every point |

The table was generated by `make crossings` on 3f030f8. The ring tables and the pump bench ran there at all 16 points, and the divider check's 16 runs stand from e3eed94, because the files that its decks read have not changed since. The runs took 16.4 core-hours, 8.0 of them on 3f030f8, where they ran eight at once with short controller simulations on two of the cores beside them. Against the table of e3eed94 every range, reach and overlap figure moved by 0.12 % or less and every pump figure by nothing. The one miss is the Kvco spread hot at the low supply with passives at 0.85, where the fine leg loses headroom in band 8, and it stands in `signoff/pending`. It reads 14.21 % in the table, whose staircases ran at 3.3 ps there. Band 8 alone at that point reads 11.43 % at 2.5 ps and 11.49 % at 2 ps (design runs on 3f030f8), so the 3.3 ps step, which holds each frequency within 0.09 %, moves the local slopes over the 25 mV levels by enough to add about 2.8 points to the spread. The worst of range_low, the reach at the bottom and pump_charge lie outside the five corners, at ss, -20 °C, 0.735 V, passives 0.85 (3.311 GHz against 3.257 GHz at ss_lowrc) and at ff, 105 °C, 0.665 V, passives 0.85 (0.1311 fC against 0.1017 fC at ss_lowrc), and both are met. The preset `vpre` over the same box and the five corners is recorded by `make preset-box` in `doc/preset_box.md`: 323.24 to 326.80 mV against 320 to 330 mV.

## CPU cost

The CPU times below are the `cpu_s` that each bench prints, the CPU of its ngspice runs and of the ISF tool's calls, read from the closing sign-off run of 5347f68 (`taskset -c 0-3 bash .ci/run` on a clean clone with an empty HOME, so sign-off ran four benches at once, 4630 s of wall time for the whole of `.ci/run`, 4196 s for the spec stage and 332 s for the faults). Design work beside it was meant to stay on the other four cores and was held to editing, compiles, unit tests and short model runs, except that the pump bench's nine runs (about 7 s of CPU each) ran once without a core pin about 16 minutes into the run, so they may have shared a core with a bench of the measurement for up to two minutes. An eight-core run of the same commit (`bash .ci/run` on a clean clone with an empty HOME, eight benches at once) took 2998 s of wall time for the whole of `.ci/run`, 2663 s for the spec stage and 270 s for the faults, and printed the same figure for every row at every corner. Its benches and faults read 267.4 core-minutes (benches 255.2, faults 12.2), 5 % under the four-core run, so eight runs at once shared this host's cores without loss.

| Bench, CPU in s (in-lock: N = 14, 16, 18) | tt | ss | ss_cold | ss_lowrc | ff_hot | Sum (core-min) |
|---|---|---|---|---|---|---|
| `flow` | 502 |  |  |  |  | 8.4 |
| `inlock` | 388, 396, 393 | 365, 389, 412 | 383, 449, 428 | 338, 347, 310 | 374, 356, 348 | 94.6 |
| `legs` | 5 | 4 | 7 | 12 | 3 | 0.5 |
| `logic` | not printed |  |  |  |  | |
| `loop` | 350 | 338 | 352 | 320 | 326 | 28.1 |
| `model` | 1175 | 937 | 1006 | 988 | 1114 | 87.0 |
| `psij` |  | 1103 |  |  |  | 18.4 |
| `pump` | 65 | 60 | 72 | 62 | 58 | 5.3 |
| `spacing` | 320 | 281 | 295 | 288 | 306 | 24.8 |

| Fault, CPU of its rerun in s | tt | ss | ss_cold | ss_lowrc | ff_hot | Sum (core-min) |
|---|---|---|---|---|---|---|
| `upb_from_up` (pump bench) | 78 | 63 | 65 | 60 | 62 | 5.5 |
| `lock_window_long` (logic bench) | not printed |  |  |  |  | |
| `flow_router_cut_short` (flow bench) | 460 |  |  |  |  | 7.7 |
| `leg_gate_unfiltered` (legs bench) | 4 | 4 | 5 | 4 | 4 | 0.4 |

The logic bench prints no CPU, and its run and its fault's each took about a second of wall time after the model's build. The benches sum to 267.1 core-minutes and the faults to 13.5, 280.6 together against 200, so the excess stands in `signoff/pending` with each bench's share. The in-lock bench (34 %) and the model bench (31 %) carry two thirds of it.

The same benches cost more on this machine before it was restarted between two runs: a four-core run of 3f030f8, whose benches equal those of 5347f68, read 2087, 1613, 1773 and 1635 s for the model bench at tt, ss, ss_cold and ss_lowrc before the restart ended it, 1.65 to 1.78 times the figures above, and its log was lost with the restart. The CPU of a sign-off run therefore depends on the host as much as on the benches, and the figures above hold for the host of the closing run.

The eight-core run of bbeab2a, whose loop operating point carried a 1 GOhm shunt and whose psij bench stopped in its first ring run, read 557.1 core-minutes for the benches without the psij bench and 24.6 for the faults, in 5128 s of wall time.

Each lever's saving, from design runs on an otherwise idle machine:

| Lever | Measured saving |
|---|---|
| Replica outputs and sampler tails loaded, ring table at 50 steps a cycle | Band 15's staircase at tt takes 21157 solver iterations at 3.3 ps against 27640 at 2.5 ps before, 23 % less; the table runs at 3.3 ps at every corner but ff_hot |
| Loop, preset search and settling run at 2.5 ps | In-lock run at tt, N = 16, 814.6 s against 874.7 s at 2 ps; loop bench at tt 825.3 s against 906.7 s |
| Spacing seeds at 2 ps, probes at 3.3 ps | 665.7, 825 and 700 s at tt, ff_hot and ss_cold, against 1085, 994 and 1045 s at 1.5 and 2 ps on the shared machine of e3eed94; no unshared run at the old steps was made |
| `leg_gate_unfiltered` on the legs bench | 7 to 11 s a corner against 2897 s on the model bench, where it was not caught |

## Design

The ring and the phase buffers are sized for rise/fall symmetry from the impulse sensitivity function (Yuen, "Effect of VDD Noise on Phase Jitter", section "Minimizing Low Frequency Noise Contribution"). The ring's P and N devices are both super-low Vt, so their ratio tracks over the corners. At tt the rise and fall at the ring nodes match within 0.825 ps at every rate's band, but the ring bench reads 1.013 ps at ss_cold (N = 18) and 1.221 ps at ff_hot (band 0, N = 14), over the plan's 1 ps (schematic, `make ring CORNER=<corner>` on bd66a2a). ss and ss_lowrc were not run, and the misses stand in `signoff/pending`. The ISF shows that symmetry did not make Gamma_dc small, because the fall ends in a slow approach to the virtual ground (see Random jitter and the ISF tool): -0.146 against a Gamma_rms of 0.259 on the previous ring, and -0.141 against 0.261 on `p0` on this one (`roavel_isf ring` at band 5 and 0.3551 V at tt on 449e4e4, estimate).

| Block | File | Design |
|---|---|---|
| bias | `spice/bias.sp` | Constant-gm bias with start-up, 4.5 uA references on `nbias` and `pbias`, and a buffered 0.325 V preset `vpre`. The preset is the gap between an sram and an slvt threshold carried on one current. An slvt diode stacked on an sram device, whose gate is the top of the stack, carries 2.25 uA and gives about 210 mV. A 551 kOhm and 1 MOhm divider and a two-stage PMOS-input amplifier (9 uA tail, 0.5 pF Miller capacitor, 34 kOhm zero resistor) raise it 1.551 times into the 160-fin slvt follower with its 100 uA sink, and `rscale` cancels in the ratio. Over the 16 points of the box and the five corners `vpre` reads 323.24 to 326.80 mV (1.80 mV off at most, at ss, 105 °C, 0.735 V, passives 1.15), against 288.19 to 359.35 mV for the single diode it replaces. C1 settles within 5 mV of `vpre` in 24.4 to 70.1 ns (150 ns allowed), `nbias` and `pbias` are within 1 % 2.3 ns or less after `en`, the block draws at most 0.186 mW (0.3 allowed), and the buffer's resistance at ±13.5 uA is 0.5 to 23 Ohm (schematic, `make preset-box` on c884c41, 1067 s of CPU, see the Preset over the box page) |
| pfd | `spice/pfd.sp` | Two resettable flip-flops of own devices with keepers, reset through a NAND and a three-stage delay. Each pump signal and its complement come from matched stages (a pass gate for `up` and `dn`, an inverter for `upb` and `dnb`) into equal drivers, so they cross within 1.6 ps at every corner. With aligned inputs the up and dn pulses are 76, 112 and 54 ps wide at tt, ss and ff and agree within 0.4 ps (detector check, design runs). It costs 0.2 s of CPU a simulated ns and holds at 2.5 ps steps, against 3.6 s for the kit flip-flops it replaces |
| cp | `spice/cp.sp` | Current-steering pump with a replica amplifier, 5-bit code in 4.5 uA steps with a steering pair for each bit, hold switch to `vpre` and forced up or down. Both gates of each steering pair are one interlocked gate, so both pairs switch make-before-break on both edges, and local inverters on `dn` and `dnb` make both pairs switch on rising edges. The replica amplifier has a complementary input, and both sides of both input pairs drain into diodes. The PMOS half folds its currents into the NMOS half's summing diodes, so no input device drains into the sinks' gate node `ngate`. The output mirror's push and copy devices see matched drain errors, and its pull diode is a three-finger copy of a sink unit with a copy of the code switch. The replica node stays within ±1.43 mV of vctrl at the four worst points of the box, where it sat -16.1 mV off (ff, 105 °C, 0.665 V, passives 1.15) and +4.6 mV off (ss, passives 0.85) before (design runs on 87df661). The dummy buffer keeps the dummy node within 2.34 mV of vctrl over the window at the five corners (the most at ss_lowrc and 0.2 V), because each millivolt there puts 0.07 to 0.1 fC a cycle into vctrl through the switches' source nodes. The block check (`benches/blocks/cp_check.py` at the five corners on 87df661) reads a match of 0.014 to 0.158 %, linearity of 0.05 to 1.64 %, a replica-loop phase margin of 68.4 to 85.5°, a hold path of 42.7 to 84.1 Ohm, a code step of 3.23 uA (ss_cold) to 7.59 uA (ss_lowrc) and code 31 at 100.0 to 234.8 uA. The pump bench on a7b1772 reads a net charge of 0.0626, 0.0728, 0.0530, 0.1014 and 0.0955 fC a cycle at tt, ss, ss_cold, ss_lowrc and ff_hot, and at most 0.1312 fC over the 16 points of the box (ff, 105 °C, 0.665 V, passives 0.85, code 20 at 0.450 V), where the previous pump gave +0.376 and -0.374 fC (schematic) |
| lpf | `spice/lpf.sp` | R 7 kOhm, C1 30 pF, C2 0.75 pF, scaled by `rscale` and `cscale` |
| ring | `spice/ring.sp` | Four pseudo-differential stages with cross-coupled latches on a decoupled virtual ground. Each ring node is loaded by gate capacitance, an N device of 250 fins with its gate on the node and its other terminals on `vss` and a P device of 250 fins with its other terminals on `vddq`, in place of ideal 24 fF capacitors, so the node load carries no passives spread. The legs (`ring_legs`) copy `nbias` 20 times into a local diode and filter it (4 MOhm, 15 pF, a corner near 2.7 kHz), bypassed by a 64-fin switch while `hold` is high. The copy is PTAT, so a threshold current that falls as the die warms is added into the local diode. Nct1 (slvt P, 48 fins, 9 uA from `nbias`, deep weak inversion) has a source-gate voltage of 0.187, 0.165 and 0.125 V at -20, 25 and 105 °C, within 6 mV from ss to ff, and drives the follower Nct2, which passes Vsg/Rct (Rct 2.8 kOhm, about 59 uA at tt) into the diode. With the copy's 90 uA the local diode carries about 149 uA at tt, and the sum flattens the low bands over temperature. The copy is split into a fixed part of 8 fins and a tracking part of 32 fins on `vtrk` (see Temperature drift and the tracking path). The band plan is a base leg of 357 fins, binary band legs of 47, 94, 188 and 376 fins switched in their sources, a linear voltage-to-current fine leg on vctrl, and a fine leg on every band bit in its band leg's ratio to the base (9, 18, 36 and 71 fins), so the fine share and each band's reach stay near those of band 0. The ring bench reads the figures in the table below (schematic, `make ring CORNER=<corner>` on bd66a2a, whose tracking part had 20 of the 40 fins, the same circuit at the preset). ss and ss_lowrc were not run with the bench's supplies started at their level. Before that was mended, every transient of the bench started with the tracking capacitor charged from a 0 V supply, the ring slowed about 0.8 %/ns through each run, and those runs' figures were discarded (see the design failures). The fine share is 26.4 to 30.4 % at the five corners and reaches 34.26 % at ff, 105 °C, 0.665 V, passives 1.15 (legs' operating point with the virtual ground at 0.3 V), over the plan's 33 % |
| track | `spice/track.sp` | Integrator that re-centres vctrl on `vpre` after the loop closes by moving the legs' current through `vtrk`. A P input pair (slvt, 4 fins) compares vctrl with `vpre` on a tail of about 96 nA at tt, a sixth of a 0.55 uA reference that a long one-fin stack takes from `nbias`. Each side is divided by about 80 through regular-Vt mirrors with four-finger output stacks into `vtrk`, which carries Rz (12 MOhm) in series with Ct (5 pF) to `vddq`. Rz Ct equals Rf Cf of the legs' filter, so the zero cancels that filter's pole. While `hold` is high, a transmission gate in the legs ties `vtrk` to the copy's diode `pcopy` and one in the block shorts Rz, so Ct is preset at once |
| div2 | `spice/div2.sp` | TSPC divide-by-2 |
| div79 | `spice/div79.sp` | Five true single-phase clocked stages of the project's own devices in an inverting shift register with an own AOI332 feedback gate, dividing by 7, 8 or 9, entering its cycle from any state within 6 clocks. Ring tap to `fb` 51, 70 and 39 ps at tt, ss and the old ff corner, and 43.4 ps at ff_hot and 61.6 ps at ss_cold, where the divider check passes with div2 clocked from 2.6 to 6.4 GHz (`benches/blocks/div_check.py` on c884c41, design runs). With the ring and div2 it has 1,263 equations against 3,519 with the kit flip-flops, and the ring, div2 and div79 cost 4.9 s of CPU a simulated ns at tt at 1.5 ps against 8.9 |
| phase_buffer | `spice/phase_buffer.sp` | Non-inverting buffer, its input stage on `vddq` with a raised threshold above the ring's low level, its output stage on `vddl` |
| sampler | `spice/sampler.sp` | StrongARM sampler, the buffers' load in the benches |

| Ring bench (schematic, `make ring` on bd66a2a) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ring power at 3.5, 4.0 and 4.5 GHz (mW) | 1.171, 1.400, 1.701 | 0.975, 1.206, 1.435 | 1.552, 1.872, 2.296 |
| bands for N = 14, 16 and 18 | 2, 5, 9 | 4, 8, 12 | 0, 3, 7 |
| worst rise/fall asymmetry (ps) | 0.825 | 1.013 | 1.221 |
| virtual-ground pole (MHz) | 490.6 | 453.7 | 567.6 |
| start-up (ns) | 1.453 | 1.473 | 1.463 |
| fine-leg share (%) | 29.54 | 28.02 | 30.40 |
| buffer delay, worst (ps) | 9.12 | 12.93 | 7.08 |
| legs' noise at 1 MHz, with the bias and their own (A^2/Hz) | 1.905e-21, 1.904e-21 | 1.687e-21, 1.687e-21 | 2.705e-21, 2.704e-21 |
| legs' noise at 100 MHz (A^2/Hz) | 1.531e-21 | 1.371e-21 | 2.117e-21 |
| CPU of the run (s) | 1191 | 1231 | 1148 |

Every device is at the kit's 20 nm gate length, and a long device is a series stack of 20 nm fingers. `tests/test_gate_length.py` refuses any other length in `spice/` and in the benches' decks. Every local net carries `{cwire*cscale}` of wire load. `doc/design_review.rst` holds the reviews with the test or run that covers each finding, and `doc/failures.md` the versions that did not work.

### Temperature drift and the tracking path

The band is found once, at the temperature and supply that the die has then, and the loop must hold lock while the die moves anywhere in -20 to 105 °C. Two measures share that move. The threshold current in the legs flattens the ring over temperature, and the tracking path re-centres vctrl on `vpre` in the background while the loop stays closed.

At a fixed band and vctrl the ring now moves as follows from -20 to 105 °C (schematic, design runs on the ring of be322d1, whose legs had no tracking part yet and the same current at the preset, with reduced staircases at 0.225, 0.325 and 0.425 V). The low bands are nearly flat, and the upper bands still slow down hot, which is left to the tracking path.

| Change from -20 to 105 °C at a fixed control | Over the box | tt |
|---|---|---|
| band 0 at 0.225 V | -3.6 to +6.6 % | +2.9 % |
| band 8 at 0.325 V | -8.2 to -0.3 % | -2.8 % |
| band 15 at 0.425 V | -11.9 to -3.6 % | -6.0 % |

At every process, supply and passives of the box, the reach ends of the ring table read as follows at -20 and 105 °C (schematic, the ring table of the `model` bench). The points that are sign-off corners come from the closing sign-off run of 378af88, and the others from the runs of `make crossings` on 941a76e and 7d6649b, whose ring has the same current at the preset.

| Process, supply (V), passives | band 0 at 0.225 V, -20 and 105 °C (GHz) | change | band 15 at 0.425 V, -20 and 105 °C (GHz) | change | Points |
|---|---|---|---|---|---|
| ss, 0.665, 0.85 | 3.23, 3.113 | -3.6 % | 6.043, 5.335 | -11.7 % | ss_m20_0p665_r0p85, ss_105_0p665_r0p85 |
| ss, 0.665, 1.15 | 2.571, 2.595 | +1.0 % | 5.155, 4.754 | -7.8 % | ss_cold, ss |
| ss, 0.735, 0.85 | 3.361, 3.297 | -1.9 % | 6.215, 5.626 | -9.5 % | ss_m20_0p735_r0p85, ss_lowrc |
| ss, 0.735, 1.15 | 2.658, 2.703 | +1.7 % | 5.256, 4.909 | -6.6 % | ss_m20_0p735_r1p15, ss_105_0p735_r1p15 |
| ff, 0.665, 0.85 | 3.007, 3.12 | +3.8 % | 5.885, 5.552 | -5.7 % | ff_m20_0p665_r0p85, ff_105_0p665_r0p85 |
| ff, 0.665, 1.15 | 2.41, 2.568 | +6.6 % | 5.003, 4.812 | -3.8 % | ff_m20_0p665_r1p15, ff_105_0p665_r1p15 |
| ff, 0.735, 0.85 | 3.115, 3.233 | +3.8 % | 5.992, 5.69 | -5.0 % | ff_m20_0p735_r0p85, ff_hot |
| ff, 0.735, 1.15 | 2.503, 2.659 | +6.2 % | 5.109, 4.923 | -3.6 % | ff_m20_0p735_r1p15, ff_105_0p735_r1p15 |

At tt band 4 at 0.225 V reads 3.547, 3.556 and 3.562 GHz at -20, 25 and 105 °C (+0.4 %), where the first ring read 3.518, 3.743 and 4.022 GHz.

In `ring_legs` the P mirror from the copy's diode `pcopy` into the local diode is split into a fixed part (`Npdrv`, 8 fins) and a tracking part (`Ntrk`, 32 fins) whose gate is `vtrk`. The `track` block integrates vctrl against `vpre` onto `vtrk`. When vctrl sits above `vpre`, `vtrk` falls and the tracking part raises the legs' current, so the ring speeds up and the main loop brings vctrl back towards `vpre`. While `hold` is high, `vtrk` is tied to `pcopy` and Rz is shorted, so both parts see the same gate and together carry exactly the current of the 40-fin mirror. Band search and calibration therefore see the ring at its preset, whatever the split, and the outer loop starts from there when the loop closes. With the threshold branch merged, the tracking part carries about 72 of the 149 uA into the local diode at tt (about 48 %).

The range and gains below are schematic design runs of `make track-range CORNER=<corner>` on cccd726. Each run holds vctrl at the corner's `vpre`, forces `vtrk` with a source, and holds the copy's diode `pcopy` at its own level, so that the preset switch moves nothing while `hold` is high in the operating point. `hold` falls 40 ps after it. The runs share the ring table's deck, its 1.65 ps step, trap integration and 1 GOhm node shunt, and the script times two periods from the tap's crossings after 2.5 ns. At the preset band 8 reads 4.3704 GHz at tt, where the ring table's staircase reads 4.3689 GHz at 0.325 V (design run on 0b1ebe7). The ends of `vtrk` come from operating points of the bias, the legs and the track block with `hold` low and vctrl at 0.45 V (low end) and 0.2 V (high end).

| Change from the preset (%) | tt | ss_cold | ff_hot | ss | ss_lowrc |
|---|---|---|---|---|---|
| band 0, `vtrk` at 0.10 V | +63.7 | +61.2 | +55.0 | +38.1 | +27.7 |
| band 0, `vtrk` at 0.62 V | -25.8 | -23.8 | -27.8 | -28.5 | -28.2 |
| band 8, `vtrk` at 0.10 V | +50.1 | +48.7 | +42.9 | +30.0 | +20.7 |
| band 8, `vtrk` at 0.62 V | -23.1 | -21.3 | -25.1 | -25.8 | -25.0 |
| band 15, `vtrk` at 0.10 V | +39.9 | +38.5 | +34.0 | +22.9 | +14.3 |
| band 15, `vtrk` at 0.62 V | -21.6 | -20.0 | -23.5 | -24.1 | -22.9 |
| band 15, `vtrk` at its low end | +43.4 | +43.3 | +34.6 | +24.3 | +15.3 |
| band 15, `vtrk` at its high end | -21.6 | -20.0 | -23.7 | -24.0 | -23.1 |
| low and high end of `vtrk` (V) | 0.015, 0.683 | 0.002, 0.661 | 0.086, 0.644 | 0.071, 0.576 | 0.056, 0.658 |
| CPU of the run (s) | 870 | 877 | 895 | 819 | 873 |

Band 15 moves by up to -11.9 % from -20 to 105 °C at a fixed control, so after calibration hot the tracking path must lower the ring by about 13.5 % as the die cools, and after calibration cold raise it by about as much as the die warms, each with about 2 % more for the band grid, about 15.5 % in all. Lowering now reaches -20.0 % (ss_cold) or more at every corner. Raising reaches +24.3 % or more at tt, ss_cold, ff_hot and ss, and +15.3 % at ss_lowrc, where the tracking devices run out of drain headroom at the low end of `vtrk` (0.056 V). At the process, supply and passives of ss_lowrc band 15 moves -9.5 % from -20 to 105 °C (table above), so after calibration cold the tracking path must raise it about 10.5 % plus 2 % for the grid, within the +15.3 %. The largest need, about 15.3 %, lies at ss, 0.665 V and passives 0.85, where band 15 moves -11.7 %. The range was not measured at that point, and the corners beside it give +24.3 % (ss, passives 1.15) and +15.3 % (ss_lowrc, 0.735 V). With 20 of the 40 fins in the tracking part, band 15 fell only 11.7 to 13.6 % and rose only 12.4 % at ss_lowrc (`make track-range` on 07bb4f4 and 71897e7, see the design failures).

| Tracking path in band 8 | tt | ss_cold | ff_hot | ss | ss_lowrc | Source |
|---|---|---|---|---|---|---|
| ring's gain on `vtrk` at the preset (GHz/V) | -10.19 | -10.42 | -8.90 | -7.04 | -6.29 | measured, `make track-range` on cccd726 |
| main loop's Kvco on vctrl at `vpre` (GHz/V) | 2.325 | 2.485 | 1.934 | 1.758 | 1.743 | measured, the same runs |
| integrator gm (nS) | 22.1 | 17.1 | 30.5 | | | design runs on 40eb79f |
| outer loop unity gain (kHz), with about 90° of margin | 3.08 | 1.99 | 5.26 | | | analytic from the rows above |
| integrator offset, vctrl against `vpre` (mV) | -2.2 | -6.5 | +6.2 | | | design runs on 40eb79f |

The unity gain is gm |dF/dvtrk| / (2π Ct Kvco), with Ct at 5 pF times `cscale`, because the zero of Rz and Ct cancels the legs' filter pole, and the main loop, near 10 MHz, returns the ring's move to vctrl through Kvco. The integrator's gm and offset are the design runs of 40eb79f, which still hold because the track block and its load have not changed. The sign of the outer loop was checked on the full circuit on 40eb79f. At ss and ss_lowrc no unity gain is given, because the integrator's gm was not measured at those corners.

On 40eb79f, where the ring moved 11.4 GHz/V with `vtrk` at tt, the outer loop settled to within 1 mV in about 150 us from the lock point at tt and N = 16, 42.8 mV above `vpre`, and over a 0.5 ms temperature ramp vctrl lagged by about 18 mV at tt, 38 mV at ss and 15 mV or less with fast devices. These were not run again. The present unity gains are 0.77 and 0.77 of those at tt and ss_cold, and 0.79 at ff_hot, so the settling and the lag are about 1.3 times as large (estimate).

The path adds little noise. At tt in band 9, the ring bench's band for N = 16, the legs' current noise at 1 MHz is 2.900e-21 A^2/Hz with the tracking path active and 2.834e-21 A^2/Hz with the tracking part's gate tied to `pcopy` as a part of the fixed mirror (+2.3 %), and at 100 MHz it is 2.322e-21 A^2/Hz in both (schematic, the noise deck of `make ring CORNER=tt` on 0b1ebe7, with 20 of the 40 fins in the tracking part, and a copy of it with the gate tied, design run). The larger tracking part of cccd726 was not run in the noise deck, and the random jitter of the model bench in the closing sign-off run includes it. On 40eb79f, with half of the local diode's current in the tracking part, band 4 read +8 %. The `model` bench at tt on 40eb79f gave a random jitter of 1.630 ps (estimate) against 1.664 ps in the CI run of 5428480. The `model`, `loop` and `inlock` benches at tt on 40eb79f and 08568ad gave the range and overlap within 0.02 % of the release, a bandwidth of 9.692 to 10.059 MHz, 0.726 dB of peaking, a lock time of 2.262 us, `lock_typical` 2.116 ps, in-lock spurs of -82.72, -78.386 and -84.45 dBc, power of 1.427, 1.685 and 1.924 mW, and model errors of 6.49, 5.35 and 3.67 % at N = 14, 16 and 18.

The path does not mend the leak of the legs' filtered gate. With `hold` low, `nf` sits 0.167, 0.244 and 0.138 mV under its level with `hold` high at tt, ff_hot and ss_cold, and the legs' current falls 0.21, 0.24 and 0.20 % (design runs between 8602d01 and 08568ad).

The plan writes the drift margin as O/2 - (one count of the final band comparison) - (the offset of `vpre`) - (the leg-bias drift after release) - (the supply move after calibration) - (the ring's move over temperature) >= 0, where O is the least band overlap. At loop close the first four terms apply, each measured below.

| Term at loop close | Value | Source |
|---|---|---|
| O/2 | +1.78 % | O = 3.56 %, the least overlap over the reach (ss_lowrc, bands 0 and 1, reduced staircases, schematic, design runs on the ring of be322d1) |
| one count of the final band comparison | -0.89 % | the controller's 16-cycle final comparison at N = 14 (the plan's 64-cycle comparison, 0.22 % a count, is not built yet) |
| offset of `vpre` | -0.08 % | 1.8 mV at most over the box (schematic, `make preset-box` on c884c41) times 1.6 GHz/V, the loop's nominal Kvco at tt, over 3.5 GHz |
| leg-bias drift after release | -0.24 % | the legs' current at ff_hot through the leg-gate leak, taken in full as frequency |
| margin | +0.57 % | |

The Kvco of the `vpre` term is the tt figure, and the term grows in proportion where Kvco is larger. After the loop closes the tracking path re-centres vctrl on `vpre`, so the last two terms, the moves of supply and temperature, are spent from the tracking range and from the half window, not from O/2. What is left of vctrl's excursion is the integrator's offset (up to 6.5 mV) plus its lag behind the ramp (up to 38 mV at ss over a 0.5 ms ramp), about 45 mV against a half window of 100 mV. These are figures of 40eb79f. At the present outer-loop gain the lag is about 1.3 times as large, about 49 mV at ss, so the excursion reaches about 56 mV against the half window of 100 mV (estimate). The supply term was not measured again on this ring. The first ring moved 0.07 %/mV with `vddq`, so `vddq` must be held steady after calibration. The rows `drift_margin` and `drift_phase_error` are not built yet and stand in `signoff/pending`.

## Simulation

The benches are Python scripts that run plain ngspice decks from `benches/decks/` (and, for the ring bench, decks that `benches/ring.py` still writes itself) around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, in batch mode with one thread. They fail on any abort, also one with exit code 0, and on any measure that found nothing. Transient runs start from initial conditions (`uic`) taken from operating-point runs of the bias, the pump and the ring's legs, because the operating point of a deck with the dynamic dividers does not converge, and because the ring's leg-bias filter would otherwise drift for microseconds. The ring itself sets the step. Its divider clock-input replicas and the sampler clock loads' tail nodes carry the gate load of the nodes they stand for, so the ring table runs at 3.3 ps at every corner but ff_hot, where band 15 still aborts at 3.3 ps and the table takes 2.5 ps. The whole-loop runs, the preset search and the settling run take 2.5 ps, the in-lock runs with `reltol=1e-3`, because at 3.3 ps the settling run's end error moved by 0.71 ps against 2.5 ps at tt, while 2.5 ps held every phase figure within 0.31 ps of 2 ps (in-lock and loop benches at tt, N = 16, design runs on 698031d, whose replica loads were gate devices of the same size). The ring table chooses its step by measurement at each corner, one step for every band. It runs the bands from the top down and takes the largest of 3.3, 2.5, 2.0 and 1.65 ps that runs without an abort and gives its fastest band 50 steps a cycle, and an abort or a band too fast for the step starts the whole table again at the next step that fits. A failed operating point is told apart from a step abort in the log, because no smaller step cures it, and it fails the band. A band too slow for its 1.95 ns levels, as band 0 is slow and cold, is run again with 2.6 ns levels, and the slower bands below it start with them. The ring table's deck shunts every node with 1 GOhm, which lets the operating point converge in every band at every corner. Against no shunt it moves the frequency by +0.0189 % (ss_cold, band 9), +0.0276 % (tt, band 15) and +0.0428 % (ff_hot, band 15) (schematic, design runs of `benches/shunt_check.py` between 8900292 and e970c03). That deck uses ngspice's default solver, because KLU left a singular matrix in the operating point of the top bands with the gate-capacitance loads at ss_cold, and of band 9 at tt. In band 15 at tt and ff_hot the staircase at 3.3 ps reads 0.04 to 0.13 % below 2.5 ps. The ring bench and the psij bench's ring runs take 1.65 and 1.5 ps, and the spacing bench's seeds 2 ps, because at 2.5 ps the first seed's two windows differed by more than the bench's 0.1 ps settling bound. The ring frequencies of the table are timed from the tap's waveform by the script, because ngspice's `meas` misplaced a crossing that falls between the first two samples after its start time.

The ring with its PLL loads is described once, as the subcircuit `ring_pll_loads` in `benches/loads/ring_pll_loads.sp`, and its 32 sampler clock inputs as `sampler_loads`. The preset search, the psij bench, the model bench's ring table and the ISF tool place it as the instance `xosc`, so a node inside it is named from there (`xosc.xring.vgnd`), while the closed loop, the divider run and the ring bench place `sampler_loads` around their own blocks. The tracking block `track` sits beside the ring in `ring_pll_loads` and in `spice/pll.sp`, with `vtrk` joining the two, so every bench that places either runs the ring with its tracking path. The decks of the bias start-up, the hold path and the divider place it beside the ring or its legs as well, and the legs' operating-point deck holds `hold` high, where the legs preset `vtrk` themselves. With `hold` low the tracking capacitor has no DC path, so the loop's operating-point deck solves first with `hold` high, which presets `vtrk`, and then holds `vtrk` at that level with `hold` low, as the runs start. The noise decks, `benches/decks/ring_noise.sp` and the ISF tool's noise runs, place the tracking block with its noise and hold `vtrk` at the copy's diode at DC alone through a large inductor, as the outer loop does.

The block checks in `benches/blocks/` (`make blocks CORNER=tt`) are design runs outside sign-off. They print the pump's matching, linearity and hold path, the bias start-up, the detector's complements and pulse widths from the pump-charge measurement, and the dividers' ratios, entry from forced states, delays and held levels.

## Planted faults

Four slips that a designer could make are planted by the `faults` check of `signoff/roavel.toml`. Each is a patch in `tests/cases/faults/` whose first lines say that it is a deliberate test bug. Sign-off applies the patch to a copy of the project, reruns the bench of the named row at every corner where the row applies, and counts the fault as caught only when an item of that row goes from met to missed. A bench that crashes catches nothing.

| Fault | Slip | Caught by | Figure with the fault | Figure without | CPU of the rerun |
|---|---|---|---|---|---|
| `upb_from_up` | The detector's `upb` driver in `spice/pfd.sp` takes `up` as its input in place of `iup`, so `upb` trails `up` by one inverter (8.6, 11.4 and 6.7 ps at tt, ss and ff) while `dnb` still crosses `dn` | `pump` bench, row `pump_charge` (`net_charge_fc`, at most 0.2 fC, every corner) | 0.494, 0.655 and 0.436 fC at tt, ss and ff | 0.072, 0.121 and 0.078 fC | 60 to 78 s a corner (closing run of 5347f68) |
| `leg_gate_unfiltered` | The lower device of the ring's base leg in `spice/ring.sp` takes its gate from `nloc`, the unfiltered side of the leg-bias filter, in place of `nf`. Both sit at the same DC level, so the legs' current moves 0.2 %, but the noise of the bias block, the local diode and its copies reaches half of the base leg without the filter's 2.7 kHz corner | `legs` bench, row `leg_bias_noise` (`leg_bias_noise_ratio`, at most 2, every corner) | 1046, 808.5, 968.3, 631.6 and 1101 at tt, ss, ss_cold, ss_lowrc and ff_hot (band 0 at tt: 8.983e-19 A^2/Hz at 1 MHz against 8.59e-22 with the filter's input quiet) | 1.064, 1.029, 1.036, 1.084 and 1.124 | 4 to 5 s a corner (closing run of 5347f68) |
| `lock_window_long` | The lock window's end in `rtl/roavel_sequencer.sv` is `LOCK_COUNT_CYCLES` in place of `LOCK_COUNT_CYCLES - 1`, so each window spans 17 reference cycles and never reads the exact count | `logic` bench, row `logic_bench` (`failures`, 0) | 21 of the 33 cases fail | 0 | 13 s for `make model`, 1.3 s for the bench |
| `flow_router_cut_short` | The detailed router of the controller's flow stops after its second iteration (`DETAILED_ROUTE_END_ITERATION` in `benches/flow/config.mk`) | `flow` bench, row `flow_violations` (0) | 13 violations, setup slack -0.22 ps at the slow corner | 0, and 0.39 ps | 460 s (closing run of 5347f68) |

Aimed at `random_jitter`, the `leg_gate_unfiltered` slip gave no figure with the redesigned ring: the ISF tool stops on its own sign check (correlation 0.46 on `p0` against 0.50) in the model bench at tt, so the row reads no value and sign-off counts no catch (`signoff sim signoff/roavel.toml model --corner tt` on a copy of 7d6649b with the patch). Two further slips of the legs' bias were tried with the tool alone (`roavel_isf ring` at tt, band 5, 0.3551 V, on patched copies of 0b1ebe7, about 390 s of CPU each). With `Rf` written 4 Ohm the ring ran at a period of 257.5 ps against 248.7 ps, with an edge-fit residual of 410 fs against 3.0 fs, and the tool stopped on its sign check (0.42). With `Cf` written 15 fF the filtered gate took the start-up kick of the virtual ground, the ring ran at 156.0 ps, and the tool stopped on its sign check (0.11). The clean ring passed the same call with a linearity of 6.0 % on `p0` and the legs and bias at -86.1 dBc/Hz at 1 MHz (estimate). A slip behind the filter, the tracking capacitor `Ct` written 5 fF, read -87.1 dBc/Hz, because the filter removes the tracking path's noise as it removes the bias's. The `legs` bench now reads the slip directly. Its figures in the table come from `signoff sim signoff/roavel.toml legs --corner C` at the five corners on a copy of 8093b9b with the patch, and without the fault on 8093b9b itself (schematic). The closing sign-off run of 5347f68 read the same figures with the fault.

In the closing sign-off run of 5347f68 the faults stage took 332 s of wall time on four cores and caught all four. `upb_from_up` read 0.5299, 0.6872, 0.5494, 0.9329 and 0.6708 fC at tt, ss, ss_cold, ss_lowrc and ff_hot against 0.0627 to 0.1017 fC without it, `leg_gate_unfiltered` read 1046, 808.5, 968.3, 631.6 and 1101 against 1.029 to 1.124, `lock_window_long` failed 21 of the 33 cases, and `flow_router_cut_short` left 13 routing violations with a setup slack of -0.22 ps (schematic and routed layout, the faults' runs in that stage). In the closing run of e3eed94 `leg_gate_unfiltered` was still aimed at `random_jitter` and was not caught, because the ISF tool stopped on its sign check on `p4`.

On 0b1ebe7, the circuits of this release but for the tracking part's split and the decks' supply start, `upb_from_up` read 0.5299 fC at tt against 0.0627 fC without it, and `lock_window_long` failed 21 cases (`signoff sim signoff/roavel.toml pump --corner tt` and `signoff sim signoff/roavel.toml logic` on patched copies, design runs). The pump and logic figures with a fault come from design runs on 6b49f8e, each on a copy of the project with the patch applied by `patch -p1`. The pump figures (schematic) come from `signoff sim signoff/roavel.toml pump --corner C` at tt, ss and ff, and the logic figures from both `bash benches/logic.sh` and `signoff sim signoff/roavel.toml logic`. The figures without a fault come from the same commands on a clean copy of 6b49f8e. The random-jitter figures (estimates from the model and the schematic) come from `signoff sim signoff/roavel.toml model --corner tt` on a patched copy of 6f7bb5a, and without the fault from the wire-load run of the same bench at 0.15 fF on 6f7bb5a, which is the tt corner itself. The flow figures come from `signoff sim signoff/roavel.toml flow --corner tt` on a patched copy of c125c67.

With `upb_from_up` the detector's up and dn pulses still agree within 0.6 ps at every corner. The charge comes from the pump's up steering pair, whose vctrl switch turns off only after its dummy switch has turned on again, which now waits for the late rise of `upb`. Every code and level of the pump bench gives a net up charge, from 0.21 fC at code 9 to 0.49 fC at code 20 at tt. With `lock_window_long` every case that needs `locked` fails: the nine locks from reset, the two reachable targets at the reach, the 0.7 % off-frequency case, relock, the overrides and the seven resets. The unreachable targets, the bias wait, the registers and the calibration codes still pass, and the Icarus reset test reads no unknown output.

With `leg_gate_unfiltered` every other row of the model bench stays met at tt. The gate leakage drops up to 0.34 mV across `Rf`, so the faulty leg carries slightly more current, and the model's highest bandwidth moves from 10.08 to 9.72 MHz, because the controller picks pump code 14 in place of 15 at N = 18. The ISF call reads 4.7 % in its halving check against 3.8 % without the fault.

Three slips in the ring's leg bias were tried first, with the ISF tool placing its kicks from the rate's frequency, and each stopped the tool on one of its own checks, so `random_jitter` was not measured. A crash is no catch. The runs were made at tt on 6b49f8e:

| Slip tried in `spice/ring.sp` | Run | ISF call at band 5 | Legs and bias at 1 MHz (estimate) |
|---|---|---|---|
| `Rf` written `4m` (4 mOhm) for `4meg` | `model` bench | 0.2944 V, sign check on `p0` failed (correlation 0.21), edge-fit residual 61 fs | not reached |
| `Nbaseb` gate on `nloc` | `model` bench | 0.2941 V, linearity 11.0 % on `p0` against the bound of 10 % | -74.4 dBc/Hz |
| both base-leg gates on `nloc` | ISF tool alone (`roavel_isf ring`) | 0.2941 V, linearity 13.6 % on `p0` | -66.1 dBc/Hz |
| none | ISF tool alone | 0.2941 V, linearity 8.5 % on `p0`, passed | -87.8 dBc/Hz |

The clean ring read 8.5 % because a half kick came 3 ps later in the cycle than its full one, since the free ring runs about 0.6 % faster than the rate from which the kicks were placed (see the ISF tool's page). The model bench now lets the tool place its kicks from its own free run. There the clean ring reads 3.9 % and the `Nbaseb` slip 4.7 %, while both gates on `nloc` read 17.6 % and still stop the tool (`roavel_isf ring` at band 5 and 0.2941 V on 6f7bb5a). With `Rf` shorted, the 15 pF capacitor hangs on the local diode, a time constant of the order of 10 ns by hand, and the edge-fit residual rose to 61 fs against 2.5 fs for the clean ring. That cause was not traced further.

Sign-off judges the faults in its whole run. In both CI runs of 5428480 the `faults` check caught all four, `leg_gate_unfiltered` on the previous ring through `random_jitter`. `signoff run signoff/roavel.toml --only faults` compares each fault with a clean run of its check, and without the spec stage in the same run it makes that clean run itself, every bench at every corner.

To repeat a fault by hand, copy the project, apply the patch with `patch -p1` in the copy, run `make model` for the logic fault, and run the bench with `--out` pointing outside the project.

## Open items

The two drift rows of the locked limits, `drift_margin` and `drift_phase_error`, are not built: the model does not yet take the ring at both temperature ends, the tracking path or the temperature ramp. The controller's side of drift (relock at reset, the 64-cycle final band comparison, the lock detector that excludes 0.1 %) and the reset release synchroniser are not built either. The analog side of drift is built: the threshold current that flattens the ring's low bands over temperature and the tracking path. `signoff/pending` lists every open row and finding, each with its figure and the run that gave it.
