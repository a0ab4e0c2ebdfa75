# Tail transistor flicker sets the DCO's phase noise

## What failed

With the tail gate filtered (`doc/failures/dco_tail_noise_unfiltered.md`) and the tail term in the estimate (`doc/failures/blocks_tail_noise_missing.md`), the `blocks` bench at commit a5a6fb1 (core extracted, tt) read the DCO at -100.2 dBc/Hz at 1 MHz, of which the tail term is -100.3 dBc/Hz and the tank's own noise -115.8 dBc/Hz (estimates). ss_hot read -102.3 dBc/Hz. The linearised loop gives 3.64 ps rms at tt and 2.09 ps at ss_hot from 10 kHz to 50 MHz, against the specification's 1.5 ps, and the sampled loop model loses its tracking gear at both corners, so `jitter_ps`, `jtf_bw_mhz` and `ref_spur_dbc` are not printed and the bench fails. The frequency's sensitivity to the tail current is -69.1 kHz/µA at tt, and the FM check with a 4 µA tone at 1 MHz agreed with it within 0.03 dB, so the product is measured and not assumed.

## Cause

On `benches/dco_bias_tb.sp` (commit 13800ce, `.noise`, tt) the tail current carries 146 pA/√Hz at 1 MHz, 138 pA/√Hz of it from the tail transistor itself (nfet 726/0.5 µm at 4.7 mA, mostly flicker) and 49 pA/√Hz from the bias and its filter. A filter on the gate cannot reach the transistor's own noise. At fixed current the tail's flicker current noise falls roughly as 1/L, so the short tail chosen for headroom is its largest source.

## Attempts

| Attempt | Change | Tail noise at 1 MHz, tt | Tail term at 1 MHz | Run |
|---|---|---|---|---|
| 1 | RC filter on the tail gate (R·C² 5.5e-16 Ω·F² at 125 °C), supply-independent bias | 146 pA/√Hz (bias part 49) | -100.3 dBc/Hz | `blocks` bench, tt, commit a5a6fb1, core extracted |
| study | the same gate driving 1452/1 µm | 104 pA/√Hz at 6.85 mA | not run | `.noise` on the bias fixture, schematic, not a design |
| study | the same gate driving 2904/2 µm | 78 pA/√Hz at 8.9 mA | not run | `.noise` on the bias fixture, schematic, not a design |

Scaled to 4.7 mA the two studies give about 86 and 57 pA/√Hz, 4 and 8 dB below attempt 1. The jitter row needs about 8 to 10 dB, so a longer tail alone would need a gate area of several thousand µm² at the drawn core's headroom.

## Open

The tail is not changed yet. Source degeneration of the tail and of the bias diode in the same ratio divides both the tail's own noise and the bias's by 1 + gm·Rs (about 2.4 for 30 Ω at 45 mS, about 7 dB) at a cost of 0.14 V of the tail's headroom, and a lower sensitivity of the frequency to the tail current would act on every tail source alike. Either changes the drawn core, so the rows stay in `signoff/pending` until that attempt is built and measured.

## Attempt 2, measured and withdrawn

Commit 230554b built the degenerated tail and redrew the core: the tail became 1452/2 µm over 44 Ω of res_high_po (eight 5.73 by 5.1 µm units in parallel), the bias diode 36.3/2 µm over five of the same units in series with an 11x pfet copy, a pfet beside the fast-charge switch, the pair's nfets in an isolated p-well with their bulk on the tail (which also took `device_voltage` at ff_cold from 1.965 to 1.929 V), and fixed plates of 3 µm. `signoff/dco_core.toml` gave SIGNOFF PASS on the redrawn core (12,057 µm²). `signoff sim` runs of that commit, core extracted (estimates for the noise):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tail current noise at 1 MHz (pA/√Hz, `blocks`) | 25.0 | 23.2 | 28.5 |
| tail sensitivity (kHz/µA), FM check (dB) | -56.0, +0.01 | -45.1, +0.23 | -71.7, -0.14 |
| DCO at 1 MHz: total, tank, tail (dBc/Hz) | -114.6, -119.2, -116.5 | -116.6, -119.4, -119.7 | -111.4, -117.8, -112.6 |
| `jitter` (ps rms) | 0.299 | 0.421 | not printed |
| `tracking_bw` (MHz) | 2.36 | 2.12 | not printed |
| `max_device_v` (V, `dco`) | 1.841 | 1.752 | 1.929 |
| `fmin_ghz`, `fmax_ghz` (`dco`) | 2.896, 3.457 | 2.850, 3.476 | 2.915, 3.387 |
| loop bench `locked` | 1 | 0 | 0 |

At ff_cold the `blocks` bench stopped in its jitter-transfer runs: 4 of 52 runs with the accepted -150 dBc/Hz reference and the reference tone lost lock in the tracking gear, each window failing on the run limit of 64 equal decisions while the sign sum stayed inside its 96. With the tail's flicker coefficient scaled by 0.25 in the model, 2 of 20 still failed, so the tracking gear's sizing (alpha 5, one unit, 6.2 units to the fine LSB at ff_cold) is the cause there. The noiseless-reference jitter at ff_cold, computed with the bench's model functions on that run's parameters outside the bench, was 0.299 ps.

The design was withdrawn because the `loop` bench no longer locked at ss_hot and ff_cold, where the previous tail met `lock`. The longer tail's gate holds about 23 pF behind the 2.3 MΩ filter, and two effects of the simulation move it in the transistor decks, which start from a still tank's operating point. As the tank grows the tail leaves triode, and its gate charge lifted nbias by 94 mV within 50 ns at tt (a start from en is covered by the fast-charge pulse, which was shown on `benches/dco_bias_start_tb.sp` at ss_hot and ff_cold). After that, nbias crept up at 28 mV/µs at the default tolerance and 0.7 mV/µs at reltol 1e-5 (ff_cold), an error of the Newton tolerance on the gate's displacement current. With the tail started at its mean in oscillation and reltol 1e-5 in the loop's transistor decks, the check run passed at tt, had 3 count errors at ss_hot, and at ff_cold the start codes came out 2.5 MHz off because the deck's offset from the band table changed between bands, so the settling run did not lock. Those runs took 3,745 to 5,186 s of CPU a corner against about 1,700 before. The loop bench's start (a tank preset near its amplitude, a check of nbias for drift) has to be mended before this tail can land.
