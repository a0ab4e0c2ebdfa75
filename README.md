# 3.2 GHz bang-bang digital PLL for the ADC sampling clock

This IP makes the sampling clock of the ADC on a mixed-signal die. A 100 MHz reference is multiplied by 32 to 3.2 GHz by an integer-N bang-bang digital PLL with an LC digitally controlled oscillator, on SKY130 at 1.8 V ±5 % over -40 to 125 °C. Every analog block is a hand-written ngspice subcircuit on the PDK's devices, the logic is synthesisable SystemVerilog, and the sizing and measurement scripts are Python.

```
 ref_in ──► ref_buf ──┬───────────────────────────────► clk (pll_ctrl)
                      └► clk bbpd_saff ─q─► capture flop (falling edge) ─early─► pll_ctrl
                    inp/inn ◄── div32 ◄── div_buf ◄──┐        │ d8, div_out              │ code register at the banks
                                                      │        └──────────────► pll_ctrl  ├─ coarse[5:0] ► dco_core
                          clk_out (200 fF) ◄── clk_buf ◄── outp/outn ◄── coil (pi, Q 10)  ├─ fine[7:0]   ► dco_fine_bank
                                                                          dco_bias        └─ p[7:0]      ► dco_fine_bank
```

The oscillator is a complementary cross-coupled pair on a pi-model coil, with a 6-bit binary coarse bank of MIM plates and nfet switches, an 8-bit binary fine bank of inversion-mode varactors and eight proportional units of an eighth of a fine step (8.4 to 8.6 kHz). Its pair is sized by the gm/ID method (`model/gmid.py`): `.dc` sweeps of single kit devices give tables of ID/W, gm/ID, gds/ID and capacitance per width, and the oscillation-condition, amplitude and phase-noise equations turn them into maps of current and 1 MHz phase noise against coil value and gm/ID, from which the design is picked.

The detector is a StrongARM sense amplifier with an SR latch, read by a kit falling-edge flip-flop, so the logic sees each decision exactly one reference cycle before the code register beside the banks takes the new codes. The divider by 32 has a reset that the logic releases on the reference edge at which acquisition starts, which sets the loop's start error. The logic holds the start-up sequencer (bias, then DCO, 2 µs), the coarse-band search (six binary steps counting the divide-by-8 tap over 5.12 µs windows in its own clock domain, and a seventh count that keeps the nearer band), a proportional-integral filter with a stepped acquisition gear on the fine bank (beta quartered and alpha raised by two at each passed lock window) and a tracking gear on the proportional bank centred on the integral's fraction, band moves on the integral's clamp with calibration failure, lock detection with a divided-clock count, a tracking-gear loss-of-lock test with relock and a new search on a second loss within 1 ms, a warm start from the MANUAL register and the register block. A sampled loop model (`model/`) carries the bit-true logic, the plant, the DCO phase noise from the impulse sensitivity function, the detector and path noise, the code-update kicks and a 64-point phase grid inside each reference cycle, and takes its parameters from the `blocks` bench at the same corner.

## Results

