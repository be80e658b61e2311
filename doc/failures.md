# Design failures

Each entry is a version that did not work, with its cause and the fix. Entries are grouped by block and kept in the order they were met.

## Loop bench and behavioural loop

- **Behavioural divider ran at a fraction of its clock.** The XSPICE flip-flops in the behavioural divide-by-2 had their default 1 ns output delay, so the toggle could not follow a 4 GHz clock. The delays are now set to a few picoseconds.
- **Preset slope from close points.** The vctrl preset search took Kvco from the last two secant points, 0.6 mV apart, and read 4.1 GHz/V where the ring had 1.7 GHz/V, so the pump code came out at half the gain. Kvco now comes from two points 25 mV apart, and the refinement reuses that slope.
- **Operating point of the whole loop.** With the kit flip-flops and the dynamic divider in the deck, the DC operating point failed in gmin and source stepping. The loop decks now start from initial conditions (`uic`): C1 and C2 at the preset, one ring pair split, and every node of the bias and pump at its operating point from a separate run of those blocks alone.
- **Bias settling inside the frequency runs.** Started from zero, the ring's 200 fF bias decoupling needed about 4 ns, which fell inside the frequency window. The bias nodes now start at their operating point.
- **Transient aborts with 5 ps steps.** Runs that hold the ring together with a divider (TSPC or kit flip-flop), and even the divide-by-2 alone driven by a pulse, aborted with "timestep too small", naming nodes such as `vctrl` or an inner node of the divider. Newton did not converge there even with 1000 iterations. A reltol of 1e-4, KLU, a shunt resistance, Gear integration and more iterations did not cure it. A maximum step of 2 ps did at tt but not at ff, so the runs with the transistor ring use 1.5 ps.
- **KLU slowed the settling run.** With the behavioural oscillator in the deck, KLU took three times the Newton iterations of the default solver. The loop bench uses the default solver.
- **Whole transistor loop too slow for its bench.** At 2 ps steps the 636-device loop took 2661 s of CPU for 40 settling cycles and 40 after the step (320 ns), against the 30 minutes allowed. The bench now uses the two runs that the specification allows in that case: the settling run with a behavioural oscillator and divider fitted to the transistor ring and dividers at the corner, and ten reference cycles on transistors alone, started in lock. The whole transistor loop is a make target whose result is recorded.
- **Divider power-up glitch.** Started from zero, the counter gave a feedback edge at 5 ps, which set the detector's down state. The bench ignores feedback edges in the first 0.5 ns when it places the first reference edge.
- **Correction judged inside the static offset.** In the ten cycles on transistors at ss, a cycle with a 7.8 ps phase error moved the filter charge up, because pump mismatch leaves a static phase offset of about 5 ps there. The check now judges only cycles whose error is 10 ps or more, above the offsets of 2.9 ps at tt and 4.9 ps at ss from the pump check.

- **Preset measured away from the closed loop's conditions.** The ring was tuned with `hold` high, where its leg bias bypasses the filter, and vctrl ended 3.3 mV off the closed loop's, which left 35 ps of phase error at tt. The preset runs now hold `hold` low with the leg filter started at its operating point, and measure after 2 ns, where the frequency is flat within 0.001 %.
- **Reference 10 ps late at the detector.** The driver delay is measured from the middle of the source's ramp, and the edges were placed from its start. Each ramp now starts half an edge earlier.
- **Every transient ran twice.** A deck with a `.tran` line and `run` in its `.control` block repeats the analysis in batch mode. Every deck now ends its control block with `quit`, and a test checks it.
- **Pump started from a settling run.** The pump's operating point did not converge at ff, and a 30 ns settling transient left its replica loop far from equilibrium, so vctrl rose about 40 mV a cycle and the tt and ss loops ran away. The pump now starts from an operating point with a 1 GOhm shunt on every node, which converges at every corner.
- **Whole transistor loop over its minutes.** With the 20 nm ring and buffers the whole loop across the step took 2054 s of CPU for its 28 cycles at tt, 18 to 24 s of CPU a nanosecond, and the bench about 46 minutes. The loop bench went back to the settling run with a fitted oscillator and divider and ten cycles on transistors, and the whole run is `make loop-transistor`.
- **Settling run stalled on static pins and at 5 ps.** With `en` and the code pins driven through 1 kOhm the settling run stopped with "timestep too small" on `en`, and with them tied straight to their levels it stopped on the reference driver's input at a reference edge, at 17 ns at tt and 21 ns at ff, where the detector's kit flip-flops switch. The settling run takes 2 ps steps, and runs 16 cycles before the step and 32 after to stay within the bench's minutes.
- **Model agreement, attempt 1: no figure in CI.** The comparison lived only in `make loop-transistor`, because the whole transistor loop across the step is over the bench's minutes, and its runs were made on blocks that then changed (54.8 % at ss on stale parameters, and 64, 27 and 109 % at tt, ss and ff with the ring table measured with hold high). Cause: the model's ring row came from a staircase measured under other conditions than the loop's (see Ring table from a staircase with hold high), and 0.3 % of ring frequency is about 10 ps a cycle of phase.
- **Model agreement, attempt 2: met.** The loop bench now starts the model's `step` command from the state of its own ten cycles on transistors and compares the six edges after the step, with the ring row fitted to the preset search's runs at the preset, in the same deck conditions as the loop (hold low). The CI run of 4f9cd36 gave 10.39, 9.94 and 8.21 % at tt, ss and ff, against 20 %. The model recovers 1.5 to 2 ps a cycle faster than the transistors, so over the 24 edges of `make loop-transistor` at ss the difference reaches 19.11 %, most of it from the static offset below.
- **Phase offset late in the whole transistor loop.** Over the last 8 of 24 cycles after the step the transistor loop sits near -8.3, -12 and -1.5 ps at tt, ss and ff (phase_error_end_ps 9.47, 12.41 and 2.42, `make loop-transistor`), where the settling run gives 3.5, 5.6 and 3.5 ps and the model +9.2, +7 and +10.5 ps. The integral tail decays with R C1 = 210 ns, so these are not settled offsets, and the transistor loop already drifts 4.4 to 5.5 ps in its four cycles before the step: its ring runs at least 0.03 % off the frequency that the preset search found. The suspected cause on transistors is the ring's start kick on the filtered leg bias, with the pump's pulse-charge mismatch as the other suspect. The model's positive offset is not traced: its pump's DC mismatch gives well under 1 ps, and it takes no pulse charge from the transistors. Not yet mended; listed in the pending list.

