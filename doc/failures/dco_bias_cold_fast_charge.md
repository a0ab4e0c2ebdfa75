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

1. A switch of 20 µm (nfet) and 40 µm (pfet) at 0.15 µm, the one-shot, filter and mirror unchanged. On the same bench the error 50 to 100 ns after the pulse was -0.79 mV at ss and -1.61 mV at tt (2 µs after en -0.38 and -0.59 mV), and with the schematic core six of seven crossings met ±3 mV (ss, 1.71 V, -40 °C with low resistors read -3.00 mV, `doc/records/crossings_dco_bias.txt` as committed in 120dfdf). With the tank running nbias still moved 2 to 3 mV once the switch opened at -40 °C, against 0.08 mV without the tank. The logic bench's cold cases at the 3 mV that the row admits locked on every seed in 41.6 to 42.6 µs. But in the clean-clone CI run of commit a1cada4 the `loop` bench at ff_cold gave `locked` 0: its held run drifted -13.4 kHz against -1.9 kHz with the old switch, and the check run's correction across the bit-5 carry (fine 200 to 233) read 0.742 of the fitted step against 0.886, outside the check's 20 %. tt and ss_hot passed. The cause of the larger drift was not found, and the switch went back to 2 µm and 4 µm.

2. The pfet in an n-well of its own tied to the diode, so that it carries no body bias, with the sizes and the one-shot unchanged (commit 0db3a72 without its longer pulse). A deck of the bias alone on the tail's load (scratch, not committed) then held nbias within 0.6 mV of the diode 2 µs after en and within 0.25 mV after the pulse at all 20 crossings. On the `dco_bias_cold` bench the error 50 to 100 ns after the pulse was -2.01 mV at ss and -3.35 mV at tt (signoff sim, reltol 1e-3, extracted core), so tt still missed. The tt run repeated at reltol 3e-4 read -4.22 mV, and one at 1e-4 followed it to within 0.3 mV up to 2.9 µs, so this was not the deck's tolerance. The pulse ended at 2.2 µs while the tank's amplitude and vcm were still settling: once the switch opened, the diode rose 1.2 mV as its load went, and nbias fell 2.3 mV in the next 0.4 µs as the tail's gate took the tank's settling, then stayed there with the filter's time constant.

## Fix

Attempt 2's well, and xcdelay from 30 µm to 42 µm, so the pulse lasts 3.1 µs (ff, low resistors) to 5.9 µs (ss, high resistors) and ends after the tank and vcm have settled at -40 °C. The bench now runs to 7.3 µs so that its window 1 µs after the longest pulse lies inside the run.

## After

* `dco_bias_cold` bench (signoff sim, commit 0db3a72, extracted core, reltol 1e-3): 50 to 100 ns after the pulse +1.79 mV at ss and -0.94 mV at tt, 2 µs after en -0.54 and -1.54 mV, pulses of 5.52 and 4.21 µs. 1 µs after the pulse it read +0.74 and +4.11 mV, but at tt the same run at reltol 3e-4 (scratch copy) read -0.03 mV just before the switch opened and +0.14 to +0.49 mV in the microsecond after it, so the +4.11 mV is the deck's creep at 1e-3. The two runs took 1,115 and 1,146 s of CPU, against 483 and 565 s for the 4.2 µs runs before.
* The `loop` bench at ff_cold with the well on the diode (signoff sim, one-shot of 30 µm, which the loop's start from the operating point with en high leaves off) locked, with `model_agreement` 7.29 % and the check's ratios 0.816 to 1.116.
* The logic bench's cases `cold_start_ss_cold_mended_bias` and `cold_start_tt_cold_mended_bias` carry the larger of the bench's errors at 2 µs and after the pulse (+1.79 mV at ss, -1.54 mV at tt, so 0.68 MHz slow and 0.90 MHz fast) to the end of the longer pulse. Every seed locked in 41.9 to 42.6 µs and held to 100 µs with the verdict, and none set `cal_fail`. Both are listed misses, because the cold-start model's flag came 96 cycles (ss seed 13) and 64 cycles (tt seed 11) from the logic's, as in `doc/failures/logic_cold_start_model_decision_flip.md`.
* The held run's drift at ff_cold, which the attempt-1 run had put at -13.4 kHz, read -25.4 kHz with the well on the diode while the loop still locked, so that figure did not decide the check. The check's ratio across the bit-5 carry moved from 0.886 (old switch) to 0.742 (attempt 1) and 0.816 (the well on the diode) with changes of tens of femtofarads or less on nbias and the diode, a sensitivity of the check that stands in `signoff/pending` under `fine_carry_kick`.
