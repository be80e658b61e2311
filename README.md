# Roavel

Roavel is receive-clock IP for an ASAP7 serial-link macro. An integer-N charge-pump PLL makes eight evenly spaced phases at 3.5, 4.0 or 4.5 GHz from a 250 MHz reference, and the phases clock the data and edge samplers of four quarter-rate receive lanes at 14, 16 or 18 Gb/s. The design is pre-layout, on the ASAP7 predictive FinFET models, for a supply of 0.665 to 0.735 V and -20 to 105 °C. The ring, pump and filter sit on the quiet supply `vddq`, and the phase buffers on the lane supply `vddl`.

```
 ref ─►┌─────┐ up ┌──────┐ vctrl ┌────────────────┐ p0..p7 ┌──────────────┐ ck0..ck7
       │ pfd ├───►│  cp  ├───┬──►│ ring (4 stage) ├───────►│ phase_buffer ├──► 4 samplers each
  fb ─►│     ├───►│      │  lpf  │ taps on p0..p7 │        │   x8, vddl   │
       └─────┘ dn └──▲───┘       └───────┬────────┘        └──────────────┘
          ▲          │ hold, fup, fdn,   │ tap of p0
          │          │ icp[4:0]      ┌───▼──┐ ckdiv2 ┌────────┐
          └──────────┴───────────────┤ div2 ├───────►│ div79  ├──► fb
                        bias: nbias, pbias, vpre     └──────┘        └────────┘
```

The divide ratio is 2 x 7, 2 x 8 or 2 x 9. The band bits, the pump code and the divide select are static inputs in this release, set by the benches. The controller that sets them is not built yet.

## Results

The figures below come from `signoff sim signoff/roavel.toml BENCH --corner C` runs of this release, which run the same benches as `signoff run`. The ring figures come from the schematic (pre-layout transistors with estimated wire loads). The lock figures come from the loop bench's settling run, whose detector, pump, bias and filter are schematic transistors and whose oscillator and divider are behavioural, fitted to the transistor ring and dividers at the corner. No row comes from the model yet, because the model is not built. Rows that are not met, or whose bench is not built yet, stand in `signoff/pending`.

| Row | Limit | tt | ss | ff | Status | Run |
|---|---|---|---|---|---|---|
| range_low | at most 3.5 GHz | 3.376 | 3.246 | 3.348 | met | `ring`, schematic |
| range_high | at least 4.5 GHz | 5.338 | 4.722 | 5.632 | met | `ring`, schematic |
| band_overlap | at least 3 % | 3.175 | 0.839 | 5.702 | not met at ss | `ring`, schematic |
| lock_typical | at most 10 ps, tt | 3.78 | | | met | `loop` settling run, schematic with fitted oscillator and divider |
| lock_corners | at most 10 ps | 3.78 | 4.21 | no figure | not met: the settling run aborts at ff | `loop` settling run |
| model_agreement | at most 20 % | | | | not built (no model) | `loop` |
| bandwidth_low | at least 5 MHz | | | | not built (no model) | `model` |
| bandwidth_high | at most 15 MHz | | | | not built (no model) | `model` |
| peaking | at most 1.5 dB | | | | not built (no model) | `model` |
| lock_time | at most 3 us | | | | not built (no model, no controller) | `model` |
| random_jitter | at most 4 ps rms, tt | | | | not built (no ISF tool, no model) | `model` |
| random_jitter_stretch | 3 ps rms, tt, stretch | | | | not built | `model` |
| ref_spur | at most -32 dBc | | | | not built | `inlock` |
| ref_spur_stretch | -35 dBc, stretch | | | | not built | `inlock` |
| power | at most 20 mW, tt | | | | not built | `inlock` |
| lock_count | 0 | | | | not built | `inlock` |
| lock_correction | 1 | | | | not built | `inlock` |
| phase_spacing | at most 2.5 ps | | | | not built | `spacing` |
| supply_jitter | at most 2 ps pp, ss | | | | not built | `psij` |
| supply_jitter_agreement | at most 20 %, ss | | | | not built | `psij` |
| logic_bench | 0 failures, tt | | | | not built (no controller) | `logic` |
| logic_reset | 0 unknown outputs, tt | | | | not built (no controller) | `logic` |
| flow_setup_slack | at least 0 ns | | | | not built (no controller) | `flow` |
| flow_hold_slack | at least 0 ns | | | | not built (no controller) | `flow` |
| flow_violations | 0 | | | | not built (no controller) | `flow` |

The loop bench's ten cycles on transistors, started in lock at N = 16, gave a count error of 0 and a correction of the right sign at tt and ss. These figures stand in for the `inlock` bench's rows only at one rate, so those rows stay pending. The ring bench also reports 0.12 mW for the ring with its taps and 0.07 mW for the eight buffers at tt, which is not the power row, because the `inlock` bench that measures the whole PLL in lock is not built.

