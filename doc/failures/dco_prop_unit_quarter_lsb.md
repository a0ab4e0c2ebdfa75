# Proportional unit of a quarter LSB made the tracking loop too fast

## What failed

The proportional bank of `dco_fine_bank` moved the tank by 18.75 kHz a unit in band 27 at tt, 0.28 of the mean fine LSB (schematic, eighth of the step from 0 to 8 units, fitted periods of 400 ns runs at a 6.195 ps step with the loads of `benches/dco_prop_tb.sp`). One unit held for a cycle shifts the divided edge by about 0.06 ps. Against the 0.1 ps rms of random jitter at the detector, the linearised tracking gear then has g = 0.45 at β = 1 and is 3 dB down near 18 MHz, while the specification's tracking bandwidth is 2 to 8 MHz.

## Cause

The divider in front of the units (2 µm series MIM, 2.85 µm shunt MIM) had been sized for a quarter LSB, when the tracking gear was to move the bank around the truncated integer code. Now that the bank is centred on the integral in steps of two units, a unit must be about an eighth of an LSB.

## Fix

The shunt MIM was enlarged to 3.8 µm (31 fF), and the series MIM, the varactors and the gate resistor were kept. A first try at 3.95 µm gave 7.67 kHz at tt, below the aim of 8.5 kHz, and the step scales close to the square of the divider ratio, from which 3.8 µm was interpolated. The unit is now 8.62 kHz (0.127 LSB) in band 27 at tt. The tank moved down by about 0.6 MHz, and the gate node still settles in about 0.5 ns.