### Block measurements for the model

- **Wrong ring start.** Without a kick the divide-by-2 could sit still and load the tap differently, and the ring read 0.4 % off. Starting every ring node at 0 V made the virtual ground jump and kick the leg filter, so the frequency drifted 0.3 % over 20 ns. The ring nodes now start near mid-swing with one pair split, and two whole periods are always counted.
- **Too few periods at ss.** Counting rising edges needed three periods of window in band 0 at ss. The deck counts crossings in either direction, which needs 2.5.
- **Trap ringing in the start-up deck.** The currents through the sources that hold the copy drains alternated by 3 % from step to step. The start-up deck uses Gear integration.
- **Operating points at ff.** The bias-off start-up deck and the pump's DC sweep did not converge with a 1 TOhm shunt. Both use 1 GOhm.
- **Slow measurement.** The pump sweep of 31 codes took 140 s, the bias run with both copies 230 s, and the divider run 165 s. Coarser sweep points, separate start-up and preset runs, and a single feedback edge bring the corner to about 21 minutes.
- **Ring table from a staircase with hold high.** With hold high the bypass drained the step that the ring's start puts on the filtered leg gate through the legs' gate-drain capacitance, so the frequency drifted down through the staircase, and the table read 0.27 % below the loop's ring at tt, 0.04 % at ss and 0.52 % at ff (`make loop-transistor`, ring_table_offset_pct). The table is now measured with hold low, as the loop runs.
- **Operating point with hold low at ff.** With the filter's 4 MOhm between the legs' gate and its copy, the staircase's operating point failed at ff in bands 1, 2 and 15. Hold is now high for the operating point and falls 20 ps into the run, and a 10 GOhm shunt on every node lets band 2 converge.
- **Shorter settling on each level.** Cutting the settling from 0.9 to 0.45 ns moved the table by 0.1 to 0.27 % at ss, because after a level step the frequency follows the virtual ground's pole, and between 0.9 and 1.3 ns it still moved by 0.03 to 0.05 %. The table takes five levels with 1.0 ns of settling instead of seven with 0.9 ns, which cuts its CPU time by about a fifth.

- **In-lock preset runs at 3 and 2.25 ps.** The coarse ring runs of the preset search aborted at ff ("timestep too small" about 50 ps into the start), and at 4 ps at tt. They run at 2 ps, which reads the ring within 0.07 % of 1.5 ps; vctrl itself comes from runs at the loop's step.
- **Fixed 4.5 ns ring runs at 3.5 GHz.** Nine tap rises after 2 ns of start did not fit, and the period measure failed at tt and N = 14. The run's stop follows the target's period.
- **Band from a straight line through two anchor bands.** It put N = 16 at ff in band 1 at 0.432 V and N = 14 at tt in band 1 at 0.412 V, far from the window centre. The search moves to the neighbouring band while it is nearer the target at 0.325 V.
- **psij's preset at the coarse step.** Ring runs at 2 ps over four periods after 1.5 ns moved vctrl by 0.3 to 1 mV, and the ISF estimate at 4.5 GHz jumped from 0.281 to 0.455 ps, because the tool places its pulses by the nominal period. psij's ring runs keep 1.5 ps.
- **Shorter preset runs.** A span of four periods, or a start shorter than 2 ns, read 1e-4 high and drifted by 1e-4 a ns at ff, enough to flip the near-ties at tt, N = 16 and ff, N = 18. The runs keep eight periods after 2 ns.
- **First feedback edge with the counter of own stages.** Started from 0 V, the feedback stage's output went high at once and stayed high until the counter moved it, so the start run stopped at once with no rising edge. The stage now starts with its precharged node high and fb low.
- **Settling run judged after a step.** The run took a 100 ps step after 16 cycles and was judged over cycles 25 to 32 after it, on the overshoot tail of about +10 ps that the detector's offset of about -10 ps happened to cancel. It now starts from the preset with the reference 50 ps late, takes no step, and is judged over the last 8 of 48 cycles with the model's figure for the same start beside it. With the old detector it read 10.1 ps at tt, the offset itself.
- **Ring table at 2 ps and 3.3 ps steps.** Band 15 at ff aborted at 3.3 and 2.5 ps, and at 2 ps it held in band 15 but bands 11 and 12 aborted at ff. The ring table stays at 1.65 ps, so its seven levels cost about 50 s of CPU a band.
- **Ring bench band probes at 3.3 ps.** Band 15 aborted at tt with the ring bench's KLU deck, so the probes also take 1.65 ps.
- **ISF ring call at 3.5 GHz.** At tt, band 2 and 0.324 V, the tool's sign check failed on p4 and the halving check read 20 % non-linearity on p0, where the 4.0 GHz call reads 5 %. The model bench keeps the single call at 4.0 GHz.

