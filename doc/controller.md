# Controller

The controller is not built yet. This page holds the rules that its SystemVerilog and its logic bench must follow, so that they are written down before the code.

## Sequence

The controller runs on the reference clock and counts `ckdiv2` (VCO/2) in its own domain, in a window gated across from the reference domain, and reads the count back through a synchroniser.

| Step | Action | Time |
|---|---|---|
| Bias | `en` and `hold` high, wait 64 reference cycles for the bias and for C1 | 256 ns |
| Band search | Binary search over four band bits with C1 at the centre preset, then a fresh count of the found band and of its upper neighbour, keeping the nearer. Each trial waits 2 cycles, counts 16 and reads back in 2. At target the count is 112, 128 or 144. | 480 ns |
| Gain | 64-cycle counts with the pump forced up and forced down, each after 12 cycles of settling | 624 ns |
| Close | Forcing off, `hold` low, the loop acquires | about 1 us |
| Lock | `locked` asserts as described below | |

A target is unreachable when band 15's forced-up count is still below it, or band 0's forced-down count is still above it. The controller then sets `cal_fail` and stops with `hold` high.

## Lock and loss of lock

You must not judge lock from a single window, because a frequency error below one count in a window never shows. The lock detector counts `ckdiv2` without gaps between windows and accumulates the difference between each window's count and its target.

- `lol` asserts, and `locked` is withheld, when the magnitude of the accumulated difference exceeds two counts.
- `locked` asserts no earlier than the time after which the phase error stays within 10 ps. The lock time quoted for the product is measured to that point, not to the first exact count.
- With `relock` set, `lol` restarts the sequence from the Bias step, which gives C1 its 64 cycles to return to the preset.

The logic bench must include a case with a VCO held 0.7 % off frequency at N = 16, where `lol` must assert and `locked` must stay low.
