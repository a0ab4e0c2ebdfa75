# vcm moved with the fine code and recovered slowly

## What failed

At ff_cold the `dco` bench (commit 1ddc6ac, core extracted) read a largest fine step of 183.8 kHz in band 0, above the 150 kHz limit, and windows whose halves differed by up to 32.9 kHz. With vcm held at 0.93 V by a source inside a copy of `dco_bias`, the same cells gave 71.8 to 83.3 kHz at the band 0 carries and halves within 4.3 kHz (`doc/blocks/dco_bench.rst`). The large steps came from vcm and not from the fine bank.

## Cause

vcm was a copy of the reference current into a res_high_po resistor of about 42 kΩ, decoupled by two nfet gates (about 8 pF). A fine code step sends a charge through the varactors and the 9 kΩ gate resistors into vcm, and vcm recovered through the resistor over some 300 ns, far longer than the bench's windows. The tank's common mode reached vcm through the same resistors at 2f0.

On `benches/dco_bias_tb.sp` at ff_cold (a third bias with its own fine bank, bit 6 rising at 20 ns, then the tank nodes swinging ±0.6 V at 3.2 GHz), the cell of commit 13800ce read:

| Figure | Value |
|---|---|
| vcm kick from the code step | -41.5 mV |
| vcm 25 to 30 ns after the step | 24.6 mV low |
| vcm ripple under the swinging tank, peak to peak | 4.7 mV |
| vcm noise at 1 MHz | 178 nV/√Hz |

## Fix

vcm is now driven by a source follower (commit 6314e45). A pfet copy of the reference current flows through an lvt nfet diode (32 µm by 0.5 µm) into xrvcm (87 µm, about 85 kΩ), which sets vcmset. The follower is the same lvt device 12 times as wide, with 137 µA from a copy of the tail diode on nbias, so vcm sits within 5 mV of vcmset. Both lvt devices have their bulk on their source in deep n-well, because with the bulk on vss the diode sat 0.69 V above vcmset at ss_hot and the pfet copy above it ran out of headroom at 1.71 V. vcm carries 40 µm of stacked MIM besides the two nfet gates, and vcmgate 40 µm of stacked MIM against the noise of the resistor. The bias draws 114 to 143 µA more than before.

`benches/dco_bias_tb.sp` at commit 1688015 (same devices as 6314e45), schematic:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vcm (V) | 0.955 | 0.985 | 0.928 |
| output impedance at 1 MHz (Ω) | 357 | 488 | 279 |
| output impedance at 6.4 GHz (Ω) | 3.4 | 3.1 | 3.8 |
| kick from the code step (mV) | -1.70 | -1.62 | -1.85 |
| time to within 1 mV after the step (ns) | 9.6 | 11.0 | 8.1 |
| ripple under the swinging tank, peak to peak (mV) | 0.07 | 0.10 | 0.05 |
| noise at 1 MHz (nV/√Hz) | 69 | 67 | 75 |
| change per +10 mV of vdd (µV) | +649 | +929 | +517 |
| supply current of the bias (µA) | 322 | 287 | 363 |

The kick now lasts about as long as the gate nodes take to settle through their 9 kΩ resistors. vcm follows vdd more than before, because the pfet copy above the diode runs with only 0.29 to 0.47 V across it, where the loop no longer cancels its output conductance. At the 16 MHz/V by which the frequency followed vcm at code 0, that is about 15 kHz per 10 mV of vdd (estimate).

The `dco` bench on the follower (`signoff sim signoff/pll.toml dco`, commit 6314e45, core extracted, schematic bias and fine bank):

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| `fine_step_khz` | 136.8 | 99.9 | 183.8 | 103.7 |
| `window_agreement_khz` | 21.1 | 4.9 | 32.9 | 6.0 |
| `fine_lsb_khz` | 62.80 | 63.53 | 56.66 | 57.32 |
| `prop_unit_khz` | 10.02 | 8.81 | 10.19 | 9.31 |
| `band_overlap_pct` | 32.68 | 33.87 | 47.26 | 48.22 |

The before columns are the runs of commit 1ddc6ac. The fine step now meets the 150 kHz limit at both corners. ss_hot has not been run with the follower.
