# Parameter sets of the logic bench

`logic_plant_tt.json`, `logic_plant_ss_hot.json` and `logic_plant_ff_cold.json` are typed-in figures, not a simulation. They were chosen to lie in the range of the `dco` bench's schematic figures at each corner (range, band step, fine LSB and proportional unit in the README and `doc/blocks/dco_bench.rst`): the band frequencies at fine 128 are spaced equally in tank capacitance between a typed-in band 0 and band 63, the fine weights are typed in for the band nearest 3.2 GHz, and the detector's balance point (42 ps) and noise (0.1 ps) are the figures of `doc/blocks/loop_model.rst`. `logic_plant_high.json` is the tt set moved up by 420 MHz, so no band reaches 3.2 GHz. `logic_plant_corners.py` writes all four files.

`coldstart_linear.json` holds bands 10 MHz apart from 3.513 GHz down, so the search path can be worked by hand.
