# dco_prop_tb.sp no longer reaches the band nearest 3.2 GHz

## What failed

After the proportional unit was resized (commit 2531cee), `benches/dco_prop_tb.sp` at tt searched bands 20 to 31 and kept band 31, at 3.311 GHz with fine code 128 and four units, because every band it searches now runs above 3.3 GHz on the schematic core (band 20 at 3.438 GHz). Its windows then disagreed by 14.8 to 15.1 kHz in every unit run and 30.8 kHz at fine code 0, with crossing residuals of 68 to 137 fs, against under 10 fs for a clean run (`doc/failures/dco_prop_grid_beat.md`). The same deck at ss_hot and ff_cold read window spreads of about 40 and 129 kHz in its first unit runs.

## Cause

The deck's band range dates from a core whose band 27 ran at 3.2035 GHz. The schematic core now runs about 180 MHz above the extracted one (band 25 is at 3.379 GHz here and at 3.2 GHz in the `blocks` bench on the extracted core), so 3.2 GHz lies below band 31, and near 3.3 GHz the 6.25 ps step beats with the period.

## Fix

Not made. The unit was sized from runs of this deck cut to 0 and 8 units in band 27 (3.355 GHz, window spreads of 3.5 to 5.1 kHz, residuals of 10 to 13 fs), and the unit on the extracted core at the start code is read by the `blocks` bench and, in band 32, by the `dco` bench. The deck's band range and step must be moved before its figures are used again.
