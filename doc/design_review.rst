Design review
=============

The plan was reviewed against the specification before any circuit was designed, by reviewers who worked concrete cases through it by hand calculation and small loop models. A second review of the plan added three cases later, and a review of the first closed loop added findings 9 to 16. Each finding below has its failing case, its severity, the fix, and the test or run that covers it now. Where nothing covers a finding yet, the entry says so, and the missing part is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With C2 counted, the first loop (R 4.9 kOhm, C1 28 pF, Icp 100 uA) gave 1.09 dB of peaking at typical, 1.51 dB at ff with R and C at 0.85, and 16 MHz at ss with +30 % gain.
     - Blocks the peaking and bandwidth rows
     - Loop re-centred at R 7 kOhm, C1 50 pF, C2 C1/40, Icp 64 uA, later C1 30 pF (second review, case 2). Gain calibration measures Icp R Kvco by forcing the pump through R, and holds it within 20 %.
     - The ``model`` bench prints ``bandwidth_min_mhz``, ``bandwidth_max_mhz`` and ``peaking_db`` at every corner, worst over the three rates, at the code that the controller chose, with the residual gain error (``gain_error_pct``) of each rate.
   * - 2
     - Calibration took the slope between 0.325 and 0.425 V while the loop locks near 0.325 V, so on a convex tuning curve the local Kvco was 0.5 to 0.9 of the measured one.
     - Blocks peaking
     - The forced pump current moves vctrl equally above and below the centre. Kvco is held within 10 % either way across the window, and the model takes Kvco at the lock point.
     - The ``ring`` bench prints ``kvco_spread_pct`` at every corner, and the model takes Kvco at the lock point.
   * - 3
     - At ss and 18 Gb/s a top band that passes the range row at 0.45 V counts 139 against 144 at 0.325 V, so the controller would set ``cal_fail``.
     - Blocks lock time while the range rows pass
     - A target is unreachable only when band 15's forced-up count is below it or band 0's forced-down count above it. The ring must cover 3.5 to 4.5 GHz with 1 % to spare between 0.225 and 0.425 V.
     - The ``ring`` bench prints ``reach_low_ghz`` and ``reach_high_ghz`` at every corner. The ``logic`` bench runs targets just inside and just outside the reach at the top and the bottom, and an unreachable target.
   * - 4
     - The first band-search count started before the bias and C1 had settled, so at ss the MSB decision was wrong.
     - Risks lock time
     - Wait 64 reference cycles at start and at every relock, count the found band and its neighbour afresh, and allow two read-back cycles a trial.
     - The ``logic`` bench checks that the band search starts only after the Bias step, at start and after a relock. The Bias step is 64 cycles (256 ns). The ring's filtered leg bias settles within 1 % in 67, 95 and 120 ns at ff, tt and ss (the model bench's bias run), after its bypass switch grew to 64 fins and its capacitor fell to 15 pF; at 335 ns it had let ss at N = 14 choose band 8 in the model.
   * - 5
     - The buffer's input threshold moves with the lane supply, which adds 1.1 ps pp to the delay term for one edge direction.
     - Risks supply jitter
     - The phase buffer is non-inverting, and on the rising edge its threshold shift opposes its delay change. The sensitivity is budgeted from ring node to sampler pin.
     - Replaced by finding 17: the buffer's input stage now sits on ``vddq``, so its threshold no longer moves with the lane supply. The ``psij`` bench measures the ring-node to sampler-pin sensitivity at every rate at ss in CI (0.014 to 0.017 ps/mV in the design runs, against the plan's 0.06).
   * - 6
     - About 810 devices in the whole loop at 2 us an evaluation would take 34 to 46 minutes a loop run.
     - Risks the lock rows
     - Measure the cost of a device evaluation first and set ``minutes`` from it. In whole-loop decks each sampler is replaced by its clock-input transistors, and the ``ring`` bench shows that the buffer delay stays within 1 ps and its power within 5 %.
     - The ``loop`` bench prints ``device_eval_us``, ``loop_devices`` and ``cpu_s``, and the ``ring`` bench prints ``clock_load_delay_diff_ps`` and ``clock_load_power_diff_pct``. The whole loop on transistors took 2661 s of CPU at tt, over the 30 minutes, so the ``loop`` bench uses the specification's two runs in its place (settling run with a fitted oscillator and divider, ten cycles on transistors). The README records the figures.
   * - 7
     - The plan's benches summed to about 261 core-minutes, near the CI limit.
     - Risks every landing
     - CI budget of 60 minutes on 8 cores. Crossings, doubled wire loads and the other rates of the loop are make targets whose results are recorded.
     - CI's time is recorded in the README.
   * - 8
     - Starting the model comparison at the preset measured the preset, since 3 mV of preset error moves the phase trajectory by 23 % of the step.
     - Blocks model agreement
     - The loop run settles for 40 reference cycles, then steps the reference phase by 100 ps, and the comparison starts at the step from the state the transistors reached.
     - The ``loop`` bench starts the model's ``step`` command from the transistors' state half a period before the first stepped edge of its ten cycles on transistors and prints ``model_error_pct`` over the six edges after the step: 10.39, 9.94 and 8.21 % at tt, ss and ff in the CI run of 4f9cd36. ``make loop-transistor`` compares 24 edges of the whole transistor loop outside CI (about 2300 s of CPU a corner): 19.11 % at ss. The settling run settles for 16 cycles before its step.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With vctrl at its limit the VCO stays 0.7 % low. Each 16-cycle window reads 127 or 128, so ``lol`` never asserts while the clock slips a VCO cycle every 36 ns. ``locked`` can also assert at 0.3 % error.
     - Lanes receive errors while ``locked`` is high
     - The lock detector counts ``ckdiv2`` without gaps between windows and accumulates the difference from the target. ``lol`` asserts, and ``locked`` is withheld, when the accumulated difference exceeds two counts.
     - The controller counts without gaps and accumulates the difference. The ``logic`` bench holds the VCO 0.7 % off after lock and requires ``lol`` and ``locked`` low (``lol`` after 0.22 us).
   * - 2
     - At ss (R 8.05 kOhm, C1 57.5 pF) the slow closed-loop time constant is 440 ns. A loop closed 2.5 % off frequency still has 64 ps of phase error at the planned 1.0 us, and total lock takes 3.16 us while the frequency-only ``locked`` rises at 2.5 us.
     - Blocks lock time
     - C1 is 30 pF and C2 0.75 pF (C1/40), which brings the slow pole to about 180 ns at typical. The linear loop then gives 9.7 MHz and 0.73 dB at typical, and 1.25 dB worst over plus or minus 20 % gain, R and C spread and every rate. Lock time is defined as the time after which the phase error stays within 10 ps, and ``locked`` asserts no earlier.
     - C1 is changed in ``spice/lpf.sp``. The ``loop`` bench's settling run and the whole transistor loop both settle to within 10 ps after the phase step at tt. The model measures lock time as the time after which the phase error stays within 10 ps and checks that ``locked`` rises no earlier, at every rate and corner.
   * - 3
     - Before ``en`` both nodes of every ring pair sit near vddq, so the four-stage ring with its latches can rest in a static 11-00-11-00 state, and every row could pass while a real ring never starts.
     - The PLL never locks
     - The ring must oscillate from equal node pairs within the bias step, at every corner and with mismatch.
     - The latch is half the strength of the stage inverter, so it cannot hold the static state. The ``ring`` bench runs a start-up transient with no initial condition that separates the pairs and prints ``startup_ns`` at every corner. The ``spacing`` bench starts each of its ten mismatch seeds from equal node pairs at every corner and prints the worst ``startup_ns``: 1.495, 1.690 and 1.433 ns at tt, ss and ff at 3.5 GHz (``signoff sim`` on 2ff7ee4), and every seed started.

