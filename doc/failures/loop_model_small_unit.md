# Tracking gear lost the lock verdict with a 6 kHz unit at a 125 kHz fine step

## What failed

The loop model (`model/loop.py`) with a fine step of 125 kHz and a proportional unit of 6 kHz, σ of 0.1 ps at the detector and GEAR_TRK alpha 5 beta 1. In tracking the edge error swung by 8 to 12 ps peak to peak in a cycle of about 100 reference cycles, with runs of 40 to 60 equal decisions, so the last 32 cycles often held fewer than 8 decisions of one sign. With the chosen acquisition gear (alpha 2, beta 5, window 512, threshold 8), 35 of 155 runs over start errors of -300 ps to +1.2 ns failed the lock verdict. No acquisition gear in a search of 825 candidates passed every run at this corner.

## Cause

The tracking gear applies the integral as its integer part plus a centre of 1, 3, 5 or 7 units set by the top two fraction bits. With a 6 kHz unit the four centres cover 6 to 42 kHz of a 125 kHz LSB, so the frequencies that the integral can apply leave a gap of 89 kHz between centre 7 of one code and centre 1 of the next. One unit either side of the centre cannot reach a frequency inside that gap, and the integral moves through it only at 1/32 LSB a cycle while the phase runs off. The loop then behaves like an integral-only bang-bang loop with a coarse quantiser and holds a large limit cycle.

## Fix

None in the gears. GEAR_TRK alpha 6 and alpha 7 failed nearly as often (6 and 7 of 24 runs in a shorter sweep with GEAR_ACQ alpha 3 beta 8, against 10 of 24 at alpha 5), and a faster integral (alpha 3 or 4) made the swing larger. With the chosen acquisition gear and a 125 kHz step the model failed 14 of 155 runs with a 7 kHz unit, 1 with 8.5 kHz and none with 10 kHz, so the proportional unit must be at least 0.08 of the fine LSB in every band at every corner. The acquisition gear was chosen over the corners (55, 6), (55, 12), (74, 8.5) and (125, 12) kHz, which meet that ratio.
