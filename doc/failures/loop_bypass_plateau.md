# Loop deck held the tank on the time grid

## What failed

The first full transistor loop at tt sat for 75 cycles (51 to 126) with the divided edge at +63.5 ± 0.5 ps and the tank at 3.2000 GHz, while the fine code fell from 185 to 167 and every decision was late. The same deck at fixed codes ran at 3.200000 GHz for every fine code from 170 to 185.

## Cause

The deck set `.options bypass=1` and held its step at 6.25 ps, exactly 50 steps of a 3.2 GHz cycle. With bypass, the devices kept their old evaluations whenever the change was small, and the tank locked to the time grid. Without bypass, the grid still pulls the tank: a step of exactly 6.25 ps moves it by tens of kHz near 3.2 GHz, and 6.195 ps does not.

## Fix

No loop deck sets `bypass`, and the loop decks run at a maximum step of 6.195 ps, about 50.4 steps a cycle. The loop bench prints the frequency step between its two fixed-code runs of the whole deck against the dco bench's fine step (`open_loop_step_ratio`, 0.98 at tt), and the check run compares every correction with the fitted step.
