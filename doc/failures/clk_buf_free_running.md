# clk_buf: free-running output with a still tank

## What failed

The cell of commit 2490716 was simulated with both inputs at vdd/2 through 200 Ω, no tank signal and the 200 fF kit MIM load at `out` (tt, 200 ns at a 5 ps step, a deck of the still case outside the benches). `out` toggled rail to rail, -0.02 to 1.85 V, at 624 MHz, and the cell drew 0.57 mA. The ADC would have received this clock during start-up, during power-down and from a DCO that does not start.

## Cause

Each input inverter was self-biased by a 50 kΩ resistor from its output to its gate, and a weak cross-coupled pair joined the two first-stage outputs. The pair is fast positive feedback, and the resistor with the 21 fF coupling capacitor is slow negative feedback with a time constant near 1.2 ns. Together they form a relaxation oscillator, which needs no input.

## Fix

The gates are now biased from replicas of the input inverter, so no resistor closes a loop around a stage. The cross-coupled pair is removed, the p side alone sets the edges at `out`, and the n side drives an activity detector. Without edges from the n side, a squelch grounds the p-side gate bias, holds `a1p` high so that `out` stays low, switches off the duty amplifier and presets its integrator. `en` low switches off the replicas and the amplifier and holds both sides, with no DC path left. After `en` rises, the squelch is held for a delay so that the preset can settle from the replicas.

Several intermediate versions failed in development decks on the way, and each one shaped the fix.

* With replica bias the cross-coupled pair had a large hysteresis, because its devices see the full rail while the input devices sit near threshold at the trip point. A tank growing by e every 40 ns first gave clean edges between 0.39 and 0.51 V a side at tt, and 0.3 V gave none. With the pair moved behind the second stage, the same tank at ss_hot gave clean edges only above 0.5 V, so the pair was removed.
* A resistive trim from `ctl` into the p-side gate loaded the amplifier with about 500 kΩ and left 7 mV between the filtered output and the reference at tt. The trim now acts on the p-side replica through an nfet gate, which draws no current.
* A minimum pfet switch at the top of the reference divider dropped 80 mV at the divider's 10 µA, and the duty cycle settled near 48.0 % at tt. The divider now has a switch at each end, and the reference sits at 0.896 V at tt.
* With a still tank the integrator ran to the rail, and a tank that started later needed about 180 ns before the duty cycle settled. The squelch now presets the integrator to `tripn`.
* An extra inverter on each first-stage output, for a detector on `a1n`, cost enough bandwidth that 0.45 V at ss_hot gave no clean clock. The detector now watches the dummy third stage (`a3n`).
* When `en` rose on a running tank, the squelch released within 16 ns, while the integrator was still 242 mV from `tripn`, because the replicas had just been switched on. The ready delay now keeps the squelch until the preset has settled.

## After

`benches/clk_buf_start_tb.sp` at commit 576ae73 (schematic) gave no toggles and a low `out` at tt, ss_hot and ff_cold with the tank still and `en` low or high, with a still tank at a 1.1 V common mode through 300 Ω, while `en` rises on a still tank, after the tank stops and after `en` falls on a running tank. The supply current with a still tank is 0.007 to 0.12 µA with `en` low and 64 to 93 µA with `en` high. The duty cycle at 3.2 GHz and 0.65 V a side is 50.82, 50.86 and 50.69 %, and the first edge after `en` rises on a running tank comes 60, 91 and 42 ns later. The case of 0.4 V a side at ss_hot and 0.3 V at tt and ss_hot do not give a clean clock (`doc/blocks/clk_buf.rst`).
