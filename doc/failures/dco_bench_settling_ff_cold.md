# dco bench steps not settled after a band change and at ff_cold

## What failed

On the 1.5 nH DCO the `dco` bench (schematic) read the step from fine code 254 to 255, the first pair measured after each change of coarse band, as -147 kHz in band 0 at ss_hot and -63 kHz in band 32, where the neighbouring pairs read 71 to 75 kHz. At ff_cold the steps of band 0 rose from 82 kHz at code 0 to 222 kHz at code 63 and fell to 104 kHz at code 127, and the band overlap read 24.5 %.

A direct check with 60 ns of settling a code in place of 12 ns gave +81 kHz for 254 to 255 in band 0 at ss_hot, so that reading was the bench. The same check at ff_cold gave -188, +257 and -17 kHz for the pairs 62, 63 and 64 of band 0, so at ff_cold the bench does not converge even at 60 ns.

## Cause

Three effects of the bench, none of the circuit.

- Every code was a separate transient from a recomputed operating point. The operating point puts the tank's common mode, the tail node and the bias nodes of the banks where a still tank has them, and they move to their running values over several time constants (about 9 ns at ss_hot). The first 3 ns after the start read 18 MHz low at ss_hot.
- Inside one transient a change of coarse band is slow. A switch that turns on waits until its nodes discharge from vdd through 9 to 37 kΩ, and a switch that turns off leaves its junction capacitance to follow the rising node. After band 31 to 32, band 32 still ran 6.4 MHz above its reading 45 to 60 ns after the change when 31 ns had passed at tt, and 3.5 MHz above it at 46 ns at ss_hot, and the next code showed a tail of 12 to 17 ns.
- The period was read from two zero crossings 16 cycles apart, and at ff_cold the codes of band 0 near code 63 sit where the tank is pulled onto a whole number of time steps a cycle (`doc/failures/dco_bench_grid_lock.md`).

## Fix

First attempt: the first code after every band change was run twice, the first time for 60 ns and not kept. This cleared the tt readings but not the first pair at ss_hot nor ff_cold.

Second attempt: the codes were stepped inside one transient with PWL code lines, 80 ns of settling for a new band and 12 ns for a step. It read bands 63 and 32 smoothly at tt but gave single outliers of -188 kHz (tt, band 0, 223 to 224), +229 kHz (ss_hot) and -197 kHz (ff_cold) after multi-bit transitions, so it was not kept.

Third attempt, kept: every band is its own transient from an operating point, and the fine and proportional codes of that band are stepped inside it with PWL code lines, so the fine bank's bias is carried from code to code. The operating point is preset with the common mode, the tail node voltage and a coil current scaled to the swing that the same band or its neighbour left behind, which cut the start transient at ss_hot from 18 MHz to 1.5 MHz at 3 ns and to a few kHz at 30 ns. After a change of fine code the bench waits 8 ns plus 6 ns times ln(1 + the code jump). The period is a least-squares fit to every zero crossing of the window, and the grid is avoided as in `doc/failures/dco_bench_grid_lock.md`. With these, band 0 at ff_cold reads 98.5 kHz for the pair 63 to 64, and every carry step of that band agrees within 1.6 kHz with a run that settles twice as long (20 ns plus 10 ns per ln of the jump, 16 ns windows). The rows `fine_step`, `fine_monotonic` and `band_overlap` are met at all three corners (`doc/blocks/dco_bench.rst`).
