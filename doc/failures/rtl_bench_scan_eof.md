# Model comparison bench stopped at the end of its stimulus

## What failed

The first run of `tests/test_filter_model.py` printed all 10,000 rows and then stopped with `unreadable stimulus after line 10000`.

## Cause

At the end of the file, after the last newline, `$fscanf` in Icarus returned 0 instead of -1, and the bench took 0 for a garbled line.

## Fix

The bench stops at 0 items when the file has reached its end, and still fails on a line with one to three items or on any short read before the end. The tests with a garbled and with a short last line fail as before.
