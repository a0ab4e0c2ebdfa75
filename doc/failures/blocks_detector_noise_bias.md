# Detector noise from a DC switching point

The first `blocks` bench took the detector's input-referred noise from `.noise` with the clock high and both inputs at the level where `div_out` and `div_outb` cross, referred from the drains of the input pair (`dp`, `dn`) to `inp` and integrated from 10 kHz to 1/(2 t_r) of the clock's rise. It gave 0.125 ps at tt and 1.97 ps at ss_hot (schematic, the bench at commit 7b8bd44).

Cause: at DC with the clock high the sense amplifier has discharged its internal nodes, so the tail sits at 4 to 5 mV and the pair's drains at 0.22 V (tt) and 0.27 V (ss_hot) with the gates at 0.72 V and 0.68 V. The pair is in triode, not in the saturated integration phase of a real decision, and its gain from `inp` to `dp - dn` was 0.11 at tt and 0.0018 at ss_hot. The input-referred noise (59 nV/√Hz at 1 GHz at tt, 4.4 µV/√Hz at 10 kHz at ss_hot) then measures that bias, not the decision.

Fix: both outputs of the sense amplifier (`op`, `on`) are held at vdd, their precharged level, through 0.1 Ω noiseless resistors, and the noise across them is referred to `inp`. The pair then runs in saturation as at the start of the integration phase (drains at 0.91 V at tt), and `sigma_s` came to 0.055 ps at tt, 0.127 ps at ss_hot and 0.022 ps at ff_cold (estimates, bench at commit bb08d62, `doc/blocks/blocks.rst`). The noise of the regeneration that follows is left out, and transient noise with seeded sources sized from `.noise` would be the check of this estimate.
