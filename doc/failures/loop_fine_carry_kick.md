# Loop bench's check run at ff_cold: a correction across a large fine bit read 0.66 of its size

## What failed

`signoff sim signoff/pll.toml loop --corner ff_cold` (the loop decks with the tank's common mode preset, reltol 1e-4 and vntol 1e-11, on the code of commit 3ef1d8b with this session's changes) started at band 21, fine code 209. The check run's first stage swung the fine code between 191 and 225. The correction of edge 16, from 191 to 224, read +1.939 ps of period against +2.953 ps fitted (0.657), one size error, so `check_passed = 0`. The other nine corrections read 0.86 to 1.10 of their fitted sizes. The same run read the proportional unit on transistors at 12.27 kHz against 9.99 kHz fitted (1.229), the second miss of `locked`.

## Cause

191 to 224 turns bit 6 on and bits 0 to 4 off. Bit 6's switching kicks vcm (-2.0 mV, 9 ns to within 1 mV at ff_cold on `benches/dco_bias_tb.sp`, `doc/blocks/dco_bias.rst`), and the fine bank's varactor gates follow vcm. Read in 2.5 ns parts after the reference edge, that cycle's frequency moved -566, -472, -645 and -692 kHz from the held frequency and reached about -850 kHz only in the next cycle, so the cycle that the check reads held about two thirds of its correction. The kick is a property of the DCO, and the loop tolerates it (the settling run and the whole-loop runs lock), but the check, which reads one cycle at a time, cannot tell it from a wrong step.

The unit's miss was the reading's, not the circuit's: the same tank run with a fixed step read the unit at 8.75 kHz (`doc/failures/loop_unit_reading.md`).

## Fix

- The bench starts where the first stage's swing stays inside one block of 64 codes: a start fine code whose remainder by 64 lies from 20 to 44 (`loop.clear_of_carries`). Where the target's code is not, the bench first takes the nearest clear code of the same band within six codes, about 0.4 MHz (`loop.nudged_code`, printed as `start_nudge_codes`), which puts the start that far off the target; failing that, a neighbouring band whose code is clear, from the band table moved by the deck's offset, is measured on the whole deck in a held run of its own and its fine code set from that run (`loop.clear_band_code`). The bench prints `start_band_moved_for_carry`. Where neither exists the start stays where it is: at ss_hot the start code 131 lies 3 codes above bit 7's carry, and its check run passed across it (ratios 0.93 to 1.01, clean-clone CI run of commit 704cb79). Tests cover each rule.
- The unit is read from two static tank runs, one unit on and all eight on (`doc/failures/loop_unit_reading.md`).

These fixes left the kick itself in place; it is mended in the circuit below ("Cause found and circuit fix").

## Third attempt

On commit 2d789b2 (`signoff sim`, ff_cold, core extracted) the start was nudged by 3 codes to 212, clear of bits 6 and 7, and the unit read 0.953 of its fitted value. The settling run locked (0.76 % model agreement), but the check run swung between 194/195 and 227/228, and the two corrections from 194 or 195 to 227, which turn bit 5 on, read 0.651 and 0.754 of their fitted sizes (+1.918 and +2.219 ps against +2.945 ps); the other eight read 0.91 to 1.07. So bit 5's carry kicks the tank the same way at ff_cold, and a start clear of every carry that the first stage's swing of about 33 codes could cross does not exist in a block of 32 codes. `lock` therefore stays missed at ff_cold after three recorded attempts (the first, at reltol 1e-5, in `doc/failures/dco_tail_flicker.md`) and stands in `signoff/pending` with these figures. What would mend it is the circuit: the fine bank's kick on vcm (its decoupling or the varactor gates' bias path), measured first on `benches/dco_bias_tb.sp` at ff_cold.

## Cause found and circuit fix

The kick that the tank followed was not vcm's. `benches/dco_carry_tb.sp` steps the whole DCO (schematic core, fine lines through 200 ohm with 30 ps edges) from fine code 194 to 227, from 227 to 194, and from 191 to 224, and prints the share of the settled step that the tank's phase holds from 1 ns to 11 ns after the step, which is the window that the loop's check reads. A scratch run of the same step at ff_cold, band 21, read the gates' common mode (the mean of `ga` and `gb` over whole tank cycles) and vcm:

- vcm fell by 0.7 to 1.5 mV and was back within 15 ns;
- the gates' common mode fell by 28 mV at the step and went back to vcm with a time constant of about 5 ns.

When a large bit's lines switch, its varactors' channel charge moves onto the gate lines. The lines go back to vcm only through their bias resistors (`xrga`, `xrgb`, res_high_po 0.35 x 10, about 10.7 kohm) against about 0.55 pF of series plate, varactor gates and wiring. While they settle, every varactor of the bank sits off its bias, so the tank's frequency lags the step. The check compares a correction with the frequency offset from the held code, about 15 codes, while the step itself was 33 codes. So the 12 % of the step that the tank had not yet taken read as a third of the correction.

The fix is the gate resistors: res_high_po 0.69 x 4, about 2.4 kohm, a time constant near 1.3 ns. In scratch runs at ff_cold, resistors of about 5.9, 3.4, 2.4 and 1.7 kohm held 0.93, 0.95, 0.97 and 0.98 of the step over 2 ns to 12 ns after it, against 0.89 with 10.7 kohm. They also raised the 33-code step by 3, 8, 12 and 19 %, and the tank frequency by 2.5 to 16 MHz; the differential amplitude fell by less than 1 %. 2.4 kohm was taken, because it has the settling that the check needs, and it leaves the largest fine step (114 kHz at ss_hot before the change) inside 150 kHz with more than 10 % to spare. A lower resistance also lowers the resistors' own noise on the gates at offsets below their corner.

`dco_carry_tb.sp` at ff_cold (`python3 benches/spice.py benches/dco_carry_tb.sp --corner ff_cold`, band 23):

| | held, 194 to 227 | held, 227 to 194 | held, 191 to 224 | gates' mean shift over the window |
|---|---|---|---|---|
| 10.7 kohm (commit 8a7f9ec) | 0.875 | 0.904 | 0.877 | -12.0 mV |
| 2.4 kohm | 0.955 | 0.973 | 0.953 | -2.6 mV |

At tt and ss_hot the same testbench holds 0.961 to 0.971 (`doc/blocks/dco.rst`). The `loop` bench on these resistors (`signoff sim signoff/pll.toml loop` on commit 995a944, core extracted) locked at all three corners, with check ratios of 0.912 to 1.020 and no size error, and again in the clean-clone CI run of commit 5c37eb2 with 0.899 to 1.032 (`doc/blocks/loop.rst`). Its start still keeps clear of the carries of bits 6 and 7, so the loop's check does not itself read a correction across them; that is the pending row `fine_carry_kick`.