## Ring, phase buffer and sampler

- **First sizing ran fast with almost no tuning gain.** An 8/8/4/4 regular-Vt ring ran at 5.4 GHz with a Kvco of 0.4 GHz/V, because its 0.12 V virtual ground left the degenerated fine leg in triode. The ring and the legs were resized for more virtual-ground headroom.
- **Ring rise and fall 5 ps apart.** Equal PMOS and NMOS fins gave a 20 ps rise against a 14 ps fall. The ratio was tuned to 50 regular-Vt PMOS fins against 12 super-low-Vt NMOS fins, which leaves 0.3 ps at tt.
- **Clock-only load drew 6 % too little buffer power.** With all its drains tied to vddl, the Miller charge of the precharge drains was missing. The inner precharge drains now share a node with the tail drain, and the difference is 1.6 %.
- **Singular matrix with tied dummy loads.** Dummy loads whose drain and source sat on one supply made KLU report a singular matrix. They are inverters with a real output node now.
- **Timestep too small at nbias.** Series drain switches left the band legs that are off at zero Vds. The leg gates are now switched between nbias and vss, the bench adds `rshunt=1e12`, and the step is 1.65 ps, because 3.3 ps still stalled at ff.
- **Top band too low at ss.** The top band reached only 4.36 GHz at ss, because the virtual ground fell to 0.13 V. Super-low-Vt ring NMOS raised it to 4.72 GHz. The overlap of the top bands at ss is still short (listed in the pending list).
- **Ring did not start within the bench window.** A 200 fF capacitor on nbias, charged by the 4.5 uA reference, delayed the start past 8 ns. It was removed.
- **Buffers stopped switching.** Super-low-Vt PMOS in the ring raised the virtual ground to 0.37 V and shrank the ring swing to 0.35 V. The PMOS went back to regular Vt.
- **Buffer edges 1.2 to 1.4 ps apart.** The ring's low level at the virtual ground starves the buffer's first PMOS. A first stage of 4:2 and an output stage of 7:7 fins fixed it.
- **Too few edges to measure.** A 1.1 ns window held too few edges at 3.3 GHz. It is now 1.4 ns.
- **Retries voided the run.** At ff the bench reran stalled bands at half the step and said so, and a run that reports an ngspice error is void. The bench now runs every deck once at the 1.65 ps step that holds at every corner.

### Ring at 20 nm with eight times the current

