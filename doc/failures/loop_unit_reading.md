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

## Second failure: the two static runs at 6.195 ps

On commit adf5306 (fine bank with 2.4 kohm gate resistors, `signoff sim signoff/pll.toml loop` at each corner, core extracted) the reading above gave 8.521, 9.246 and 7.559 kHz at tt, ss_hot and ff_cold against fitted units of 9.597, 10.186 and 10.017 kHz (0.888, 0.908 and 0.755), so `locked` was 0 at ff_cold although its check run passed (ratios 0.946 to 1.026).

The two runs were read again outside the bench, from that run's own decks at ff_cold (band 24, fine code 35):

| Decks | unit over 30 to 223 ns (kHz) | unit in each 20 ns window (kHz) |
|---|---|---|
| as run, 6.195 ps, 2.4 kohm | 7.555 | 10.0, 7.4, 8.1, 6.5, 5.1, -0.6, 12.0, 11.0, 8.9, 6.4 |
| as run, 6.195 ps, the fine bank's 10.7 kohm resistors | 8.514 | 9.3, 6.8, 5.8, 9.8, 0.4, 11.1, 9.1, 5.0, 12.4, 8.2 |
| step fixed at 2 ps, 2.4 kohm | 9.316 | 9.3 in every window |

So the earlier reading's scatter was the simulator's, not the circuit's. At 6.195 ps the error control cut the two runs' steps in different places (their records held different numbers of points, with a mean step of about 4.3 ps), and trap's frequency warping, about 4 MHz at 6.2 ps, follows the step. At 2 ps no step was cut, both runs kept one time grid, and the warping was the same in both. A correction of each window for the warping of its own steps did not remove the scatter at 6.195 ps, so it was not used. The runs at 2 ps took 539 s of CPU each for 233 ns.

## Second fix

The unit is read from two runs of their own at a fixed 2 ps step, one unit on and all eight on, each 61 ns long and read from 30 to 60 ns (`loop.unit_reading`). The divider stays in reset over that span in both. The bench prints `unit_grid_points_differ`, the number of time points in which the two runs' grids differ (`loop.grid_difference`). The held run at the start codes now ends one reference cycle past the filter's first decision, because it no longer carries the unit. Tests give both functions known answers, including a swapped pair of runs and a cut step.
