# ISF tool

`build/isf/roavel_isf` measures the impulse sensitivity function (ISF) of the ring in ngspice and turns it into phase noise. Its `ring` command runs the ring as it sits in the PLL, injects small charge kicks on the ring nodes and on the ring's virtual ground at swept times in the cycle, and reads the phase shift of each kick from the edges that follow. Device noise comes from `.noise` runs at the cycle's bias points, and the two are combined after Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998). Every figure it prints is an estimate from the schematic and says so.

The tool is C++17 in `isf/` and is built by `make build` (or `make isf`). `make isf-test` runs its tests, and `make test` includes them.

## Commands

```
build/isf/roavel_isf ring --header FILE --netlist FILE [--netlist FILE ...] --work DIR
                          --band B --vctrl V [--kicks K] [--noise-points M]
                          [--charge-scale S] [--zero-check] [--f0-guess HZ] [--reuse]
```

| Option | Default | Meaning |
|---|---|---|
| `--header` | | ngspice lines with the corner's models, `.temp` and the `.param` values `vdd`, `vdd_lane`, `rscale`, `cscale`, `cwire` and `vt_sigma_fin`. Inside sign-off this is `$SIGNOFF_HEADER`; outside it, what `header_lines()` of `benches/ngspice_run.py` writes |
| `--netlist` | | Netlist to include, repeatable. Inside sign-off `$SIGNOFF_NETLIST` and the three load files `benches/loads/sampler_clock_load.sp`, `sampler_loads.sp` and `ring_pll_loads.sp`; outside it `spice/bias.sp`, `spice/ring.sp`, `spice/div2.sp`, `spice/phase_buffer.sp` and the same loads. The oscillator deck holds the ring with its PLL loads as one instance of `ring_pll_loads` (`xosc`) and fails without it |
| `--work` | | Run folder for decks, logs and outputs |
| `--band`, `--vctrl` | | Band code (0 to 15) and control voltage of the run |
| `--kicks` | 30 | Full-charge kicks in the transient, 20 to 50. One in nine goes to `vgnd` (at least 3), the rest is split between `p0` and `p4`, and five half-charge kicks are added |
| `--noise-points` | 16 | Bias points across the cycle for `.noise` |
| `--charge-scale` | 1 | Factor on every kick's charge |
| `--zero-check` | off | Repeats the kick run with zero charge, to show the method's noise floor |
| `--f0-guess` | none | Frequency at which to place the kicks without a free run (the model bench knows its rate); without it a short free run finds the period |
| `--reuse` | off | Takes a deck's earlier run from the folder when the deck, its log and its outputs are unchanged, for a rerun of the analysis |

The command exits with 1 and a message on a failed run, a failed check or a bad option, and with 2 on an unknown command. `make isf-tt` runs it at tt with the zero-charge check and draws `doc/isf_tt.png` with `isf/plot_isf.py`.

### Output

Standard output holds lines `name = value  # estimate, source`, and lines starting with `#` that say what the figures stand for.

| Name | Unit | Meaning |
|---|---|---|
| `gamma_rms_p0`, `gamma_dc_p0`, `qmax_fc_p0` | , , fC | Gamma_rms, Gamma_dc and q_max of `p0`; the same for `p4` and `vgnd` |
| `linearity_pct` | % | Largest difference of Gamma between a half-charge kick and its full one, in percent of the node's largest Gamma. Above 10 % the command fails |
| `f0_ghz` | GHz | Free-running frequency from the edge fit |
| `edge_residual_fs` | fs | RMS residual of the edge fit |
| `floor_gamma_rms_p0`, `_p4`, `_vgnd` | | With `--zero-check`: Gamma read from zero-charge kicks as if they had carried the full charge |
| `ring_pn_dbc_hz_100khz`, `_1mhz`, `_10mhz` | dBc/Hz | Free-running ring phase noise L(f), all sources |
| `ring_pn_ring_devices_dbc_hz_1mhz`, `ring_pn_legs_bias_dbc_hz_1mhz` | dBc/Hz | L(1 MHz) of each source |
| `cpu_s` | s | ngspice CPU time of every run of the call |

The work folder receives `isf_p0.csv`, `isf_p4.csv` and `isf_vgnd.csv` (columns `phase_rad`, `gamma`, `node_v`, the node voltage at that phase) and `ring_phase_noise.txt`, which the loop model reads:

```
# Ring phase noise by source, estimate from the ISF tool (schematic), free-running
# S_phi(f) = white * (1e6 / f)^2 + flicker * (1e6 / f)^3, one-sided, rad^2/Hz
f0_hz = <value>
source ring_devices <white> <flicker>
source legs_bias <white> <flicker>
```

Phase is measured from the rising crossing of `p0` through the middle of its swing, for every node alike.

## Method

### Runs