- **First 20 nm ring.** With 265:168 fins, 30 fF node loads and a 16:8 low-Vt buffer input, the virtual ground fell to 0.17 V at ss and the legs left saturation, so band 15's Kvco went from 0.94 to 0.75 GHz/V across the window (11.7 % spread). At ff the buffers never switched, because their 0.37 V threshold sat below the ring's 0.38 V low level, and at tt the buffer delay read 247 ps because the buffer crossed before the ring's mid level. The ring grew by 1.2 times with 24 fF node loads, which keeps the top band's virtual ground at 0.19 to 0.21 V at ss, and the buffer input got a raised threshold.
- **Initial point at ff and at ss and -20 C.** The middle nodes of stacks that are off float at cold corners, and gmin stepping gave NaN ("trouble with node nbias"). The bench now solves the legs' operating point alone and starts the transients from it with `uic`.
- **Filter straight from nbias.** The 4.5 uA reference charges only 1 to 2 pF within the bias step, and with 1 pF the noise corner needs a resistor in the gigaohm range, where 1 nA of leakage at ss gives tens of millivolts of offset. A local copy at 20 times the reference charges 30 pF through the hold switch instead.
- **Top band short at ss.** Regular-Vt gate pass switches lost to the off device's leakage at 105 C and band 3's gate sagged about 40 mV, so the top band reached only 4.25 to 4.5 GHz. Low-Vt passes with regular-Vt off devices fixed it, and the band legs are now switched in their sources (next entry).
- **Leg noise seven times the legs' own.** Switches in the leg gates put their channel noise on the gates behind the filter, 9.2e-21 A^2/Hz at 1 MHz. Switches in the legs' sources bring it to 1.3e-21.
- **Too few edges at ss.** The slowest band runs at 2.6 GHz, too slow for a 1.4 ns window. The staircase steps are 2.6 ns.
- **Divider tap stopped at ff.** The 4:3 low-Vt tap's threshold, about 0.35 V, sat below the ring's low level of 0.40 to 0.42 V, and the bench did not look at the tap. The taps are super-low-Vt 12 fins against a regular-Vt 5+5 stack, and the bench fails below 80 % tap swing.
- **Buffer pin edges 1.0 to 2.0 ps apart.** A regular-Vt 8+8 input with a 13:10 output did not match at tt and ss. A 12+12 input and a 20:10 output match within 0.6 ps.
- **Slow leg-bias start.** Through a 16-fin bypass switch the local copy charged the 30 pF filter within 1 % in 164, 241 and 335 ns after `en` at ff, tt and ss (the model bench's bias run), past the 64-cycle (256 ns) Bias step at ss. The switch's on-resistance and the local diode's 1/gm were about equal parts of the charging resistance. The switch is now 64 fins and the capacitor 15 pF, which keeps the corner at 2.7 kHz against the 100 kHz asked, and the legs settle in 67, 95 and 120 ns with no added current. Tried at ss with the 30 pF capacitor: a 64-fin switch alone gave 240 ns, twice the copy's current alone 236 ns, and both 136 ns for another 0.13 mW.
- **Leg bias noise against a quiet `nbias`.** The first legs bench compared the legs' current noise with the bias block against that with a noiseless source on `nbias`, as the ring bench does. The local diode and its copies stayed noisy in that reference, so with the base leg's lower gate on `nloc` both runs read about 9.0e-19 A^2/Hz at 1 MHz in band 0 at tt, and the ratio was 1.002. The reference now holds the filter's input `nloc` quiet, and the slip reads 1046 against 1.050 without it.

## Charge pump and bias

- **Replica amplifier offset grew with the input level.** Its mirror loads ran at another current density than the sinks, so at 0.2 V and ss the offset was 19 mV and the up/down mismatch reached 2.95 %. The amplifier now has 4.5 uA tails with one-fin mirrors, so its diode voltages match the output level, and the steering switches were doubled to 56 and 28 fins for headroom. The mismatch is now 0.44 % at most.
- **Replica loop margin too low.** With 2 pF of compensation the margin was 59 degrees at tt, and 57.4 degrees at ff with 4 pF. 6 pF gave 64.8 degrees at ff in the first cut, at the cost of 130 to 199 ns of settling after `en`. After the change to 20 nm stacks 4 pF gives 67.7 degrees at ff (see below).
- **Low codes 7.5 % high at ss.** The down-side code switches were low-Vt and leaked about 0.3 uA through the legs that are off. Regular-Vt switches brought the down side to 3.2 %. The up side is still 3.8 % high at code 1 (open, listed in the pending list).
- **Larger steering switches made the pulses worse.** 112-fin switches flattened the code slope, but doubled the pulse charge mismatch at ss to 6.6 % and raised the leakage in forced mode. The switches went back to 56 and 28 fins.
- **Start-up deck aborted at ff.** With a maximum step of 20 to 50 ps ngspice stopped with "timestep too small" at the `en` edge. The pump checks use 5 ps, and two edges that switch independent circuits are 10 ns apart.
- **Singular matrix in DC sweeps.** Several pumps shared vc1 tied straight to vpre. Each pump in a check now has its own filter node.

## Detector and dividers

- **Reset delay too long at ss.** A NOR2 followed by three inverters gave a shortest pulse of 126 ps at tt, and a NOR2 with one inverter gave 159 ps at ss against 150 ps. The kit flip-flop itself takes about 100 ps from RESETN to QN at ss. The reset is now a NAND2 of the pump drivers' outputs with no further stage, which gives 136 ps at ss and 73 ps at ff. The reset delay is this loop through the drivers and the slow clear.
- **Counter of four flip-flops.** A four-stage shift register cannot run a nine-state cycle with a single rising edge a stage, and no feedback of one or two gates was found. The counter has five stages and one AOI332 feedback gate.
- **Newton stall in the detector checks.** 100 ps of the detector took over 120 s at femtosecond steps, with a singular-matrix warning on an inner node of a load device. `.option rshunt=1e9` in the check decks cured it, and 1e12 was not enough.
- **Gate loads with drain, source and body tied** gave singular-matrix warnings. The checks load the outputs with inverters instead.
- **Operating point at ss** failed in gmin stepping. The detector and divider checks ramp the supply and start from `uic`.
- **Open.** The multi-cycle detector check finishes in 4 minutes at ss but had not finished after 14 to 19 minutes at tt and ff. The cause is not found, so the detector's pulse widths at tt and ff come from a single aligned-edge deck.

- **Detector complements through a buffer.** `up` and `dn` came through INVx2 and `upb`, `dnb` through BUFx2, so each complement trailed by 15.4 ps at tt and 22.5 ps at ss, and the two steering pairs took early and late signals in opposite order. With aligned inputs the pump delivered 0.82 fC a cycle at tt and 1.70 fC at ss (pump bench, code 20 at 0.45 V), a static phase offset of about -10 ps at tt in the settling run. Each complement now comes from a matched stage (a pass gate for `up`, an inverter for `upb`) into equal drivers.
- **Pass gate in the reset loop.** With the reset NAND on `up` and `dn`, the pass gate sat in the reset loop and stretched the pulse to 110 ps at tt (about 155 ps expected at ss). Taking the NAND from `upb` loaded that inverter and gave 112 ps. The NAND now has its own inverters off the flip-flops.
- **Aligned complements into the old steering gates.** The vctrl and dummy gates of each pair were different gates with unequal edges, and the switches conduct only near the rails, which left up to 0.88 fC at the window ends. Both gates of a pair are now the same interlocked gate, each waiting for the other, so both pairs switch make-before-break on both edges.
- **Interlocked gates fed straight by `dn` and `dnb`.** The complements' residual lag entered the up and down pulses with opposite signs (4 ps, -0.3 fC). Local inverters on `dn` and `dnb` make both pairs switch on rising edges.
- **Gate drivers of 2 to 4 fins into 124 switch fins.** The off edges had not finished when the pulse ended at ss. The drivers are 16 to 48 fins.
- **Dropped pump variants.** Super-low-Vt steering switches (0.63 fC at tt), coupling the dummy node to vctrl (0.64 fC at ss) and a larger dummy capacitor (no effect).
- **Dummy buffer offset.** Up to 5 mV at 0.2 V, and a loop gain of about 1 against the pump's output conductance, turned the pump's DC imbalance into about 0.05 fC a millivolt. The buffer runs at four times the current with low-Vt pairs, and the replica's loads are retuned. The replica's switch must follow the unit switches' 4 fins (2 fins moved ss by 0.6 fC).
- **Charge measurement from a supply ramp.** Ramping the detector's supply while the old pump's down switch was on dropped vctrl 9.5 mV and read 0.44 instead of 0.53 fC. The measurement starts from node levels. The repeat from a ramp, once needed where the kit flip-flops' operating point failed (three points at ff), went with the kit detector.
- **Detector of own transistors, first attempt.** Two own resettable flip-flops with keepers, a NAND reset with three delay inverters and matched complement stages ran at 0.39 s of CPU a simulated ns at 1.5 ps against 3.6 for the kit detector at tt, and held at 2.5 ps steps. At ss the pump bench read 0.215 fC against 0.2 (code 9, 0.45 V), and up was 0.86 ps wider than dn. A 5-fin dn pass gate removed that offset and raised the charge to 0.297 fC, and no driver size, complement timing or pulse width tried went below 0.204 fC, because the charge came from the pump (next entries). Its first version had a 2-fin pass gate (upb 2.5 ps early at tt) and three minimum delay inverters (45.6 ps shortest pulse at ff), mended with a 3-fin gate and a two-finger first delay stage.
- **Dummy buffer with low-Vt pairs.** The half with no headroom stayed on at the window ends, so the dummy node sat 2.5 mV below vctrl at 0.45 V and ss. The switch source nodes turned that into -0.21 fC, about 0.07 fC a millivolt, while with the dummy node held at vctrl in a diagnosis deck the error was -0.002 fC. The pairs are now regular-Vt, with 16-fin loads in the NMOS half.
- **Replica PMOS-half loads of three one-fin fingers.** The replica sat 7.5 mV below vctrl at 0.2 V and ss (-0.75 % mismatch, -0.27 fC at code 20). Four two-fin fingers overshot to +0.26 % (+0.19 fC), and five two-fin fingers give -0.19 %.
- **Pump deck started from node sets.** The own detector came up with both outputs at mid-rail, and the first pulses kicked vctrl by 1.9 fC, so one point read -0.161 fC against -0.009 fC from another start. The detector's idle levels are now initial conditions.
- **Dropped pump variants at ss.** A 0.1 pF dummy capacitor, which looked better only with the bad start, and the dummy buffer at twice its current, which made no difference.
- **dn pass gate of 3 fins with the mended pump.** dn was 0.83 ps short at ss and the detector check saw a 1 ps dead zone. 4 fins left 0.53 ps, and 5 fins leave 0.34 ps, at 0.05 fC more charge at ss (0.121 fC).
- **Pump deck step.** With the own detector 5 ps aborted at ff, and 3.5 ps held but moved the charge by up to 0.07 fC. The deck takes 2.5 ps, 0.017 fC at most from 1.5 ps. Without the 1 nS shunt on every node the run failed at ff.
- **Whole loop at 2.5 ps.** The in-lock bench's ring run at ff aborted at 2.5 ps in band 4 (N = 18), and at tt 2.5 ps took as much CPU as 2 ps, so the whole-loop runs take 2 ps.
- **div79 of kit flip-flops.** Five DFFHQNx1, an INVxp33 pair and an AOI332xp33 brought their extracted RC networks, 2,472 equations beside the ring's 1,003, and doubled the CPU of every run that holds the ring and the dividers (8.90 s of CPU a simulated ns at tt at 1.5 ps against 4.43 without div79). div79 is now five TSPC stages and an AOI332 of own devices, 1,263 equations with the ring and div2 and 4.94 s/ns.
- **The step limit was put on the wrong cell.** The benches' comments said that the kit flip-flops force 1.5 ps steps. A probe of the ring, the dividers and the detector at 1.5 to 5 ps (`benches/step_probe.py`) showed that the ring itself aborts at 2.5 ps at ff and holds at 2.0 ps, with no kit cell in the deck, and that the kit detector holds at 2.5 ps at ff.
- **Divider check's stopped-clock deck at 5 ps.** It aborted at ff on the reference driver's input node. The deck takes 2 ps steps, which was a fault of the check and not of the counter.
- **Probe decks started from `.ic` values.** Started like the model bench's divider deck, the ring alone aborted at 40 to 85 ps. The probe runs `loop_osc.sp` itself from the `loop_op` operating point, as the loop runs start.

## Bias and pump at 20 nm

- **Straight conversion to stacks.** Each 40 nm device became two 20 nm fingers in series, and the bias core ran at 5.3 uA, so the pump gave 75 uA at code 14. A stack of two fingers is not the device that the card gave at 40 nm. The core resistor went from 13.5 to 15.1 kOhm, which brings the core back to 4.52 uA.
- **Amplifier check lost its loop.** The pump check opens each amplifier loop by instance name, and stacking renamed the devices, so it reported no loop gain above one. It now matches every finger of a stack and fails when a device it expects is missing.
- **Preset buffer offset at ss.** With the new preset reference the buffer's mirror output nearly left saturation at ss, and vpre came out at 314.6 mV. A 160-fin follower and a trimmed divider give 323.1 to 325.0 mV over the corners.
- **Operating point at ff with four pumps.** The inner nodes of stacks that are switched off are held only by leakage, and the operating point stopped with "timestep too small" at the enable inverter. The pump check decks take more Newton iterations and `rshunt=1e10`.
- **Pump linearity and matching at ss.** With 4-fin amplifier input pairs the replica loop gain fell to 25 to 59 at the window ends, and ss gave 3.46 % linearity and 1.99 % mismatch. Pairs of 2 fins keep their drains in saturation. Three-finger stacks in the sources, the sinks or the amplifier loads all ran out of headroom (2.7 to 7.0 % mismatch at ss).
- **Low code step with regular-Vt sources.** Regular-Vt up sources cut the leakage of the off legs, but the step fell to 4.37 uA, because the regular-Vt reference sat at 0.45 V drain to source against 0.35 V at the sources. A 27 kOhm resistor in the reference drain brings the step to 4.52 uA.
- **Replica loop too slow with 6 pF.** At ss it was still slewing 300 ns after `en`. 4 pF gives 69 degrees and is ready in 182 ns at ss.
- **Shared steering switches bent the code line.** Larger shared switches, stacked code switches and super-low-Vt per-bit switches each failed the linearity, the matching or the pulse charge balance. Each code bit now has its own low-Vt steering pair at the replica's density, which took the linearity at ss from 2.84 % to 1.32 %. The pulse charge mismatch at ss rose from 3.7 % to 5.5 % with it (no row covers it, listed in the pending list).

## Controller

- **Testbench hung with an unknown band.** Reset started low with no falling edge and `ckdiv2` was still, so the counter domain never left reset. The testbench now gives reset an edge, and the controller's guide says so.
- **Nearer-band check tied.** Bands 3.2 counts apart sit inside the count's quantisation of one, so the check could go either way. The test table puts its bands 6 counts apart. The logic was correct.
- **Counter too slow for the top bands.** A plain 11-bit counter had a 292 ps path at typical, which left 22 ps of slack at a 3 GHz `ckdiv2` and would fail at the slow corner. It now counts in three 4-bit stages with registered carries, and the reference domain adds the pending carries.
- **Yosys's own reader refused a width cast** in a function. Plain assignments replace it, so both readers accept the controller.
- **Band search on an unsettled ring at ss.** With a Bias step of 64 cycles (256 ns) the first band-search count came before the ring's filtered leg bias had settled, which takes 335 ns at ss. In the model at ss and N = 14 the search kept bit 3, chose band 8 and never locked. The Bias step is 128 cycles. That mended the symptom in the controller; the cause was in the ring (see Ring: slow leg-bias start), and with it fixed the Bias step is 64 cycles again.

## Loop model

- **Override case at a fixed band.** The case forced band 9 and code 20, which cannot lock with the measured ring at every corner. It now takes the band and code from the parameter set.
- **Pump outside its window.** The model kept the pump's end currents beyond the measured table, so vctrl ran to -0.14 V when a target was out of reach. The currents now taper to zero toward 0 V and toward 0.65 V.
- **Bias-wait check at a fixed count.** The logic bench tested a fixed 64 cycles. It now judges the wait against each parameter set's bias start time plus five preset time constants.
- **A zero pulse-charge table is not neutral.** The table holds the whole net charge a cycle, about Icp times the skew, so a table of zeros cancels the pump's own charge and left a dead zone of 10 ps either way (the loop parked at -10 ps and most rates never settled). A table that adds nothing equals the pump's own charge at the lock code and vctrl.
- **First pulse-charge test too weak.** A constant correction alone let a swapped skew sign pass. The test now uses a table steeper than the pump, whose offset depends on the skew's sign.

## ISF tool

- **Free run at 5 ps steps.** The kick transient of the ring with its loads aborted with "timestep too small". Every run of the tool takes a longest step of 1.5 ps.
- **No spectrum after `noise`.** `wrdata onoise_spectrum` after the analysis found no vector, because the current plot is the integrated one. The tool writes `noise<2k-1>.onoise_spectrum`.
- **Slow operating points of the noise decks.** Gmin stepping took about 600 iterations at each bias point. Source stepping (`noopiter gminsteps=0`) gives the same spectra about four times faster.
- **Kicks 1.75 cycles apart without a tail model.** The edge fit left 9.6 fs of residual, and vgnd's settling tail leaked into the next p0 shifts. One common tail and one whose sign follows the edge bring the residual to 1.3 fs.
- **Half kicks too small.** At 0.3 fC the half-charge check read 12 % of non-linearity, set by the fit's noise and not by the ring. The kicks are now 0.6 fC, and the check reads 4.9 %.
- **Kick phases bunched.** Each vgnd kick moves the phase by about 0.17 rad, so the following kicks landed near one phase. The kick signs now alternate and the vgnd kicks come last.
- **Half kicks placed off their full ones.** Placed from the rate's frequency, with no free run, the half kicks of the model bench's call landed about 3 ps later in the cycle than their full ones, because the free ring at the lock point runs 0.6 % faster than the rate. On the steep part of Gamma that read as 8.5 % in the halving check of the clean ring at tt and stopped the call on a ring with a planted leg-bias slip (11.0 %). The model bench now lets the tool make its free run, and the clean ring reads 3.9 %.
- **False floor of the zero-charge check.** With its own free time constant, the fit of the zero-charge run read a Gamma_rms of 0.038. The check now takes the kicked run's time constant.

## Supply-induced jitter

- **First supply ISF read 60 % high.** It predicted 0.051 ps/mV against 0.0315 ps/mV from the direct ripple run. Linear crossings erred by tens of femtoseconds with the pulses' breakpoints, an artefact of about 40 fs stayed whatever the pulse height, and a pulse that overlapped an edge was credited to the next one. The tool now refines crossings with a cubic, takes half the difference of + and - pulse pairs, and credits each pulse to the first and second edges after its start (0.0317 against 0.0315 ps/mV).
- **Sign-off runs of the psij bench timed out.** With the 10 MHz tone at every rate the bench took about 3100 s of CPU at ss on a loaded machine, over its 45 minutes. The 10 MHz tone, half a period of 50 ns, now runs at the rate that the ISF finds worst, and `make psij-rates` runs it at every rate.
- **The lane supply pulled the ring.** With the buffers' input stage on vddl, the ring's own edges moved 4.81 ps pp open loop for 10 mV at 10 MHz at ss (0.98 ps at 100 MHz), through the gate charge of the input PMOS, whose source sat on vddl. The input stage now sits on vddq with the ring. The same run gives 0.071 ps pp at 10 MHz, and the buffer's own jitter falls from 0.647 to 0.326 ps pp at 4.0 GHz, because the input threshold no longer moves on the ring's slow edge (`make psij-motion CORNER=ss`).

## Preset over the operating box

- **One diode for the preset.** The preset came from a regular-Vt diode fed by a copy of the PTAT core current, balanced so that its voltage hardly moved over the three old corners. Over the box it read 288.2 to 359.4 mV, because at a fixed current a fin the diode's Vgs differs by about 45 mV between ss and ff at one temperature, and the single-stage amplifier added -9.2 to +1.6 mV. The preset now takes the gap between an sram and an slvt threshold, carried on one current, which the kit moves alike over process and temperature.
- **Two stacked gap cells.** Two gap cells with a divider and an NMOS-input amplifier read 321.5 to 334.7 mV, because the upper diode's current came out of the lower follower's sink and its PMOS source had only 0.13 to 0.18 V of headroom at 0.665 V. One cell with both devices in series on one current replaced them.
- **Preset amplifier too slow for C1.** The first PMOS-input two-stage amplifier (4.5 uA tail and second stage, 1.5 pF Miller capacitor) left C1 5.9 to 8.7 mV from the preset at 100 ns, because the Miller slew and the 4.5 uA pull-up on the follower's gate limited it. At 18 uA and 0.8 pF C1 overshot by 14 to 16 mV. A 9 uA tail with 0.5 pF and a 34 kOhm zero resistor settles C1 within 5 mV in 24 to 70 ns over the box.
- **Power deck with one sweep point.** `make preset-box` first failed at every point, because the power deck's one-point sweep left `find at=0` outside its interval. The deck sweeps two points.

## Pump over the operating box

- **Replica input working into the gate node.** The vctrl-side input device of the replica amplifier's NMOS half drained into `ngate`, whose level left it in deep triode at 0.45 V fast and hot at low supply with passives at 1.15, so the replica node sat -16.1 mV from vctrl. At ss with passives at 0.85 the mismatch of the output mirror's drain and its diode put it at +4.6 mV. The pump delivered 0.376 and -0.374 fC a cycle there. Both pair sides now drain into diodes, the PMOS half folds into the NMOS half's summing diodes, and the output mirror's errors cancel.
- **Each amplifier half with its own output.** The PMOS half's NMOS copy and PMOS push erred the same way, so the replica sat -2.3 mV fast and hot and +4.1 mV at 0.2 V at ss with passives at 0.85 (0.139 and -0.136 fC).
- **Dummy buffer folded the same way.** Its offset rose to +8 to +10.7 mV at 0.2 V (DC runs), because its output swings across the window, far from the diode levels. The old dummy buffer stays.
- **Pull diode of one or two fingers.** Two fingers put the replica at +3.1 mV at 0.2 V at ss with passives at 0.85, with the diode 59 mV under `ngate`, and one fin at -2.3 mV fast and hot. A three-finger copy of a sink unit holds it within 1.43 mV.
- **Extra sinks on the summing diodes.** Added 2.25 uA sinks took the NMOS pair out of its headroom, and the replica sat -24 mV at 0.45 V at ss with passives at 0.85. They were dropped.

## Benches at five corners

- **Preset search's anchor too short slow and cold.** The anchor run of band 4 (3.15 GHz) stopped at 4.5 ns before nine tap periods, so its span measure fell outside the run. The anchor is sized for 2.5 GHz.
- **Model bench stopped where no band reaches a rate.** At ff_hot and ss_lowrc band 0 does not come down to 3.5 GHz, and the bench crashed in its pump-charge tables before it printed the range figures. A rate beyond its band's reach is now taken at the window's end, and the model reports `cal_fail` for it.
- **Spacing probe too short.** Slow and cold, band 0 at 2.46 GHz gave two rising edges in the 1 ns probe window. A band too slow for it is probed again over 3 ns.
- **Ring table's operating point read as a step abort.** Band 10 at 0.200 V slow and cold failed its operating point with a 10 GOhm node shunt, and its log's "timestep too small" made the whole table restart at a smaller step. The table tells the two apart, and the ring deck's shunt is 1 GOhm, which moved frequency by +0.019 to +0.043 % where both converged.

- **Supplies at 0 V under uic.** With `uic` a node without an initial condition starts at 0 V, including a supply, and a capacitor on that supply keeps the charge it has at the start. The tracking capacitor, 5 pF from `vtrk`'s zero resistor to `vddq`, was started at its preset against a 0 V `vddq`, so its far end rose to about 1.04 V with the supply and lifted `vtrk` near 1 V, which turned the tracking part of the legs' copy off for every transient of the loop, in-lock, psij, spacing and ring benches and the ISF tool. The ring bench read the ring slowing about 0.8 %/ns and a virtual-ground pole of 82 to 92 MHz in place of about 490 MHz (`make ring` on 0b1ebe7). A deck of the bias, the legs and the track block alone held `vtrk` at 0.98 V at 1 ns and 0.90 V at 100 ns against its preset of 0.339 V, and 0.333 V at 100 ns with `vddq` started at its level (design run on 77a4d05). Every deck that runs with `uic` now starts its supplies and `en` at their level. The figures of sign-off runs before 6d620d3 come from loops whose tracking part was off.

## Tracking path

- **Integrator tail switched off by `hold`.** Its inner nodes floated while `hold` was high, and the loop's operating point failed. The tail stays on, and its nanoamperes into the closed preset switch move `vtrk` by microvolts.
- **Preset through NMOS switches with 15 pF.** After power-up the tracking capacitor sits near `vddq`, and NMOS switches passed only about 18 uA, so the legs were still 22 % off at 250 ns. Transmission gates left 1.3 %. A 5 pF capacitor with a 12 MOhm zero resistor lets the legs settle in 123.6 ns at tt.
- **Two-finger integrator outputs.** The outputs' offset reached +29 mV fast and hot with low-Vt devices and +9 to +12 mV with regular-Vt ones. Four-finger regular-Vt stacks hold it within -6.5 to +6.2 mV.
- **Leg-gate leak, attempt 1.** A bypass from a replica node with the same leakage drop, fed from the local diode through a proportionally larger resistor, would charge the filter capacitor through that resistor, and start-up would take that many times 60 us. A 400 kOhm filter resistor raised the legs' noise at 1 MHz from 1.38e-21 to 3.10e-21 A^2/Hz. Neither was kept, and the leak stays open.
- **Tracking range after the threshold branch was merged.** With the threshold branch in the local diode, a tracking part of 20 of the copy's 40 fins carried about 30 % of the diode's current in place of half. With it off, band 15 fell only 11.7 to 13.6 % from the preset at the five corners, under the about 15.5 % that the ring's cooling after calibration hot and the band grid need, and at ss_lowrc band 15 rose only 12.4 % with `vtrk` at its low end (`make track-range` on 07bb4f4 and 71897e7). The tracking part now has 32 of the 40 fins, which leaves the preset unchanged, and band 15 falls 20.0 to 24.0 % and rises 15.3 % at ss_lowrc and 24.3 % or more elsewhere (`make track-range` on cccd726). At ss_lowrc the tracking devices run out of drain headroom at the low end of `vtrk`.

## Simulation steps

- **Bare divider clock replicas.** The ring's replicas of the divide-by-2 clock pin drove only their wire load, so their outputs switched within one step and band 15 aborted at 3.3 ps at tt and ff_hot. Each output now carries 0.4 fF, the gate load of the divider's node s.
- **Replica loads as gate devices.** Four N and four P fins with drain and source on the rail carried the same load and held 3.3 ps, but the loop's operating point failed at ss_cold with a singular drain node in them, so the load is a capacitor.
- **Bare sampler tail in the clock load.** With the replicas loaded, band 15 at ff_hot still aborted at 3.3 ps in the full deck, and ran in a deck without the phase buffers' loads. The tail node of the sampler clock load carried only its wire load, and it now carries 0.4 fF for the sampler's input pair sources.
- **Loop at 3.3 ps.** With both loads in place the settling run's end error moved by 0.71 ps against 2.5 ps at tt (N = 16), over the 0.5 ps that a phase figure may move, so the loop runs at 2.5 ps.
- **Spacing seeds at 2.5 ps.** The first seed's two windows of four cycles differed by 0.132 ps at tt, over the bench's 0.1 ps settling bound. The seeds run at 2 ps.
- **Ring table at five levels.** Dropping 0.275 and 0.375 V cut the table's simulated time to 74 % and kept range, overlap and reach within 0.03 % at tt and ff_hot (model bench, design runs on e3eed94's circuits). The Kvco spread, which then sees only two 100 mV slopes inside the reach, read 36 % lower at tt and 46 % lower at ff_hot, and at ff_hot, N = 14, bands 0 and 1 lie within 0.012 % of each other from 3.5 GHz, so a 0.42 MHz move in band 1's reading flipped the model's band and its lock voltage moved by 30 %. A smooth interpolation through the five levels brought the other lock voltages within 0.023 %, but not the spread. The table keeps seven levels.
- **Operating point at ss_cold after the replica loads.** The first sign-off run with the loaded replicas failed the loop's operating point (in-lock, N = 14) and the divider deck's at ss_cold, after every homotopy, on singular internal nodes of the ring's gate-capacitance loads. The capacitors change no DC solution, but they changed the matrix's order, and the solution had converged on that order by luck. A 1 GOhm shunt made both converge, but in the loop's operating point it pulled the filtered leg gate 2.6 mV down through the 4 MOhm filter resistor, and the ring then ran 1.6 % slow at ss in every run started from it (eight-core sign-off run of bbeab2a). The loop's deck now shunts by 1 TOhm and the divider deck by 100 GOhm, the weakest that converged at ss_cold.
- **psij preset run too short at ss.** The bench's first ring run, band 4 at 0.325 V (3.38 GHz at ss), had 4.5 ns for nine tap edges after 2 ns, and in the sign-off run with the loaded replicas the ninth edge fell past its end. Every preset run of the bench is now sized for 2.5 GHz, as the in-lock bench's anchor run already was.
- **Kvco from the 3.3 ps ring table.** The 3.3 ps staircases hold each frequency within 0.09 % of 2.5 ps, but the local Kvco is a difference over 25 mV, so the same error moves it by several percent. Band 8 at ss, 105 °C, 0.665 V, passives 0.85 read a Kvco spread of 14.21 % at 3.3 ps against 11.43 % at 2.5 ps and 11.49 % at 2 ps (design runs on 3f030f8), and at ss_cold the model's pump code at N = 14 rounded to 11 against 10. The table keeps 3.3 ps for its cost, and the slope error stays open.
