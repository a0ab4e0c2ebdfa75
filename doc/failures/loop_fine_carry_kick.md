# Loop bench's check run at ff_cold: a correction across bit 6's carry read 0.66 of its size

## What failed

`signoff sim signoff/pll.toml loop --corner ff_cold` (the loop decks with the tank's common mode preset, reltol 1e-4 and vntol 1e-11, on the code of commit 3ef1d8b with this session's changes) started at band 21, fine code 209. The check run's first stage swung the fine code between 191 and 225. The correction of edge 16, from 191 to 224, read +1.939 ps of period against +2.953 ps fitted (0.657), one size error, so `check_passed = 0`. The other nine corrections read 0.86 to 1.10 of their fitted sizes. The same run read the proportional unit on transistors at 12.27 kHz against 9.99 kHz fitted (1.229), the second miss of `locked`.

## Cause

191 to 224 turns bit 6 on and bits 0 to 4 off. Bit 6's switching kicks vcm (-2.0 mV, 9 ns to within 1 mV at ff_cold on `benches/dco_bias_tb.sp`, `doc/blocks/dco_bias.rst`), and the fine bank's varactor gates follow vcm. Read in 2.5 ns parts after the reference edge, that cycle's frequency moved -566, -472, -645 and -692 kHz from the held frequency and reached about -850 kHz only in the next cycle, so the cycle that the check reads held about two thirds of its correction. The kick is a property of the DCO, and the loop tolerates it (the settling run and the whole-loop runs lock), but the check, which reads one cycle at a time, cannot tell it from a wrong step.

The unit's miss was the reading's, not the circuit's: the same tank run with a fixed step read the unit at 8.75 kHz (`doc/failures/loop_unit_reading.md`).

## Fix

- The bench starts where the first stage's swing stays inside one block of 64 codes: a start fine code whose remainder by 64 lies from 20 to 44 (`loop.clear_of_carries`). Where the target's code is not, the bench first takes the nearest clear code of the same band within six codes, about 0.4 MHz (`loop.nudged_code`, printed as `start_nudge_codes`), which puts the start that far off the target; failing that, a neighbouring band whose code is clear, from the band table moved by the deck's offset, is measured on the whole deck in a held run of its own and its fine code set from that run (`loop.clear_band_code`). The bench prints `start_band_moved_for_carry`. Where neither exists the start stays where it is: at ss_hot the start code 131 lies 3 codes above bit 7's carry, and its check run passed across it (ratios 0.93 to 1.01, clean-clone CI run of commit 704cb79). Tests cover each rule.
- The unit is read from two static tank runs, one unit on and all eight on (`doc/failures/loop_unit_reading.md`).

Not fixed: the kick of the fine bank's large carries on vcm itself. The pending row `fine_carry_kick` carries it.

## Third attempt

On commit 2d789b2 (`signoff sim`, ff_cold, core extracted) the start was nudged by 3 codes to 212, clear of bits 6 and 7, and the unit read 0.953 of its fitted value. The settling run locked (0.76 % model agreement), but the check run swung between 194/195 and 227/228, and the two corrections from 194 or 195 to 227, which turn bit 5 on, read 0.651 and 0.754 of their fitted sizes (+1.918 and +2.219 ps against +2.945 ps); the other eight read 0.91 to 1.07. So bit 5's carry kicks the tank the same way at ff_cold, and a start clear of every carry that the first stage's swing of about 33 codes could cross does not exist in a block of 32 codes. `lock` therefore stays missed at ff_cold after three recorded attempts (the first, at reltol 1e-5, in `doc/failures/dco_tail_flicker.md`) and stands in `signoff/pending` with these figures. What would mend it is the circuit: the fine bank's kick on vcm (its decoupling or the varactor gates' bias path), measured first on `benches/dco_bias_tb.sp` at ff_cold.