The deck is the ring with its loads as in the PLL: the bias block, the ring, the divide-by-2 on the tap, and eight phase buffers, their input stages on `vddq` and their output stages on `vddl`, each driving four sampler clock loads. The control voltage comes through the loop filter's resistor (7 kOhm times `rscale`), `hold` is low, and the band bits are driven through 1 kOhm. An operating-point run of the bias and the ring's legs with vctrl held gives the initial conditions of the filtered leg bias, and the ring starts from `p0` at 0 and `p4` at vdd, as in the loop benches. Every transient uses trap integration, `reltol=1e-4`, one thread and a longest step of T/200 or 1.5 ps, whichever is shorter. The ring with its divider aborts with "timestep too small" at 5 ps steps.

1. `ring_op`: operating point of the bias and the legs.
2. `ring_free`: a short free run (1.4 ns and 2.8 cycles) that gives the period and the phase, so the kicks can be placed. It is left out with `--f0-guess`.
3. `ring_kicks`: one transient with every kick. The period settles to 0.03 ps within 1.4 ns of the start, so no edge before 1.4 ns is used, and the first 2.1 cycles after it carry no kick and serve as the kick-free reference waveform.
4. `ring_zero` (with `--zero-check`): the same transient with every kick at zero charge, fitted with the tail time constant of `ring_kicks`. Its kicks' breakpoints still change the time steps, so the Gamma it gives is the method's noise floor.
5. `ring_noise` and `legs_noise`: `.noise` at the bias points.

### Kicks

A kick is a current pulse into the node (0.5 ps rise, 1 ps flat, 0.5 ps fall), so its charge is 1.5 ps times its peak. The kicks are 0.9 fC on `p0` and `p4` and 20 fC on `vgnd` (`xosc.xring.vgnd`, the ring's internal virtual ground), about 2.6 % and 2.5 % of each node's q_max. The half-charge kicks differ from their full ones by the edge fit's noise, not by the ring's nonlinearity: on the ring with gate-capacitance loads the halving check read 13.7, 10.1 and 7.2 % on `p4` at tt with ring-node kicks of 0.42, 0.6 and 0.9 fC, while Gamma_rms moved by 0.1 % (design runs of `roavel_isf ring` at band 5 and 0.3551 V on 449e4e4 with `--charge-scale` 0.7, 1.0 and 1.5). The target phases of each node are spread evenly over the cycle, and the kicks are placed greedily: the next kick is the pending one that can come first after the spacing of the one before (1.75 cycles after a ring-node kick and 2.25 cycles after a `vgnd` kick). Every node gets half-charge kicks (two on `p0`, two on `p4`, one on `vgnd`), each placed right after its full-charge kick at the same phase. Each node's kicks alternate in sign, and the `vgnd` kicks come after all others, because each of them moves the ring's phase by about 0.17 rad, which would carry later kicks away from their target phases and bunch them.

With `--f0-guess` the kicks are placed from that frequency at an unknown phase, and no free run is made. The phases are measured afterwards in either case. A half kick then lands on the waveform where its full one did only if the ring runs at the guessed frequency. At the loop's lock point for 4.0 GHz the free ring runs about 0.6 % fast at tt (4.0257 GHz at band 5 and 0.2941 V), so a half kick two cycles after its full one came about 3 ps later in the cycle, and on the steep part of Gamma that difference read as 8.5 % on `p0` in the halving check. With the free run the same call reads 3.9 % (runs of `roavel_isf ring` at tt on the circuits of 6f7bb5a). The model bench therefore makes the free run, which costs about 17 s of CPU more.

The edges of all eight ring nodes, rising and falling, are found by linear interpolation at the middle of the swing of `p0` in the kick-free cycles. One least-squares fit describes every edge as

    t(j, n) = offset_j + n T + a n^2 + b n^3 + sum over earlier kicks k of [ s_k + (c_k + d_k p_j) exp(-(t - t_k) / tau) ]

with one offset for each of the 16 edge trains, the period T, two drift terms, and for each kick its phase shift s_k and two tail amplitudes, one for every edge and one whose sign p_j is that of the edge (rising +1, falling -1). Edges less than 0.75 cycles after a kick are left out. The tails take the slow part of the settling: a kick's charge ends up partly on `vgnd` and its 2 pF, which recovers with a time constant near 0.65 cycles at tt, and the swing settles with it, which moves rising and falling edges in opposite directions. tau is searched for the least residual. Without the tails, kicks had to be 4 to 6 cycles apart.

The phase shift of kick k is dphi_k = -2 pi s_k / T, positive for an advance, and its phase is that of the pulse centre against the fitted edges of `p0`, before the kick.

### Capacitance, q_max and Gamma

The step that a kick makes on its node is its voltage just after the pulse minus the kick-free reference waveform at the same phase, taken back to the pulse centre from two times after the pulse. The node capacitance is the median of charge over step across the node's full-charge kicks, and

    q_max = C_node V_swing,      Gamma(x) = q_max dphi(x) / q,      g(x) = dphi(x) / q = Gamma(x) / q_max

For `vgnd`, V_swing is the swing of `p0`, so that q_max is that of the virtual ground's capacitance swung over the ring's swing.

    Gamma_dc = (1 / 2 pi) integral of Gamma(x) dx
    Gamma_rms^2 = (1 / 2 pi) integral of Gamma(x)^2 dx

Both integrals are exact for the periodic linear interpolant of the samples, so a full triangle sampled at its corners gives Gamma_rms = peak / sqrt(3) exactly.

### Checks

- Sign: on a ring node, a positive charge on a rising edge advances the phase and on a falling edge delays it. Gamma must correlate with the node's slope dV/dt (from the reference waveform at each kick's phase) by 0.5 or more, be positive at the steepest rise and negative at the steepest fall. A flipped kick or a waveform with rise and fall swapped fails with a message that names the node. A charge into `vgnd` slows every stage, so Gamma_dc of `vgnd` must be negative, and the capacitance from the steps must be positive.
- Linearity: a half-charge kick must give Gamma within 10 % of the node's largest Gamma of its full-charge partner.
- Runs: any non-zero exit of ngspice, any of the messages that `benches/ngspice_run.py` treats as fatal (ngspice can abort with exit code 0), a missing, empty, cut or non-numeric `wrdata` file, a wrong column count or name, a file that ends before the run's stop time, and an edge train that skips an edge all fail with a message naming the file or run.

