# dco_prop_tb.sp no longer reaches the band nearest 3.2 GHz

## What failed

After the proportional unit was resized (commit 2531cee), `benches/dco_prop_tb.sp` at tt searched bands 20 to 31 and kept band 31, at 3.311 GHz with fine code 128 and four units, because every band it searches now runs above 3.3 GHz on the schematic core (band 20 at 3.438 GHz). Its windows then disagreed by 14.8 to 15.1 kHz in every unit run and 30.8 kHz at fine code 0, with crossing residuals of 68 to 137 fs, against under 10 fs for a clean run (`doc/failures/dco_prop_grid_beat.md`). The same deck at ss_hot and ff_cold read window spreads of about 40 and 129 kHz in its first unit runs.

## Cause

The deck's band range dates from a core whose band 27 ran at 3.2035 GHz. The schematic core now runs about 180 MHz above the extracted one (band 25 is at 3.379 GHz here and at 3.2 GHz in the `blocks` bench on the extracted core), so 3.2 GHz lies below band 31, and near 3.3 GHz the 6.25 ps step beats with the period.

## Fix

The deck no longer searches a fixed range (commit b41fe76). It starts at band 40, repeats that run to take its common mode, and moves one band a run towards 3.2 GHz until the frequency has passed it, and it keeps the nearest band of those run. It stops with an error if it leaves codes 0 to 63. On the schematic core the search kept band 43 at tt (3.1951 GHz, with band 42 at 3.2053 GHz), band 37 at ss_hot (3.2055 GHz, band 38 at 3.1944 GHz) and band 45 at ff_cold (3.2034 GHz, band 46 at 3.1949 GHz). The ss_hot and ff_cold searches were run in copies of the deck cut before its long runs, at ss_hot in a form that did not yet repeat its first run, which does not change the band kept there.

The long runs now take their step from the kept band, so that its period is 50.382 steps (6.21213 ps at tt), and they are led in as `doc/failures/dco_prop_bench_preset_memory.md` describes (commit 3152d20). The window spreads of 15 kHz in band 31 were the same in every unit run, as the drift of that note is, and they were not looked at again. At tt (commit 3152d20, 2426 s of CPU) the deck read a unit of 15.71 kHz and a mean LSB of 80.77 kHz (0.194 LSB a unit). The windows of every run differed by 22.9 to 23.1 kHz because of that drift, but the steps read in the two windows agreed within 0.07 kHz, and with a quadratic term in the fit the unit runs left residuals of 1.1 to 1.4 fs. At ff_cold (same commit, band 45, 6.19611 ps, 2606 s of CPU) it read a unit of 16.71 kHz and a mean LSB of 76.39 kHz (0.219 LSB a unit), with windows 113.5 to 113.9 kHz apart, steps that agreed within 0.35 kHz between the windows and residuals of 4.4 to 5.3 fs with quadratic and cubic terms in the fit. The ss_hot long runs were not run.
