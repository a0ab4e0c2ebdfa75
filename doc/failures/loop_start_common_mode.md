# Loop bench's check run at ss_hot read corrections 20 % off: the tank was still settling from its preset

## What failed

`signoff sim signoff/pll.toml loop --corner ss_hot` on the code of commit 3ef1d8b with the loop's transistor decks at reltol 1e-4 and vntol 1e-11 printed `check_passed = 0` with 7 size errors: the late corrections read 0.73 to 0.80 of the fitted ones and the early ones 1.17 to 1.20. The measured corrections were all shifted by about +0.8 ps a period against the fitted ones, which is the tank 250 kHz lower than the held frequency that they are referred to. In the released cycles' record the tank fell by about 60 kHz every 10 ns before the first acting edge (3200.11, 3200.06, 3200.00, 3199.94 and 3199.86 MHz on edges 9 to 13).

## Cause

The loop decks started the tank at vdd/2 ± 40 mV with the tail at 0.45 V. The tank's common mode in oscillation is about 0.63 vdd (1.082 V at ss_hot, as the dco deck reads it), so the start moved the common mode by about 0.23 V, and with it the tail's operating point and the charge on the tail's filtered gate. On the DCO alone at ss_hot (reltol 1e-4, vntol 1e-11, scratch decks not committed) that start left nbias 8.0 mV above the diode and the tank fell from 3107.2 to 3105.3 MHz over the first 150 ns. The check run's first acting edge is at 132 ns, inside that settling.

## Fix

The loop decks preset the tank's common mode and the tail at the means in oscillation that the dco deck measured at the same band and the nearest fine code (`loop.tank_presets`, with a test). On the DCO alone at ss_hot that start left nbias 2.0 mV above the diode and the tank within 60 kHz of its final frequency from 10 ns on (3107.82 MHz at 10 ns, 3107.76 at 150 ns, 3107.75 at 270 ns). The hold of the filter and the check's windows are unchanged.