### Noise

`ring_noise` holds every ring node and `vgnd` with DC sources at their values at M phase points of the kick-free cycle, and takes the short-circuit noise current into `p0` and `p4` through a zero-volt ammeter and a current-controlled voltage source into 1 kOhm, as `benches/decks/ring_noise.sp` does. `legs_noise` does the same for the legs and the bias block alone, with their `vgnd` held at the cycle's value. Both use the default solver (KLU breaks `.noise`), and their operating points start by source stepping, which takes a third of the iterations of gmin stepping on these decks. Each spectrum at 100 kHz, 1 MHz, 10 MHz, 100 MHz and 1 GHz is fitted to

    S_i(x, f) = S_white(x) + S_flicker(x, 1 MHz) (1 MHz / f)

by least squares on the relative error. With g(x) from the kicks, interpolated periodically like S_i, each node's phase noise (one-sided, rad^2/Hz) is

    S_phi,white(f)   = mean over x of [ g(x)^2 S_white(x) ] / (2 pi f)^2
    S_phi,flicker(f) = ( mean over x of [ g(x) sqrt(S_flicker(x, f)) ] )^2 / (2 pi f)^2

The second is the flicker noise that the ISF's DC part upconverts, with the noise's own cyclostationary shape taken into the effective ISF. The sources add:

    ring_devices = 4 S_phi(p0) + 4 S_phi(p4)
    legs_bias    = S_phi(vgnd) with the noise of the legs and the bias alone
    L(f) = 10 log10(S_phi(f) / 2)

`p0` and `p4` stand for the eight ring nodes: the stages are alike, and `p1` to `p3` repeat `p0` and `p5` to `p7` repeat `p4`, each 45 degrees later, so each of the two counts four times. Note that a ring NMOS's channel noise leaves its node through `vgnd`, whose sensitivity has the same sign as the node's while the node is low, so the two parts cancel in part. The ring-device term counts only the node's part and is an upper estimate, most of all for flicker noise.

## Results at tt

The figures below are estimates from the schematic at tt (TT models, 25 C, vdd and vdd_lane 0.70 V, design table of `benches/ngspice_run.py`), from `make isf-tt` on commit f9ff886: band 4 and vctrl 0.367 V, which run the ring at 4.000 GHz (the 4.0 GHz rate), 30 full-charge and 5 half-charge kicks, 16 noise points and the zero-charge check. On that commit the phase buffers' input stage still sat on `vddl`, which is the same circuit here, because the deck holds `vddl` and `vddq` at the same voltage.

| Figure | p0 | p4 | vgnd |
|---|---|---|---|
| Gamma_rms | 0.259 | 0.265 | 6.95 |
| Gamma_dc | -0.146 | -0.149 | -6.95 |
| Node capacitance from the kicks' steps | 89.9 fF | 89.9 fF | 2.09 pF |
| q_max | 34.7 fC | 34.7 fC | 806 fC (with the swing of p0, 0.386 V) |
| Kick charge | 0.6 fC, 1.7 % of q_max | 0.6 fC, 1.7 % | 20 fC, 2.5 % |
| Full-charge kicks | 14 | 13 | 3 |
| Correlation of Gamma with dV/dt | 0.85 | 0.87 | |
| Gamma_rms of the zero-charge check (noise floor) | 0.016 | 0.019 | 0.013 |

