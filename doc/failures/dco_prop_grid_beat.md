# Proportional steps read through a beat with the time step

## What failed

The first run of `benches/dco_prop_tb.sp` at tt (band 27, fine code 128, the quarter-LSB divider, a fixed step of 6.25 ps) read no unit at 3.204104 GHz in a window from 160 to 280 ns and at 3.204126 GHz from 280 to 400 ns, 21.8 kHz apart. Eight units read 1.6 kHz apart. The crossing times scattered 84 to 116 fs rms about the fitted period. Fine code 0 in the same run scattered 1.2 fs, and its two windows agreed within 9 Hz.

## Cause

The tank frequency was modulated by its beat with the time grid, not by a bias node that had yet to settle. Averaged over blocks of 32 cycles, the frequency with no unit swung by ±30 kHz with a period of about 200 ns, and with eight units by about as much with a period of 80 ns. A 3.2 GHz cycle is exactly 50 steps of 6.25 ps, and both settings ran about 4 MHz above 3.2 GHz. The same setting run for 1 µs at 6.195 ps showed no modulation (every block within ±1 kHz, 2 to 6 fs rms), and its windows agreed within 0.06 kHz from 160 ns on. The beat also shifts the mean, which was 9.9 kHz higher at 6.25 ps than at 6.195 ps for no unit and 6.5 kHz higher for eight units.

## Fix

The runs are 1 µs long and are read in two windows of 399 ns from 201 ns, which span several beat periods. Every setting is also run at 6.195 ps as a check, and the rms residual of the fit, which `benches/period.py` prints, marks a run that carries the beat. With the final divider the beat at 6.25 ps is ±12 kHz at about 16 MHz in band 27 at tt (29 fs rms), and the unit and every single step agree with the 6.195 ps run within 0.07 kHz. The largest beat left is on fine code 0 at ff_cold (3.2046 GHz, 144 fs rms), where the mean LSB differs from the 6.195 ps run by 0.06 kHz.

Since commit 3152d20 the long runs take a step that places the kept band's period at 50.382 steps, near the 6.195 ps runs above. At a fixed 6.25 ps, ff_cold band 45 (3.2032 GHz, no unit, schematic core, a scratch copy of the deck) left 46 to 66 fs after a quadratic term had taken out the drift of its preset (`doc/failures/dco_prop_bench_preset_memory.md`), while tt band 43 (3.1952 GHz) left 0.5 fs. Part of the residual that this note counts as the beat can be that drift, which a straight period fit also turns into tens of fs.
