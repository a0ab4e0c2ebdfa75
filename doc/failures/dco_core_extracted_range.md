# Top of the range below 3.28 GHz with the extracted core

## What failed

The first drawing of `dco_core` (`layout/dco_core.py`) passed DRC and LVS. In the `core` bench (`signoff sim signoff/dco_core.toml core --corner tt`), the extracted core with every bit at 0 ran at 3.2761 GHz at tt. The schematic gave 3.525 GHz on the `dco` bench. The row `core_range_high` needs at least 3.28 GHz.

## Cause

The extraction adds the core's own wiring to the tank: about 350 fF on each tank net (347 fF in the final drawing). Of that, about 65 fF lies directly between outp and outn, and the rest goes to the supplies, the tail and the bottom plates. Most of it sits in the pair rows. Each gate finger couples to the contacts of its neighbouring source and drain columns. In 384 fingers of 4.25 um, this gives 127 to 138 fF to vdd and 55 fF to the tail on each net. The rows' met2 straps add a little more.

The first drawing also covered each half of the cell with a met4 sheet of the tank net, which added about 40 fF more. The parent `dco` held only a 20 fF estimate a side for all tank wiring. The differential tank capacitance therefore rose by about 215 fF. That lowered every band by about 7 %, and at ff_cold the loss is larger than at tt.

## Fix

- The met4 sheets became two buses, 2.3 um wide, beside the axis. The pair rows' drain straps climb to the buses under them.
- The fixed MIM, the one size that sets the top band alone, was cut from two 7.6 um plates to two 5.5 um plates. This removes about 110 fF of differential capacitance. The change was made in `cells/dco_core.spice` (`wfix`) and `layout/dco_core.py` (`FIXED`) together, and LVS holds the two equal.
- The parent's tank wire estimate became 15 fF a side, for the wiring outside the cell only.

With these changes the `core` bench read 3.3996, 3.4273 and 3.3376 GHz at tt, ss_hot and ff_cold, on the drawing before the outer gate bars were balanced. ff_cold is the corner with the least margin: 1.7 % above the limit. That is about 55 fF a side of further unexpected wiring, as review R3 foresaw.

The smaller fixed MIM moves the whole range up, so `range_low` and the band overlap must be read again on the extraction. The CI run of the drawn core records them.