| Figure | Value |
|---|---|
| f0 from the edge fit | 4.0003 GHz |
| linearity_pct (largest, on p4) | 4.9 % (bound 10 %) |
| Edge-fit residual | 1.3 fs rms, tail time constant 0.62 cycles |
| Ring phase noise L(100 kHz), all sources | -59.1 dBc/Hz |
| L(1 MHz), all sources | -84.7 dBc/Hz |
| L(1 MHz), ring devices into p0 to p7 | -88.4 dBc/Hz |
| L(1 MHz), legs and bias into vgnd | -87.2 dBc/Hz |
| L(10 MHz), all sources | -106.1 dBc/Hz |
| `ring_phase_noise.txt`, ring_devices (white, flicker at 1 MHz) | 2.86e-9, 5.39e-11 rad^2/Hz |
| `ring_phase_noise.txt`, legs_bias (white, flicker at 1 MHz) | 1.90e-9, 1.91e-9 rad^2/Hz |
| ngspice CPU of the call (`cpu_s`), zero-charge run not included | 232.5 s |
| of which the kick run (18.3 ns, 56666 Newton iterations) | 220.7 s |
| of which the two noise decks | 11.1 s |
| zero-charge run | 213.7 s |

The CPU times were taken with the eight cores fully loaded by other runs (load average 8). The same deck length ran at 3.05 ms an iteration on a quieter machine earlier, which would put the call near 185 s.

![ISF of the ring at tt](isf_tt.png)

A repeat with 50 full-charge kicks (`--kicks 50 --f0-guess 4e9`, same commit) gave Gamma_rms of 0.263 and 0.264, Gamma_dc of -0.146 and -0.144, linearity 2.2 % and L(1 MHz) of -84.7 dBc/Hz, in 333 s of CPU. The default of 30 kicks is within 2 % of it on Gamma_rms and within 0.1 dB on the phase noise.

The ring node's ISF is far from symmetric, so Gamma_dc is large (Gamma_dc / Gamma_rms = -0.56), although the mid-swing rise and fall times match. The rise is short and the fall ends in a long, slow approach to the virtual ground, and for the third of the cycle that the node spends low, Gamma stays near -0.3. There dphi/dq of the node (-0.0086 rad/fC) equals that of `vgnd` (-6.95 / 806 fC = -0.0086 rad/fC): a charge put on a low node flows through its on NMOS into `vgnd` and slows the whole ring. For the same reason the channel noise of that NMOS, which leaves the node through `vgnd`, has almost no net effect then, and the ring-device figures above, which count the node's part alone, are upper estimates. The legs' and bias noise enters through `vgnd` with its flicker noise upconverted at full weight (Gamma_dc equals Gamma_rms there), and its flicker part reaches the white part near 1 MHz.

Not run: the other corners, the 3.5 and 4.5 GHz rates, and a check of the phase-noise figure against a noise transient. The figures are estimates from the schematic and hold for the free-running ring, before the loop's filtering.

## Tests

`make isf-test` runs the C++ tests in `tests/isf/` against the case files `tests/cases/isf_*`.

| Test | Checks |
|---|---|
| `test_gamma` | A full triangle of peak 0.8 (`isf_triangle.txt`) gives Gamma_rms = peak / sqrt(3) within 1 % and Gamma_dc = 0; twice the peak gives twice Gamma_rms; a half-wave sine (`isf_half_sine.txt`) gives Gamma_dc = peak / pi and Gamma_rms = peak / 2, and a sign flip flips Gamma_dc; bad samples are refused |
| `test_edges` | Crossing times of a sampled sine within 0.05 ps; rise and fall told apart on an inverted wave |
| `test_shifts` | 30 kicks of known shift on 16 edge trains with drift and noise, within 30 fs; a sign flip flips every shift; 40 kicks 1.75 periods apart with a settling tail, within 8 fs with the tail fitted and far off without it; a skipped edge, a short train and crowded kicks are refused |
| `test_noise` | Constant ISF and white current against S_phi = (Gamma / q_max)^2 S_i / (2 pi f)^2; flicker through Gamma_dc alone; no overlap of ISF and noise gives none; the white and flicker parts of a spectrum |
| `test_ring_checks` | Gamma that follows the slope passes; rise and fall swapped and a flipped kick fail with the node named; linearity in both orders and at a factor of 2 |
| `test_ngspice` | Good, missing, empty, garbled, cut and short-row `wrdata` files; an aborted log with exit code 0; a deck that fails in ngspice; a stand-in ngspice (`isf_fake_ngspice.sh`) that aborts with exit 0, cuts its output or garbles it |
