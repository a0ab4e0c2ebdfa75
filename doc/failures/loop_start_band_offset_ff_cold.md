# Loop bench started 2.47 MHz off at ff_cold and its settling run did not lock

## What failed

`signoff sim signoff/pll.toml loop --corner ff_cold` on the code of commit 3ef1d8b with the loop's transistor decks at reltol 1e-4 and vntol 1e-11 printed `start_offset_khz = -2471.5`. Its settling run, started there, did not lock in 450 cycles (`settling_locked = 0`, 32 late decisions of the last 32). The run of commit 0121ef6's deck at reltol 1e-5 had shown the same 2.5 MHz start.

## Cause

The first held run, at band 21 and fine code 124, read 3.379 MHz above the band table's value for that code (`deck_offset_mhz`). The bench then chose the codes again from the band table less that offset, and the table put the target in band 22 at fine code 98. But band 21 was the first band of the table's pass, which starts without a neighbour's presets: the table read bands 21 and 22 only 5.15 MHz apart against about 7.3 MHz between the other neighbours at ff_cold, so band 21 read about 2.2 MHz low, and the offset measured on it did not hold on band 22.

That a warm start 2.5 MHz off does not lock in the settling run is the known limit of the warm start (pending row `warm_start`), not a fault of the bench.

## Fix

`loop.next_code` keeps the band that the held run measured and moves only the fine code, by the measured frequency and the fitted fine step, wherever that code lies inside the fine range less its margin of 24 codes. Only a target beyond the band's fine reach falls back to the band table moved by the offset. Tests: a band read 3 MHz high or low at fine code 100 gives codes 150 and 50 in the same band, a target beyond the fine reach gives the table's choice, and a step that is not positive fails.
