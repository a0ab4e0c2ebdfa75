# Loop bench's check run at ff_cold: a correction across bit 6's carry read 0.66 of its size

## What failed

`signoff sim signoff/pll.toml loop --corner ff_cold` (the loop decks with the tank's common mode preset, reltol 1e-4 and vntol 1e-11, on the code of commit 3ef1d8b with this session's changes) started at band 21, fine code 209. The check run's first stage swung the fine code between 191 and 225. The correction of edge 16, from 191 to 224, read +1.939 ps of period against +2.953 ps fitted (0.657), one size error, so `check_passed = 0`. The other nine corrections read 0.86 to 1.10 of their fitted sizes. The same run read the proportional unit on transistors at 12.27 kHz against 9.99 kHz fitted (1.229), the second miss of `locked`.

## Cause

191 to 224 turns bit 6 on and bits 0 to 4 off. Bit 6's switching kicks vcm (-2.0 mV, 9 ns to within 1 mV at ff_cold on `benches/dco_bias_tb.sp`, `doc/blocks/dco_bias.rst`), and the fine bank's varactor gates follow vcm. Read in 2.5 ns parts after the reference edge, that cycle's frequency moved -566, -472, -645 and -692 kHz from the held frequency and reached about -850 kHz only in the next cycle, so the cycle that the check reads held about two thirds of its correction. The kick is a property of the DCO, and the loop tolerates it (the settling run and the whole-loop runs lock), but the check, which reads one cycle at a time, cannot tell it from a wrong step.

The unit's miss was the simulator's: at reltol 1e-4 the tank's frequency read over 10 ns wandered by about 44 kHz rms at ff_cold, and the same tank run with a fixed step read the unit at 8.75 kHz. At reltol 3e-5 the first held run's frequency followed a smooth settling (17 kHz rms about it, trend included, against 44 at 1e-4).

## Fix

- The bench starts where the first stage's swing stays inside one block of 64 codes: a start fine code whose remainder by 64 lies from 18 to 46 (`loop.clear_of_carries`). Where the band that the first held run measured needs a code outside that, a neighbouring band whose code is clear, from the band table moved by the deck's offset, is measured on the whole deck in a held run of its own and its fine code is set from that run (`loop.clear_band_code`, with tests). The bench prints `start_band_moved_for_carry`.
- The unit's tank run takes reltol 3e-5, with two turns of the units in place of four.

Not fixed: the kick of the fine bank's large carries on vcm itself. The pending row `fine_carry_kick` carries it.
