Design review of the plan
=========================

The plan was reviewed against the specification before design work began, by reading and recomputing it without simulation. A second reading of the plan added six cases (R1 to R6 below). Each finding is kept here with its severity, its fix and the test or run that covers it. A cover that is not built yet is marked so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One fine LSB held for a cycle moves the divided edge by 0.19 to 0.31 ps, above the detector's random jitter of about 0.1 ps, so a whole-LSB proportional step keeps the loop in its limit cycle with a bandwidth over 10 MHz for every β.
     - serious
     - Proportional bank of about a quarter LSB in ``dco_fine_bank`` for the tracking gear, 12 fractional bits in the integral, β_trk set from the model at the quietest corner.
     - ``dco_fine_bank`` and its bench (built). The model's jitter-transfer bandwidth and its tests against the closed-form linear loop are built (``doc/blocks/loop_model.rst``). The ``tracking_bw`` row is met at every corner on the ``blocks`` bench (2.23, 2.08 and 2.35 MHz at tt, ss_hot and ff_cold, CI run of 28db786, model).
   * - 2
     - The logic sampled the detector on the rising edge where the detector decides again, so the latency was random and the integral could tear near code 128.
     - serious
     - A kit falling-edge flip-flop captures the decision and the logic reads it on the next rising edge. The flow constrains that port as a half-cycle path.
     - The detector bench's clock-to-output at each corner (built) and the closed loop with the capture flop on transistors (``lock_tt`` and ``lock`` rows, met at every corner). The ``flow_setup`` and ``flow_hold`` rows are not built yet.
   * - 3
     - The fine-step row read the mean step, so a 3 LSB step at the 127 to 128 carry passed.
     - serious
     - ``fine_step`` is the largest step between adjacent codes from per-bit weights in three bands and a direct pair at the worst carry. ``fine_monotonic`` was added.
     - ``fine_step`` and ``fine_monotonic`` rows on the ``dco`` bench, and the unit test of the step computation with non-monotonic weights.
   * - 4
     - A model sampled once a reference cycle folds the 100 MHz spur onto 0 Hz and passes on nothing.
     - serious
     - The model carries the phase on 64 points a cycle with the measured kick waveform.
     - The 64-point phase grid and the periodic-kick test are built in the model. The ``ref_spur`` row is met on the ``blocks`` bench with the measured kicks (-117.6 dBc at tt, model). The spectrum of ``clk_out`` in the typical loop has not been computed.
   * - 5
     - From reset the filter acts only after 32.7 µs of start and search, 3 to 5 hours a corner on transistors, and a change from manual to automatic codes jumped.
     - serious
     - Warm start (CTRL.warm): coarse code and integral from MANUAL, no search, straight into acquisition from manual. From off the warm start first passes through the 2 µs of bias and DCO start.
     - The warm-start case of the filter test, the sequence case warm_off, and the ``lock_tt``, ``lock`` and ``model_agreement`` rows of the ``loop`` bench, which warm-starts from manual at every corner (built and met).
   * - 6
     - With β_acq 16 and a target at fine code 4 the proportional term clipped at the rail and acquisition never ended.
     - serious
     - Integral clamped to [β_acq, 255 - β_acq]. Band move on clamp occupancy, in acquisition and in tracking, then a count of the new band and acquisition from an integral preset by that count. ``cal_fail`` on a third move or 20 µs of acquisition.
     - The clamp, the band moves and ``cal_fail`` are in the RTL, with hand-worked sequence cases and the bit-true comparison with the model (``doc/blocks/pll_ctrl.rst``). The logic bench's cases at codes 1, β/2 - 1 and 254 and its two drift cases pass (model plant, ``doc/blocks/logic_bench.rst``).
   * - 7
     - A sign-balance lock detector cannot see a 12.5 MHz frequency error and declares lock while cycles slip.
     - serious
     - Lock also needs no run of equal decisions over 16 and a div_out count within ±1. Lock time is taken from the model's own error.
     - The run-length rule, the div_out count and loss of lock are in the RTL with sequence cases. A 32-cycle acquisition window can still pass an error of 3 to 6 %. A band counted more than 8 counts (12.5 MHz) off by the search or after a move never enters acquisition, which keeps the logic bench's ``calibration_failure`` case (115 MHz off) from locking, and the edge errors summed since the entry must stay within one edge, which kept warm starts 15 to 300 MHz off from locking in the model (``doc/failures/logic_false_lock_short_window.md``).
   * - 8
     - Skew between the fine lines at a binary carry passes the code through a far value and reverses the proportional step.
     - serious
     - Codes retimed in a kit register beside the banks on one clock branch, with drivers sized so the fine lines switch within 50 ps of each other.
     - The register is in ``pll_analog`` and in both closed-loop runs, which lock. The model takes the kick of each toggled bit measured by the ``blocks`` bench, whose update deck puts the fine lines within 49.2, 57.1 and 47.1 ps of each other at tt, ss_hot and ff_cold, so ss_hot misses the 50 ps aim. The DCO bench of the 127 to 128, 63 to 64 and 191 to 192 transitions with the real drivers is not built yet.
   * - 9
     - One count of div_out over 512 cycles is 6.25 MHz, so the band search could land outside the fine reach.
     - serious
     - Count d8, keep the nearer of the last two bands with a seventh count, and preset the integral from the kept band's count (24 fine codes a count).
     - The search with its seventh count, the preset and the COUNT register are in the RTL with hand-worked cases and the model comparison. The ``lock_time`` row is met on the ``blocks`` bench at every corner (44.06, 43.29 and 44.70 µs at tt, ss_hot and ff_cold, CI run of 28db786, model).
   * - 10
     - The coarse range left no margin for the MIM corners, and at ff_cold the lowest frequency missed 3.12 GHz.
     - serious
     - Coarse range of ±14 % of tank capacitance (2.89 to 3.50 GHz at tt) with large plates.
     - ``range_low``, ``range_high`` and ``band_overlap`` rows on the ``dco`` bench at every corner. The crossings run is not built yet.
   * - 11
     - CI ran two to four times its aim of 30 minutes.
     - serious
     - Short ``dco`` bench, 20 ISF kicks, loop length from the model, faults aimed at short benches, long sweeps as make targets.
     - The CPU time in each bench's note and the wall time printed by ``.ci/run``.
   * - 12
     - The jitter budget gave the DCO 0.5 ps where -110 dBc/Hz at 1 MHz leaves about 0.15 ps outside a 4 MHz loop.
     - minor
     - Budget table corrected.
     - The ``jitter`` row on the ``blocks`` bench (0.28, 0.47 and 0.20 ps at tt, ss_hot and ff_cold, an estimate from the model, CI run of 28db786).
   * - R1
     - A free-running divider can start acquisition 5 ns from alignment. The integral then reaches its clamp and the band-move rule leaves a correct band.
     - serious
     - div32 gets a reset released on a reference edge when acquisition starts, and lock time is the worst over the remaining starting phases.
     - The divider reset and the band-move rule are built, and the ``lock_time`` row takes the worst over start errors of -0.29 to +1.2 ns (met at every corner).
   * - R2
     - After the gear change the residual acquisition error takes 19 to 58 equal tracking decisions to remove, so the run-length rule declares loss of lock and the loop can cycle between gears.
     - serious
     - After each gear change the run-length and sign-sum tests wait for the phase to settle at the slowest tracking step, then a fresh window starts. The wait is part of the lock budget.
     - The tracking test waits 64 filter cycles after each gear change (sequence case track), and the logic bench's gear-change cases at each quarter of an LSB pass (model plant).
   * - R3
     - The extracted-DCO rows can be met by the schematic, and 50 fF of unexpected wiring moves the top of the range below 3.28 GHz.
     - serious
     - The drawn core and coarse bank are extracted in the CI build and their netlist is what the ``dco``, ``blocks`` and ``loop`` benches simulate.
     - Built. ``layout/dco_core.py`` draws the core and coarse bank; ``signoff/dco_core.toml`` passes DRC and LVS, and its ``core`` bench reads the top of the range on the extraction: 3.400, 3.428 and 3.338 GHz at tt, ss_hot and ff_cold (CI run of 4172361). The ``dco``, ``blocks`` and ``loop`` benches simulate the extraction, with its parallel fingers merged, and fail when the core is its schematic (``spice.require_extracted``, ``tests/test_spice.py``). The first drawing added about 350 fF of wiring to each tank net and read 3.276 GHz at tt, so the fixed MIM was cut from 7.6 to 5.5 µm plates (``doc/failures/dco_core_extracted_range.md``). ff_cold keeps 1.8 % of margin, about 55 fF a side.
   * - R4
     - The band-move count is never cleared, so temperature cycles add moves until a third one sets ``cal_fail``.
     - serious
     - The band-move count and the acquisition timer are cleared whenever lock is declared.
     - Built in the RTL and its model, and the sequence case clear checks the move count's clearing at lock. The logic bench's drift cases make 4 moves each way without ``cal_fail`` or a search (model plant).
   * - R5
     - A registered logic output ahead of the bank register adds a cycle, and 1 - z⁻¹ + g z⁻³ misses the 8 MHz bandwidth limit.
     - serious
     - The bank register is the only code output register. The logic's code outputs are its next-state values, timed across the boundary as a half-cycle path from the capture flop.
     - The RTL and its filter test, which an extra cycle of latency fails (built). The update delay from the reference edge to the bank lines is measured by the ``blocks`` bench (273, 390 and 199 ps at tt, ss_hot and ff_cold) and carried by the model.
   * - R6
     - β_trk is set with a noiseless reference, while a -150 dBc/Hz crystal adds 0.5 ps rms and can pull the tracking bandwidth under 2 MHz.
     - serious
     - State the range of reference noise that is accepted, and report the worst tracking bandwidth with a noiseless and with the noisiest accepted reference at every corner.
     - The model accepts a flat floor of -150 dBc/Hz and reports the worse bandwidth of the two references (``doc/blocks/loop_model.rst``). The ``tracking_bw`` row is met at every corner with the worse of the two (2.23, 2.08 and 2.35 MHz, CI run of 28db786); at ss_hot it lies 4 % above the limit.

