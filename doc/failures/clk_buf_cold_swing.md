# clk_buf: no output clock on slow silicon at -40 °C

## What failed

`clk_buf` of commit 576ae73 gave no edge at `out` at ss, 1.71 V, -40 °C with high passives, in every case of `benches/clk_buf_tb.sp` (3.2 GHz at 0.5, 0.65 and 0.8 V a side, 2.9 and 3.5 GHz at 0.65 V). `out` sat at 0.000 V and the cell drew 21 to 126 µA, the squelched current. The sign-off rows `clk_buf_cold_0p5`, `_0p65` and `_0p8` (the `clk_buf` bench at ss_hot's process, supply and passives at -40 °C) failed on that cell at commit a2b6bf3. `make crossings` on the same cell missed at 5 of the 20 crossings with both testbenches: tt at 1.71 V and -40 °C, and ss at 1.71 and 1.89 V and -40 °C with high and low passives. Some cases still passed at those crossings (0.8 V and 2.9 GHz at tt and 1.71 V, for example). The benches of the three corners had never reached a cold slow crossing, and slow transistors are faster at 125 °C, so ss_hot was not the cell's worst case.

## Cause

At ss and -40 °C, the nfet's threshold is about 0.74 V and the pfet's about 0.90 V (1 µA/µm), 1.64 V together against a 1.71 V supply. An inverter biased at its trip point then sits in weak inversion, where the n-to-p ratio that balances it says little about the currents at full swing, and the pfet gives half its tt current. Four faults followed from that:

* The minimum-length input stage (1/2.2 µm) could not slew the second stage in a half cycle. With the squelch and the duty loop held open in a diagnostic copy, `a1p` reached only 1.1 to 1.3 V of 1.71 V, and at 3.5 GHz no edge reached `out`.
* The replicas are weak there, so the tank's swing reached the gate bias node through the 50 kΩ resistor, about ±0.2 V at 3.2 GHz on that node, and the bias took about 20 ns to come up after the squelch released.
* The duty loop could not compensate. It hunted with a 20 ns period between cases that swallowed pulses, because near its range the plant's duty cycle was not monotonic in `ctl`.
* The n side's deliberately weak second stage (1.0/3.3 µm) never pulled `a2n` below 1.41 V, so the activity detector never released the squelch.

While squelched with a running tank, the p-side gate swung about ground, so the input devices saw 2.61 V at ff, 1.89 V, -40 °C with 0.9 V a side, over the kit's 1.95 V.

## Attempts

* A 100 fF MIM on each bias node of the old cell, with the duty loop held at its preset, gave a clock at 3.2 GHz and 0.65 V at ss, 1.71 V, -40 °C (50.9 %), but none at 3.5 GHz, and with the loop closed the duty cycle read 70.6 % at 0.65 V with no clock at 0.5 V.
* Four stages with the squelch in a NAND, a pfet three times the nfet in every stage and a stronger third stage still gave no clock at 0.5 and 0.65 V there with the loop held. Low-threshold input devices (the kit's pfet_01v8_lvt is 0.35 µm long at least) gave 58 to 76 % and no clock at 0.5 V at most crossings.
* An input stage of 2/6 µm into a second stage of 4/12 µm still left `a1p` at 1.1 V: the input stage must not see a fan-out above one at that crossing.
* Five stages, with a 2/6 µm second stage, gave every edge at every crossing with the loop held, and 49.8 to 51.9 % with the loop closed.
* The n-side offset: a replica ratio gave only 12 mV at ss, -40 °C, where the trip point is in weak inversion. A 10 % resistive divider behind a transmission gate gave 109 mV there (the gate at mid-rail has about 44 kΩ at that crossing), and the detector then missed 0.5 V. A 5 % divider hung directly on the replica holds 43 to 52 mV at every crossing, and its operating point converged at all of them. A divider of res_high_po at 200 kΩ pulled the weak replica down by 113 mV, and one version with a 64 kΩ res_xhigh_po top found an operating point of -2e15 V at that crossing.
* The half-size replicas (0.5 µm nfets) sat 4 to 39 mV above the stage's trip point, and an nfet trim alone could raise `tripp` by only 18 mV at ss, -40 °C and 41 mV at tt. Under mismatch at tt, two of ten samples ran the trim to its rail and read 52.5 and 53.2 %. A complementary trim with half-size replicas had the range but hunted at ss, 3.5 GHz, 0.5 V.
* A 3 by 3 µm MIM on `a3n` behind a 1/3 µm stage took the swing from `a3n` at ss_hot and 3.5 GHz, so the detector missed there.

## Fix

* The input stage is 2/6 µm into a second stage of the same size, then 6/18 µm, a NAND of 12 µm series nfets and an 18 µm pfet, and a 16/48 µm driver.
* The squelch acts at the NAND, which holds `out` low. While squelched, the p-side gate takes the n side's offset bias instead of ground, so every gate stays near mid-rail.
* Each replica is a full copy of the input stage at the trim's preset, with a header and a foot switch on `en`. The trim is an nfet and a pfet on `ctl`, a quarter of the replica.
* Both bias nodes carry 50 fF. The n side is biased 5 % below the trip point through a 64 kΩ to 1.16 MΩ res_xhigh_po divider hung on its replica.
* The n side's third stage is 2/6 µm into a 3 by 3 µm MIM, which slows the edges into the detector.
* The duty amplifier's inputs are swapped, because `out` now follows the inverse of the gate.

## After

Schematic runs with `benches/spice.py` on the mended cell:

* `clk_buf_tb` gave 50.24 to 51.22 % at tt, ss_hot and ff_cold.
* `clk_buf_start_tb` gave no toggle in any still, disabled or stopped case, and every edge at 0.5 V.
* `clk_buf_mc_tb` at tt gave 50.40 to 50.99 %.
* `make crossings` met every case at all 20 crossings (`doc/records/crossings_clk_buf.txt`).

The supply current at 3.2 GHz rose from 2.30 to 3.21 mA at tt, and the input capacitance from 3.95 to 9.0 fF. With 0.9 V a side the edges still overshoot the rails: the largest voltage across two terminals of a `clk_buf` device with the tank running is 1.96 V at tt and 2.05 to 2.09 V at 1.89 V, in the detector, against 2.05 to 2.06 V for the cell of commit 576ae73 (scratch decks, not a bench).
