# Impulse sensitivity sampled at a few phases

The first `blocks` bench gave an impulse sensitivity whose mean over the cycle was -0.665 at ss_hot and -0.626 at ff_cold against an rms of 0.883 and 0.632, and an rms of 1.17 at tt (schematic, runs `run3_tt`, `run3_ss_hot` and `run3_ff_cold` of the bench at commit bb08d62). The model turned the mean into flicker upconversion and lost lock.

Cause: the kicks were meant to step across the cycle by 1/24 of a period from kick to kick, spaced 5 ns plus 1/24 of the period of `band_frequency_hz`. That period comes from the tuning runs, and the ISF deck ran its tank about 4 MHz lower (3.19939, 3.19450 and 3.19163 GHz). The 5 ns held 15.997, 15.973 and 15.958 periods, so the kicks moved by 0.039, 0.014 and -0.0002 of a cycle each instead of 0.042. At ss_hot the 24 kicks covered 0.27 to 2.33 rad and at ff_cold all fell at 0.85 rad, where every kick retards the phase, and the model's cycle mean joined them to the rest of the cycle with straight lines.

A second error came from the steps themselves. Each kick also leaves a frequency change that decays over tens of nanoseconds, and in the records these changes summed to edge-shift slopes of up to 42 fs/ns at tt. The mean shift over the 2 ns after a kick less the mean before it takes in that slope over the 4 ns between the two windows' centres, which raised the rms at tt by about 18 % over a line fitted to each interval of the same records.

Fix (bench at commit 9de5051): a still run comes first, and the kicks are placed from its own rising crossings at exactly i/24 of the local period, 6 ns apart. The kicks are 1 % of `q_max_c` measured in that run. The kicked deck runs once with positive and once with negative kicks, and the odd half of their difference is used, so a drift common to both and the even-order response cancel. The step is the jump between the lines fitted in each interval from 2 ns after a kick, so the frequency change left by a kick goes into the slope.

With the fix the mean over the cycle was +0.0008 at tt, +0.0017 at ss_hot and +0.0001 at ff_cold against an rms of 1.05, 0.98 and 1.08, with the kicks at exactly i × 15° (schematic, runs `/work/runs/isf/run1_tt`, `run1_ss_hot` and `run1_ff_cold`, `doc/blocks/blocks.rst`). The rms stays above 0.71 because a kick's amplitude disturbance turns into phase within 1 ns, a part in -sin φ of 1.0 to 1.2 beside the part in cos φ of 0.89 to 0.94.
