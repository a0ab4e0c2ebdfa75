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
