# Loop bench's proportional unit on transistors read 0.80 to 1.23 of the fitted unit

## What failed

The `loop` bench's verdict needs the unit measured on transistors within 20 % of the unit fitted on the dco deck. The held tank run switched every unit on and off by turns in spans of 60 ns and read each span from its twentieth nanosecond. Over this session's runs (all with the core extracted, the tank preset at its common mode and vntol 1e-11) that reading gave:

| Reading | tt | ss_hot | ff_cold |
|---|---|---|---|
| four turns, reltol 1e-4 (`signoff sim`, code of commit 3ef1d8b with the decks' changes) | 8.783 / 9.354 kHz, 0.939 | 8.727 / 9.564, 0.913 | 12.271 / 9.987, 1.229 |
| the ff_cold run again with a fixed step (trtol 1e4), scratch deck | | | 8.753 / 9.987, 0.876 |
| two turns, reltol 3e-5 (clean-clone CI run of commit 704cb79, stopped after the `loop` bench's tt and ss_hot verdicts) | 9.121 / 9.354, 0.975 | 7.599 / 9.564, 0.795 | not reached |

So the same circuit read from 0.80 to 1.23 of its fitted unit with the deck's numerical settings alone, and `lock` missed at ff_cold in the first run and at ss_hot in the second.

## Cause

Each reading holds 40 ns of a tank whose frequency, read over 10 ns, wandered by about 44 kHz rms at ff_cold at reltol 1e-4, against a step of 70 kHz between the two states. Every switch of the units also kicks the fine bank's bias, which the tank follows over some nanoseconds. At reltol 3e-5 the wander was smaller, but that run's start frequency then differed from the first held run's, at reltol 1e-4, by about 1 MHz at ss_hot (`start_offset_khz` +1027.9 against `check_offset_khz` -280.9), so the two tolerances did not belong in one bench either. Which of the two effects set the low ss_hot reading at 3e-5 was not established.

## Fix

The unit comes from two static tank runs at the start codes, one with one unit on and one with all eight, with the same reference, the same stop 10 reference cycles past the filter's first decision, and the same tolerance as every other transistor deck (reltol 1e-4, vntol 1e-11). Each is fitted over the same span, from 30 ns to the end (`loop.unit_step_of`, with tests). This is how the dco deck fits its unit, so the two readings differ only in the deck. In scratch runs of the first held codes of the CI run above, that reading gave 8.158, 9.218 and 8.838 kHz at tt, ss_hot and ff_cold over 30 to 143 ns (0.87, 0.96 and 0.88 of the units fitted at the start codes).
