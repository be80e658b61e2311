# Controller

The controller `roavel_ctrl` is synthesisable SystemVerilog in `rtl/`. It runs on the 250 MHz reference clock `clk_ref`, brings the loop up from reset through bias start, band search and gain calibration, closes the loop and then watches it for loss of lock. It measures the VCO by counting `ckdiv2` (VCO/2) in a small counter domain of its own, and it reads each count back through a synchroniser. Every setting and result is reachable through 8-bit registers.

## Ports

Every port but `ckdiv2` and `rst_n` is synchronous to `clk_ref`.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk_ref` | in | 1 | 250 MHz reference clock |
| `rst_n` | in | 1 | Asynchronous reset, active low |
| `ckdiv2` | in | 1 | VCO/2 from the divide-by-2, clock of the counter domain |
| `reg_addr` | in | 4 | Register address |
| `reg_wdata` | in | 8 | Write data |
| `reg_write` | in | 1 | Write strobe, one `clk_ref` cycle |
| `reg_rdata` | out | 8 | Read data of `reg_addr`, combinational from the registers |
| `en` | out | 1 | Bias enable |
| `hold` | out | 1 | C1 tied to `vpre`, pump pulses ignored, ring bias filter bypassed |
| `fup` | out | 1 | Pump forced up, only while `hold` is high |
| `fdn` | out | 1 | Pump forced down, only while `hold` is high |
| `band` | out | 4 | Ring band bits b3..b0 |
| `icp` | out | 5 | Pump code icp4..icp0, 4.5 uA a step |
| `div_sel` | out | 2 | `{s1, s0}` of `div79` |
| `locked` | out | 1 | Lock status |
| `lol` | out | 1 | Loss of lock, held until a relock or a reset |
| `cal_fail` | out | 1 | Calibration failed because the target is out of reach |

Every output comes from a flop with an asynchronous reset, so all of them are known while `rst_n` is low and one cycle after its release, whatever the other inputs do. `reg_rdata` is a multiplexer of such flops and is known whenever `reg_addr` is. In an event-driven simulator, give `rst_n` a falling edge (from 1 or from unknown) rather than a low initial value, because the counter domain sees no clock edge while the ring is stopped.

The top level has one parameter, `SETTLE_CYCLES` (default 250, 1.0 us), the settle wait of the Close step. A Verilated model takes another value with `-GSETTLE_CYCLES=N`.

## Sequence

The sequence starts at the release of `rst_n`, and again from the Bias step after a relock or a restart. The times below are in reference cycles of 4 ns and were measured in the sequence testbench at N = 16.

| Step | Action | Cycles | Time |
|---|---|---|---|
| Bias | `en` and `hold` high, band 8, pump code 3. The wait gives the bias, C1 and the ring's filtered leg bias time to settle. | 65 | 260 ns |
| Band search | Binary search over the four band bits with C1 at the preset, then fresh counts of the found band and of its upper neighbour. Six trials of 21 cycles. | 126 | 504 ns |
| Gain | Pump code 3, forced up and then forced down, each for 12 cycles of settling and a 64-cycle count. Then 6 cycles of division. | 164 | 656 ns |
| Close | `hold`, `fup` and `fdn` low with the calibrated band and code. The loop acquires during the settle wait. | 250 | 1.0 us |
| Lock | A base snapshot, then gapless 16-cycle windows. `locked` asserts after two exact windows. | 35 | 140 ns |
| Total | From reset release to `locked` | 640 | 2.56 us |

No count starts before the end of the Bias step. The first snapshot is taken 66 cycles after reset release.

### Band search

Each trial sets the band, waits 2 cycles, counts `ckdiv2` for 16 cycles and reads the count back. The read-back takes 2 cycles in the synchroniser, and the decision is registered in the cycle after, which is the first cycle of the next trial. At target the count is 8N (112, 128 or 144).

The search starts at band 8 and tries bits 3 to 0 in turn. A bit is kept while the trial's count is at most 8N. The found band is then counted afresh, and so is its upper neighbour, and the band whose count is nearer to 8N is kept. A tie keeps the lower band. When the search ends at band 15 there is no neighbour to count, and the search takes five trials.

### Gain calibration

With `hold` high, C1 stays at the preset while the pump at code 3 drives its current through R. The forced-up count and the forced-down count (64 cycles each) give the difference D = up − down, which is proportional to Icp R Kvco at the lock point. The pump code is

    code = clamp(round(GAIN_K * N / D), 1, 31),   GAIN_K = 34

computed by restoring division of 2 GAIN_K N + D by 2D. At N = 16 a difference of 39 gives code 14.

A target is unreachable when band 15's forced-up count is still below 32N, or band 0's forced-down count is still above 32N. The controller also fails when D is zero or negative. In each of these cases it sets `cal_fail` and stops with `hold` high and the pump idle, and `locked` never asserts. Only a restart or a reset leaves this state. Note that the test is made at the ends of the forced swing (about 0.225 and 0.425 V on vctrl), not at the preset, because the loop can still lock there.

### Lock and loss of lock

You must not judge lock from a single window, because a frequency error below one count in a window never shows. The lock detector counts `ckdiv2` without gaps between windows and accumulates the difference between each window's count and its target 8N.

- `lol` asserts, and `locked` is withheld, when the magnitude of the accumulated difference exceeds two counts.
- `locked` asserts after two consecutive windows with exactly 8N counts, and no earlier than the end of the settle wait. That wait must be long enough for the phase error to stay within 10 ps, because the lock time quoted for the product is measured to that point.
- With relock enabled, `lol` restarts the sequence from the Bias step, which gives C1 and the ring's leg bias their 64 cycles to return to the preset. `lol` is cleared at that restart.

A VCO 0.7 % off frequency at N = 16 adds 0.9 counts a window, so `lol` asserts within four windows. The logic bench must include such a case, where `lol` must assert and `locked` must stay low.

A smaller error takes longer to show. At 0.3 % (0.4 counts a window) two exact windows can still come first, so `locked` rises for a few windows before `lol` asserts and clears it. Any steady frequency error sets `lol` in the end, because the accumulated difference grows without bound.

### Overrides

With the band override enabled, `band` follows the override register and band search is skipped. With the code override enabled, `icp` follows its register and gain calibration is skipped, and with it the check for an unreachable target. An override takes effect on the output in the next cycle, but the sequencer reads the enables only when it leaves a step, so set them before a restart.

## Counting across the clock domains

The 12-bit counter in the `ckdiv2` domain runs freely and never clears. It is built of three 4-bit stages whose carries are registered, so that its longest path is one 4-bit increment and it keeps up with `ckdiv2` well above the 2.25 GHz of the top rate. A carry still in flight is captured with the stages, and the reference domain adds it in. The reference domain asks for a snapshot by toggling a request line, which is synchronised into the counter domain by two flops. The counter domain copies its count into a snapshot register and returns the toggle as an acknowledge, which passes two flops back into the reference domain. A window count is the difference of two snapshots. In the Lock step each snapshot closes one window and opens the next, so no VCO edge is lost between windows, and the snapshots' own uncertainty of one count does not add up.

The snapshot register is copied into the reference domain every cycle, but the copy is used only after the acknowledge has passed both synchroniser flops, when it has been stable for at least a whole reference cycle. Give the flow a false path, or a maximum delay of one reference period, from the snapshot flops to their copies, and treat both synchroniser inputs as asynchronous.

A snapshot that is not acknowledged within 8 reference cycles makes its window count zero, so a stopped ring cannot hang the sequencer. Band search then climbs to band 15 and the forced-up count fails, which sets `cal_fail`. In the Lock step a zero count sets `lol`.

The counter domain is held in reset by `rst_n` and released two `ckdiv2` edges after `rst_n` rises. Without `ckdiv2` it stays in reset.

## Registers

Writes take effect at the `clk_ref` edge on which `reg_write` is high. Reserved bits read as zero, and addresses 0xD to 0xF read as zero.

| Address | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | RATE | read, write | [1:0] | 1 | Rate code, also driven on `div_sel`: 0 for 14 Gb/s (N = 14), 1 for 16 Gb/s (N = 16), 2 for 18 Gb/s (N = 18). A write of 3 is ignored. A write of 0 to 2 restarts the sequence. |
| 0x1 | CONTROL | read, write | [0] relock, [1] restart | 0 | Relock enables the restart after loss of lock. Writing 1 to restart starts the sequence again from the Bias step and clears `lol`, `locked` and `cal_fail`. Restart reads as zero. |
| 0x2 | BAND_OVERRIDE | read, write | [3:0] band, [7] enable | 0x08 | Band override |
| 0x3 | CODE_OVERRIDE | read, write | [4:0] code, [7] enable | 0x0E | Pump code override |
| 0x4 | STATUS | read | [2:0] state, [4] locked, [5] lol, [6] cal_fail | 0x00 | State codes: 0 Bias, 1 band search, 2 forced up, 3 forced down, 4 division, 5 Close, 6 Lock, 7 failed |
| 0x5 | BAND | read | [3:0] | 8 | Band on the output |
| 0x6 | CODE | read | [4:0] | 3 | Pump code on the output |
| 0x7 | SEARCH_COUNT | read | [7:0] | 0 | Count of the kept band in its fresh trial, saturating at 255. During the search it holds the last trial's count. |
| 0x8 | UP_COUNT_LOW | read | [7:0] | 0 | Forced-up count, bits 7..0 |
| 0x9 | UP_COUNT_HIGH | read | [3:0] | 0 | Forced-up count, bits 11..8 |
| 0xA | DOWN_COUNT_LOW | read | [7:0] | 0 | Forced-down count, bits 7..0 |
| 0xB | DOWN_COUNT_HIGH | read | [3:0] | 0 | Forced-down count, bits 11..8 |
| 0xC | LOCK_DIFFERENCE | read | [7:0] | 0 | Accumulated count difference of the Lock step, two's complement, saturating at ±127 |

To change the rate you write RATE. The divider select changes in the next cycle and the sequence restarts with the new targets.

## Checks

Run these from the project folder. Each prints its progress and its figure.

| Target | What it runs | Result |
|---|---|---|
| `make synth` | Yosys `read_slang`, `synth`, then `dfflibmap` and `abc` to the typical RVT ASAP7 Liberty files. Fails on any latch, any unmapped cell and any error. | 1423 cells, 227 flops, 207.9 um², no latch |
| `make reset-test` | Icarus testbench that holds reset with every input unknown, releases it with random inputs and gives one `clk_ref` cycle, eight times | `reset_unknown_outputs = 0` |
| `make rtl-sequence` | Icarus testbench with a behavioural VCO: band search, forced counts, code rounding, 0.7 % and 0.3 % off in lock, relock, rate change, restart, reach about one count inside and outside at both ends, stopped ring, overrides. Then the sequencer alone with every difference from −2 to 1200 at each rate, against the rounded code. | `failures = 0` in both |
| `make rtl-lint` | `verilator --lint-only -Wall` | no warning and no lint pragma. The unused write-data bits are gathered in a signal whose name Verilator's default unused pattern skips. |
| `make synth-sim` | The reset and sequence testbenches on the mapped netlist with the kit's cell models | `reset_unknown_outputs = 0`, `failures = 0` |

`tests/test_rtl.py` runs the synthesis check and the reset test, and shows that each of them catches a planted fault. A copy of the RTL whose read-back multiplexer has lost its default must fail synthesis with a latch, and a copy whose `lol` flop has lost its reset must give a non-zero count of unknown outputs.