| Ring bench figure | tt | ss | ff |
|---|---|---|---|
| reach at 0.225 V, band 0 (GHz, plan at most 3.465) | 3.419 | 3.268 | 3.408 |
| reach at 0.425 V, band 15 (GHz, plan at least 4.545) | 5.329 | 4.720 | 5.601 |
| Kvco near 4 GHz at 0.325 V (GHz/V) | 1.92 | 1.01 | 2.61 |
| Kvco spread across the window (%, plan 10) | 17.6 | 61.6 | 4.7 |
| ring-node rise/fall asymmetry (ps) | 0.17 | 3.37 | 3.70 |
| sampler-pin rise/fall asymmetry (ps) | 0.30 | 1.05 | 1.56 |
| buffer delay, rising (ps) | 8.87 | 14.26 | 4.40 |
| clock-only load against full samplers, delay (ps) | 0.04 | 0.04 | 0.06 |
| clock-only load against full samplers, power (%) | 1.65 | 1.64 | 1.29 |
| clock-only load against full samplers, frequency (%, CI run of 56fb9f5) | 0.0001 | 0.0008 | 0.0001 |
| start-up from equal node pairs (ns) | 3.11 | 3.39 | 2.85 |

The 16-band sweep and the start-up run load the buffers with the samplers' clock-input transistors (`benches/loads/sampler_clock_load.sp`), to keep the bench within its minutes. The band nearest 4 GHz also runs with the 32 full samplers, and the bench prints the differences in buffer delay, buffer power and frequency between the two loads (`clock_load_delay_diff_ps`, `clock_load_power_diff_pct`, `clock_load_freq_diff_pct`). The asymmetry, delay and power figures come from that full-sampler run.

![Tuning curves at tt](doc/tuning_tt.png)

## Getting started

Two commands do all the set-up on a fresh machine (they install the Debian packages they need) and run the work:

```
make lock    # typical-corner lock bench, then doc/lock_transient.png
make test    # tests of the bench measurements
```

`make lock` runs `signoff sim signoff/roavel.toml loop --corner tt` and plots the phase error and the filter voltage of its settling run. `make ring CORNER=ss` runs the ring bench at one corner. `make signoff` runs the whole sign-off, as CI does.

