# The loop bench exited 0 when its own checks returned 1

## What failed

While reading the change, I ran `benches/loop.py` by hand with a netlist whose `dco_core` is a schematic, and with no `SIGNOFF_DIR` set. Each time it printed its error and then exited with status 0. The `dco` and `blocks` benches exited with 1 on the same inputs. The sign-off command would therefore have taken a loop run without the extraction as a run that had succeeded, against review R3. No CI run met this case, because every CI run had the extraction.

## Cause

The script's entry point called `main()` and dropped its value, so `return 1` from `main` became exit status 0. Only the exceptions caught around the call set status 1.

## Fix

The entry point now calls `sys.exit(main())`. On the same two inputs the loop bench exits with 1, and a normal run still ends with `main()` returning None, which exits 0.
