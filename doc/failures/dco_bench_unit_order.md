# The dco bench stopped on the proportional unit read out of order

## What failed

With every proportional unit read in band 32 (commit c630537), the `dco` bench at tt gave steps of 18.87, 19.07, 18.61, 30.30, 2.72, 17.29, 17.54 and 16.56 kHz from 0 to 8 units at fine code 0, and 14.94, 16.34, 16.53, 25.85, 5.23, 16.32, 16.06 and 15.58 kHz at ss_hot. The largest unit then read 30.3 kHz at tt and set a units_per_lsb of 2. At ff_cold (commit e2111c4, same bench) the step from 4 to 5 units came out negative, the bench stopped with "a proportional unit does not lower the frequency", and no `dco` row had a figure at that corner.

## Cause

The code with four units is read last among the units, next to code 1 of the carry pair that it belongs to, so five readings of the tank's drift lie between it and the codes with three and five units. The drift falls on the two steps either side of it with opposite signs, and their sum, 33.0 kHz at tt and 31.1 kHz at ss_hot, is close to two units.

## Fix

The two steps either side of the four-unit code are each taken as their mean before the check (commit fa3da13). From the same runs, tt then reads 16.51 kHz for both and a largest unit of 19.07 kHz, and ss_hot 15.54 and 16.53 kHz. The ff_cold bench was run again on the fixed code.
