# 1.8 V transistors behind the tank's plates above their rating

## What failed

The kit documents its 1.8 V transistors (nfet_01v8, pfet_01v8) to 1.95 V across any two terminals. The DCO of commit 2490716 biased the nodes behind the tank's plates at vdd. The `extremes` pass of the `dco` bench (bench code of commit ebce271, run with `--only extremes` on Magic's extraction of that commit's core) read the following on it:

| Corner | `max_device_v` | Worst device and terminals | Worst in the fine bank |
|---|---|---|---|
| tt | 2.460 V | bit-5 coarse switch, drain to bulk, coarse 0 | 2.386 V, bit-0 varactor, gate to bulk, coarse 0, fine 0 |
| ff_cold | 2.628 V | bit-5 coarse switch, drain to bulk, coarse 0 | 2.527 V, bit-0 varactor, gate to bulk, coarse 0, fine 0 |

## Cause

The off coarse switches' nodes were biased at vdd by their bit's inverter, and the fine bank's varactor gates through resistors to vdd. Every one of these nodes sits behind a MIM plate on the tank, so the tank's swing rides on top of vdd. The tank swings about 0.7 V a side, and the plates pass most of it.

## Fix

The nodes behind the plates are biased at `vcm`, about 0.95 V near the tank's common mode, which `dco_bias` drives. The coarse inverters have their pfet sources on vcm (commit 185fab7), and the fine bank's four gate resistors go to vcm.

With the gates at vcm, a varactor that is on sees about vcm from gate to channel, and one that is off about vcm - vdd, so the fine bank's step shrank. On the schematic core at tt (`dco_fine_tb.sp`, band 27, the same cells apart from the fine bank's gate bias), the fine range fell from 19.55 to 15.38 MHz, and the step from code 127 to 128 rose from 1.44 to 1.96 mean LSB, because the gate now swings through the threshold and the kit's width bins give the wide varactor of bit 7 more than the sum of the narrow ones. Every bit is now 2^k unit varactors of 0.42 µm by 0.15 µm (`m` and `mult` at 2^k), which brought that step to 0.95 LSB. The series MIM went from 10.2 to 15 µm and the proportional shunt MIM from 3.8 to 3.25 µm. The shunt keeps the unit at 0.10 of the LSB in a sweep of the bank alone (tank nodes driven at 3.2 GHz, 0.7 V a side, gates at 0.95 V), as the vdd bias had it. In band 32 at tt, with vcm held at 0.93 V so that it cannot move with the code, the LSB is 61.7 kHz (60.0 kHz at 14.4 µm) and the unit 8.51 kHz. The `dco` bench reads both with vcm from `dco_bias`, which moves with the code (`doc/blocks/dco_bench.rst`). The gate lines carry a wire estimate of 10 fF (integral) and 3 fF (proportional).

The figures after the fix come from `signoff sim signoff/pll.toml dco` at commit 1ddc6ac, core extracted, with the threshold-referenced `dco_bias` driving vcm.

| Figure | tt | ff_cold |
|---|---|---|
| `max_device_v` | 1.865 V | 1.965 V |
| worst device and terminals | pair nfet, gate to bulk, coarse 0 | pair nfet, gate to bulk, coarse 0 |
| worst in the fine bank | 1.814 V, bit-4 sd line 14 mV past a rail | 1.912 V, bit-4 sd line 22 mV above vdd |
| fine bank's integral gate nodes | 0.28 to 1.61 V | 0.20 to 1.62 V |
| bit-5 coarse switch node, coarse 0 | 0.29 to 1.60 V | 0.20 to 1.62 V |
| largest forward junction bias | +0.065 V, pair pfet drain | +0.075 V, pair pfet drain |

Every node behind a plate is now inside the rating at both corners. The row still fails at ff_cold, on the cross-coupled pair itself. The tank node peaks at vdd plus the 75 mV that the pair pfet's drain junction lets through, so a pair nfet sees 1.965 V from gate to bulk at 1.89 V of supply. No bias behind a plate reaches it. It needs a smaller swing at the fast corner, for example a tail current that falls with the process, and that is a matter for `dco_core` and `dco_bias`.
