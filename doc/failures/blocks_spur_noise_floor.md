# The reference spur row read the noise in one bin

## What failed

`ref_spur_dbc` printed -101.0, -106.6 and -95.8 dBc at tt, ss_hot and ff_cold (`blocks` bench, commit adf5306), and the row could not fail. On an earlier core the figure fell from -117.3 to -127.3 dBc with a record four times longer, and to -182.7 dBc with the tank noise off, which is how noise in a bin that narrows with the record behaves and not how a line behaves (finding D7).

## Cause

The figure was the 100 MHz Fourier coefficient of the phase grid over 8192 cycles, with nothing beside it to say whether it was resolved. The kicks in the model came only from code changes, and a cleared bit or unit was taken as the opposite of its set, so in steady tracking they cancel over the record and nothing repeated every cycle. The bench measured only the set transitions, and no deck clocked the code register with unchanged data or the detector against its divided clock.

## Fix

`ref_spur_dbc` is now the 100 MHz component of the synchronous average of the phase grid over the record, and `ref_spur_floor_dbc` beside it is the standard error of that component from the spread of 16 batch means of the per-cycle coefficients, the level that the record's noise alone would leave (`model/spectrum.py`, `folded_grid`). A second run with the tank's noise off prints `ref_spur_quiet_dbc` and its floor. The kick deck of the `blocks` bench now sets and then clears every line, and the model takes each clear with its own measured shape. A new deck clocks the code register, the capture flop and the detector every cycle with the data unchanged against a run whose reference is held, and the model adds that repeating kick to every cycle of its phase grid and its divided edges.

## Result

On the bench of commit c2bd942 (core extracted), `ref_spur_dbc` read -99.4, -104.3 and -99.0 dBc against floors of -103.5, -107.8 and -98.9 dBc at tt, ss_hot and ff_cold, so with the tank's noise the line is still not resolved. With the tank's noise off the line is -114.7, -118.8 and -106.3 dBc, 13.8, 4.9 and 23.5 dB above its floor, set at tt by the difference between the unit's set and clear waveforms (`doc/blocks/loop_model.rst`). The row now fails if a kick that repeats every cycle grows past -40 dBc, because such a kick adds a line that the average keeps while the noise falls away with the record.
