# Tail bias still settling when the fast-charge pulse ended at -40 °C

## What failed

`benches/dco_bias_cold_tb.sp` starts the `dco` parent (extracted core, band 25, fine 176, two proportional units, the tank loaded by the inputs of `div_buf` and `clk_buf`) from en and reads nbias against the tail-mirror diode after the fast-charge pulse. With the switch of 2 µm (nfet) and 4 µm (pfet) at 0.15 µm, at 1.71 V and -40 °C:

| Figure | ss (high resistors) | tt |
| --- | --- | --- |
| fast-charge pulse (µs) | 2.855 | 2.174 |
| nbias less the diode 2 µs after en (mV) | -80.0 | -14.2 |
| nbias less the diode 50 to 100 ns after the pulse (mV) | -35.3 | -14.2 |
| the same 1 µs later (mV) | -36.6 | -14.9 |

The rest decays with the filter's time constant of about 70 µs, so the DCO ran the whole band search with its tail current set by an nbias tens of mV low.

## Cause

Near the end of the charge both switch devices have about 1.05 to 1.09 V on their channel. The nfet's source is then high, and the pfet, with its bulk on vdd, has about 0.6 V of body bias. At -40 °C on slow transistors at 1.71 V neither has much overdrive left, so while the switch was closed the error shrank with a time constant of about 0.55 µs at tt and 1 to 1.3 µs at ss, and the one-shot ended before nbias arrived. At 27 °C the same switch settled within the pulse.

## Fix

The switch is now 20 µm (nfet) and 40 µm (pfet) at 0.15 µm. The one-shot, the filter and the mirror are unchanged. On the same bench:

| Figure | ss (high resistors) | tt |
| --- | --- | --- |
| fast-charge pulse (µs) | 2.861 | 2.177 |
| nbias less the diode 2 µs after en (mV) | -0.38 | -0.59 |
| nbias less the diode 50 to 100 ns after the pulse (mV) | -0.79 | -1.61 |
| the same 1 µs later (mV) | -3.26 | +1.42 |

The wider switch leaks more into nbias and injects more charge at turn-off. Both leave nbias slightly above the diode. The leakage is 0.08 to 0.1 nA at 125 °C (0.18 to 0.22 mV through the filter resistor), and the turn-off step is at most 0.2 mV, which then decays with the filter. The bench is a sign-off row at ss and tt, 1.71 V, -40 °C, with a limit of ±3 mV at the pulse end.

The fix does not cover a second effect. With the tank running, nbias moves 2 to 3 mV away from the diode as the switch opens at -40 °C, and at ss, 1.71 V with low resistors, a crossing outside CI, it leaves the pulse 3.00 mV below the diode and is 3.35 mV below 2 µs after en (schematic core, `doc/records/crossings_dco_bias.txt`). Without the tank the same turn-off moves it by 0.08 mV.
