# Random jitter

The random jitter of the clock is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the loop model computes the jitter from device noise that the block benches measure with `.noise` and from the ring's impulse sensitivity function. Each source's phase noise is shaped by the linear loop at the lock point of each rate (the band, pump code and control voltage that the model's controller reaches), summed as power, and integrated from 100 kHz to 125 MHz. The figure that sign-off judges, `rj_rms_ps`, is the worst of the three rates.

## Sources and transfers

The loop gain is G(s) = Icp Kvco Z(s) e^(-s tau) / (N s), with Z(s) the filter impedance that the pump sees and tau the loop delay, as in the model's bandwidth and peaking. Every spectrum is one-sided S_phi in rad^2/Hz at the clock.

| Source | Input | Transfer to the clock |
|---|---|---|
| Ring devices, ring leg bias | Free-running S_phi = white (1 MHz/f)^2 + flicker (1 MHz/f)^3 from `roavel_isf ring` at the band and control voltage of N = 16, scaled to N times the reference at each rate | 1 / (1 + G) |
| Pump | `.noise` of the output current with up and dn both on, at the rate's code and control voltage, times the share of the reference period that the reset pulse takes (`pfd_reset_s` times 250 MHz) | Z(s) 2 pi Kvco / s / (1 + G) |
| Filter resistor | 4kTR at the corner's temperature | C1 / (C1 + C2) / (1 + s R C1 C2 / (C1 + C2)) times 2 pi Kvco / s / (1 + G) |
| Reference | -150 dBc/Hz at 250 MHz, an assumed floor | N G / (1 + G) |
| Divider and detector | Edge jitter sigma of eight stages, 8 pi^2 f_ref sigma^2 | N G / (1 + G) |
| Phase buffers | Edge jitter sigma of one buffer, 8 pi^2 f_clock sigma^2 | 1, added after the loop |

The edge jitter of a stage is its input-referred noise at its switching point (`.noise` with the input held there), integrated from 100 kHz to 1/(2 t20-80) of the input edge, over the input edge's slope. The phase buffer is driven by a ring-node edge of 25 ps from 0.3 V, which is slower than the ring's own edges. Each detector stage is a kit inverter (`INVx2_ASAP7_75t_R`) into the detector flip-flop's clock input with a 10 ps edge, and eight such stages stand for the reference driver, the divider's last flip-flop and the detector's clock paths. A sampled white edge jitter sigma at rate f gives S_phi = 8 pi^2 f sigma^2 up to f/2.

## Running it

The `model` bench makes the estimate at tt only, where its row is set, and prints that it gives none at the other corners:

    signoff sim signoff/roavel.toml model --corner tt

After the block benches and the first model report, the bench takes each rate's band, code and lock voltage, runs `.noise` of the pump (`benches/decks/model_pump_noise.sp`), finds the switching points of the edge stages (`model_edge_trip.sp`) and runs their `.noise` (`model_edge_noise.sp`), and calls `roavel_isf ring` once, at N = 16, because a call takes about 115 s of CPU (CI run of 5428480) and two more would add about 4 core-minutes to a CI run that is close to its budget. The call at N = 14 also stops on the tool's halving check (10.8 % against its 10 %). The tool places its kicks from its own free run. It writes these into `noise_tt.txt` in its run folder and calls

    build/model/roavel_model report --params params_tt.txt --noise noise_tt.txt --phase-noise-csv phase_noise_tt.csv

The model refuses a noise file whose lock points differ from its own, or that lacks a key or a rate. `make phase-noise` draws `doc/phase_noise_tt.png` from the CSV of the last tt run.

## Results

The figures below come from the `model` bench at tt in the CI run of 5428480 (`signoff run signoff/roavel.toml` in `.ci/run` on a clean clone). The ring is the ISF tool's call at N = 16 (band 5 at 0.2946 V, -85.0 dBc/Hz at 1 MHz free-running), scaled to the other rates.

| Source (estimate, ps rms, share of the power) | N = 14 | N = 16 | N = 18 |
|---|---|---|---|
| Ring devices | 1.136, 46.6 % | 1.109, 46.9 % | 1.093, 47.2 % |
| Ring leg bias | 0.961, 33.4 % | 0.934, 33.3 % | 0.918, 33.3 % |
| Pump | 0.615, 13.7 % | 0.619, 14.6 % | 0.618, 15.1 % |
| Filter resistor | 0.403, 5.9 % | 0.348, 4.6 % | 0.308, 3.8 % |
| Reference at -150 dBc/Hz | 0.098, 0.3 % | 0.100, 0.4 % | 0.102, 0.4 % |
| Divider and detector | 0.059, 0.1 % | 0.060, 0.1 % | 0.061, 0.1 % |
| Phase buffers | 0.008 | 0.007 | 0.007 |
| Total | 1.664 | 1.619 | 1.590 |

`rj_rms_ps` is 1.664 ps, at N = 14, against 4 ps and the stretch row's 3 ps. The ring sets about 80 % of the power, its devices somewhat more than its leg bias, and the pump most of the rest. The closed-loop phase noise at 1 MHz is -102.9, -102.2 and -101.5 dBc/Hz at N = 14, 16 and 18. The ring devices' share is an upper estimate (see the ISF tool's page), and the reference floor is assumed.

![Closed-loop phase noise by source at tt, N = 16](phase_noise_tt.png)

## Limits of the estimate

The loop is treated as continuous in time, so the sampling of the detector is not modelled. The pump's noise is taken from its static state with both currents on and scaled by the reset pulse's share of the period, and the pump's switching edges add none. The reference floor is assumed, not measured. The edge stages stand for the divider, detector and buffers by one stage each, measured at a static switching point.
