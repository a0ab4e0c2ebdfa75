# Tracking gear loses lock in the jitter-transfer runs at ff_cold

## What failed

With the degenerated tail (commit 230554b, core extracted) the `blocks` bench at ff_cold stopped in the loop model: "the model run with seed 1 lost its band: coarse code moved to 16 at cycle 9845". The bench prints nothing after that, so `jitter`, `tracking_bw` and `lock_time` have no figure at ff_cold. The phase noise by source was printed before the stop: -111.4 dBc/Hz at 1 MHz, of which the tail gives -112.6 and the tank -117.8 (estimates). tt and ss_hot passed.

## Cause

The failing runs are the jitter-transfer runs with the accepted reference (-150 dBc/Hz, 0.50 ps rms at the detector) and a reference tone of half the detector's rms. With the bench's own `parameters.json` and the model's functions, run outside the bench, 4 of the 52 such runs lose lock (seeds 1 to 3 at 1 MHz, seed 1 at 4 MHz). In seed 1 at 1 MHz the tracking gear's lock test fails at cycle 6032, acquisition locks again at 6177, the test fails again at 9312 inside the relock time, and the search then picks another band. The three jitter runs of the same bench (noiseless reference, accepted reference, and the target inside the band's largest step) track for their 131,072 cycles, and the noiseless one gives 0.299 ps (estimate). In each of the four runs both failed windows failed on the run limit, a run of more than 64 equal decisions, while the sign sum stayed at 0 to 42 of its 96 (a copy of the model instrumented at the lock test, seeds 1 to 3 at 1 MHz and seed 1 at 4 MHz). The tracking gear runs with alpha 5 and one proportional unit, and at ff_cold the fine LSB is 6.2 units (63.5 and 10.2 kHz, `dco` bench). With the tail's flicker coefficient scaled by 0.5 and 0.25 in the same parameters, 1 and 2 of 20 runs still lose lock, so the DCO's noise is not the only cause. The tracking gear's unit and integral gain were sized for about 0.1 ps at the detector, against the 0.5 ps of this reference.

## Status

On commit adf5306, whose fine bank has 2.4 kohm varactor gate resistors (`doc/failures/loop_fine_carry_kick.md`), the `blocks` bench at ff_cold (`signoff sim signoff/pll.toml blocks --corner ff_cold`, core extracted) ran every model run to its end: `jitter` 0.285 ps (estimate), `tracking_bw` 2.53 MHz, `lock_time` 43.11 us. The fine LSB there rose from 63.5 to 71.7 kHz (`dco` bench), about 7.2 units against 6.2. The cause above was not redesigned: the tracking gear's unit and integral gain are still sized for about 0.1 ps at the detector, and the bench runs fixed seeds, so this shows that these 52 runs track on this design, not that the gear has margin. `tracking_bw` is 2.06 MHz at ss_hot on the same commit, 3 % above its 2 MHz limit. Resizing the unit and the gear for the detector's real noise is the open work on the tracking gear.

The bench now takes the jitter records and the jitter-transfer runs apart (`benches/blocks.py`, `model/blocks.py`), so a transfer run that loses its band fails the bench but leaves the jitter and the spur printed.
