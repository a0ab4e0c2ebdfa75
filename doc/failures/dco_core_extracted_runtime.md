# The dco bench ran past its 40 minutes on the extracted core

## What failed

With `dco_core` simulated from Magic's extraction, `signoff sim signoff/pll.toml dco --corner ff_cold` stopped at the bench's 40-minute limit with no figure. A clean-clone CI run was stopped by hand at the same stage, because the `blocks` and `loop` benches would have met the same limit. The dco_core configuration's own `core` bench still finished, but took 150 to 180 s of ngspice CPU a corner.

## Cause

The drawn core has 618 transistors, where the schematic has 27: the pair alone is 384 fingers, the tail 86 and the switches 132. ngspice evaluates every instance at every time step. The wiring capacitors add nodes only inside the resistors' series segments, so the netlist's size barely changed. Its device count grew by a factor of 23. The CI run and this bench also shared the machine's cores.

## Fix

`layout/merge_fingers.py` merges fingers that share all four nets, the model, the width and the length. Each group becomes one instance of one finger's width, with `m` and the kit's `mult` set to the count, so mismatch is still drawn for the whole group. The resistors, the MIMs and every wiring capacitor are kept as Magic wrote them.

`make layout` now writes the merged netlist from `signoff extract layout/magic_extract.toml dco_core`. Both configurations name it with their `extracted` key, and `signoff` matches it against the schematic and compares its capacitance with Magic's.

On the same layout at tt, the `core` bench read 3.3987 GHz in 24 s with the merged netlist. It read 3.39874 GHz in the CI run of the unmerged one.
