# Parameter sets of the logic bench

`logic_plant_tt.json`, `logic_plant_ss_hot.json` and `logic_plant_ff_cold.json` are typed-in figures, not a simulation. They were chosen to lie in the range of the `dco` bench's schematic figures at each corner (range, band step, fine LSB and proportional unit in the README and `doc/blocks/dco_bench.rst`): the band frequencies at fine 128 are spaced equally in tank capacitance between a typed-in band 0 and band 63, the fine weights are typed in for the band nearest 3.2 GHz, and the detector's balance point (42 ps) and noise (0.1 ps) are the figures of `doc/blocks/loop_model.rst`. `logic_plant_high.json` is the tt set moved up by 420 MHz, so no band reaches 3.2 GHz. `logic_plant_corners.py` writes all of these files.

`logic_plant_ss_cold.json` and `logic_plant_tt_cold.json` hold ss and tt at 1.71 V and -40 °C. Their figures come from the `dco` bench on a copy of the tree at commit f0db07e, whose cells and `benches/dco.py` were those of the commit, run as `signoff sim signoff/pll.toml dco --corner ss_hot --at temp=-40` and `signoff sim signoff/pll.toml dco --corner tt --at vdd=1.71 --at temp=-40`, each in its own copy of the tree and on one core. That bench simulates `dco_core` from its extraction and `dco_fine_bank` and `dco_bias` from their schematics. The two runs took 1453 s and 1465 s of ngspice CPU. The band ends at fine codes 0 and 255 with four units were read from the records of the bench's `bands_low`, `bands_high` and `bands_shifted` passes with the bench's own window and fit (`benches/dco.py`). Read this way they give the `band_overlap_pct` and `band_step_mhz` that the bench printed (35.30 % and 10.648 MHz at ss, 3.01 % and 9.481 MHz at tt). Each band at fine 128 without units is the middle of its two ends, less half an LSB and plus four units, both scaled by the cube of the frequency. The fine weights are binary multiples of band 32's `fine_lsb_khz` (69.59 kHz at ss, 73.86 kHz at tt), and the unit is its `prop_unit_khz` (16.40 kHz and 18.25 kHz), so the sets carry band 32 as their measured band. The balance point and noise are those of the other sets. Each of these two files has a `generated` key that names its generator, which the plant ignores.

The linear weights leave out the shape of the fine curve. Band 32's carry steps ran from 81.1 kHz at code 0 to 50.7 kHz at code 239 at ss, and from 87.4 kHz to 47.6 kHz at tt. The tail's gate is not settled in these passes, so the band frequencies follow the preset of the tail node. At ss the bands passes read band 0 at fine 0 with four units 10.4 MHz above the carries pass's `fmax_ghz` with no unit, and band 33 at fine 100 with four units sits at 3.169 GHz in the set, about 30 MHz below the 3.199 GHz that the DCO reads at the same code and corner with nbias on its diode. At tt, band 0 reads 24.7 MHz above band 1, where the other band steps are near 10 MHz. Band 0 is the first transient of its pass, so its start differs from the other bands', and the overlap of 3.01 % between bands 0 and 1 may come from that.

`coldstart_linear.json` holds bands 10 MHz apart from 3.513 GHz down, so the search path can be worked by hand.
