# The reference step's settling at tt left the model by 20 % on the registered logic

## What failed

The clean-clone CI run of commit 91f35ae, whose logic registers its window, lock, loss-of-lock and band-move verdicts and selects between two next states with `early`, printed `settle_error_pct = 20.03` at tt against a limit of 20 %. The model crossed the balance point 13.02 cycles after the 1 ps reference step, and the settling run 16.28 cycles after it. The acquisition step agreed within 1.58 %. At ss_hot the same run read 16.70 %. On commit 421d49a, before the logic's verdicts were registered, the same bench read 4.65 % at tt (13.26 against 12.67 cycles) and 19.09 % at ss_hot.

## Cause

The step is 1 ps, about the size of the tracking gear's limit cycle, so its settling depends on where the limit cycle stands when the reference moves (`doc/failures/loop_step_unit_sensitivity.md`). Read from that run's settling record at tt against the model on the same start, the reference moved when the settling run's edge stood 0.01 ps above its balance point with no unit on, and the model's 0.10 ps above with one unit on. The moved edges therefore started 1.12 and 0.94 ps from the balance point. Both slewed at 0.06 ps a cycle, and the integral raised the centre by a unit seven cycles into the slew in the model but ten in the settling run, so the two crossed 3.3 cycles apart. The registered verdicts had moved the gear change by a cycle and with it the phase at which the one step landed in each.

## Fix

The reference now steps eight times, late and back in turn, on tracking cycles 330 to 620 with spacings of 37 to 47 cycles, and the figure is the mean of the eight steps' settling, each against the mean of the 16 cycles before it (`benches/loop.py`, `benches/loop_reference_step.spice`). In the model on 27 starts around the settling runs of commit 91f35ae, one step's settling differed between two starts by up to 46 to 68 % and the mean of eight by up to 16 to 21 % (`benches/loop_step_spread.py`, `doc/blocks/loop.rst`).
