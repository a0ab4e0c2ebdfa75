# Cold start at ss_hot rang in acquisition until cal_fail

## What failed

The cold-start model (`model/coldstart.py`) at ss_hot found no lock for a start error of +0.87 ns of the divider reset with every seed tried (five), and for -0.29 ns with one seed of three, and the logic bench's `cold_start_ss_hot_late` case showed the same on the RTL. The search keeps band 24, whose fine code 128 lies 4.8 MHz below 3.2 GHz. The acquisition gear (GEAR_ACQ alpha 2, beta 16) walked the integral down at 1/4 LSB a cycle for about 500 cycles while the phase error grew past 2 ns. The integral overshot into its clamp at 16, the band moved to 23 and re-centred, the integral then ran into the other clamp, the band moved back, and the third move set `cal_fail`. With the linear parameter set of the cold-start tests, a start 3 MHz off rang with the phase error swinging ±3 ns until the 20 µs acquisition limit set `cal_fail`. The logic bench showed the same in `cold_start_between_bands` (3.2 GHz half way between two bands, 5 MHz left after the search) and in the three `clamp_target` cases, where a warm start 8 MHz from the needed code moved the band the right way but rang on to the acquisition limit, which counts from the warm start through the move.

## Cause

The search leaves the DCO up to half a band step from 3.2 GHz, 4 to 5.3 MHz at the corners. The acquisition gear's proportional term (16 LSB, about 1 MHz) is smaller than that error, so it cannot hold the phase while the integral slews, and the loop acquires as an integral-only bang-bang loop. Its phase grows for the 300 cycles that the integral needs to reach the frequency, and the integral overshoots by as much again.

## Fix

Not made here, because the logic is another branch's. The seventh count has already measured the kept band's frequency error to within one count (1.56 MHz). Setting the integral at entry from that count, 128 minus the count error times 1.5625 MHz over the fine step, would start acquisition within about 1.6 MHz. A larger GEAR_ACQ.beta for the first stage is the other way.
