# Band overlap 6.9 % at ff_cold on the extracted core

## What failed

The first `dco` bench run on the extracted core gave a `band_overlap` of 6.92 % at ff_cold against the 25 % limit (`signoff sim signoff/pll.toml dco --corner ff_cold`, drawn core with 5.5 µm fixed plates). The schematic had given 26.45 %. The smallest overlap lay between bands 31 and 32.

## Cause

The coarse bank's weights are no longer binary once the bank is drawn. The bench's band ends were read again from that run's own files, and each band step was divided by the nearby steps that toggle bit 0 alone. The step at each carry came out as follows:

| Carry into bit | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| step, in bit-0 steps | 1.03 | 1.05 | 1.15 | 1.45 | 1.78 |

Solving those steps for the weights gives each bit's excess over binary, relative to bit 0:

| Bit | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| excess | 1.5 % | 2.0 % | 3.3 % | 5.1 % | 6.2 % |

The excess grows with the bit's size. The extraction adds wiring between each top plate and its own bottom plate (the plate's edge, the met4 bus over the rim), which grows the on capacitance. It also adds wiring at the switch nodes (the interdigitated switch, the straps and the bias resistors), which grows the off capacitance. A small bit's off capacitance is a larger share of its plate, so the small bits lose more of their swing than the large ones. A 1.78-unit step at the 31-to-32 carry eats most of the fine range there.

## Fix

The plates of bits 1 to 5 were made smaller by those excesses, in the schematic and the script together:

| Bit | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| plate side, was | 4.89 µm | 6.98 µm | 9.93 µm | 14.11 µm | 20.01 µm |
| plate side, now | 4.85 µm | 6.91 µm | 9.77 µm | 13.76 µm | 19.42 µm |

The correction comes from ff_cold, the corner with the least overlap. At the other corners it can make a carry step smaller than one unit, which only adds overlap. The CI run of the drawn core records the overlap at every corner.
