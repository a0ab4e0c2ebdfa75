# Tail current noise missing from the phase-noise estimate

The `blocks` bench printed a DCO phase noise of -116.9 dBc/Hz at 1 MHz at tt (CI run of commit 4172361, core extracted), and the jitter row took that estimate. The design review then found that +4 µA into `nbias` raised the tail current by 81 µA and lowered the frequency by 5.8 MHz at tt (about -72 kHz/µA), and that the 22.7:1 mirror's 0.68 nA/√Hz at 1 MHz gives about -89 dBc/Hz, 28 dB above the printed figure. Supply pushing of about -340 MHz/V was neither measured nor budgeted.

Cause: the estimate held only the tank's differential noise, through the impulse sensitivity function and `.noise` at bias points across the cycle. The tail current's noise is common-mode, so the differential ISF cancels it, but the tail current sets the swing and the swing sets the pair's capacitance, so it moves the frequency. vcm, which biases the fine bank's gates and the coarse switches, reaches the tank the same way. The tank-noise deck also held the tank nodes through sense resistors across `outp` and `outn` only, so the tail's noise never reached them.

Fix (bench at commit 82ccfd8 and 15e2f34): the bench measures the frequency's sensitivity to a current drawn out of the core's tail node, to vcm and to vdd_dco on the tank, each from the still ISF run and one or two runs beside it in the same process. It takes the tail transistor's drain current noise and vcm's noise from `.noise` with the tail's drain held at its operating point, and the model adds K²·S(f) of both to the DCO's frequency noise. A 1 MHz tone of 4 µA into the tail checks the quasi-static product, and the bench fails when the measured sidebands differ from the prediction by more than 2 dB. The phase noise is printed by source, and the pushing with the white supply noise that would add 0.1 ps.

On the placeholder bias of commit 185fab7, with the core extracted (`signoff sim` of the `blocks` bench at commit 1c975bd, tt), the bench read -71.1 kHz/µA, 0.618 nA/√Hz at 1 MHz from the tail and -323 MHz/V of pushing. The FM check's sidebands lay 0.07 dB from the prediction. The tail term came to -90.1 dBc/Hz at 1 MHz against the tank's -115.8, and the loop model no longer reached its tracking gear, so the bench failed its jitter rows. That is the expected verdict for an unfiltered tail.

With the filtered, threshold-referenced bias and the fine bank on vcm (bench at commit a5a6fb1, core extracted, `signoff sim` at tt and ss_hot), the tail term is -100.3 dBc/Hz at 1 MHz at tt and -102.6 at ss_hot (estimates, 2.5 to 2.8 dB above the spectra because the fit is raised to cover them), the pushing -70.8 and -32.7 MHz/V, and the FM check within 0.13 dB. The tail transistor's own flicker now sets the term, and the loop model still loses its tracking gear at both corners, so the jitter rows stay unmeasured and the bench fails, as it must. The linearised loop gives 3.6 ps at tt. The remaining fix lies in the core's tail (its flicker or the frequency's sensitivity to its current), and the figures are in `doc/blocks/blocks.rst`.
