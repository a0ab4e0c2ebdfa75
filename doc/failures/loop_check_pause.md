# Check run's pause was read as a failure

## What failed

The check run wrote its whole record, and the bench still stopped with an error, quoting a convergence failure and an interrupted transient near the end of the log.

## Cause

The control block pauses the transient with `stop when` to move the reference. At the pause ngspice prints `doAnalyses: Too many iterations without convergence` and `tran simulation interrupted`, on its error stream, so in the log they appear after the lines that the block printed later. The bench's error filter took them for a failed run.

## Fix

The check run lets those two lines through, requires exactly one interruption, and requires its record to reach the deck's own stop time. Any other error still stops the bench. Also note that a node named `frequency` is written to the raw file under that name without `v()`, as a vector of that type, so the settling deck calls its node `tank_hz`.