The first closed transistor loop at tt was then read as a review: its waveforms were rerun with the fine lines, the bank's gate nodes and the logic's state saved, beside small decks of the same ``pll_analog`` at fixed codes. Its findings are L1 to L9. A second reading of the plan changes that followed added C1 to C5, and a reading of the changes made in answer to them added S1 to S7. S8 came from the first clean-clone CI run of the closed loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With ``bypass=1`` and a 6.25 ps step the tank locked to the time grid: 3.200000 GHz for every fine code from 170 to 185, and the loop sat on that plateau for 75 cycles.
     - serious
     - No ``bypass`` in any oscillator deck. A step of exactly a fiftieth of the 3.2 GHz period still pulls the tank by tens of kHz, so the loop decks run at 6.195 ps and the ``dco`` bench keeps its steps off the grid's whole numbers.
     - The ``loop`` bench's open-loop step between two fixed codes of the whole deck and the check run's correction sizes (both printed at every corner).
   * - L2
     - The tracking gear could not reach a frequency high in a fine LSB: its bank was centred on the truncated integral, and the tank ran 10 kHz slow with every decision late.
     - serious
     - The bank's centre follows the integral's top fraction bits (1 + 2q units), the integral takes the window mean at the gear change, and the unit is an eighth of an LSB (8.4 to 8.6 kHz).
     - The filter test's quarter cases, the loop model, and the settling run's lock verdict at every corner.
   * - L3
     - The start codes were 12 to 14 LSB off, because the pre-run read the period while the tank still settled from its preset.
     - minor
     - The codes are chosen again from a run of the deck itself at fixed codes, read from 60 ns on.
     - ``start_offset_khz`` of the ``loop`` bench.
   * - L4
     - The start error was -193 to -196 ps in every run, not the intended +100 ps.
     - serious
     - ``div32`` has a reset that the logic releases on the reference edge at which acquisition starts, preset so that the first divided edge comes 28 input cycles later.
     - ``div_reset_tb`` at three corners, and the start error printed by every closed-loop run.
   * - L5
     - The detector balances about +42 ps from the edges at its inputs, which no bench stated.
     - minor
     - The settling run measures the balance at its corner, the model and the check run take it from there, and start errors are stated against it.
     - ``settling_balance_ps`` of the ``loop`` bench.
   * - L6
     - Acquisition had no budget: from -196 ps the loop changed gear at cycle 169.
     - serious
     - The acquisition gear is stepped (S2 and C1) and its settings come from the loop model over each corner's start range.
     - The model sweep recorded in ``doc/blocks/loop.rst`` and the settling run at every corner.
   * - L7
     - The ``dco`` bench's open rows at ss_hot and ff_cold came from its period measurement and the time grid, not the circuit.
     - serious
     - The period is fitted to every crossing, the codes of a band are stepped inside one transient, and steps are kept off the grid.
     - The ``dco`` bench's window agreement figure and its tests on a synthetic distorted sine.
   * - L8
     - The whole transistor loop takes over 30 minutes a corner.
     - serious
     - CI runs the specification's two runs, and the whole loop is ``make loop-tt`` with its record kept.
     - The CPU time of each run printed by the ``loop`` bench.
   * - L9
     - A run with a ``.control`` block wrote nothing until it ended, so a stopped run left no record.
     - minor
     - Long runs have no control block and stream their raw file. The check run writes its held part before it moves the reference.
     - ``benches/raw.py`` reads a file that is still being written (tested).
   * - C1
     - Centring alone leaves the integral up to 4 LSB from the needed code when the lock window passes.
     - serious
     - Window mean at the gear change, raised by half a quarter LSB, and the stepped acquisition gear of S2.
     - The filter test's gear-change and stage cases, and the settling run.
   * - C2
     - A quarter-LSB unit gives a tracking bandwidth near 18 MHz with 0.1 ps of detector noise.
     - serious
     - Unit of an eighth of an LSB. Linearised, it gives 3.2 to 10 MHz for 6 to 12 kHz at σ = 0.1 ps.
     - The model's jitter-transfer bandwidth, on synthetic parameters for now. The ``tracking_bw`` row waits for the ``blocks`` bench (``signoff/pending``).
   * - C3
     - A check run that starts before the preset tank settles sees its period change by more than the corrections.
     - serious
     - The check run holds the filter for 13 reference cycles (over 120 ns) and moves its reference during the hold so that the first acting edge lies 3 ps from the balance point.
     - ``check_start_error_ps`` of the ``loop`` bench.
   * - C4
     - The two runs take the DCO gain from the same data, so a gain read at half its value passes both.
     - serious
     - The check run compares each correction with the fitted steps within 20 %, and a run at fixed codes of the whole deck measures the proportional unit on transistors against the fitted one within 20 %.
     - ``check_ratio_min``, ``check_ratio_max`` and ``unit_step_ratio``, and the unit test in which a fine step read at half its value fails the check.
   * - C5
     - A behavioural tank that still runs at 3.2 GHz keeps the settling run over 30 minutes.
     - serious
     - The DCO and dividers are one phase accumulator that drives ``div_out`` only.
     - ``cpu_settling_s`` of the ``loop`` bench.
   * - S1
     - At ss_hot the first divided edge lands 0.5 to 0.9 ns late, and a settling run of fixed length ends before 64 tracking cycles in most of the model's cases.
     - serious
     - The settling run ends once it holds 66 tracking cycles and passes the lock verdict, with a cap of 450 cycles from the model's worst case.
     - ``settling_tracking_cycles`` and ``cpu_settling_s`` at ss_hot.
   * - S2
     - With the window-mean handover alone, the model needed a 512-cycle window and beta 5 to keep the handover within the tracking reach, and over 2,000 cycles to lock.
     - serious
     - The acquisition gear steps beta down by four and alpha up by two at each passed window before the gear change.
     - The filter test's stage cases and the settling run.
   * - S3
     - The last stage's 16-cycle window can still hand over up to 0.8 LSB off (model, tt start range), and the tracking gear then decides one way for up to 32 cycles.
     - serious
     - Proposed: a window four times longer in the last stage. Not built yet, because it is tied to the loss-of-lock test (S4).
     - Not built yet.
   * - S4
     - A loss-of-lock test with the acquisition window's sign-sum threshold and a run limit of 16 fires hundreds of times a millisecond in steady tracking at σ = 0.1 ps (model).
     - serious
     - Proposed: a tracking test of its own (a count over at least 256 cycles, a sign-sum threshold of at least 32, a run limit of at least 48), and a return to the last acquisition stage.
     - Built with a window of 256, a threshold of 96 and a run limit of 64 (sequence case track). The threshold was 48 until a drift of 30 MHz/ms, which biases the sum by about 38, lost lock in mid-band (``doc/failures/logic_drift_search.md``). A loss returns to stage 0 rather than the last stage, because the last stage's integral step of 1/64 LSB takes over 3000 cycles to follow a 4 MHz step and would reach the time-out.
   * - S5
     - A lost input edge at the divider's release was seen in a 0.02 ps window at tt. The cause does not depend on the corner, and at ss_hot it would put the first edge near +1.2 ns.
     - minor
     - None in the divider. The cold-start model takes its worst lock time over start errors up to 1.2 ns, the first edge one input cycle late.
     - ``lock_time_us`` of the ``blocks`` bench (``model/coldstart.py``). A release-phase halving scan at ss_hot and ff_cold has not been run.
   * - S6
     - The divider is released only in acquisition and tracking, so a band search that counts d8 would see no edges.
     - minor
     - The band search must keep the divider released and reset it for a cycle when acquisition starts.
     - Built: the divider runs through the search and is reset for one cycle before acquisition (sequence case cold).
   * - S7
     - The loop model's defaults and its gear search still described the earlier gear.
     - minor
     - The defaults equal the logic's reset values.
     - A test that compares them.
   * - S8
     - The model's settling time was compared on the last entry into ±10 ps, which at tt lies inside the bang-bang overshoot of 6 to 13 ps: 32 cycles (model) against 47 (settling run), 31.9 %, with the trajectories within 1.8 ps.
     - serious
     - The settling time of the step is the interpolated balance crossing, where the slew ends; the band counts are printed beside it.
     - ``settle_error_pct`` of the ``loop`` bench (row ``model_agreement``) and the tests of ``edges.balance_crossing``.

