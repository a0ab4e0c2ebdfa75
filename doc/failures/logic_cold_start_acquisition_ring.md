# Cold start at ss_hot rang in acquisition until cal_fail

## What failed

The cold-start model (`model/coldstart.py`) at ss_hot found no lock for a start error of +0.87 ns of the divider reset with every seed tried (five), and for -0.29 ns with one seed of three, and the logic bench's `cold_start_ss_hot_late` case showed the same on the RTL. The search keeps band 24, whose fine code 128 lies 4.8 MHz below 3.2 GHz. The acquisition gear (GEAR_ACQ alpha 2, beta 16) walked the integral down at 1/4 LSB a cycle for about 500 cycles while the phase error grew past 2 ns. The integral overshot into its clamp at 16, the band moved to 23 and re-centred, the integral then ran into the other clamp, the band moved back, and the third move set `cal_fail`. With the linear parameter set of the cold-start tests, a start 3 MHz off rang with the phase error swinging ±3 ns until the 20 µs acquisition limit set `cal_fail`. The logic bench showed the same in `cold_start_between_bands` (3.2 GHz half way between two bands, 5 MHz left after the search) and in the three `clamp_target` cases, where a warm start 8 MHz from the needed code moved the band the right way but rang on to the acquisition limit, which counts from the warm start through the move.

## Cause

The search leaves the DCO up to half a band step from 3.2 GHz, 4 to 5.3 MHz at the corners. The acquisition gear's proportional term (16 LSB, about 1 MHz) is smaller than that error, so it cannot hold the phase while the integral slews, and the loop acquires as an integral-only bang-bang loop. Its phase grows for the 300 cycles that the integral needs to reach the frequency, and the integral overshoots by as much again.

## Fix

The integral is now preset at the entry into acquisition from the count of the band kept, 128 + 24 · (N − 2048), 24 codes a count being the middle of the 23.2 to 26.7 of the parameter sets. In the cold-start model the preset lies within 15 LSB (0.9 MHz) of the needed code at tt and within 1.5 LSB at ss_hot and ff_cold, and every corner and start error locks, the worst at 42.78 µs (tt), 42.48 µs (ss_hot) and 42.97 µs (ff_cold) from the release, all at the latest start error of 0.87 ns.

A band move re-centred the integral at 128 with the phase error that the old band had built up, and in the `clamp_target` cases the loop rang on in the new band until the time-out. After a move the new band is now counted in the same way before acquisition starts again with the divider reset for one cycle and the integral preset from that count, and the time-out restarts with the move. The move costs 533 cycles. In the logic bench `clamp_target_1`, `_7` and `_254` lock 1784, 1240 and 1208 cycles after the warm start, and the ring of the warm start itself, 8 MHz off, ends at the move.