Every figure below is a schematic simulation (no layout is extracted yet) or the loop model run on parameters that a schematic bench measured at the same corner, from the clean-clone CI run of `signoff run signoff/pll.toml` at commit 28db786 unless the row names another run. The `dco` rows come from the `dco` bench. The `lock_tt`, `lock`, `duty_cycle`, power and `model_agreement` rows come from the `loop` bench, which runs the specification's two closed-loop runs at every corner: a settling run with the DCO and dividers as a phase accumulator fitted at that corner, and a check run of the whole transistor deck (`doc/blocks/loop.rst`). The model rows come from the `blocks` bench, which measures the blocks at its corner and runs the loop model on them (`doc/blocks/blocks.rst`, `doc/blocks/loop_model.rst`). The logic rows come from the `logic` bench, the RTL in Icarus against the plant model (`doc/blocks/logic_bench.rst`). The block figures come from each block's own testbench (`doc/blocks/`).

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| `range_low`, lowest frequency (GHz) | at most 3.12 | 2.887 | 2.825 | 2.918 | `dco` bench |
| `range_high`, highest frequency (GHz) | at least 3.28 | 3.525 | 3.514 | 3.489 | `dco` bench |
| `band_overlap` (%) | at least 25 | 39.78 | 35.96 | 26.45 | `dco` bench |
| `fine_step`, largest step (kHz) | at most 150 | 127.1 | 128.9 | 117.0 | `dco` bench |
| `fine_monotonic`, smallest step (kHz) | at least 0 | 37.5 | 39.3 | 34.1 | `dco` bench |
| `lock_time`, cold start with band search (µs) | at most 80 | 44.06 | 43.29 | 44.70 | `blocks` bench, cold-start model, worst over divider start errors of -0.29 to +1.2 ns |
| `jitter`, 10 kHz to 50 MHz (ps rms, estimate) | at most 1.5 (stretch 1.2) | 0.281 | 0.472 | 0.201 | `blocks` bench, model with the ISF, `.noise` and detector and path noise of the schematic |
| jitter with a -150 dBc/Hz reference (ps rms, estimate) | | 0.429 | 0.589 | 0.378 | `blocks` bench, model |
| jitter with 3.2 GHz in the band's largest fine step (ps rms, estimate) | | 0.322 | 0.624 | 0.265 | `blocks` bench, model |
| DCO phase noise at 1 MHz (dBc/Hz, estimate) | | -117.0 | -116.1 | -117.8 | `blocks` bench, ISF and `.noise` |
| `ref_spur` (dBc) | at most -40 at tt | -117.6 | -116.9 | -118.4 | `blocks` bench, model on a 64-point phase grid with the measured code-update kicks |
| `tracking_bw`, worse of a noiseless and a -150 dBc/Hz reference (MHz) | 2 to 8 | 2.23 | 2.08 | 2.35 | `blocks` bench, model; noiseless reference alone 3.08, 2.45 and 4.10 MHz |
| `lock_tt`, `lock` | 1 | 1 | 1 | 1 | `loop` bench, settling and check runs |
| lock flag after the divider's release (µs) | | 1.28 | 2.08 | 1.28 | `loop` bench, settling run |
| edge error peak-to-peak, last 32 cycles (ps, noiseless) | below 40 | 0.84 | 1.05 | 0.76 | `loop` bench, settling run |
| `model_agreement`, settling time of the step (%) | at most 20 | 0.57 | 0.20 | 1.34 | `loop` bench, model against settling run |
| `duty_cycle` at 200 fF (%) | 47 to 53 | 51.40 | 50.14 | 51.79 | `loop` bench, check run |
| analog power (mW) | total at most 36 at tt with the logic (stretch 24) | 14.68 | 11.63 | 18.01 | `loop` bench, check run; the logic's share waits for the flow, so `power` is open |
| `logic_bench` failures, `logic_cases`, `logic_reset` unknown bits | 0, at least 6, 0 | 0, 21, 0 | | | `logic` bench |
| whole transistor loop: `locked`, lock flag, peak-to-peak | | 1, 1.12 µs, 0.52 ps | not run | not run | `make loop-tt` on the code of 28db786 (`doc/records/loop_full_tt.txt`) |
| DCO current, gm/ID map against simulation | | 4.57 mA against 4.92 to 4.97 mA | | | `model/gmid.py` (model), `dco_start_tb` (schematic) |
| divider, first stage toggle behind `div_buf` | 3.6 GHz needed | 6.0 GHz or more | 4.75 GHz | 6.0 GHz or more | `div_toggle_tb` |
| detector clock-to-output, ±50 ps | | 162 / 197 ps | 217 / 276 ps | 126 / 150 ps | `bbpd_tb` |
| detector balance point, input-referred noise (ps, noise an estimate) | | 48.0, 0.055 | 72.3, 0.127 | 32.4, 0.022 | `blocks` bench |

The closed-loop runs are noiseless, so their peak-to-peak says nothing about jitter. Random jitter and phase noise come only from the model, on the impulse sensitivity function from charge kicks and `.noise` at bias points of the schematic, and are estimates. The tracking bandwidth at ss_hot with the noisiest accepted reference lies 4 % above the specification's 2 MHz. Every row that is not met or not built stands in `signoff/pending` with its reason.

![Lock transient of the whole transistor loop at tt](doc/img/lock_transient.png)

![Output phase noise by source at tt, on the parameters measured by the blocks bench (model, estimate)](doc/img/phase_noise_tt.png)

## Use

The sign-off command `signoff` must be installed on the machine; the project uses it as it is and does not ship it. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | unit tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `make loop-tt` | the whole closed transistor loop at the typical corner (about 53 minutes of CPU); `make loop-corners` runs ss_hot and ff_cold |
| `make bench BENCH=dco CORNER=ss_hot` | one sign-off bench at one corner |
| `python3 benches/spice.py benches/div_tb.sp --corner tt` | one plain block testbench at one corner |
| `python3 -m model.gmid --plot` | gm/ID sweeps, maps and the pick |
| `python3 -m model.blocks PARAMETERS.json` | jitter, reference spur and tracking bandwidth of the loop model from a `blocks` bench's parameters (jitter and phase noise are estimates) |
| `python3 -m model.coldstart PARAMETERS.json` | lock time of the cold start, band search included (model) |

`.ci/run` installs the Python packages in `requirements.txt`, runs `make test`, prints `signoff/pending` and its wall time (35 minutes on 8 cores on a clean clone at commit 28db786, most of it the `loop` bench at three corners in parallel). ngspice, Icarus Verilog and the SKY130 PDK (`$PDK_ROOT`) come with the machine image.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: leaf cells and the parents `dco`, `div32`, `pll_analog` |
| `rtl/` | `pll_ctrl.sv`, the loop logic |
| `benches/` | plain block testbenches (`*_tb.sp`), the sign-off command benches `dco.py`, `blocks.py`, `loop.py` and `logic.py` (cocotb cases in `logic_cases.py`, Icarus reset test in `logic_reset_tb.sv`), and their measurement code |
| `model/` | gm/ID sizing, tuning arithmetic, the bit-true logic (`filter.py`), the sampled loop model (`loop.py`, `noise.py`, `spectrum.py`, `blocks.py`), the plant and cold start (`plant.py`, `coldstart.py`) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list; `benches/loop.toml` holds the closed-loop bench until it joins them |
| `doc/` | block notes, design failures, the review table and plots |
| `tests/` | pytest tests, with the inputs they read in `tests/cases/` |
