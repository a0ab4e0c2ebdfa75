# Cold start locks two to three windows apart from the cold-start model

## What failed

The logic bench's case `cold_start_tt` requires the lock flag of the cold-start model (`model/coldstart.py`) on the same plant and seed to come within one 32-cycle lock window of the logic's. After the verdicts were registered, the model locked at 4288 cycles and the logic at 4192, three windows apart. `cold_start_ss_hot` and `cold_start_ff_cold` missed the same way before the detector's noise was aligned.

## Cause

The logic and the model run the same plant, but the testbench's plant starts counting time and drawing detector noise at its own reset, eight cycles before the enable, while the model starts at the enable. The noise is now drawn afresh from the seed at the enable, so both draw the same sequence, and the decisions of the two then match until cycle 3227 of the run. There the divided edge lay 0.02 ps from the detector's balance point, and the two plants, whose edge times differ in the last bits because of their different time origins, decided differently. One decision apart, a later window passes in one and fails in the other, and a failed count returns the loop to stage 0, so the lock flags part by two or three windows rather than one.

## Fix

None yet. The case stays as a listed miss. A model run on the testbench's time origin would make the comparison exact.
