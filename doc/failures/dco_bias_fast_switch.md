# Fast-charge switch too weak at the degenerated tail's gate voltage

## What failed

With the tail degenerated (`doc/failures/dco_tail_flicker.md`, attempt 2), `benches/dco_bias_tb.sp` at tt read nbias 17.6 mV below its final value 4 µs after en and still 7.5 mV low at 50 µs (schematic). At ss_hot it was 46 mV low at 4 µs. The one-shot's pulse (2.2 µs at tt) ended before nbias had followed the diode, and the rest of the way went through the 2.3 MΩ filter resistor.

## Cause

The degeneration raised the mirror's gate voltage from 0.77 V to 1.05 V. The fast-charge switch xmfast was an nfet alone, whose gate at 1.8 V then left it about 0.75 V of drive with its source near 1 V and the body effect on top, so its resistance into the filter capacitance (12.6 pF of MIM and about 23 pF of the longer tail's gate) was far too high.

## Fix

A pfet (xmfastp, 4 µm by 0.15 µm, gate on fastb) now sits beside the nfet, so the switch conducts across the whole range of nbias. On the same bench nbias is within 29, 57 and 11 µV of its final value 4 µs after en at tt, ss_hot and ff_cold, and within 0.2 mV 1.5 to 1.7 µs after en.
