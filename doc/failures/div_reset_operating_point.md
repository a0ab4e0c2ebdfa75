# Divider bench hung in the ff_cold operating point after the reset was added

## What failed

With the reset devices in `div2_tspc` and `rst_n` tied high through 1 kΩ, `benches/div_tb.sp` at ff_cold failed dynamic gmin stepping, true gmin stepping and source stepping. ngspice fell back to the transient operating point and had not finished after 15 minutes of CPU, against 13 s for the same deck at tt. Before the reset was added, the ff_cold operating point needed source stepping but converged.

## Cause

With the reset released, every storage node of the five stages (x1, x2, x3) is held at DC only by the charge left from a clock phase, so the operating point has several solutions and nothing pins them. The old cell converged at ff_cold only by source stepping, and the added devices (a stack node and the reset inverter in each stage) removed that margin. Which of them tipped it was not isolated.

## Fix

The benches now start with `rst_n` low, which drives every storage node, and release it with a 100 ps edge through 1 kΩ (at 1 ns in `div_tb`, at 50 ps in `div_toggle_tb`). The ff_cold operating point then converges with dynamic gmin stepping alone, and `div_tb` ran in 13.9 s there. Any deck that holds `div32` should assert the reset through its operating point in the same way.
