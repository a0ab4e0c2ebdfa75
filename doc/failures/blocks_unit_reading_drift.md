# The blocks bench read the proportional unit with the tank's drift in it

## What failed

The first `blocks` runs after the unit was resized (commit c630537, core extracted) read each unit at the start code in one run from 0 to 8 units, and gave 19.9 to 22.4 kHz at tt (code 168), 17.6 to 20.5 kHz at ss_hot (code 89) and 33.0 to 35.3 kHz at ff_cold (code 93), 2.2, 2.0 and 3.2 times the mean units of commit adf5306. The same run with the 3.25 um shunt of adf5306 put back (its netlist otherwise unchanged) read 13.3 kHz at tt and 22.9 kHz at ff_cold, against 9.66 and 10.77 kHz in the old bench, which read 0 and 8 units at code 128 in the weights run. The ff_cold run then stopped, because the smallest step of the fitted fine curve over the whole clamp was negative (-11.1 kHz), and the ratio that sets GEAR_TRK.units_per_lsb cannot be taken from it.

## Cause

The unit run starts with a jump of some 40 fine codes from the lead-in, and the tank keeps drifting after it. In 4 ns bins of the ff_cold run the frequency fell by 8 to 12 kHz within each 44 ns reading and stepped by 24 to 30 kHz at each unit, so every rising step carried the drift of one reading. A second run from 8 to 0 units (commit 4ec434b) gave steps of -0.1 to -4.1 kHz at ff_cold, a drift larger than the unit, and the bench stopped on that run's own check. The fitted curve's steps at the large carries are not reliable enough to give the smallest step of a band.

## Fix

Each unit is the mean of its step in the rising and in the falling run, which cancels a drift that is the same in both, and half their difference is printed (`unit_drift_hz`, 5.45 kHz at tt and 3.38 kHz at ss_hot). Only the mean must fall (commit b915ffd). The ratio takes the smallest step of the fitted curve within 8 codes of the start code. With the mean, the units at the start code are 14.4 to 16.8 kHz at tt and 14.0 to 16.8 kHz at ss_hot. The drift itself, and whether the unit depends on the fine code, were not looked into further.
