# The reference step's settling at tt left the model by 20 % on the registered logic

## What failed

The clean-clone CI run of commit 91f35ae, whose logic registers its window, lock, loss-of-lock and band-move verdicts and selects between two next states with `early`, printed `settle_error_pct = 20.03` at tt against a limit of 20 %. The model crossed the balance point 13.02 cycles after the 1 ps reference step, and the settling run 16.28 cycles after it. The acquisition step agreed within 1.58 %. At ss_hot the same run read 16.70 %. On commit 421d49a, before the logic's verdicts were registered, the same bench read 4.65 % at tt (13.26 against 12.67 cycles) and 19.09 % at ss_hot.

## Cause

Not confirmed by a run. The step is 1 ps, about the size of the tracking gear's limit cycle, so its settling depends on where the limit cycle stands when the reference moves (`doc/failures/loop_step_unit_sensitivity.md`). The registered verdicts move the gear change and the loss-of-lock windows by a cycle, which moves that phase in both the settling run and the model, and the two met the step at different phases.

## Fix

Not fixed. The step must be taken at a phase that the model and the transistors share, for example on the first early decision after a given tracking cycle, or its settling read as a mean over several steps; either needs a new settling run at every corner.
