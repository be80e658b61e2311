Design review
=============

The plan was reviewed against the specification before any circuit was designed, by reviewers who worked concrete cases through it by hand calculation and small loop models. A second review of the plan added three cases later. Each finding below has its failing case, its severity, the fix, and the test or run that covers it now. Where nothing covers a finding yet, the entry says so, and the missing part is listed in ``signoff/pending``.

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
     - Not covered yet. The model bench that computes bandwidth and peaking over rates and residual calibration error is not built.
   * - 2
     - Calibration took the slope between 0.325 and 0.425 V while the loop locks near 0.325 V, so on a convex tuning curve the local Kvco was 0.5 to 0.9 of the measured one.
     - Blocks peaking
     - The forced pump current moves vctrl equally above and below the centre. Kvco is held within 10 % either way across the window, and the model takes Kvco at the lock point.
     - The ``ring`` bench prints ``kvco_spread_pct`` at every corner. The model part is not built yet.
   * - 3
     - At ss and 18 Gb/s a top band that passes the range row at 0.45 V counts 139 against 144 at 0.325 V, so the controller would set ``cal_fail``.
     - Blocks lock time while the range rows pass
     - A target is unreachable only when band 15's forced-up count is below it or band 0's forced-down count above it. The ring must cover 3.5 to 4.5 GHz with 1 % to spare between 0.225 and 0.425 V.
     - The ``ring`` bench prints ``reach_low_ghz`` and ``reach_high_ghz`` at every corner. The logic cases just inside and outside the reach are not built yet.
   * - 4
     - The first band-search count started before the bias and C1 had settled, so at ss the MSB decision was wrong.
     - Risks lock time
     - Wait 64 reference cycles at start and at every relock, count the found band and its neighbour afresh, and allow two read-back cycles a trial.
     - Not covered yet. The controller and its logic bench are not built.
   * - 5
     - The buffer's input threshold moves with the lane supply, which adds 1.1 ps pp to the delay term for one edge direction.
     - Risks supply jitter
     - The phase buffer is non-inverting, and on the rising edge its threshold shift opposes its delay change. The sensitivity is budgeted from ring node to sampler pin.
     - The non-inverting buffer is in ``spice/phase_buffer.sp``. The ``psij`` bench that measures the sensitivity is not built yet.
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
     - The ``loop`` bench's settling run steps after 40 cycles and writes ``phase_error.csv`` for the comparison, and so does the whole transistor loop of ``make loop-transistor``. The model side is not built yet.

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
     - Not built yet. The rule is in the controller description (``doc/controller.md``), and the case is listed in ``signoff/pending``.
   * - 2
     - At ss (R 8.05 kOhm, C1 57.5 pF) the slow closed-loop time constant is 440 ns. A loop closed 2.5 % off frequency still has 64 ps of phase error at the planned 1.0 us, and total lock takes 3.16 us while the frequency-only ``locked`` rises at 2.5 us.
     - Blocks lock time
     - C1 is 30 pF and C2 0.75 pF (C1/40), which brings the slow pole to about 180 ns at typical. The linear loop then gives 9.7 MHz and 0.73 dB at typical, and 1.25 dB worst over plus or minus 20 % gain, R and C spread and every rate. Lock time is defined as the time after which the phase error stays within 10 ps, and ``locked`` asserts no earlier.
     - C1 is changed in ``spice/lpf.sp``. The ``loop`` bench's settling run and the whole transistor loop both settle to within 10 ps after the phase step at tt. The lock-time definition belongs to the model and the controller, which are not built yet, and is listed in ``signoff/pending``.
   * - 3
     - Before ``en`` both nodes of every ring pair sit near vddq, so the four-stage ring with its latches can rest in a static 11-00-11-00 state, and every row could pass while a real ring never starts.
     - The PLL never locks
     - The ring must oscillate from equal node pairs within the bias step, at every corner and with mismatch.
     - The latch is half the strength of the stage inverter, so it cannot hold the static state. The ``ring`` bench runs a start-up transient with no initial condition that separates the pairs and prints ``startup_ns`` at every corner. The run with mismatch is not built yet and is listed in ``signoff/pending``.
