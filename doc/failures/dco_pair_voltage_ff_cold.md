# Pair gate above the 1.95 V rating at ff_cold

## What failed

The `extremes` pass of the `dco` bench reads the largest voltage across two terminals of every 1.8 V transistor. At ff_cold (vdd 1.89 V, -40 °C) it read 1.965 V from gate to bulk of the pair nfet xm2 of the extracted core at coarse 0 (commit 1ddc6ac, core extracted), against the kit's 1.95 V. The same row read 1.865 V at tt and 1.763 V at ss_hot.

## Cause

The tank node peaks 65 to 75 mV above vdd, where the drain junction of the pair pfet catches it, and the pair nfet's gate sits on that node with its bulk on vss. At ff_cold the tail carries 5.22 mA against 4.46 mA at tt and 4.17 mA at ss_hot (`tail_ma` rows of the same runs), so the swing is largest where vdd is highest. The reference current is xmref's gate voltage over a res_high_po resistor, whose sheet is 277 Ω/sq on the ff corner and 370 Ω/sq on the ss corner, so the current spreads with the resistor's corner. The lower thresholds of the ff corner offset only part of that.

## Status

Not fixed. The vcm follower (commit 6314e45) does not touch the pair, and the `dco` bench on it at ff_cold read 1.965 V across the same terminals, with the tail at 5.223 mA at -40 °C.

A fix needs a tail current that falls on the fast corner by enough to keep the peak at 1.92 V or less, while the ss_hot tail stays at 4.09 mA or more in oscillation so that `clk_buf` keeps at least 0.5 V a side. The supply pushing of the tail (under 1 µA per 10 mV) and its temperature flatness must hold as they are.
