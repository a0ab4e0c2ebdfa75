# Tail bias still settling when the fast-charge pulse ends at -40 °C

## What failed

`benches/dco_bias_cold_tb.sp` starts the `dco` parent (extracted core, band 25, fine 176, two proportional units, the tank loaded by the inputs of `div_buf` and `clk_buf`) from en and reads nbias against the tail-mirror diode after the fast-charge pulse. With the switch of 2 µm (nfet) and 4 µm (pfet) at 0.15 µm, at 1.71 V and -40 °C:

| Figure | ss (high resistors) | tt |
| --- | --- | --- |
| fast-charge pulse (µs) | 2.855 | 2.174 |
| nbias less the diode 2 µs after en (mV) | -80.0 | -14.2 |
| nbias less the diode 50 to 100 ns after the pulse (mV) | -35.3 | -14.2 |
| the same 1 µs later (mV) | -36.6 | -14.9 |

The rest decays with the filter's time constant of about 70 µs, so the DCO runs the band search with its tail current set by an nbias tens of mV low. In the logic bench, with the start-up error that this gives (11.9 MHz at ss, 8.7 MHz at tt, decaying with 75 µs from the end of the pulse), every ss seed and two of three tt seeds set `cal_fail` 5935 cycles after the enable (`cold_start_ss_cold_unmended_bias`, `cold_start_tt_cold_unmended_bias`).

## Cause

Near the end of the charge both switch devices have about 1.05 to 1.09 V on their channel. The nfet's source is then high, and the pfet, with its bulk on vdd, has about 0.6 V of body bias. At -40 °C on slow transistors at 1.71 V neither has much overdrive left, so while the switch is closed the error shrinks with a time constant of about 0.55 µs at tt and 1 to 1.3 µs at ss, and the one-shot ends before nbias arrives. At 27 °C the same switch settles within the pulse.

## Attempts

1. A switch of 20 µm (nfet) and 40 µm (pfet) at 0.15 µm, the one-shot, filter and mirror unchanged. On the same bench the error 50 to 100 ns after the pulse was -0.79 mV at ss and -1.61 mV at tt (2 µs after en -0.38 and -0.59 mV), and with the schematic core six of seven crossings met ±3 mV (ss, 1.71 V, -40 °C with low resistors read -3.00 mV, `doc/records/crossings_dco_bias.txt`). With the tank running nbias still moved 2 to 3 mV once the switch opened at -40 °C, against 0.08 mV without the tank. The logic bench's cold cases at the 3 mV that the row admits locked on every seed in 41.6 to 42.6 µs. But in the clean-clone CI run of commit a1cada4 the `loop` bench at ff_cold gave `locked` 0: its held run drifted -13.4 kHz against -1.9 kHz with the old switch, and the check run's correction across the bit-5 carry (fine 200 to 233) read 0.742 of the fitted step against 0.886, outside the check's 20 %. tt and ss_hot passed. The cause of the larger drift was not found, and the switch went back to 2 µm and 4 µm.

## Fix

Not yet. The row `dco_bias_cold_settle` stays open in `signoff/pending`.