The landed design was then read netlist by netlist, with small decks of the DCO and ``clk_buf`` at fixed conditions, the model's functions on known answers and the logic in Icarus. Its findings are D1 to D13, and a reading of the plan's changes for them added E1 to E3. The rows below answer every one of them. D13 is answered only in part: the reference domain still misses its clock at the slow corner, and that stays open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff_cold, coarse code 0, an off coarse switch's node swung 1.10 to 2.66 V against its gate at 0 V, and a fine varactor's gate reached 2.41 V, because the nodes behind the tank's plates were biased at vdd. The kit documents its 1.8 V devices to 1.95 V.
     - serious
     - Every node behind a plate is biased at ``vcm`` (about 0.95 V) from ``dco_bias``: the coarse inverters' pfet sources and the fine bank's gate resistors. The fine bank was resized for the new gate bias, each bit from unit varactors.
     - Row ``device_voltage`` of the ``dco`` bench at every corner (``doc/failures/dco_device_voltage.md``). At ff_cold the pair's own gate to bulk reached 1.965 V at commit 1ddc6ac, because the tank peaks 75 mV above vdd. The pair's nfets now sit in an isolated p-well on the tail, and the row reads 1.841, 1.752 and 1.929 V at tt, ss_hot and ff_cold (commit 230554b, core extracted; ``doc/failures/dco_pair_voltage_ff_cold.md``).
   * - D2
     - +4 µA into nbias moved the tail by 81 µA and the frequency by -5.8 MHz at tt, and the unfiltered mirror's 0.68 nA/√Hz at 1 MHz gave about -89 dBc/Hz, outside the estimate, which held only the tank's differential noise.
     - serious
     - RC filter on the tail gate (2.3 MΩ res_high_po, 12.6 pF of stacked MIM and the tail's gate) with a self-timed fast-charge switch of an nfet and a pfet. The filtered tail's own flicker then set the phase noise, so the tail became 1452/2 µm over 44 Ω of res_high_po, with the bias diode degenerated in the same ratio. The ``blocks`` bench measures the tail and vcm sensitivities from tank runs and their noise from ``.noise``, checks the product with a 1 MHz tone on transistors, and the model adds both terms.
     - The ``blocks`` bench's phase noise by source and the tone check (within 0.23 dB at every corner, commit 230554b). The tail term at 1 MHz is -116.5, -119.7 and -112.6 dBc/Hz at tt, ss_hot and ff_cold against -100.3 at tt before the degeneration, and ``jitter`` reads 0.299 and 0.421 ps at tt and ss_hot (estimates; ``doc/failures/dco_tail_flicker.md``). At ff_cold that bench stopped in its jitter-transfer runs, whose tracking gear lost lock on its run limit (``doc/failures/blocks_tracking_loss_ff_cold.md``). On commit adf5306 (2.4 kΩ fine-bank gate resistors) the bench printed every row at every corner: tail term -116.3, -119.6 and -112.5 dBc/Hz, ``jitter`` 0.291, 0.401 and 0.285 ps (estimates), tone check within 0.25 dB (``doc/blocks/blocks.rst``).
   * - D3
     - vdd_dco moved the DCO by -3.4 MHz per 10 mV, nearly all through the resistor-referenced bias current.
     - serious
     - A threshold-referenced bias whose current does not follow vdd: -0.30 µA of tail current per +10 mV at tt against +43.6 µA before (``benches/dco_bias_tb.sp``, commit 13800ce).
     - ``pushing_hz_per_v`` and the supply noise for 0.1 ps on the ``blocks`` bench at every corner (-203.7, -174.1 and -180.9 MHz/V, 6.2, 5.7 and 8.9 nV/√Hz at tt, ss_hot and ff_cold, commit 230554b), and the datasheet's supply budget (not written yet). The pushing is now two to three times that of the undegenerated tail (-70.8 MHz/V at tt, commit a5a6fb1).
   * - D4
     - With a still tank ``clk_buf`` free-ran rail to rail at about 630 MHz into 200 fF (624 MHz in the rerun of the old cell).
     - serious
     - Gate bias from replicas instead of self-bias, no cross-coupled pair, an activity squelch that holds ``out`` low, and ``en`` from the sequencer's DCO enable.
     - ``benches/clk_buf_start_tb.sp`` at three corners: still tank with ``en`` low and high, growing tank, ``en`` rising and falling on a running tank (``doc/failures/clk_buf_free_running.md``). The cases of 0.4 V a side at ss_hot and 0.3 V at tt and ss_hot give no clean clock and stay listed misses. The ``duty_cycle`` row of the ``loop`` bench.
   * - D5
     - The tracking bandwidth read 2.04 MHz at tt against 2 MHz, from the mean of eight units, while the gear toggles one unit whose local step was 8.2 to 9.0 kHz; the unit had been sized for 0.1 ps at the detector where the loop sees 0.4 to 0.9 ps.
     - serious
     - The proportional unit is 1.7 times larger (the divider's shunt MIM 3.25 to 2.55 µm), sized from the linearised loop over the three corners and both references and confirmed by the model's transfer runs with alpha 5. The ``blocks`` bench reads every unit at the start code, and the model takes the centres of the smallest and the largest unit with a noiseless and a -150 dBc/Hz reference. The path noise now enters as white and flicker.
     - ``tracking_bw`` at every corner, with ``jtf_bw_low_mhz``, ``jtf_bw_high_mhz`` and both margins printed: 2.56 to 4.41, 2.58 to 3.24 and 2.76 to 5.86 MHz at tt, ss_hot and ff_cold, margins 28 % and 81 %, 29 % and 147 %, 38 % and 36 % (``blocks`` bench, commits 4ec434b and b915ffd, model on bench parameters). The peaking (3.2 to 7.4 dB in the transfer runs) and the ff_cold ratio stay open in ``signoff/pending`` (``doc/failures/blocks_tracking_bw_margin.md``).
   * - D6
     - With a quarter-LSB unit in Icarus the applied code fell back at every carry, runs reached 69 cycles and lock was lost, because the centre 1 + 2q stood for an eighth-LSB unit.
     - serious
     - GEAR_TRK.units_per_lsb[10:7]: the centre is beta + floor(fraction x N) units and beta saturates so that 2 beta + N - 1 stays within the 8-unit bank. The loop bench sets N from its own fitted fine step and unit, the ``blocks`` and ``dco`` benches print it.
     - An exhaustive monotonic test over N and beta in ``tests/test_filter.py``, sampled-loop cases at 5 and 7 units an LSB with the needed code at each quarter LSB, and the cocotb cases ``ratio5_*`` and ``ratio7_*``, whose longest one-sign run is held against an ideal bank's at the same unit, alpha and seed (``doc/blocks/pll_ctrl.rst``).
   * - D7
     - The printed -117.3 dBc fell to -127.3 dBc with a record four times longer and to -182.7 dBc with the tank noise off, so it was noise in one bin.
     - serious
     - ``ref_spur_dbc`` is the 100 MHz line of the synchronous average of the 64-point in-cycle phase, with its floor (the standard error of 16 batch means) printed beside it, and a run with the tank noise off. The ``blocks`` bench measures the set and clear kick of each line and a repeating kick from the code register clocking unchanged data and the detector. The ``loop`` bench folds the held-code tank run's crossings modulo 10 ns.
     - ``ref_spur`` at tt with ``ref_spur_floor_dbc``, and the tests of ``model/spectrum.py`` (a known line within 0.5 dB at two record lengths, white noise whose line falls with the record). With the tank noise in the line is not resolved from its floor (-99.4 against -103.5 dBc at tt, commit c2bd942), and the transistor fold sets only a floor, so ``ref_spur_line`` stays in ``signoff/pending`` (``doc/failures/blocks_spur_noise_floor.md``).
   * - D8
     - The model took the settling run's own steps, start and balance point, and a unit read at twice its value moved the compared figure by 0.9 %.
     - serious
     - Reference steps of 1 ps, late and back in turn, eight of them from about ten cycles after the tracking gear's first loss-of-lock decision, in the settling run and in the noiseless model. ``settle_error_pct`` is the worse of the acquisition step and the mean of the eight steps' settling, because one step of the limit cycle's size settles in a time that follows the phase at which it lands (``doc/failures/loop_step_agreement_registered_logic.md``).
     - ``model_agreement`` at every corner: 9.63, 3.69 and 3.52 % (``loop`` bench, commit 5f229ad, core extracted), where a doubled unit moved the model's mean by 26.2, 31.3 and 36.4 %. The test of a doubled unit on the settling runs' starts of commit 91f35ae moves it 36.1 and 37.4 % at ss_hot and ff_cold but 17.1 % at tt, and on the older starts of commit 995a944 by less; those four cases are listed expected failures (``doc/failures/loop_step_unit_sensitivity.md``).
   * - D9
     - The settling run stopped 66 tracking cycles after the gear change, before the tracking gear's loss-of-lock test had decided once.
     - serious
     - ``locked`` needs the lock flag and the tracking state held from their first rise to the end of a settling run of at least 400 tracking cycles, across the reference steps, with the lock verdict's last 32 cycles starting 40 cycles or more after the last step.
     - ``lock`` at every corner: 635, 638 and 640 tracking cycles held (``loop`` bench, same runs, before the 40-cycle rule), and the tests of ``edges`` and ``loop``.
   * - D10
     - ``early`` reached the DCO enable, the divider reset, the codes and the integral through 48 to 52 levels of the generic netlist, in half a cycle.
     - serious
     - Both next states are formed from registers during the whole cycle, and ``early`` selects between them in ``pll_ctrl_select``.
     - ``make timing`` counts the levels from ``early``: 44 to 54 before, at most 8 after (``doc/records/timing_before.txt``, ``timing_after.txt``). The half-cycle path still reads 14.72 ns at ss against 5 ns without buffering (``logic_depth`` in ``signoff/pending``).
   * - D11
     - The reference domain read a stopped binary count after a fixed wait, so with no d8 edges it read the previous window's count as new.
     - serious
     - The d8 domain toggles a done flag back through two flip-flops when its count stops, the count is read only after done, and no done within 64 cycles of the read sets ``cal_fail``.
     - The sequence cases ``sequence_d8_stopped`` and ``sequence_d8_slow`` and their mutations (``doc/blocks/pll_ctrl.rst``).
   * - D12
     - With bands 31 and 32 swapped in the plant, the moves ping-ponged between the neighbours of the right band and set ``cal_fail``.
     - serious
     - A move back to the band counted just before counts the band beyond it instead, for reach moves and clamp moves.
     - The logic bench's case ``swapped_bands``: 10 of 10 cold starts lock in band 32, against 10 of 10 ``cal_fail`` before the rule on the same plant.
   * - D13
     - Synthesised onto ss_100C_1v60 cells and timed at 10 ns with a 5 % derate, the worst register-to-register path was 32.5 ns, and the d8 count missed 2.5 ns by 0.86 ns.
     - serious
     - The window, loss-of-lock, lock and move verdicts are registered and act a cycle later, and the d8 count runs behind a 4-bit prescaler with registered carries.
     - ``make timing`` at ss and ff: the d8 domain closes at ss with 0.07 ns to spare, but the reference domain still reads 27.99 ns at ss (29.91 ns before the repairs), so the finding stays open as ``logic_depth`` in ``signoff/pending`` (``doc/failures/rtl_reference_domain_timing.md``).
   * - D14
     - At ss, 1.71 V, -40 °C ``clk_buf`` gave no clock: its input stage sat in weak inversion.
     - serious
     - Five stages, full replicas, a divider offset for the detector (``doc/failures/clk_buf_cold_swing.md``).
     - ``clk_buf_cold_*`` rows, ``make crossings``.
   * - D15
     - At 1.71 V, -40 °C nbias ended the fast-charge pulse 14 to 35 mV short; cold starts set ``cal_fail``.
     - serious
     - Fast-charge pfet's well on the diode; a 3.1 to 5.9 µs pulse (``doc/failures/dco_bias_cold_fast_charge.md``).
     - ``dco_bias_cold_settle``, ``make crossings``, logic cold cases.
   * - D16
     - No GEAR_TRK word was named for the tracking figures; the reset word doubles their step.
     - minor
     - ``doc/blocks/pll_ctrl.rst`` and the README name 0x0195, 0x0215 and 0x0115.
     - Documents only, no run.
   * - E1
     - A 20 ps tracking-gear step runs 54 to 75 one-sided decisions, past the run limit, and falls back to acquisition.
     - serious
     - The steps are 1 ps, taken after the first loss-of-lock decision, and the lock verdict holds across them.
     - ``model_agreement`` and ``lock`` at every corner; the steps settle in 8.9 to 16.2 cycles in the settling runs of commit 5f229ad (``doc/blocks/loop.rst``).
   * - E2
     - A 20 % margin on both sides cannot hold over the plan's span of sigma at the detector.
     - serious
     - The edge shift is centred by the linearised loop over every centre, corner and reference, and both margins are printed; they are at least 28 %, so the span of sigma was not cut.
     - ``tracking_bw`` with ``jtf_margin_low_pct`` and ``jtf_margin_high_pct`` at every corner (see D5).
   * - E3
     - A constant-gm current would grow about 1.5 times from 27 to 125 °C and, at -72 kHz/µA, take about 170 MHz off the top band at ss_hot.
     - serious
     - The reference is a threshold voltage across a res_high_po resistor, whose slopes cancel to within 3.7 % from -40 to 125 °C at each corner on the bias fixture (commit 230554b). In oscillation the tail rises 5 to 6 % from -40 to 125 °C (``dco`` bench, commit 230554b).
     - The ``dco`` bench's tail current and frequency at -40, 27 and 125 °C beside the range rows (``doc/failures/dco_bias_temperature.md``), and ``range_low``, ``range_high`` and ``band_overlap`` at every corner.
