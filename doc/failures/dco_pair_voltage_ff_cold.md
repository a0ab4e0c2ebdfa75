# Pair gate above the 1.95 V rating at ff_cold

## What failed

The `extremes` pass of the `dco` bench reads the largest voltage across two terminals of every 1.8 V transistor. At ff_cold (vdd 1.89 V, -40 °C) it read 1.965 V from gate to bulk of the pair nfet xm2 of the extracted core at coarse 0 (commit 1ddc6ac, core extracted), against the kit's 1.95 V. The same row read 1.865 V at tt and 1.763 V at ss_hot.

## Cause

The tank node peaks 65 to 75 mV above vdd, where the drain junction of the pair pfet catches it, and the pair nfet's gate sits on that node with its bulk on vss. At ff_cold the tail carries 5.22 mA against 4.46 mA at tt and 4.17 mA at ss_hot (`tail_ma` rows of the same runs), so the swing is largest where vdd is highest. The reference current is xmref's gate voltage over a res_high_po resistor, whose sheet is 277 Ω/sq on the ff corner and 370 Ω/sq on the ss corner, so the current spreads with the resistor's corner. The lower thresholds of the ff corner offset only part of that.

## Fix

Lowering the peak by the current would have needed about 2.6 mA less at ff_cold, because the peak rose only about 17 to 24 mV per mA near vdd on the schematic, and ss_hot needs its current for `clk_buf`'s swing. The pair's nfets now sit in a p-well of their own in deep n-well, with the bulk on the tail (commit 230554b). Their gate to bulk is then the tank's peak less the tail's 0.4 to 0.5 V. The lower threshold without body effect also lifted the tail node by about 30 mV, which the degenerated tail uses (`doc/failures/dco_tail_flicker.md`).

The `dco` bench at commit 230554b (core extracted) reads `max_device_v` 1.841, 1.752 and 1.929 V at tt, ss_hot and ff_cold. At ff_cold the worst is now the gate to bulk of bit 5's coarse switch at code 63, its gate on the 1.89 V code line, and the pair is no longer the worst device in the core.
