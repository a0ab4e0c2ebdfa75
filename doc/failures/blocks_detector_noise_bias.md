# Detector noise from a DC switching point

The first `blocks` bench took the detector's input-referred noise from `.noise` with the clock high and both inputs at the level where `div_out` and `div_outb` cross, referred from the drains of the input pair (`dp`, `dn`) to `inp` and integrated from 10 kHz to 1/(2 t_r) of the clock's rise. It gave 0.125 ps at tt and 1.97 ps at ss_hot (schematic, the bench at commit 7b8bd44).

Cause: at DC with the clock high the sense amplifier has discharged its internal nodes, so the tail sits at 4 to 5 mV and the pair's drains at 0.22 V (tt) and 0.27 V (ss_hot) with the gates at 0.72 V and 0.68 V. The pair is in triode, not in the saturated integration phase of a real decision, and its gain from `inp` to `dp - dn` was 0.11 at tt and 0.0018 at ss_hot. The input-referred noise (59 nV/√Hz at 1 GHz at tt, 4.4 µV/√Hz at 10 kHz at ss_hot) then measures that bias, not the decision.

Fix: the key `sigma_s` is left out and the bench fails on it. A figure needs a bias that holds the integration phase (for example the pair's drains at their level in the transient at the decision instant) or transient noise with seeded sources sized from `.noise` of the input devices.
