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

The oscillator is a complementary cross-coupled pair on a pi-model coil, with a 6-bit binary coarse bank of MIM plates and nfet switches, an 8-bit binary fine bank of inversion-mode varactors built from unit devices and eight proportional units of about a fifth of a fine step (15 to 18 kHz). Every node behind a tank plate (an off coarse switch's nodes, the varactor gates) is biased at `vcm`, about 0.95 V near the tank's common mode, so that no 1.8 V device sees more than the kit's 1.95 V, and the pair's nfets sit in an isolated p-well with their bulk on the tail for the same reason. The tail is 1452 µm by 2 µm over 44 Ω of degeneration, because its own flicker otherwise set the phase noise. `dco_bias` holds a threshold voltage across a kit resistor, so the tail current follows neither the supply nor, to within a few percent, the temperature, and it drives the tail gate from a diode degenerated in the tail's ratio through an RC filter with a self-timed fast-charge switch and `vcm` from a source follower. `clk_buf` slices the tank into the ADC's 200 fF with a duty-correction loop, and holds its output low while `en` is low or the tank is still. Its pair is sized by the gm/ID method (`model/gmid.py`): `.dc` sweeps of single kit devices give tables of ID/W, gm/ID, gds/ID and capacitance per width, and the oscillation-condition, amplitude and phase-noise equations turn them into maps of current and 1 MHz phase noise against coil value and gm/ID, from which the design is picked.

The detector is a StrongARM sense amplifier with an SR latch, read by a kit falling-edge flip-flop, so the logic sees each decision exactly one reference cycle before the code register beside the banks takes the new codes. The divider by 32 has a reset that the logic releases on the reference edge at which acquisition starts, which sets the loop's start error. The logic holds the start-up sequencer (bias, then DCO, 2 µs), the coarse-band search (six binary steps counting the divide-by-8 tap over 5.12 µs windows in its own clock domain, and a seventh count that keeps the nearer band), a proportional-integral filter with a stepped acquisition gear on the fine bank (beta quartered and alpha raised by two at each passed lock window) and a tracking gear on the proportional bank whose centre is beta + floor(fraction x N) units, N being GEAR_TRK.units_per_lsb (proportional units in one fine LSB, set from the measured ratio) so that the applied frequency rises with the integral at every carry, band moves on the integral's clamp with calibration failure, lock detection with a divided-clock count, a tracking-gear loss-of-lock test with relock and a new search on a second loss within 1 ms, a warm start from the MANUAL register and the register block. Its window, lock, loss-of-lock and band-move verdicts are registered and act one cycle later, both next states are formed from registers and the detector's decision (`early`) selects between them at the outputs, the divide-by-8 count runs behind a 4-bit prescaler and hands its count over on a done toggle through two flip-flops, and a band move that would return to the band counted just before counts the band beyond it instead. A sampled loop model (`model/`) carries the bit-true logic, the plant, the DCO phase noise from the impulse sensitivity function, the detector and path noise, the code-update kicks and a 64-point phase grid inside each reference cycle, and takes its parameters from the `blocks` bench at the same corner.

## Results

The rows below that name no other run come from the clean-clone CI run of commit ae719cc (`.ci/run` with an empty HOME, 3,953 s of wall time on 8 cores), which passed: `signoff/pll.toml` gave SIGNOFF OPEN with only the rows of `signoff/pending` open. Rows that name another run come from it. The DCO's core and coarse bank (`dco_core`) are drawn, and every bench that holds them simulates Magic's extraction of the drawing with its parallel fingers merged. The coil stays a pi model, and the fine bank, the bias, the divider, the detector and the buffers are schematics with wire estimates. Each figure is one of three things: a simulation of those netlists, the loop model run on parameters that a bench measured at the same corner, or the logic in Icarus. The `dco` rows come from the `dco` bench, `device_voltage` from the `stress` bench, the `core_*` rows from the `core` bench of `signoff/dco_core.toml` (`doc/blocks/dco_core_layout.rst`), the `lock_tt`, `lock`, `duty_cycle`, power and `model_agreement` rows from the `loop` bench (a settling run with the DCO and dividers as a phase accumulator fitted at that corner, and a check run of the whole transistor deck, `doc/blocks/loop.rst`), the model rows from the `blocks` bench (`doc/blocks/blocks.rst`, `doc/blocks/loop_model.rst`), and the logic rows from the `logic` bench (`doc/blocks/logic_bench.rst`). The remaining block figures come from each block's own schematic testbench (`doc/blocks/`), run before the core was drawn.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| `range_low`, lowest frequency (GHz) | at most 3.12 | 2.899 | 2.851 | 2.921 | `dco` bench, core extracted |
| `range_high`, highest frequency (GHz) | at least 3.28 | 3.464 | 3.480 | 3.399 | `dco` bench, core extracted |
| `band_overlap` (%) | at least 25 | 52.82 | 49.32 | 58.60 | `dco` bench, core extracted |
| `fine_step`, largest step (kHz) | at most 150 | 118.2 | 121.1 | 115.7 | `dco` bench, core extracted |
| `fine_monotonic`, smallest step (kHz) | at least 0 | 45.94 | 50.58 | 43.68 | `dco` bench, core extracted |
| proportional unit, mean of 8 (kHz); `units_per_lsb` from the measured carries | | 17.64; 3 | 15.88; 4 | 20.22; 3 | `dco` bench, band 32, core extracted |
| `device_voltage`, largest across two terminals of a 1.8 V device (V) | at most 1.95 | 1.841 | 1.752 | 1.928 | `stress` bench, eight extreme codes, core extracted |
| tail current and frequency of band 32 at -40, 27 and 125 °C (mA; GHz) | | 4.618, 4.787, 4.917; 3.1728, 3.1404, 3.1006 | 4.010, 4.175, 4.308; 3.1853, 3.1555, 3.1164 | 5.383, 5.591, 5.799; 3.1261, 3.1004, 3.0689 | `dco` bench, the corner's process and supply, 68 ns from the deck's first preset, so not the settled tail (`doc/blocks/dco_bench.rst`) |
| `core_area`, drawn core and coarse bank (µm²) | stretch: at most 4,000 | 12,057 (47.8 x 252.2 µm), missed | | | LVS figure of `signoff/dco_core.toml` |
| `lock_time`, cold start with band search (µs) | at most 80 | 42.89 | 42.86 | 43.19 | `blocks` bench, cold-start model |
| `jitter`, 10 kHz to 50 MHz (ps rms, estimate) | at most 1.5 (stretch 1.2) | 0.303 | 0.472 | 0.299 | `blocks` bench, model with the ISF, `.noise` of tank, tail and vcm, detector and path noise (white and flicker) |
| DCO phase noise at 1 MHz (dBc/Hz, estimate) | | -114.5 | -116.5 | -111.3 | `blocks` bench, ISF and `.noise`, tail term included, core extracted |
| tail sensitivity (kHz/µA); supply pushing (MHz/V) | | -56.8; -192 | -45.5; -167 | -72.3; -165 | `blocks` bench, two tank runs |
| `ref_spur`, line of the synchronous average / its floor (dBc) | at most -40 at tt | -100.1 / -103.6 | -106.0 / -107.2 | -96.4 / -99.0 | `blocks` bench; the line is under its floor (`ref_spur_line` in `signoff/pending`) |
| `tracking_bw`, lowest and highest over the outer centres and both references (MHz); margins to 2 and 8 MHz | 2 to 8 | 2.22 to 4.51; 11 %, 77 % | 2.55 to 3.20; 28 %, 150 % | 2.43 to 5.84; 22 %, 37 % | `blocks` bench; GEAR_TRK 0x0195, 0x0215 and 0x0115 (alpha 5, beta 1, `units_per_lsb` 3, 4 and 2 from the bench's fitted curve, `units_per_lsb_fit`), not the reset word 0x02C5 (`doc/blocks/pll_ctrl.rst`); peaking 6.7, 7.1 and 4.7 dB |
| `lock_tt`, `lock` | 1 | 1 | 1 | 1 | `loop` bench, core extracted; lock flag and tracking state held through 693, 693 and 696 tracking cycles and eight 1 ps reference steps, verdict window 40 cycles or more after the last step |
| start band / fine code; unit on transistors against fitted (kHz); `units_per_lsb` | | 25 / 156; 15.480 / 15.939; 4 | 23 / 166; 15.220 / 16.227; 5 | 22 / 218; 16.001 / 16.810; 4 | `loop` bench, core extracted |
| lock flag after the divider's release (µs) | | 0.65 | 2.09 | 1.45 | `loop` bench, core extracted, settling run |
| edge error peak-to-peak, last 32 cycles (ps, noiseless) | below 40 | 0.27 | 0.23 | 0.28 | `loop` bench, core extracted, settling run |
| `model_agreement`, worse of the acquisition step and the mean of eight 1 ps reference steps (%) | at most 20 | 9.46 (acquisition 1.44, steps 9.46) | 2.90 (0.19, 2.90) | 0.77 (0.77, 0.17) | `loop` bench, core extracted, model against settling run; one step alone read 20.03 % at tt in the clean-clone CI run of commit 91f35ae (`doc/failures/loop_step_agreement_registered_logic.md`) |
| `duty_cycle` at 200 fF (%) | 47 to 53 | 50.90 | 50.35 | 51.03 | `loop` bench, core extracted, check run |
| `clk_buf_cold_0p5`, `_0p65`, `_0p8`: `clk_buf` alone, duty at 200 fF, 3.2 GHz, 0.5, 0.65 and 0.8 V a side, ss, 1.71 V, -40 °C (%) | 47 to 53 | | 50.71, 50.74, 50.77 | | `clk_buf` bench (`benches/clk_buf_tb.sp`, schematic) at ss_hot's process and supply and -40 °C; `make crossings` gives 50.10 to 52.04 % at the 20 crossings (`doc/records/crossings_clk_buf.txt`) |
| `dco_bias_cold_settle`: nbias less its diode 50 to 100 ns after the fast-charge pulse, DCO started from en, 1.71 V, -40 °C (mV) | -3 to 3 | -0.94 | +1.79 (ss) | | `dco_bias_cold` bench (`benches/dco_bias_cold_tb.sp`), core extracted, signoff sim at commit 0db3a72; `make crossings` runs the deck at the 20 crossings (`doc/records/crossings_dco_bias.txt`) |
| analog power (mW); of it `clk_buf` | total at most 36 at tt with the logic (stretch 24) | 16.51; 6.03 | 14.45; 5.53 | 18.63; 6.39 | `loop` bench, core extracted, check run; the logic's share waits for the flow, so `power` is open |
| `loop` bench CPU: start codes and tank runs, settling, check (s) | | 975, 2,477, 1,301 | 843, 3,009, 868 | 1,168, 2,677, 1,711 | sixteen bench runs on 8 cores, every bench but `loop` at nice 5 |
| `logic_bench` failures, listed misses, `logic_cases`, `logic_reset` unknown bits | 0, -, at least 6, 0 | 0, 8, 37, 0 | | | `logic` bench; the listed misses are `no_lock_far_off`, `cold_start_tt` and the six cold starts at 1.71 V and -40 °C with the bias's start-up error: two with the error of the bias before its mend, which set `cal_fail`, and four that lock on every seed but whose cold-start model sets its flag two or three windows from the logic's (`doc/blocks/logic_bench.rst`) |
| whole transistor loop: `locked`, lock flag, peak-to-peak | | 1, 1.12 µs, 0.52 ps | not run | not run | `make loop-tt` on the schematic core, commit 28db786 (`doc/records/loop_full_tt.txt`); not run on the drawn core or on the degenerated tail |
| divider, first stage toggle behind `div_buf` | 3.6 GHz needed | 6.0 GHz or more | 4.75 GHz | 6.0 GHz or more | `div_toggle_tb` |
| detector clock-to-output, ±50 ps | | 162 / 197 ps | 217 / 276 ps | 126 / 150 ps | `bbpd_tb` |

The closed-loop runs are noiseless, so their peak-to-peak says nothing about jitter. Random jitter and phase noise come only from the model, on the impulse sensitivity function from charge kicks and `.noise` at bias points of the simulated netlists (core extracted), and are estimates. The fine bank's varactor gate resistors are 2.4 kΩ (10.7 kΩ before commit adf5306): a large bit's switching kicks the gates' common mode through the varactors' channel charge, and with 10.7 kΩ the tank followed over about 10 ns, so a correction across bit 5 read 0.65 of its size in the loop's check at ff_cold and `lock` missed there (`doc/failures/loop_fine_carry_kick.md`, `benches/dco_carry_tb.sp`). With 2.4 kΩ the check's ratios are 0.93 to 1.01, 0.93 to 0.97 and 0.89 to 1.09 at tt, ss_hot and ff_cold, and `lock` is met at all three; the fine step rose by about 12 %. The proportional unit is 1.7 times its former size (the divider's shunt MIM 3.25 to 2.55 µm), sized from the linearised loop over every corner and both references with alpha 5, and the model reports the lowest and highest tracking bandwidth over the centres of the smallest and largest unit with both margins (`doc/blocks/loop_model.rst`, `doc/failures/blocks_tracking_bw_margin.md`). The loop bench's `locked` needs the lock flag and the tracking state held from their first rise through at least 400 tracking cycles and eight 1 ps reference steps, late and back in turn, taken after the tracking gear's first loss-of-lock decision, and `model_agreement` is the worse of the acquisition step and the mean of the eight steps' settling. One step of the limit cycle's size settles in a time that follows the phase at which it lands, and with one step the figure read 20.03 % at tt in the CI run of commit 91f35ae (`doc/failures/loop_step_agreement_registered_logic.md`). The loop bench reads the proportional unit on transistors from two runs at a fixed 2 ps step, because two runs at the decks' 6.195 ps scattered by ±2 kHz a window and read 0.76 of the unit at ff_cold (`doc/failures/loop_unit_reading.md`). The loop bench's transistor decks run at reltol 1e-4 with vntol 1e-11, which holds the filtered tail gate (`doc/blocks/dco_bias.rst`), start the tank at its common mode in oscillation, and choose a start clear of the fine bank's bit-6 and bit-7 carries (`doc/failures/loop_start_common_mode.md`, `doc/failures/loop_start_band_offset_ff_cold.md`, `doc/failures/loop_count_edge_coincidence.md`). The lock transient was drawn from the whole transistor loop on the schematic core (commit 28db786) and has not been redrawn for the resized unit, because the whole-loop runs on the present design were stopped before they ended (`loop_full_records` in `signoff/pending`). The phase noise by source is drawn from the `blocks` bench's parameters at tt of commit 374a1cf. Every row that is not met or not built stands in `signoff/pending` with its reason.

![The drawn core and coarse bank, 47.8 x 252.2 µm, as layout/dco_core.py draws it](doc/img/dco_core_layout.png)

![Lock transient of the whole transistor loop at tt, schematic core, commit 28db786](doc/img/lock_transient.png)

![Output phase noise by source at tt, on the parameters measured by the blocks bench at commit 374a1cf, core extracted (model, estimate)](doc/img/phase_noise_tt.png)

## Use

The sign-off command `signoff` must be installed on the machine; the project uses it as it is and does not ship it. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | unit tests (pytest), the drawn core (`make layout`), then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws `dco_core` (`layout/dco_core.py`), has `signoff extract` write Magic's netlist of it and merges its parallel fingers for the benches (`layout/merge_fingers.py`), all into `build/` |
| `signoff run signoff/dco_core.toml` | DRC, LVS and extraction of the drawn core, its `core` bench at every corner and its layout fault |
| `make loop-tt` | the whole closed transistor loop at the typical corner through at least 400 tracking cycles and the 1 ps reference step, streamed line by line to `build/records/loop_full_tt.txt` (about 3.5 hours of CPU, estimated from a stopped run); `make loop-corners` runs ss_hot and ff_cold |
| `make timing` | `pll_ctrl` synthesised by yosys onto the kit's sky130_fd_sc_hd cells and timed by OpenSTA at ss_100C_1v60 and ff_n40C_1v95, with the logic levels from `early` (`flow/timing/`, record in `doc/records/timing_after.txt`) |
| `make bench BENCH=dco CORNER=ss_hot` | one sign-off bench at one corner |
| `make crossings` | `clk_buf`'s two testbenches at the 20 crossings of 1.71 and 1.89 V, -40 and 125 °C, tt, ss and ff transistors and high and low passives, recorded in `doc/records/crossings_clk_buf.txt` (956 s of wall time on 8 cores at commit 3013b2d); and `benches/dco_bias_cold_tb.sp` there, recorded in `doc/records/crossings_dco_bias.txt` (commit 0db3a72: 18 crossings met, two timed out on a shared machine and were not read) |
| `python3 benches/spice.py benches/div_tb.sp --corner tt` | one plain block testbench at one corner |
| `python3 -m model.gmid --plot` | gm/ID sweeps, maps and the pick |
| `python3 -m model.blocks PARAMETERS.json` | jitter, reference spur and tracking bandwidth of the loop model from a `blocks` bench's parameters (jitter and phase noise are estimates) |
| `python3 -m model.coldstart PARAMETERS.json` | lock time of the cold start, band search included (model) |

`.ci/run` installs the Python packages in `requirements.txt`, runs `make test`, prints `signoff/pending` and its wall time. ngspice, Icarus Verilog and the SKY130 PDK (`$PDK_ROOT`) come with the machine image. A clean-clone run of `.ci/run` on commit ae719cc with an empty HOME took 3,953 s on 8 cores and passed: `signoff/dco_core.toml` SIGNOFF PASS, and `signoff/pll.toml` SIGNOFF OPEN, with only the rows of `signoff/pending` open (`power`, `duty_mismatch`, `flow_setup`, `flow_hold`, `flow_violations`, `dco_bias_cold_settle`). signoff runs eight benches at once, the three `loop` benches first, and every other bench runs at nice 5. The `loop` bench is the longest: its check run is released from the streamed settling record once that holds the balance point, so it ends beside the settling run, and the bench took 52.5, 59.3 and 59.5 minutes at tt, ss_hot and ff_cold (limit 110). The `blocks` bench took up to 58.7 minutes at nice 5, so its limit is now 80 minutes, set after that run. The benches took about 30,000 s of CPU in all, so a machine with 2 cores would need over 4 hours, and no run on 2 cores was made (`ci_two_cores` in `signoff/pending`). A clean-clone run on commit 0ae682e, made while four crossing runs shared the machine, failed: the `blocks` bench passed its 80 minutes at every corner and the `dco` bench its 50 minutes at two, while the `loop` bench locked at all three corners.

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
