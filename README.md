# 3.2 GHz bang-bang digital PLL for the ADC sampling clock

This IP makes the sampling clock of the ADC on a mixed-signal die. A 100 MHz reference is multiplied by 32 to 3.2 GHz by an integer-N bang-bang digital PLL with an LC digitally controlled oscillator, on SKY130 at 1.8 V ±5 % over -40 to 125 °C. Every analog block is a hand-written ngspice subcircuit on the PDK's devices, the DCO's core and coarse bank are also drawn (`layout/dco_core.py`) and simulated from their extraction, the logic is synthesisable SystemVerilog, and the sizing and measurement scripts are Python.

```
 ref_in ──► ref_buf ──┬───────────────────────────────► clk (pll_ctrl)
                      └► clk bbpd_saff ─q─► capture flop (falling edge) ─early─► pll_ctrl
                    inp/inn ◄── div32 ◄── div_buf ◄──┐        │ d8, div_out              │ code register at the banks
                                                      │        └──────────────► pll_ctrl  ├─ coarse[5:0] ► dco_core
                          clk_out (200 fF) ◄── clk_buf ◄── outp/outn ◄── coil (pi, Q 10)  ├─ fine[7:0]   ► dco_fine_bank
                                                                          dco_bias        └─ p[7:0]      ► dco_fine_bank
```

