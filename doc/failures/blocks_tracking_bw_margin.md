# Tracking bandwidth 3 % above its minimum at ss_hot

## What failed

The `blocks` bench of commit adf5306 gave `tracking_bw` of 2.36, 2.06 and 2.53 MHz at tt, ss_hot and ff_cold against the 2 MHz minimum, the worse of a noiseless and a -150 dBc/Hz reference in each case. At ss_hot the margin was 3 %, inside the measurement's own error (finding D5).

## Cause

The proportional unit was an eighth of an LSB, sized for about 0.1 ps at the detector, while the linearised loop solves 0.25 to 0.80 ps there over the corners and both references. The model took the mean of eight units read at code 128 and not the unit of the centres the gear uses, and it carried the path noise as white, although 67 to 71 % of `ref_buf`'s power below 50 MHz is flicker.

## Fix

The unit was made about 1.7 times larger (shunt MIM of its divider 3.25 to 2.55 um, commit 2531cee). The bench reads each unit at the start code, and the model places the target on the centres of the smallest and the largest unit and reports the lowest and the highest bandwidth over them and both references, with both margins. The path noise is split into white and flicker. On the resized unit (tt and ss_hot at commit 4ec434b, ff_cold at b915ffd) the lowest bandwidth is 2.56, 2.58 and 2.76 MHz and the highest 4.41, 3.24 and 5.86 MHz, so the smallest margins are 28 % (tt, at 2 MHz) and 36 % (ff_cold, at 8 MHz). GEAR_TRK alpha stays at 5, because alpha 6 takes the linearised ss_hot figure to 1.93 MHz.
