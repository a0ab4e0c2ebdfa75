# dco_prop_tb.sp runs remember their preset and drift

## What failed

With the band search moved (commit b41fe76), the first long run at tt read a step of 6.27 kHz from 0 to 1 unit, against 15.55 to 16.24 kHz for the next three steps (band 43, fine code 128, 6.25 ps, schematic core). The 0-unit run was the only one whose common-mode preset came from a 40 ns run and not from a 1 µs run. In the same runs the two windows of every run differed by 22.6 to 22.7 kHz with crossing residuals of 105 to 106 fs.

Scratch decks (not committed, cells of commit 77b8ca1, schematic core, 6.25 ps) showed how far the preset reaches. At ff_cold in band 40 (fine 128, four units, 40 ns runs), presets of 1.10, 1.13, 1.14 and 1.20 V gave 3.23718, 3.24496, 3.24703 and 3.25536 GHz, while the common mode read over 20 to 40 ns moved only from 1.1382 to 1.1451 V. In band 45 with no unit, 1 µs runs preset at 1.1421, 1.1431 and 1.1521 V read 3.203156 GHz, 183 kHz higher and 1.730 MHz higher, the same in both windows of 199 ns. The first run of a walk from the default preset of 1.1 V read band 40 at 3.23718 GHz, and the same band read 3.24668 GHz once preset from that run.

## Cause

The preset sets the tank's common mode, and with it the tail node, at the start of each run. When the tank settles, the tail's step couples onto the filtered tail gate (nbias), whose filter has a time constant of about 67 µs (`doc/blocks/dco_bias.rst`). That charge holds the tail current, and the tank frequency, off for far longer than a run, as in `doc/failures/loop_start_common_mode.md`. The deck handed on the common mode of the run before, rounded to six digits, so a run that followed a different setting or a shorter run started from a preset that was off by tens to hundreds of microvolts.

The window spreads are the charge decaying, not a beat with the time grid. A fit of the crossing times with a quadratic term left 0.5 fs rms in the tt runs at 6.25 ps and 1.0 fs at a 6.212 ps step, where the plain period fit left 105 to 107 fs. The tank rises by about 58 kHz a microsecond at tt, the same in every run. At ff_cold (band 45, 6.25 ps, 3.2032 GHz) it falls by about 300 kHz a microsecond, and 46 to 66 fs remain after the quadratic term, which is a beat with the grid.

## Fix

Every run is preset from the common mode of a run at nearly the same setting, handed on in whole millivolts and microvolts (commits b41fe76 and 3152d20). The walk repeats its first band. In the kept band two 40 ns runs and one 1 µs run with no unit (`lead_0.txt`) come before the written runs, and a 40 ns run comes before each fine code. The long runs place the kept band's period at 50.382 steps, away from the beat. At tt (commit 3152d20) the 0-unit run then read 9.82 kHz above the lead-in run at the same setting, whose preset was 32 µV lower, and the steps from 0 to 5 units read 15.63 to 16.53 kHz. At ff_cold the 0-unit run read 12.1 kHz below its lead-in run, whose preset was 68 µV higher, about 0.18 kHz per µV, and at 6.19611 ps the residuals after the drift fell to 4.4 to 5.3 fs.

The drift itself is left in the runs. It is common to every run at a corner, so it cancels from the unit and the LSB, which are differences taken over the same windows. The steps read in the two windows agreed within 0.07 kHz at tt and within 0.35 kHz at ff_cold.

A preset of the tail node as in the loop decks does not remove the drift. In a scratch copy of the deck at tt (band 43, no unit, 6.21213 ps, tail preset at its mean in oscillation of 0.5044 V) the tank ran at 3.211366 GHz with a common mode of 1.1152 V, 16.1 MHz and 9.2 mV above the deck's own 0-unit run, and fell by 78.8 kHz between the windows (364 fs). Neither start is the steady state, in which nbias sits at the diode's voltage, so the absolute frequencies of the deck, and with them the choice between two bands near 3.2 GHz, are uncertain by up to that much. nbias was not recorded in these runs, and a start that presets it is open.