The oscillator is a complementary cross-coupled pair on a pi-model coil, with a 6-bit binary coarse bank of MIM plates and nfet switches, an 8-bit binary fine bank of inversion-mode varactors built from unit devices and eight proportional units of about an eighth of a fine step. Every node behind a tank plate (an off coarse switch's nodes, the varactor gates) is biased at `vcm`, about 0.95 V near the tank's common mode, so that no 1.8 V device sees more than the kit's 1.95 V, and the pair's nfets sit in an isolated p-well with their bulk on the tail for the same reason. The tail is 1452 µm by 2 µm over 44 Ω of degeneration, because its own flicker otherwise set the phase noise. `dco_bias` holds a threshold voltage across a kit resistor, so the tail current follows neither the supply nor, to within a few percent, the temperature, and it drives the tail gate from a diode degenerated in the tail's ratio through an RC filter with a self-timed fast-charge switch and `vcm` from a source follower. `clk_buf` slices the tank into the ADC's 200 fF with a duty-correction loop, and holds its output low while `en` is low or the tank is still. Its pair is sized by the gm/ID method (`model/gmid.py`): `.dc` sweeps of single kit devices give tables of ID/W, gm/ID, gds/ID and capacitance per width, and the oscillation-condition, amplitude and phase-noise equations turn them into maps of current and 1 MHz phase noise against coil value and gm/ID, from which the design is picked.

The detector is a StrongARM sense amplifier with an SR latch, read by a kit falling-edge flip-flop, so the logic sees each decision exactly one reference cycle before the code register beside the banks takes the new codes. The divider by 32 has a reset that the logic releases on the reference edge at which acquisition starts, which sets the loop's start error. The logic holds the start-up sequencer (bias, then DCO, 2 µs), the coarse-band search (six binary steps counting the divide-by-8 tap over 5.12 µs windows in its own clock domain, and a seventh count that keeps the nearer band), a proportional-integral filter with a stepped acquisition gear on the fine bank (beta quartered and alpha raised by two at each passed lock window) and a tracking gear on the proportional bank centred on the integral's fraction, band moves on the integral's clamp with calibration failure, lock detection with a divided-clock count, a tracking-gear loss-of-lock test with relock and a new search on a second loss within 1 ms, a warm start from the MANUAL register and the register block. A sampled loop model (`model/`) carries the bit-true logic, the plant, the DCO phase noise from the impulse sensitivity function, the detector and path noise, the code-update kicks and a 64-point phase grid inside each reference cycle, and takes its parameters from the `blocks` bench at the same corner.

## Results

The table below is from the design before the tail was degenerated and the core redrawn. The figures of the present design (commit 230554b, `signoff sim` at every corner, core extracted) are in `doc/blocks/dco_bench.rst`, `doc/blocks/blocks.rst`, `doc/blocks/dco_core_layout.rst` and `doc/failures/dco_tail_flicker.md`: every `dco` row met with `device_voltage` at 1.841, 1.752 and 1.929 V, `jitter` 0.299 and 0.421 ps at tt and ss_hot (estimates), the `blocks` bench stopped at ff_cold by the tracking gear, and the `loop` bench (its transistor decks at reltol 1e-5, commit 0121ef6's deck) locked at tt only, so `lock` is missed at ss_hot and ff_cold. No `.ci/run` has passed on this design; the last clean-clone CI run (217956f, the earlier tail) also read `locked = 0` at ss_hot.

The DCO's core and coarse bank (`dco_core`) are drawn, and every bench that holds them simulates Magic's extraction of the drawing with its parallel fingers merged. The coil stays a pi model, and the fine bank, the bias, the divider, the detector and the buffers are schematics with wire estimates. Each other figure below is one of three things: a simulation of those netlists, the loop model run on parameters that such a bench measured at the same corner, or the logic in Icarus. All come from the clean-clone CI run of `signoff run` on each configuration at commit 4172361, unless the row names another run. The `dco` rows come from the `dco` bench. The `core_*` rows come from the `core` bench of `signoff/dco_core.toml` (`doc/blocks/dco_core_layout.rst`). The `lock_tt`, `lock`, `duty_cycle`, power and `model_agreement` rows come from the `loop` bench, which runs the specification's two closed-loop runs at every corner: a settling run with the DCO and dividers as a phase accumulator fitted at that corner, and a check run of the whole transistor deck (`doc/blocks/loop.rst`). The model rows come from the `blocks` bench, which measures the blocks at its corner and runs the loop model on them (`doc/blocks/blocks.rst`, `doc/blocks/loop_model.rst`). The logic rows come from the `logic` bench, the RTL in Icarus against the plant model (`doc/blocks/logic_bench.rst`). The remaining block figures come from each block's own schematic testbench (`doc/blocks/`), run before the core was drawn.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| `range_low`, lowest frequency (GHz) | at most 3.12 | 2.876 | 2.840 | 2.883 | `dco` bench, core extracted |
| `range_high`, highest frequency (GHz) | at least 3.28 | 3.400 | 3.428 | 3.338 | `dco` bench, core extracted |
| `band_overlap` (%) | at least 25 | 45.40 | 41.27 | 47.60 | `dco` bench, core extracted |
| `fine_step`, largest step (kHz) | at most 150 | 113.6 | 115.5 | 104.5 | `dco` bench, core extracted |
| `fine_monotonic`, smallest step (kHz) | at least 0 | 36.0 | 39.6 | 31.8 | `dco` bench, core extracted |
| `core_range_high`, top of the range, every bit at 0 (GHz) | at least 3.28 | 3.400 | 3.428 | 3.338 | `core` bench of `signoff/dco_core.toml`, core extracted |
| `core_area`, drawn core and coarse bank (µm²) | stretch: at most 4,000 | 7,006 (47.8 x 146.6 µm), missed | | | LVS figure of `signoff/dco_core.toml` |
| `lock_time`, cold start with band search (µs) | at most 80 | 43.74 | 42.78 | 44.42 | `blocks` bench, cold-start model, worst over divider start errors of -0.29 to +1.2 ns |
| `jitter`, 10 kHz to 50 MHz (ps rms, estimate) | at most 1.5 (stretch 1.2) | 0.261 | 0.581 | 0.168 | `blocks` bench, model with the ISF, `.noise` and detector and path noise, core extracted |
| jitter with a -150 dBc/Hz reference (ps rms, estimate) | | 0.382 | 0.715 | 0.333 | `blocks` bench, model |
| jitter with 3.2 GHz in the band's largest fine step (ps rms, estimate) | | 0.346 | 0.473 | 0.344 | `blocks` bench, model |
| DCO phase noise at 1 MHz (dBc/Hz, estimate) | | -116.9 | -116.0 | -118.4 | `blocks` bench, ISF and `.noise`, core extracted |
| gm/ID maps' 1 MHz phase noise, -117.3 dBc/Hz at tt (estimate), against the line above | | +0.4 dB | +1.3 dB | -1.1 dB | `blocks` bench (`map_phase_noise_error_db`) |
| `ref_spur` (dBc) | at most -40 at tt | -117.3 | -116.1 | -124.5 | `blocks` bench, model on a 64-point phase grid with the measured code-update kicks |
| `tracking_bw`, worse of a noiseless and a -150 dBc/Hz reference (MHz) | 2 to 8 | 2.04 | 2.25 | 2.09 | `blocks` bench, model; noiseless reference alone 2.95, 2.59 and 3.78 MHz |
| `lock_tt`, `lock` | 1 | 1 | 1 | 0 in this run, from the unit cross-check alone; see the note below the table | `loop` bench, settling and check runs, core extracted |
| lock flag after the divider's release (µs) | | 1.28 | 2.24 | 0.96 | `loop` bench, settling run |
| edge error peak-to-peak, last 32 cycles (ps, noiseless) | below 40 | 0.93 | 0.89 | 0.56 | `loop` bench, settling run |
| `model_agreement`, settling time of the step (%) | at most 20 | 0.20 | 0.19 | 1.18 | `loop` bench, model against settling run |
| `duty_cycle` at 200 fF (%) | 47 to 53 | 51.49 | 50.30 | 51.85 | `loop` bench, check run |
| analog power (mW) | total at most 36 at tt with the logic (stretch 24) | 14.51 | 11.56 | 17.82 | `loop` bench, check run; the logic's share waits for the flow, so `power` is open |
| `logic_bench` failures, `logic_cases`, `logic_reset` unknown bits | 0, at least 6, 0 | 0, 21, 0 | | | `logic` bench |
| whole transistor loop: `locked`, lock flag, peak-to-peak | | 1, 1.12 µs, 0.52 ps | not run | not run | `make loop-tt` on the schematic core, commit 28db786 (`doc/records/loop_full_tt.txt`); not run on the drawn core |
| DCO supply current in oscillation, code 32 (mA) | gm/ID maps: 4.57 at tt | 4.85 (+6.1 %) | 3.86 (-15.5 %) | 6.11 (+33.7 %) | `core` bench, core extracted; the maps' point is a tt design, so only tt compares like with like |
| divider, first stage toggle behind `div_buf` | 3.6 GHz needed | 6.0 GHz or more | 4.75 GHz | 6.0 GHz or more | `div_toggle_tb` |
| detector clock-to-output, ±50 ps | | 162 / 197 ps | 217 / 276 ps | 126 / 150 ps | `bbpd_tb` |
| detector balance point, input-referred noise (ps, noise an estimate) | | 48.0, 0.055 | 72.3, 0.127 | 32.4, 0.022 | `blocks` bench |

The closed-loop runs are noiseless, so their peak-to-peak says nothing about jitter. Random jitter and phase noise come only from the model, on the impulse sensitivity function from charge kicks and `.noise` at bias points of the simulated netlists (core extracted), and are estimates. The tracking bandwidth with the noisiest accepted reference lies only 2 % above the specification's 2 MHz at tt (2.04 MHz); it was 2.23 MHz before the core was drawn, and the drawn core's lighter tank moved it. Drawing the core moved three things, each with a note in `doc/failures/`: the top of the range (the fixed MIM went from 7.6 to 5.5 µm plates), the coarse weights (plates of bits 1 to 5 trimmed 1.5 to 6.2 %), and the simulation time (the extraction's parallel fingers are merged for the benches). The plots of the lock transient and the phase noise were made before the core was drawn, on the schematic core. In this run the `loop` bench at ff_cold printed `locked = 0`. Its settling run locked and its check run passed, but its cross-check of the proportional unit read 12.2 kHz against 8.4 kHz, and the cause was the tank's wander under the forced time steps (`doc/failures/loop_unit_wander_ff_cold.md`). In an earlier run at ss_hot, a divided edge in the record's last tank cycle had stopped the check run's analysis; that mend is in 4172361. The unit's mend came after this run, and the ff_cold verdict with it is in the CI run of commit 50928ca. Every row that is not met or not built stands in `signoff/pending` with its reason.

![The drawn core and coarse bank, 47.8 x 252.2 µm, as layout/dco_core.py draws it](doc/img/dco_core_layout.png)

![Lock transient of the whole transistor loop at tt, schematic core, commit 28db786](doc/img/lock_transient.png)

![Output phase noise by source at tt, on the parameters measured by the blocks bench on the schematic core (model, estimate)](doc/img/phase_noise_tt.png)

## Use

The sign-off command `signoff` must be installed on the machine; the project uses it as it is and does not ship it. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | unit tests (pytest), the drawn core (`make layout`), then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws `dco_core` (`layout/dco_core.py`), has `signoff extract` write Magic's netlist of it and merges its parallel fingers for the benches (`layout/merge_fingers.py`), all into `build/` |
| `signoff run signoff/dco_core.toml` | DRC, LVS and extraction of the drawn core, its `core` bench at every corner and its layout fault |
| `make loop-tt` | the whole closed transistor loop at the typical corner (about 53 minutes of CPU); `make loop-corners` runs ss_hot and ff_cold |
| `make bench BENCH=dco CORNER=ss_hot` | one sign-off bench at one corner |
| `python3 benches/spice.py benches/div_tb.sp --corner tt` | one plain block testbench at one corner |
| `python3 -m model.gmid --plot` | gm/ID sweeps, maps and the pick |
| `python3 -m model.blocks PARAMETERS.json` | jitter, reference spur and tracking bandwidth of the loop model from a `blocks` bench's parameters (jitter and phase noise are estimates) |
| `python3 -m model.coldstart PARAMETERS.json` | lock time of the cold start, band search included (model) |

`.ci/run` installs the Python packages in `requirements.txt`, runs `make test`, prints `signoff/pending` and its wall time (40 minutes on 8 cores on a clean clone at commit 4172361, most of it the `loop` bench at three corners in parallel; the longer unit reading since adds about 400 ns to each corner's tank run). ngspice, Icarus Verilog and the SKY130 PDK (`$PDK_ROOT`) come with the machine image.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: leaf cells and the parents `dco`, `div32`, `pll_analog` |
| `layout/` | `dco_core.py`, the klayout.db script of the drawn core and coarse bank; `merge_fingers.py`; `magic_extract.toml`, the configuration through which `signoff extract` writes Magic's netlist |
| `rtl/` | `pll_ctrl.sv`, the loop logic |
| `benches/` | plain block testbenches (`*_tb.sp`), the sign-off command benches `dco.py`, `blocks.py`, `loop.py` and `logic.py` (cocotb cases in `logic_cases.py`, Icarus reset test in `logic_reset_tb.sv`), and their measurement code |
| `model/` | gm/ID sizing, tuning arithmetic, the bit-true logic (`filter.py`), the sampled loop model (`loop.py`, `noise.py`, `spectrum.py`, `blocks.py`), the plant and cold start (`plant.py`, `coldstart.py`) |
| `signoff/` | the sign-off configurations (`pll.toml` and the drawn core's `dco_core.toml`), their locked limits and the pending list; `benches/loop.toml` holds the closed-loop bench until it joins them |
| `doc/` | block notes, design failures, the review table and plots |
| `tests/` | pytest tests, with the inputs they read in `tests/cases/` |
