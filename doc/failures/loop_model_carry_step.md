# Tracking jitter grows where the target lies in a fine step wider than the proportional reach

## What failed

The loop model (`model/loop.py`) with the per-bit DCO of the synthetic tt parameters (`tests/cases/blocks_synthetic_tt.json`, LSB 70.6 kHz, unit 8.5 kHz, σ 0.1 ps, path noise 0.05 ps) and GEAR_TRK alpha 5 beta 1. With bit 7 drawn 3 % heavy, so that the 127 to 128 step is 5 LSB (360 kHz), and the target at code 128, the tracking jitter was 8.3 ps against 0.125 ps at an ordinary code. A sweep of bit 7's excess with the target inside that step (run `noise/carry_synthetic_tt`) gave:

| Step at the carry | Jitter with the target in the step (estimate) |
|---|---|
| 1.0 LSB | 0.12 to 0.13 ps |
| 1.26 LSB | 0.22 ps |
| 1.64 LSB | 0.39 to 0.44 ps |
| 2.28 LSB (161 kHz) | 0.80 to 1.00 ps |
| 3.56 LSB | 2.2 to 3.0 ps |

The same target at code 150, away from the carry, gave 0.125 ps in every case.

## Cause

The tracking gear reaches the frequencies between two codes only through the centre units (1, 3, 5 or 7 from the integral's top fraction bits) and one unit either side, 0 to 8 units or about one LSB. A step wider than that leaves a gap that no code and unit setting can apply, so the integral toggles across the carry and the phase runs a limit cycle whose size grows with the gap. This is the gap of `loop_model_small_unit.md`, opened here by the carry instead of a small unit.

## Fix

None in the model. The `fine_step` row allows 150 kHz, about 2.1 LSB at a 70 kHz LSB, which costs about 0.8 ps of the 1.5 ps jitter limit at the worst carry. `model.blocks` now prints `jitter_carry_ps`, the jitter with the target moved into the band's largest step, beside `jitter_ps`, so each corner shows that cost. Keeping the carries within about 1.3 LSB in the bank, or a 16-unit proportional bank whose centre spans two LSB, would close the gap.
