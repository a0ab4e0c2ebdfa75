# Fine weights from code 0 do not add up

The `blocks` bench measures the weight of each fine bit as the frequency drop of that bit set alone from code 0, as the loop model's f(band, fine) expects. In band 27 at tt (schematic, run `run3_tt` of `doc/blocks/blocks.rst`) the weights add up to 20.5 MHz, while code 255 lies only 17.3 MHz below code 0: the measured frequency at code 255 is 3.19 MHz above the code-0 frequency less the sum of the weights, and at code 127 0.92 MHz above. ss_hot and ff_cold give 3.07 and 3.15 MHz at code 255. The code-update kick run, which sets the bits one after the other, shows the same: each bit's step, taken with the bits below it already set, falls from 1.00 of its weight for bit 0 to 0.77 for bit 7.

Cause: the integral varactors sit behind the series MIM of `dco_fine_bank` (10.2 µm square on each side), so the capacitance that reaches the tank is C_s C_v / (C_s + C_v). Each bit that is already set raises C_v and lowers the share (C_s / (C_s + C_v))² that the next bit passes on, so the bank compresses as the code rises. Weights taken from code 0 hold near code 0 only.

Fix: none in the circuit, which is monotonic and meets the `fine_step` row. The bench prints `fine_127_error_hz` and `fine_255_error_hz` (measured less the sum of the weights) beside the weights, and the loop model must not take f(code) as the code-0 frequency less the weights of the set bits far from code 0. Either the model takes the series law above with C_s and C_v fitted to the weights and these two codes, or the bench measures the weights about the start code. The adjacent steps that the `fine_step` row judges come from the dco bench's direct carry pairs and are not affected.