Review of the first loop
------------------------

The first closed loop, with every block as a first-cut transistor circuit and lock met at typical, was reviewed by reading its netlists, benches and waveforms, with hand calculation and a few short ngspice runs of single blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The ring's legs mirrored the 4.5 uA bias diode 1:30 with no filter, so the leg-current noise at 100 MHz was 7.8e-21 A^2/Hz with the bias block against 1.07e-22 from the legs alone, about 20 ps rms behind a 10 MHz loop.
     - Blocks random jitter
     - The ring's legs copy ``nbias`` 20 times into a local diode and filter it with 4 MOhm and 15 pF (a corner near 2.7 kHz). A 64-fin transistor switch bypasses the filter while ``hold`` is high, so the legs settle within 1 % inside the 64-cycle Bias step (67, 95 and 120 ns at ff, tt and ss). The band legs are switched in their sources, because switches in the gates put their own noise behind the filter.
     - The ``ring`` bench prints the leg-current noise at 1 MHz and 100 MHz from ``.noise`` with the bias block and with a noiseless gate bias at every corner (1.442e-21 against 1.436e-21 A^2/Hz at 1 MHz at tt in the CI run of 4f9cd36). The ISF tool takes the legs' and bias's noise through the virtual ground as its own source, -87.2 dBc/Hz at 1 MHz free-running at tt (``make isf-tt``), and the ``model`` bench's random-jitter estimate carries it as ``ring leg bias``.
   * - 10
     - The ring drew 0.12 mW, so its thermal limit alone left about 1.9 ps rms behind the loop, and 3.75 ps with 6 dB of excess.
     - Blocks random jitter
     - The ring was rebuilt with about eight times the width and current, 1.4 mW at 4 GHz at tt with its taps and leg bias.
     - The ``ring`` bench prints ``power_mw`` at every corner (1.420 mW at tt in the CI run of 4f9cd36). The ``model`` bench's random-jitter estimate at tt gives the ring's share (see the README's random-jitter table).
   * - 11
     - Devices were drawn at 40, 60 and 500 nm, where the kit's cards carry one gate length. An NMOS at 60 nm carried 1.6 times the current of the drawable stack of three 20 nm fingers, and the unequal shift undid the ring's rise and fall balance by about 3 ps.
     - Risks the range rows and every Gamma_dc figure
     - Every device is at 20 nm, and a long device is a series stack of 20 nm fingers. The blocks were resized after the change.
     - ``tests/test_gate_length.py`` refuses any transistor in ``spice/`` or in the benches' decks whose length is not 20 nm or is missing, and shows on cases in ``tests/cases/`` that it catches both.
   * - 12
     - At ss the fine leg's source sat at 0.125 V under a virtual ground of 0.17 to 0.21 V, so Kvco fell to 1.01 GHz/V and the top bands overlapped by 0.84 %.
     - Fails band overlap at ss, risks the low bandwidth row
     - The fine leg is a linear voltage-to-current converter on vctrl whose current two mirrors take to the virtual ground with the headroom of a plain mirror, and the upper bands add fine legs of their own. The ring grew by 1.2 times, which keeps the top band's virtual ground at 0.19 to 0.21 V at ss.
     - The ``ring`` bench prints Kvco at 0.225, 0.325 and 0.425 V in every band, its spread (7.2 % at most, at ss) and the least overlap (3.24 % at ss) in the CI run of 4f9cd36 at every corner. The model takes Kvco at the lock point and gives the bandwidth there.
   * - 13
     - In the ten cycles on transistors the reference was programmed 20 ps early at its source, which reached the detector as about 1 ps, so the correction check judged the ring's start-up.
     - Weakens the correction row
     - The reference steps by 100 ps at the detector after four cycles at the preset. The bench measures the reference driver's delay and places the source edges from it, and checks that the step arrives as 100 ps.
     - The ``loop`` bench's ten cycles on transistors print ``step_at_detector_ps``, ``count_error`` and ``correction_ok`` at every corner.
   * - 14
     - At ff the settling run aborted with "timestep too small" at its 5 ps step.
     - Fails lock at ff
     - The settling run starts the pump from its operating point with a 1 GOhm shunt on every node, ties its static pins straight to their levels and takes 2 ps steps, because at 5 ps the detector's kit flip-flops stalled it at tt and ff.
     - The ``loop`` bench's settling run at every corner in CI: 3.46, 5.63 and 3.45 ps at tt, ss and ff in the CI run of 4f9cd36.
   * - 15
     - Ring-node rise and fall differed by 3.37 ps at ss and 3.70 ps at ff against 0.17 ps at tt, because regular-Vt PMOS and super-low-Vt NMOS move apart over corners.
     - Risks supply jitter and the flicker share of random jitter
     - The ring's P and N are both super-low Vt, so their strengths move together over the corners.
     - The ``ring`` bench prints the ring-node asymmetry at every corner: 0.30, 0.05 and 0.54 ps at tt, ss and ff in the CI run of 4f9cd36, and 0.64 ps at ss and -20 C.
   * - 16
     - The buffers' input devices of 2 and 4 fins gave a trip-point sigma of about 8.6 mV, and the worst adjacent spacing error of 80 samples came to about 2.8 to 3.0 ps by hand at ss.
     - Risks phase spacing
     - The buffer input is a 32-fin super-low-Vt P against a 12+12 regular-Vt N stack, which puts its trip-point sigma near 3 mV and its threshold near 0.47 V.
     - The ``spacing`` bench's ``spacing_error_ps`` over ten mismatch seeds, no trim, judged by ``phase_spacing`` (2.5 ps) at every corner: 1.468, 1.328 and 1.763 ps at tt, ss and ff at 3.5 GHz (``signoff sim`` on 2ff7ee4).

ISF and supply review
---------------------

The ISF tool and the ``psij`` bench were run on the first buffers and the ring at tt and ss, and two findings followed.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - With the buffers' input stage on ``vddl``, 10 mV of lane-supply ripple at 10 MHz moved the ring node's own edges 4.81 ps pp open loop at ss and 4.0 GHz (0.98 ps at 100 MHz), through the gate charge of the input PMOS, whose source sat on the lane supply. Near the loop bandwidth the loop does not remove this, while the rows, taken from the ring node, saw 0.65 ps.
     - Risks supply jitter at the sampler pins
     - The input stage sits on ``vddq`` with the ring and the output stage on ``vddl``. The ring node then moves 0.071 ps pp, and the buffer's own jitter falls to 0.326 ps pp at 4.0 GHz, because the input threshold no longer moves on the ring's slow edge.
     - The ``psij`` bench prints ``ring_pushing_pp_ps`` (the ISF's estimate of the ring's movement) beside ``jitter_pp_ps`` at ss in CI, and ``make psij-motion`` measures the movement directly.
   * - 18
     - The ring nodes' Gamma_dc is -0.146 against a Gamma_rms of 0.259 at tt, because the fall ends in a slow approach to the virtual ground, so matched mid-swing edges did not make Gamma_dc small. The flicker of the legs and bias through the virtual ground is about half of the ring's phase noise at 1 MHz.
     - Costs random-jitter margin
     - None yet. The random-jitter row is met with the ring as it is. A ring whose low level is held by its latch rather than approached through the virtual ground would lower Gamma_dc.
     - The ISF tool prints Gamma_rms and Gamma_dc of each node (``make isf-tt``), and ``ring_gamma_dc`` stands in ``signoff/pending``.


Review of the controller, model and ISF landing
-----------------------------------------------

The landing with the controller, the loop model, the ISF tool and the supply and random-jitter rows was reviewed by reading its netlists, benches, model and waveforms, with short ngspice runs of the detector and pump driven by the reference driver, the model's step command, and staircase runs at two step sizes.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - ``up`` and ``dn`` came through INVx2 and ``upb`` and ``dnb`` through BUFx2, so the complements trailed by 15.4 ps at tt and 22.5 ps at ss, and the two steering pairs took early and late signals in opposite order. With aligned inputs the pump delivered +0.52 fC a cycle at tt and +1.25 fC at ss, a static offset of about -7.6 and -15 ps, which the block check could not see because it drives ideal complements.
     - Blocks lock at the corners once judged settled, and the correction check
     - Each complement comes from a matched stage into equal drivers and crosses within 1.6 ps. Both gates of each steering pair are one interlocked gate, so both pairs switch make-before-break on both edges. The dummy buffer's pairs are regular-Vt and the replica's loads retuned, so the dummy node follows vctrl within 0.8 mV and the replica matches within 0.24 % (pump check, design runs).
     - The ``pump`` bench's ``net_charge_fc`` and the project's row ``pump_charge`` (0.2 fC) at every corner; the ``loop`` bench's settling run and the ``inlock`` rows at every rate. The settling run at tt read 10.1 ps with the old detector and 1.0 ps after the mend (design runs), and 1.99 ps with the detector of own devices (CI run of 84204f0).
   * - 20
     - The settling run was judged 100 ns after a 100 ps step, on an overshoot tail of about +10 ps that the offset of finding 19 happened to cancel.
     - The lock rows met were no evidence of lock
     - The settling run starts from the preset with the reference 50 ps late, takes no step, and is judged over the last 8 of 48 cycles. The model's figure for the same start is printed beside it. The step belongs to the in-lock runs.
     - The ``loop`` bench's ``phase_error_end_ps`` and ``model_phase_error_end_ps`` at every corner.
   * - 21
     - The model had no pulse charge, so its static offset was under 1 ps against the transistors' 4 to 15 ps, and the model comparison grew over 24 edges.
     - Undermines lock time and the model's agreement
     - The model applies the measured net charge a cycle against skew, at each rate's lock point, at every detector reset, less what its own pump tables give at that skew.
     - ``tests/model/test_pulse.cpp`` against the closed-form offset; the ``model`` bench's tables and ``static_offset_ps_nNN``; ``model_error_pct`` of the ``inlock`` bench at every rate. ``make loop-transistor`` compares 24 edges: 6.56, 4.95 and 8.74 % at tt, ss and ff on 7f3c3c9, from 17.55, 19.11 and 12.11 % before the mends, and 7.35, 6.49 and 9.19 % on 66bbe95 with the detector of own devices and 2 ps steps.
   * - 22
     - The rest of the specification did not fit the CI of a two-core machine: the ring table was simulated twice a corner, the loop bench's ten transistor cycles repeated the in-lock run at N = 16, and the whole loop cost 16 s of CPU a simulated ns.
     - Risks every landing
     - The tuning rows come from the ``model`` bench's seven-level table, and the ``ring`` bench probes only the bands nearest each rate. The loop bench runs only the settling run. div79 is now of the project's own stages, which halves the CPU of every run with the ring and the dividers. A probe showed that the ring itself, not the kit flip-flops, limits the step (2.0 ps at ff). The detector is now of own transistors, a twentieth of the kit detector's CPU, after the pump's dummy buffer and replica were mended so that the pump-charge row holds at ss. The whole-loop runs take 2 ps steps, the ring table one step a corner (2.5, 3.3 and 1.65 ps), and the preset search fewer ring runs.
     - The CPU of every bench at every corner in the README: 119.5 core-minutes in the CI run of 84204f0, against 251 in the CI run of 9bed51a. With the spacing and flow benches and the four planted faults, the CI runs of 5428480 read 175.6 core-minutes with four runs at once and 205.6 with eight, and the excess at eight stands in ``signoff/pending``.
   * - 23
     - The ``ring`` bench fed ``nbias`` from an ideal 4.5 uA source, while the bias block gives 4.84 uA at ss, so the model bench's ring ran 2.0 and 2.7 % faster at the range ends at ss.
     - Range and overlap judged on a ring biased unlike the PLL
     - The bias block feeds the ring in every bench, and the tuning rows come from the ``model`` bench, whose ring runs have the bias block.
     - ``range_low``, ``range_high`` and ``band_overlap`` from the ``model`` bench at every corner.


Review of the flow, spacing, faults and crossings landing
---------------------------------------------------------

The release signed off at three corners was reviewed by reading its netlists, benches, fault patches and pending list, with short ngspice runs of the ring at three temperatures and at the band ends over the 16 combinations of process, temperature, supply and passives, and of the pump bench at the same 16. Five corners replaced three in the locked limits, and two rows for lock through temperature drift were added. No limit of the specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - At tt the first ring ran about 0.09 %/C faster at a fixed band and control voltage, so a loop calibrated at -20 C for 4.0 GHz would need a control voltage below 0 V at 105 C, and one calibrated at 25 C would need 0.454 V at -20 C. ``relock_enable`` reset to 0, so the link stayed down.
     - Blocks tape-out
     - The ring's leg bias adds a threshold current that falls as the die warms to the PTAT copy of the bias, which makes the low bands nearly flat over temperature (band 4 at tt +0.4 % from -20 to 105 C). A tracking path (``spice/track.sp``) integrates vctrl against ``vpre`` into the gate of half the legs' bias copy and re-centres vctrl in the background. Before the threshold current was merged it measured about 4 kHz of unity gain at tt and a range of about -25 to +50 % of ring frequency at band 8; with the merged legs the tracking half carries about 30 % of the local diode's current in place of 50 %, and the range was not measured again. Relock at reset is a change of the controller still to come.
     - The tracking path's range, loop and noise are design runs recorded in the README (Design). The rows ``drift_margin`` and ``drift_phase_error`` are not built yet and stand in ``signoff/pending``, as does ``relock_enable`` at reset.
   * - 25
     - The signed-off corners were the worst case for none of the rows, because they paired heat with slow devices as in planar processes. Inside the ranges band 0 at 0.200 V reached 3.808 GHz, the bands overlapped by 1.99 %, and the pump delivered +0.376 and -0.374 fC a cycle.
     - Fails ``range_low``, ``band_overlap`` and ``pump_charge`` inside the ranges
     - Five corners in the locked limits. The ring's node loads are gate capacitance, which has no passives spread, the leg bias's temperature slope is cancelled, and the band legs were replanned with a fine leg on every band bit. The replica amplifier no longer works into the pump's gate node.
     - Every row at the five corners in CI, and ``make crossings`` over the 16 combinations, recorded in ``doc/crossings.md``.
   * - 26
     - Slow and cold, the ring table of band 10 at 0.200 V failed its transient operating point.
     - Leaves the tuning rows unjudged at the slowest ring
     - The ring deck's node shunt is 1 GOhm, and a failed operating point is no longer taken for a step abort. Where both converge the shunt moves frequency by +0.019 to +0.043 % (``benches/shunt_check.py`` at ss_cold, tt and ff_hot).
     - The ``model`` bench at ss_cold in CI, and ``tests/test_shunt_check.py``.
   * - 27
     - At 0.3 % frequency error ``locked`` rose for a few windows before the accumulated difference cleared it with ``lol``.
     - Lanes may see ``locked`` high while the clock slips
     - None yet. ``locked`` is to be withheld until the sum has stayed within one count over enough gapless windows to exclude 0.1 %.
     - Not covered yet, and listed in ``signoff/pending`` (``lock_detector_small_error``).
   * - 28
     - The reference domain's flip-flops take ``rst_n`` directly, and the flow cuts it.
     - Start-up may take a wrong first step
     - None yet. A release synchroniser on ``clk_ref``, timed by the flow.
     - Not covered yet, and listed in ``signoff/pending`` (``ctrl_ref_reset_release``).
   * - 29
     - Five corners at the three-corner cost would take about 300 core-minutes, because the ring's divider clock replicas drive only their wire load and hold the whole loop and the ring table at small steps.
     - Risks every landing on a two-core machine
     - The ring table takes the largest step that runs without an abort and gives its fastest band 60 steps a cycle. Loading the replicas is still to come.
     - The CPU of every bench at every corner in the README, from the closing CI run. The excess stands in ``signoff/pending``.


Review of the revised plan
--------------------------

The revised plan, with five corners, the drift budget and the lock detector, was reviewed by hand against the specification and the findings above. No limit of the specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The untracked drift budget was about half of what the plan said. The worst lock point lies half the overlap from the end of the reach, and after the count, ``vpre``'s offset, the leg-bias leak and a 15 mV supply move about 1 % was left before any temperature move.
     - A flat ring alone cannot meet ``drift_margin``
     - Tracking is continuous. ``vpre`` holds 0.325 V within 1.8 mV over the box. The budget is written with each term measured in the README (Design).
     - The budget in the README with its runs; ``drift_margin`` when it is built.
   * - 31
     - The drift row sampled only the corners' own lock points, while within a few hundredths of passives the lock point takes every position in its band.
     - Sign-off green while dies in the box lose lock
     - ``drift_margin_pct`` is to be the least over every lock position that the grid and the count allow, at tt, ss, ss_lowrc and ff_hot.
     - Not covered yet: the drift rows stand in ``signoff/pending``.
   * - 32
     - The five corners missed the measured worst of the band overlap, which lay at 0.735 V.
     - A binding row can fail inside the ranges with CI green
     - ss_lowrc is at 0.735 V. The box is rerun after every change to the ring, bias or pump.
     - ``make crossings``, recorded in ``doc/crossings.md`` for the circuits of this release.
   * - 33
     - Withholding ``locked`` over enough windows to exclude 0.1 % would push it to 3.3 to 4.2 us, while ``lock_time`` measured phase settling alone.
     - The lanes' lock signal misses the 3 us row unseen
     - Lock time is to be the later of phase settling and ``locked``, with the accumulation started when the loop closes.
     - Not covered yet, and listed in ``signoff/pending`` with finding 27.
   * - 34
     - The 200 core-minute budget was out of reach with the one lever named.
     - Risks every landing on a two-core machine
     - More savings: a ring table of five levels, drift points only for the bands that the rates use, faults on short benches.
     - Not covered yet: the CPU table in the README, and the excess in ``signoff/pending``.

Rulings: the phase buffer's input stage on ``vddq`` stands as the ring's isolation from the lane supply, with its current in the quiet supply's budget. The loss-of-lock rule by accumulated difference stands in place of a rule of one window.
