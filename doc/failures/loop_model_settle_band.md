# The model's settling time read 31.9 % off at tt on a ±10 ps band

## What failed

The clean-clone CI run of `signoff run signoff/pll.toml` (loop bench, settling run, schematic) printed `settle_error_pct = 31.91` at tt, against the `model_agreement` limit of 20 %: the model settled within ±10 ps of the balance point at cycle 32 and the settling run at cycle 47. At ss_hot (137 against 137) and ff_cold (43 against 42) the same figure agreed.

## Cause

The figure was the last entry into a ±10 ps band, and at tt that band lies inside the bang-bang overshoot. Read from the two records, the settling run's edge error falls from +148.7 ps by 3 to 6.4 ps a cycle and is +0.6 ps at cycle 33 and -5.7 ps at cycle 34. The detector's flip at cycle 34 acts on cycle 36, so the error overshoots to -12.1 to -13.0 ps and re-enters the band only at cycle 47. The model runs the same trajectory within 1.8 ps (it is 1.2 to 1.8 ps ahead from cycle 25 on). It reaches -0.5 ps one cycle earlier, so its overshoot stops at -7.2 ps, inside the band. The cycle-to-cycle slew of the transistor record scatters by about ±0.4 ps, so which side of 10 ps the overshoot lands on is decided by a fraction of a picosecond at the crossing. The figure then jumps by some 15 cycles, while the model is off by a fifth of a cycle.

## Fix

The settling time of the phase step is now the instant, interpolated between the two cycles around the sign change, at which the edge error first reaches the balance point (`edges.balance_crossing`, tested on slews of known rate from both sides, on one that never crosses, and on garbled input). This is the end of the slew that removes the step. The overshoot and limit cycle that follow are judged by the lock verdict. Read again from the same CI records (not rerun): tt 32.91 against 33.09 cycles (0.55 %), ss_hot 65.11 against 65.26 (0.22 %), ff_cold 45.51 against 44.80 (1.58 %). The band counts are still printed beside the figure as `model_band_settle_cycles` and `settling_band_settle_cycles`, and they are not judged.
