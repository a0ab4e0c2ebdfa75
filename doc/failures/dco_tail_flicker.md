# Tail transistor flicker sets the DCO's phase noise

## What failed

With the tail gate filtered (`doc/failures/dco_tail_noise_unfiltered.md`) and the tail term in the estimate (`doc/failures/blocks_tail_noise_missing.md`), the `blocks` bench at commit a5a6fb1 (core extracted, tt) read the DCO at -100.2 dBc/Hz at 1 MHz, of which the tail term is -100.3 dBc/Hz and the tank's own noise -115.8 dBc/Hz (estimates). ss_hot read -102.3 dBc/Hz. The linearised loop gives 3.64 ps rms at tt and 2.09 ps at ss_hot from 10 kHz to 50 MHz, against the specification's 1.5 ps, and the sampled loop model loses its tracking gear at both corners, so `jitter_ps`, `jtf_bw_mhz` and `ref_spur_dbc` are not printed and the bench fails. The frequency's sensitivity to the tail current is -69.1 kHz/µA at tt, and the FM check with a 4 µA tone at 1 MHz agreed with it within 0.03 dB, so the product is measured and not assumed.

## Cause

On `benches/dco_bias_tb.sp` (commit 13800ce, `.noise`, tt) the tail current carries 146 pA/√Hz at 1 MHz, 138 pA/√Hz of it from the tail transistor itself (nfet 726/0.5 µm at 4.7 mA, mostly flicker) and 49 pA/√Hz from the bias and its filter. A filter on the gate cannot reach the transistor's own noise. At fixed current the tail's flicker current noise falls roughly as 1/L, so the short tail chosen for headroom is its largest source.

## Attempts

| Attempt | Change | Tail noise at 1 MHz, tt | Tail term at 1 MHz, tt | Run |
|---|---|---|---|---|
| 1 | RC filter on the tail gate (R·C² 5.5e-16 Ω·F² at 125 °C), supply-independent bias | 146 pA/√Hz (bias part 49) | -100.3 dBc/Hz | `blocks` bench, tt, commit a5a6fb1, core extracted |
| study | the same gate driving 1452/1 µm | 104 pA/√Hz at 6.85 mA | not run | `.noise` on the bias fixture, schematic, not a design |
| study | the same gate driving 2904/2 µm | 78 pA/√Hz at 8.9 mA | not run | `.noise` on the bias fixture, schematic, not a design |
| study | 726/0.5 µm over 32 Ω, diode degenerated in the same ratio | 50 pA/√Hz | not run | `.noise` on the bias fixture, schematic, not a design |
| 2 | tail 1452/2 µm over 44 Ω of res_high_po (eight 5.73 by 5.1 µm units in parallel), diode 36.3/2 µm over five units in series, core redrawn | 25.0 pA/√Hz (tail itself 20.0) | -116.5 dBc/Hz | `blocks` bench, tt, commit 230554b, core extracted; `benches/dco_bias_tb.sp` for the split |

Scaled to 4.7 mA the first two studies give about 86 and 57 pA/√Hz, 4 and 8 dB below attempt 1, so a longer tail alone would have needed a gate area of several thousand µm² at the old headroom. Degeneration divides both the tail's own noise and the bias's by 1 + gm·Rs, and with the same resistor unit in the diode the mirror keeps its ratio over temperature and the resistor's corners. Attempt 2 takes both: the resistors drop about 0.21 V, and the tail keeps saturation in oscillation at every corner because the pair's nfets now sit with their bulk on the tail, which lowers their threshold and lifts the tail node by about 30 mV.

## Result

Attempt 2 at commit 230554b, `blocks` bench, core extracted (estimates):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tail current noise at 1 MHz (pA/√Hz) | 25.0 | 23.2 | 28.5 |
| tail sensitivity (kHz/µA), FM check against it (dB) | -56.0, +0.01 | -45.1, +0.23 | -71.7, -0.14 |
| DCO phase noise at 1 MHz, total, tank, tail (dBc/Hz) | -114.6, -119.2, -116.5 | -116.6, -119.4, -119.7 | -111.4, -117.8, -112.6 |
| `jitter`, 10 kHz to 50 MHz (ps rms) | 0.299 | 0.421 | 0.299, outside the bench |

The tail term is now within 5 dB of the tank's own at every corner. The `jitter` row is met at tt and ss_hot. At ff_cold the bench stops in its jitter-transfer runs, whose tracking gear loses lock (`doc/failures/blocks_tracking_loss_ff_cold.md`), so the figure there was computed with the bench's model functions on that run's parameters, outside the bench. On commit adf5306, with the fine bank's 2.4 kohm gate resistors, the bench printed every row at ff_cold (`jitter` 0.285 ps, estimate; `doc/blocks/blocks.rst`). The longer tail and its resistors took the drawn core from 7,006 to 12,057 µm².

## Closed loop

The `loop` bench on attempt 2 (`signoff sim`, commit 230554b with the loop's transistor decks at reltol 1e-5) locked at tt and missed `lock` at ss_hot (3 count errors in the check run) and ff_cold (start codes 2.5 MHz off, settling run not locked), 3,745 to 5,186 s of CPU a corner. The tail's larger gate behind the 2.3 MΩ filter takes a kick as a tank grows from the operating point, and then creeps numerically (`doc/blocks/dco_bias.rst`). The design before attempt 2 did not hold `lock` either: the clean-clone CI run of commit 217956f read `check_passed = 0` and `locked = 0` at ss_hot.

The loop bench was then mended without changing the circuit, each step with its own note: vntol 1e-11 at reltol 1e-4, which cut the creep from 27 to 0.5 mV/µs at a quarter of reltol 1e-5's CPU (`doc/blocks/dco_bias.rst`); the tank preset at its common mode in oscillation (`doc/failures/loop_start_common_mode.md`); the start kept in its measured band (`doc/failures/loop_start_band_offset_ff_cold.md`); divided periods counted between tank edges (`doc/failures/loop_count_edge_coincidence.md`); a start clear of the fine bank's large carries (`doc/failures/loop_fine_carry_kick.md`); and the unit read from two static runs (`doc/failures/loop_unit_reading.md`). On commit 2d789b2 the bench locked at tt and ss_hot (`signoff sim`, core extracted; 2,527 and 2,330 s of CPU); the ff_cold figure is in `doc/blocks/loop.rst`.
