# Loop bench's transistor unit 46 % high at ff_cold on the drawn core

## What failed

In the clean-clone CI run of commit 4172361, with the core simulated from its extraction, the `loop` bench at ff_cold printed `locked = 0`. The settling run had locked (70 tracking cycles, 0.56 ps peak-to-peak). The check run had passed (no count, sign or size error). The one failure was the cross-check of the proportional unit: the tank run read 12.233 kHz on transistors against 8.385 kHz fitted from the dco deck, a ratio of 1.459 against the 0.2 tolerance.

## Cause

The unit came from three readings, each over the last 30 ns of a 45 ns span: one unit on, all eight on, one unit on. The tank's frequency in that run wanders under the time steps that the reference and divider edges force. In that run's record, 30 ns readings with no code change scatter by about 11 kHz rms. One reading on each side therefore gives the unit to about 1.9 kHz rms, which is 0.23 of the unit. The same reading had passed on the schematic core.

## Fix

The held tank run now switches every unit on and off four times, in spans of 60 ns that start and end with one unit on. The unit is the mean of the five one-unit readings less the mean of the four eight-unit readings, over seven (`loop.unit_step_of`, with tests for a drifting record and for malformed readings). The off and on spans share their mean time, so a linear drift cancels as before. The tolerance is unchanged. The run is 405 ns longer.