The project needs the `signoff` command on `PATH`, together with ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT`. `signoff run signoff/roavel.toml` judges every row of the specification at every corner. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`, which CI accepts. CI fails at `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Loop bench

The `loop` bench runs at every corner at N = 16. It finds its own preset first, because benches share no results:

1. The ring with its taps, the divide-by-2, the eight buffers and their sampler clock loads runs at fixed vctrl. A binary search over the band bits at 0.325 V, followed by a fresh run of the found band and its upper neighbour, picks the band nearest 4.0 GHz. Two runs 25 mV apart give Kvco, and two secant steps give the vctrl preset.
2. The pump code holds Icp R Kvco at its nominal 64 uA x 7 kOhm x 1.6 GHz/V, from the measured Kvco and a pump step of 4.5 uA.
3. The bias, pump and filter are solved at the preset, and every node of theirs starts the transient at that operating point.

The whole loop on transistors took 2661 s of CPU for 40 settling cycles and 40 after the phase step at 2 ps steps, and runs with the transistor ring aborted at 2 ps at ff and take 1.5 ps now (see Simulation), so it cannot finish within the bench's 30 minutes. The bench therefore uses the two runs that the specification allows in that case, and each figure names its run:

- **Settling run.** The bias, detector, pump and filter are transistors, and the oscillator and divider are a behavioural quadrature oscillator at VCO/16 (`benches/behavioural/oscdiv.sp`). It is fitted at the corner to the transistor ring's frequency, slope and curvature around the preset from step 1, and to the ring-tap to feedback delay from a run of the ring with both dividers. The loop starts at the preset with a phase error, settles for 40 reference cycles, then takes a 100 ps reference phase step. `phase_error_end_ps` is the largest phase error at the detector inputs over the last 16 of the 40 cycles after the step. The trajectory is written to `phase_error.csv` in the run folder.
- **Ten cycles on transistors.** The whole transistor loop (`spice/pll.sp` with 32 sampler clock loads) starts in lock and runs ten reference cycles. The reference is programmed 20 ps early at its source, which the driver's delay brings to about 1 ps early at the detector, so the errors that the correction check judges come from the transistor ring's start-up (the feedback edge is about 50 ps early in the second cycle at tt). `inlock_count_error` counts feedback edges against reference edges, and `inlock_correction_ok` is 1 when the filter charge moves against the phase error in every cycle whose error is 10 ps or more, above the static phase offset that pump mismatch leaves.

`make loop-transistor CORNER=tt` runs the whole settling sequence on transistors. It exceeds the bench's minutes and is not part of CI.

The whole transistor loop was run once at tt with `make loop-transistor` at an earlier step setting (2 ps steps, KLU, vctrl read at the reference edges). It settled to 3.8 ps before the step and ended at 7.67 ps over the last 16 cycles, in 2661 s of CPU for the loop run alone.

![Settling run at tt](doc/lock_transient.png)

![Whole transistor loop at tt](doc/lock_transistor_tt.png)

The reference enters through a two-inverter driver from a PWL source with 20 ps edges, so the detector sees about 19 ps of driver delay between the programmed and the measured reference edge.

## CPU cost

The cost of one BSIM-CMG device evaluation through OSDI is taken from the whole-loop run on transistors as its analysis time over its Newton iterations times its 636 transistors, so it includes the matrix work of the kit cells' parasitic networks. It came to 6.9 us at tt. The bench `minutes` are set from the CPU times below, measured on one core.

| Run | tt | ss | ff |
|---|---|---|---|
| `ring` bench, ngspice analysis time | 768 s | 711 s | 837 s |
| `loop` bench, all runs | 978 s | 997 s | aborted |
| `loop` settling run alone | 293 s | 359 s | aborted |
| `loop` ten cycles on transistors alone | 469 s | 440 s | not reached |
| whole transistor loop, 80 cycles at 2 ps (`make loop-transistor`) | 2661 s | not run | not run |

Both benches have `minutes = 30`. CI runs the six bench runs in parallel, and the whole `.ci/run` of this release took about 17 minutes on 8 cores, 992 s of it in the specification check.

## Design

The ring and the phase buffers are sized for rise/fall symmetry from the impulse sensitivity function (Yuen, "Effect of VDD Noise on Phase Jitter", section "Minimizing Low Frequency Noise Contribution"). An oscillator waveform with equal rise and fall has an ISF whose mean, Gamma_dc, is near zero, so flicker noise and slow supply noise are barely upconverted into phase noise. The PMOS to NMOS fin ratios of the ring stages, the tap inverters and the buffers are set so that the 20-80 % rise and fall times match, and the `ring` bench prints the remaining asymmetry at the ring nodes and at a sampler clock pin.

| Block | File | Design |
|---|---|---|
| bias | `spice/bias.sp` | Constant-gm bias with start-up, 4.5 uA references on `nbias` and `pbias`, and a unity-gain buffer for the 0.325 V preset `vpre` |
| pfd | `spice/pfd.sp` | Two kit flip-flops with asynchronous clear, reset through a NAND of the pump drivers |
| cp | `spice/cp.sp` | Current-steering pump with a replica amplifier, 5-bit code in 4.5 uA steps, hold switch to `vpre` and forced up or down |
| lpf | `spice/lpf.sp` | R 7 kOhm, C1 30 pF, C2 0.75 pF, scaled by `rscale` and `cscale` |
| ring | `spice/ring.sp` | Four pseudo-differential stages with cross-coupled latches on a decoupled virtual ground, one fine leg on vctrl, a base leg and four binary band legs |
| div2 | `spice/div2.sp` | TSPC divide-by-2 |
| div79 | `spice/div79.sp` | Five kit flip-flops in an inverting shift register with one AOI332 feedback gate, dividing by 7, 8 or 9 |
| phase_buffer | `spice/phase_buffer.sp` | Non-inverting buffer on `vddl` |
| sampler | `spice/sampler.sp` | StrongARM sampler, the buffers' load in the benches |

Every local net carries `{cwire}` of wire load. `doc/design_review.rst` holds the review of the plan with the test or run that covers each finding, and `doc/failures.md` the versions that did not work.

## Simulation

The benches are Python scripts that write plain ngspice decks around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, run ngspice in batch mode with one thread, and fail on any abort, also one with exit code 0, and on any measure that found nothing. Transient runs start from initial conditions (`uic`), because the operating point of a deck with the kit flip-flops and the dynamic divider does not converge. Runs that hold the ring together with a divider abort with "timestep too small" at 5 ps steps, and at ff also at 2 ps, so they take 1.5 ps with `reltol=1e-4`, which held in every run made so far, and the ring bench takes 1.65 ps. The settling run has no transistor ring and takes 5 ps, which holds at tt and ss but aborts at ff (listed in `signoff/pending`).

The block checks in `benches/blocks/` (`make blocks CORNER=tt`) are design runs outside sign-off. They print the pump's matching, linearity and hold path, the bias start-up, the detector's pulse widths and the dividers' ratios and delays.

## Not built yet

The controller, the loop model, the ISF tool, the `model`, `inlock`, `spacing`, `psij`, `logic` and `flow` benches, and the four planted faults are not built yet. Their rows stand in `signoff/pending` with the reason, and so does every row that is not met.
