# Tank locked to the time grid of the dco bench

## What failed

At ff_cold the `dco` bench (schematic) read the step from fine code 63 to 64 of band 0 anywhere from 50 to 146 kHz in windows of 32 cycles, with codes held constant for 400 ns. Held in one transient with the bias carried from code to code, the two codes settled to the same frequency, 3.4836788 GHz, and the rms residual of a period fitted to their zero crossings fell to 0 fs. That is exactly 46 steps of 6.25 ps a cycle after trap's warping. The same codes at a fixed step of 6.2 ps ran 98.3 kHz apart, with a residual of 6 fs.

## Cause

With trap at a fixed step, the simulated tank is pulled towards a period of a whole number of steps. In band 0 at ff_cold the codes whose period came within about 0.06 steps of 46 steps read up to 155 kHz away from the same codes run at 6.21, 6.18 and 6.16 ps (once the offset between steps is removed), and codes 56 and 60 locked onto the grid. Further away the crossings beat with the grid, which is the spread that the 32-cycle windows saw. The pull is strongest at ff_cold, where the differential waveform carries the most harmonics (the 13th is 52 dB down, against 84 dB at tt). At tt the band ends within 0.1 steps of the grid still differed between the two halves of their window by up to 96 kHz, against 1 to 12 kHz elsewhere. Half-integer counts of steps showed no pull.

Tighter Newton tolerances are no cure. At reltol 1e-6 the lock was unchanged, and at reltol 1e-7 the solver cut the step at several hundred time points, so the warping correction no longer held and the frequency read 4 MHz high.

## Fix

The bench keeps the fixed step, and every reading gives its steps a cycle. A pair of band ends with a period within 0.05 steps of a whole number at 6.25 ps is run again at 6.1881 ps (50.5 steps a cycle at 3.2 GHz), and a band whose carry pairs come within 0.1 steps of the grid is run at the step nearest 6.25 ps that puts the middle of the band at half a step. The bench stops with an error if a carry code is still within 0.1 steps of the grid. The two codes of a step or of an overlap are always taken at the same step, because the warping correction leaves an offset of about 19 kHz for a change of step of 0.9 % (band 0, ff_cold).
