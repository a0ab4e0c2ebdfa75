Closed loop
===========

The closed loop is judged on transistors in two ways. The whole loop, every analog block on
transistors with ``pll_ctrl`` in ``d_cosim``, runs from the divider's release through the
acquisition stages and the gear change into tracking in ``make loop-tt`` (bench ``loop_full`` of
``benches/loop.toml``). It takes some hours of CPU a corner, so the sign-off runs the
specification's two shorter runs in its place at every corner (bench ``loop`` of
``signoff/pll.toml``): a settling run with the DCO and dividers as one behavioural phase
accumulator, and a check run of the whole transistor deck. Both are ``benches/loop.py``, which
simulates ``$SIGNOFF_NETLIST``, so the leaf cells are the schematic now and their extraction
later.

Decks
-----

Every deck of the bench is a plain file under ``benches/``: ``loop_tank.sp`` (held codes),
``loop_check.sp``, ``loop_settling.sp`` and ``loop_full.sp`` (the whole loop), with the pieces
they share (``loop_supplies.spice``, ``loop_pll.spice``, ``loop_logic.spice``,
``loop_reference_step.spice`` and ``loop_tank_register.spice``). The bench writes each run's
values (``.param`` lines, the reference's PWL sources and the logic's ``d_cosim`` model with its
plusargs) into ``NAME_values.spice`` in the run folder, and the deck ``NAME.sp`` beside it differs
from the plain file only in the name of that include, so any run can be repeated by hand in its
folder. The reference sources stand where the reference stood in the decks that were written
from Python strings before, so every element keeps its place in the matrix, and times that enter
a B-source or the check run's control block are written out as numbers, because numparam's
substitution moves a value such as 1.95 ns by a few ulps and a run with a tank follows that.
Short runs of both versions on the same inputs at tt (scratch runs outside the bench) gave
identical records for the tank deck (30 ns) and the whole-loop deck (30 ns), and records within
5e-13 V for the settling deck (150 ns), whose accumulator constants are now parameters. The check
deck with its reference and times as parameters moved the predicted shift by 0.2 ps
(-41.2 against -41.0 ps), while a repeat of the old deck gave the same record to the last bit, so
those values are written out. In that form the check deck (to 125 ns) gave the old held record
to the last bit, the same shift of -41.2 ps, and a resumed record within 5e-13 V.

``pll_analog`` holds ``ref_buf``, ``bbpd_saff``, the kit capture flip-flop
(``sky130_fd_sc_hd__dfrtn_1``) on the falling reference edge, ``code_reg`` (23 kit
``dfxtp_1`` flip-flops with a kit ``buf_2`` on each line, for the 22 bank lines and the divider
reset), the ``dco`` parent with its coil, ``div_buf``, ``div32`` and ``clk_buf``. Every deck
drives it as follows.

* The 100 MHz reference enters ``ref_in`` through 50 Ω with 100 ps edges. Each supply domain
  (``vdd_dco``, ``vdd_div``, ``vdd_clk``, ``vdd_ref``, ``vdd_reg``) has its own ammeter.
* ``clk_out`` drives a 10 µm × 10 µm MIM of about 200 fF, the ADC's sampling switch.
* The logic's outputs leave ``d_cosim`` through 20 ps bridges and 1 kΩ into the code register's
  D pins. The wrapper ``benches/loop_ctrl.sv`` writes MANUAL, GEAR_ACQ, GEAR_TRK, LOCK_CFG and
  then CTRL (enable, automatic, warm start) one register an edge after the reset, so the warm
  start comes on reference edge 8 and the register releases the divider on edge 9.
* The tank is preset at ±40 mV about its common mode in oscillation, with the tail at its mean,
  both as the dco deck read them at the same band and the nearest fine code, and the divider's
  reset line is held low through the operating point, which ``div32`` would otherwise stall.
  From vdd/2 the tank fell 2 MHz over its first 150 ns at ss_hot
  (``doc/failures/loop_start_common_mode.md``).
* trap, KLU, reltol 1e-4 with vntol 1e-11, which keeps the filtered tail gate from creeping
  (``doc/blocks/dco_bias.rst``), and a maximum step of 6.195 ps. ``bypass`` is left out. A step of exactly 6.25 ps, a
  fiftieth of the 3.2 GHz period, pulls the simulated tank toward the time grid by tens of kHz,
  which is more than a proportional unit (``doc/failures/loop_bypass_plateau.md``).

The bench sets the gears for its runs: GEAR_ACQ alpha 1, beta 16 (stages of 16, 4 and 1 LSB),
LOCK_CFG a 16-cycle window with a sign-sum threshold of 6, and GEAR_TRK alpha 5, beta 1. The
model sweep in ``doc/blocks/loop_model.rst`` chose them for the shortest run that passes every
start error that the divider reset gives at the three corners. GEAR_TRK.units_per_lsb is the
fine step fitted at the start code divided by the larger of the fitted unit and the unit read on
transistors, rounded down (``units_per_lsb``), so that the tracking centre never steps past an
LSB at a carry. The bench prints it and hands it to the logic (plusarg ``units_per_lsb`` of
``benches/loop_ctrl.sv``) and to the model.

Start codes
-----------

The ``dco`` bench's deck (DCO alone with the next stages' input capacitance, at the loop's
6.195 ps step) scans the bands at fine code 128 and measures the fine step and the proportional
unit there. The band nearest 3.2 GHz and a fine code are chosen from it. A tank run, the whole
deck at those fixed codes with the 22 code flip-flops replaced by their line drivers on fixed
data, measures the tank's frequency after the divider's release. The difference to the dco deck
comes from the next stages' real loads and the step pattern, so the codes are chosen again: in the
same band, by the measured frequency and the fitted fine step, unless the target lies beyond that
band's fine reach, when the band table moved by the difference decides
(``doc/failures/loop_start_band_offset_ff_cold.md``). Where that fine code lies within 20 codes
of a carry of bit 6 or 7 (its remainder by 64 outside 20 to 44), the first acquisition stage's
swing of about 18 codes either way would cross that carry, whose kick on vcm the tank follows
over about 10 ns at ff_cold. The bench then takes the nearest clear code of the band within six
codes, or else a neighbouring band whose code is clear, measured in a tank run of its own; where
neither exists the start stays (``doc/failures/loop_fine_carry_kick.md``).

A second tank run at the new codes gives the frequency, the first divided edge after the
release and the delay of ``div_out``. It runs one reference cycle past the filter's first
decision. Two more runs of the same deck beside it, 61 ns long at a fixed step of 2 ps, one with
one proportional unit on and one with all eight, give the unit on transistors: their frequencies
fitted from 30 to 60 ns, their difference over seven. At that step neither run's error control
cuts a step, so both keep one time grid (``unit_grid_points_differ``) and trap's frequency
warping is the same in both. The unit was first read in one run that switched the units by
turns (0.80 to 1.23 of the fitted unit with the deck's numerical settings alone), and then from
two runs at the decks' 6.195 ps, whose steps were cut in different places (0.76 at ff_cold)
(``doc/failures/loop_unit_reading.md``).

Settling run
------------

``ref_buf``, ``bbpd_saff``, the capture flop, ``code_reg`` and ``div_out`` are transistors, and
the bank lines are loaded by a ``dco_fine_bank`` whose tank nodes are held at their mean, which
gives them the banks' own line inverters. The DCO and the dividers are a phase accumulator: a
B-source sums the bank lines into the fine code and the units, the tank frequency is the second
tank run's frequency at the start codes plus the fitted fine step and unit times the code's
change, and the advance of the divided edge in ps is the integral of the relative frequency error
on a 1 F capacitor. The last divider stage is a B-source that is high while the reset line is
low, stays high until half a period before the first edge, and then rises at every whole cycle
of the phase, into ``div_out`` through 1.5 kΩ. The first edge is placed where the tank run put
it, less the delay of ``div_out``. Nothing runs at 3.2 GHz, so the step opens to 200 ps between
edges, and reltol is 3e-5 so that the divided edge keeps its place to 0.4 ps whatever the step's
phase.

The tracking gear's own loss-of-lock test waits 64 cycles after the gear change and then counts
a window of 256 (``GEAR_WAIT`` and ``TRACK_WINDOW`` in ``rtl/pll_ctrl.sv``), so it first decides
on tracking cycle 320. About ten cycles later the reference moves 1 ps late, and then back and
late again in turn, eight steps in all, on tracking cycles 330, 367, 410, 451, 498, 537, 582 and
620 (``STEP_CYCLES`` in ``benches/loop.py``). A B-source counts the time that the logic's state
lines spend in the tracking state, and once it reaches each of those counts less 0.75 cycles a
selector passes between a held and a moved copy of the reference PWL in the middle of a high
phase, where both copies are high, so both keep their breakpoints. The count lagged the reference
by about 1.5 cycles in earlier runs, so the first moved edge was tracking cycle 331 there. The
bench reads every step's edge from the record, and the model takes its steps on the same tracking
cycles. The loop slews each step off with runs of one sign of about 7 to 16 cycles. A 20 ps step
would run one-sided past the tracking gear's run
limit of 64 and fall back to acquisition (review finding E1).

One 1 ps step is about the size of the limit cycle, so its settling follows the phase at which it
lands, and the settling run and the model met their single step at tt of commit 91f35ae 3.3
cycles apart (``doc/failures/loop_step_agreement_registered_logic.md``). The figure is therefore
the mean over the eight steps. Their spacings of 37 to 47 cycles differ, so that they meet the
limit cycle at different phases, and each step's balance point is the mean of the 16 cycles
before it, which start at least 21 cycles after the step before.
``benches/loop_step_spread.py`` runs the model (noiseless) on 27 starts around a settling run's,
nine start frequencies 1.5 kHz apart with the steps shifted by 0, 3 and 6 cycles, and prints how
far apart two starts can put the settling:

.. list-table:: Largest difference of the step settling between two of 27 starts (model)
   :header-rows: 1

   * - starts
     - one step, tt / ss_hot / ff_cold
     - mean of eight, tt / ss_hot / ff_cold
   * - settling runs of commit 91f35ae, their own units
     - 46.1 / 58.6 / 68.3 %
     - 20.5 / 16.2 / 16.1 %
   * - settling runs of commit 995a944, units of 17.62 / 15.86 / 20.25 kHz
     - 65.6 / 70.9 / 68.5 %
     - 12.8 / 13.6 / 15.4 %

Twelve steps cut the first row's 20.5 % to 16.0 % at tt in the same scan, and steps of 1.5 ps
spread further, so the bench keeps eight of 1 ps.

The run streams its raw file, and the bench reads it every 20 s of wall time and stops the run
once the flag and the tracking state have held for 402 tracking cycles, all eight steps have
reached their balance points, and the last 32 cycles, which must start 40 cycles or more after
the last step so that they hold the limit cycle and not that step's slew (``VERDICT_GAP``,
``doc/failures/loop_verdict_window_after_steps.md``), pass the lock verdict. The deck's own stop is 1100 cycles.

Check run
---------

The whole transistor deck starts with the filter held (CTRL.hold), so the codes stay at the
start codes through the warm start and the divider's release. On the way, two cycles before the
filter is released on reference edge 13, the control block reads the last two divided edges,
predicts the divided edge of edge 13 from them, and moves the phase of the reference (a B-source
whose phase is a DC source that the block alters) so that edge 13's divided edge lies 3 ps late
of the settling run's balance point. The run then goes on through ten cycles of the first
acquisition stage. Its held part is written before the reference moves, so a stopped run still
leaves its start.

The check run starts beside the settling run, since its held part needs only the start codes.
At its pause the deck waits (``benches/loop_check_wait.sh``) until the bench has written the
target as an ngspice script, ``check_target.script``, which the deck then sources; if the bench
process has gone, the wait ends and the source of the missing script fails the run. The target
needs only the settling run's balance point, the mean of the 32 cycles before the first reference
step, so the bench writes it as soon as the streamed settling record holds four cycles past that
step, and the rest of the check run goes on beside the rest of the settling run. Once the
settling run has ended, the bench fails if its balance point differs from the one released by
more than 1 fs. Where no reading held it, the target is written at the end. The check run runs
at nice 5, as every bench but this one does (``signoff/pll.toml``), so the settling run keeps a
core. The bench's wall time is then the start codes' runs and the settling run. The two runs
keep their own CPU lines.

Each released cycle's frequency is fitted to the tank's zero crossings from 1 ns after the
reference edge, when the bank lines have switched, to the next reference edge, and compared with
the frequency that the fitted fine step and unit give for the codes on the lines. The check
passes when every divided period holds exactly 32 tank cycles, both decisions occur among the
ten, every early decision lowers the frequency (a longer divided period) and every late one
raises it, and every change lies within 20 % of the fitted one. The duty cycle at the 200 fF load
(last 100 ns) and the analog power (from the first acting edge on) come from this run.

Verdicts
--------

``locked`` is 1 when the settling run is locked, the check run passes, and the unit measured on
transistors lies within 20 % of the fitted unit. The settling run is locked when all of the
following hold:

* the lock flag, once risen, stays high to the end of the run, and the state lines read the
  tracking state at every reference edge from then on;
* at least 400 tracking cycles have run, so the tracking gear's loss-of-lock test has decided
  at least once, and all eight reference steps came after that decision and reached their
  balance points;
* over the last 32 cycles, which start 40 cycles or more after the last step
  (``settling_verdict_clear``), the captured decision was early at least 8 times and late at
  least 8 times, and the edge error at the detector's inputs has a peak-to-peak below 40 ps.

``make loop-tt`` gives the same verdict on the whole transistor loop, with the same reference
steps, and with the count of 32 tank cycles in every divided period.

The whole-loop run (``--full 1200``) stops as the settling run does, and prints the model's
agreement on its own start beside its verdict. Its printed lines go to
``build/records/loop_full_CORNER.txt`` as they come, and its raw file streams into its run folder,
whose path it prints first; ``python3 benches/loop.py --read FOLDER`` prints the figures of a
stopped run from what that folder holds. At the 15 s of CPU a reference cycle of the run of commit
28db786 it needs about 2.5 hours of CPU for some 600 cycles at tt, an estimate, because the new
length has not been run.

.. list-table:: Figures of the ``loop`` bench
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Definition
   * - ``locked``
     - the verdict above, the figure of the ``lock_tt`` and ``lock`` rows
   * - ``fine_step_khz``, ``unit_step_khz``
     - fitted at the start code from the dco deck
   * - ``transistor_unit_step_khz``, ``unit_step_ratio``
     - the unit from the second and third tank runs, and its ratio to the fitted unit
   * - ``units_per_lsb``
     - GEAR_TRK.units_per_lsb given to the logic and the model
   * - ``open_loop_step_khz``, ``open_loop_step_ratio``
     - the frequency step per fine code between the two tank runs, when their codes differ by
       four or more, and its ratio to the fitted step
   * - ``start_offset_khz``, ``divider_first_error_ps``, ``div_out_delay_ps``
     - from the second tank run
   * - ``settling_*``
     - start error, balance point, lock time, settling time within ±10 ps of the balance point,
       tracking cycles, decisions and peak-to-peak of the settling run
   * - ``settling_flag_held``, ``settling_state_held``, ``settling_step_cycle``,
       ``settling_step_count``
     - whether the flag and the tracking state held from their rise to the end, the tracking
       cycle of the first moved reference edge, and the number of steps taken (the settling of
       each is printed on a comment line)
   * - ``settle_error_pct``
     - the worse of ``acquisition_error_pct`` and ``step_error_pct`` (row ``model_agreement``).
       Each is the difference of the model's (``model/loop.py``, noiseless) and the settling
       run's settling time, as a share of the settling run's. The model runs on the settling
       run's start with the same fitted steps, balance point, start error and update delay, and
       takes the reference steps on the same tracking cycles. The settling time is the instant,
       interpolated between cycles, at which the edge error first reaches the balance point:
       from the first divided edge for the acquisition step (``model_settle_cycles``,
       ``settling_settle_cycles``, against the mean of the 32 cycles before the first reference
       step), and from each moved reference edge for the reference steps, against the mean of
       the 16 cycles before it, whose mean over the eight steps is compared
       (``model_step_settle_cycles``, ``settling_step_settle_cycles``). A bang-bang loop slews a step off at a nearly constant rate until
       the detector's sign flips there; what follows is the overshoot and the limit cycle, which
       the lock verdict judges. The tracking gear's slew is set by the proportional unit and the
       integral, so the reference step is the part of the figure that a wrong unit moves.
       ``model_step_doubled_unit_cycles`` is the model's mean step settling with twice the
       fitted unit, printed beside it (``doc/failures/loop_step_unit_sensitivity.md``)
   * - ``model_band_settle_cycles``, ``settling_band_settle_cycles``
     - the last entry into ±10 ps of the balance point, model and settling run, printed beside
       the figure and not judged: the overshoot after the flip is one or two cycles of slew,
       6 to 13 ps at tt, so this count jumps by some 15 cycles with a fraction of a
       picosecond of the crossing's phase (``doc/failures/loop_model_settle_band.md``)
   * - ``check_*``
     - the check run's start error against the balance point, its counts, and the smallest and
       largest ratio of a measured to a fitted correction
   * - ``duty_pct``, ``power_*_mw``
     - from the check run
   * - ``held_spur_dbc``, ``held_spur_floor_dbc``
     - the line at 100 MHz in the tank's phase of the held run at the start codes, its zero
       crossings folded modulo 10 ns from the first reference edge after 60 ns to the end of the
       record, and the rms of the same projection at the three frequencies on either side that
       the record resolves (``edges.folded_line``)
   * - ``cpu_*_s``
     - ngspice CPU time of each part

The ``power`` row adds the logic's power from OpenSTA, which waits for the flow, so the bench
prints the analog part under its own name and the row stays open.

From behavioural blocks to transistors
--------------------------------------

The loop was first closed on ideal blocks (``benches/loop_behav_tb.sp``, described in
``doc/blocks/pll_ctrl.rst``), where it locked at all three corners. The next step put every
block on transistors at once rather than one block at a time, and that first whole-loop run at
tt (2218 s of CPU for 160 reference cycles) stayed in the acquisition gear. Its review
(``doc/design_review.rst``, rows L1 to L9) traced this to the transistor blocks rather than the
logic. The start codes were read while the preset tank still settled. The detector balances
about +42 ps from the edges at its inputs. The proportional unit is an eighth of a fine step,
not a quarter. The divider's first edge after its reset spreads over 0.7 ns. The logic and the
loop decks were changed for each of these, and the blocks then returned to the loop in this order:

1. the settling run: ``ref_buf``, ``bbpd_saff``, the capture flop, ``code_reg`` and ``div_out``
   on transistors around a phase accumulator fitted to the DCO and dividers. It exposed the
   accumulator's edge placement (``doc/failures/loop_accumulator_edge.md``);
2. the tank runs and the check run: the DCO, ``div_buf`` and ``div32`` on transistors as well,
   at fixed codes and then for ten released cycles. They exposed the effect of a stopped
   reference on the measured unit (``doc/failures/loop_reference_steps.md``), the preset tank's
   settling (review finding C3), the prediction of the start error
   (``doc/failures/loop_check_start_prediction.md``) and the pause
   (``doc/failures/loop_check_pause.md``);
3. the whole transistor loop in ``make loop-tt``, which locked.

Results
-------

Sign-off at every corner (schematic, no layout extracted), from the clean-clone CI run of
``signoff run signoff/pll.toml`` at commit 28db786, with the logic's band search, band moves and
loss-of-lock test in place. The warm start passes through MANUAL first, and the acquisition's
lock test also counts the divided edges, so lock comes one 16-cycle window later than in the run
of 13bbdc3 at tt and one window earlier at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - start band / fine code
     - 27 / 191
     - 24 / 102
     - 27 / 228
   * - fitted fine step / unit (kHz)
     - 58.79 / 8.52
     - 76.43 / 8.51
     - 48.33 / 8.62
   * - unit on transistors (kHz), ratio
     - 8.55, 1.004
     - 8.53, 1.002
     - 9.05, 1.050
   * - tank at the start codes against 3.2 GHz (kHz)
     - +68.3
     - −11.6
     - +294.8
   * - settling run: start error / balance point (ps)
     - 193.5 / 44.83
     - 561.6 / 69.56
     - −92.6 / 29.61
   * - settling run: lock flag (µs), tracking cycles
     - 1.28, 71
     - 2.08, 66
     - 1.28, 68
   * - settling run: early / late, peak-to-peak (ps)
     - 15 / 17, 0.84
     - 16 / 16, 1.05
     - 17 / 15, 0.76
   * - balance crossing, model / settling run (cycles)
     - 32.92 / 33.11
     - 65.13 / 65.26
     - 45.47 / 44.87
   * - ``settle_error_pct``
     - 0.57
     - 0.20
     - 1.34
   * - check run: start error (ps), early / late
     - 3.99, 4 / 6
     - 4.48, 4 / 6
     - 5.03, 6 / 4
   * - check run: count, sign and size errors
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - check run: correction against fitted, smallest / largest
     - 0.926 / 1.019
     - 0.881 / 1.040
     - 0.920 / 1.053
   * - ``locked``
     - 1
     - 1
     - 1
   * - ``duty_pct`` at 200 fF
     - 51.40
     - 50.14
     - 51.79
   * - analog power (mW): total; DCO, dividers, clk_buf, ref_buf, register
     - 14.68; 8.91, 1.22, 4.36, 0.11, 0.07
     - 11.63; 6.76, 1.07, 3.64, 0.10, 0.06
     - 18.01; 11.78, 1.36, 4.68, 0.12, 0.08
   * - ngspice CPU (s): tank runs, settling, check
     - 337, 399, 480
     - 329, 599, 387
     - 403, 439, 440

With the degenerated tail and the transistor decks at reltol 1e-5 (``signoff sim signoff/pll.toml
loop`` on commit 230554b with the deck change of 0121ef6, core extracted), the bench locked at tt
and missed ``lock`` at ss_hot and ff_cold, with 3,745 to 5,186 s of CPU a corner
(``doc/failures/dco_tail_flicker.md``).

On commit 2d789b2 (``signoff sim signoff/pll.toml loop`` at each corner, three corners side by
side, core extracted), with the decks at reltol 1e-4 and vntol 1e-11, the tank preset at its
common mode, the start kept in its band and clear of the large carries, and the unit from two
static runs:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - start band / fine code; nudge (codes)
     - 25 / 89; none
     - 23 / 131; none
     - 21 / 212; +3
   * - fitted fine step / unit (kHz); unit on transistors, ratio
     - 76.52 / 9.354; 9.496, 1.015
     - 80.98 / 9.564; 9.325, 0.975
     - 62.83 / 9.771; 9.312, 0.953
   * - tank at the start codes against 3.2 GHz (kHz)
     - -37.7
     - -310.9
     - -65.7
   * - settling run: start error / balance point (ps); lock flag (µs); tracking cycles
     - 36.3 / 44.86; 1.12; 71
     - 628.9 / 69.52; 2.08; 69
     - -167.5 / 29.63; 1.28; 69
   * - settling run: early / late, peak-to-peak (ps)
     - 18 / 14, 1.07
     - 17 / 15, 1.20
     - 15 / 17, 0.48
   * - ``settle_error_pct``
     - 5.44
     - 0.19
     - 0.76
   * - check run: count, sign and size errors; ratio smallest / largest
     - 0, 0, 0; 0.903 / 1.002
     - 0, 0, 0; 0.912 / 1.012
     - 0, 0, 2; 0.651 / 1.067
   * - ``locked``
     - 1
     - 1
     - 0
   * - ``duty_pct``; analog power (mW)
     - 50.97; 14.86
     - 50.86; 12.71
     - 50.87; 16.94
   * - ngspice CPU (s): start codes and tank runs, settling, check
     - 1027, 499, 1001
     - 827, 778, 725
     - 1408, 538, 1036

On commit 995a944 (``signoff sim signoff/pll.toml loop`` at each corner, three corners side by
side, core extracted), with the fine bank's 2.4 kΩ varactor gate resistors of commit adf5306
(``doc/failures/loop_fine_carry_kick.md``) and the unit read from two runs at a fixed 2 ps step
(``doc/failures/loop_unit_reading.md``), the bench locked at every corner:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - start band / fine code; nudge (codes) or band moved for the carries
     - 25 / 172; -2
     - 24 / 75; none
     - 24 / 35; band moved
   * - fitted fine step / unit (kHz); unit on transistors, ratio; grid points that differ
     - 77.24 / 9.597; 9.148, 0.953; 0
     - 87.74 / 10.186; 9.143, 0.898; 0
     - 81.02 / 10.017; 9.320, 0.930; 0
   * - tank at the start codes against 3.2 GHz (kHz)
     - 154.5
     - -320.6
     - 131.8
   * - settling run: start error / balance point (ps); lock flag (µs); tracking cycles
     - 33.0 / 44.72; 0.64; 73
     - 629.4 / 69.54; 1.92; 70
     - -166.6 / 29.57; 1.28; 71
   * - settling run: early / late, peak-to-peak (ps)
     - 18 / 14, 1.36
     - 17 / 15, 1.02
     - 16 / 16, 0.70
   * - ``settle_error_pct``
     - 1.14
     - 0.19
     - 0.72
   * - check run: count, sign and size errors; ratio smallest / largest
     - 0, 0, 0; 0.912 / 1.007
     - 0, 0, 0; 0.929 / 1.020
     - 0, 0, 0; 0.925 / 1.018
   * - ``locked``
     - 1
     - 1
     - 1
   * - ``duty_pct``; analog power (mW)
     - 50.97; 14.87
     - 50.86; 12.71
     - 50.87; 16.95
   * - ngspice CPU (s): start codes and tank runs, settling, check
     - 742, 299, 577
     - 646, 559, 404
     - 1115, 379, 743

The clean-clone CI run of commit 5c37eb2 repeated these figures, all but the check run's ratios: 0.899 / 1.032, 0.928 / 1.020
and 0.915 / 1.008 at tt, ss_hot and ff_cold, and 643, 454 and 1059 s of CPU for the check. The
check run does not repeat to the last digit from one run to the next, and why was not found.

The unit on transistors reads 0.90 to 0.95 of the unit fitted on the dco deck at every corner, with
both runs on one time grid, so the two decks differ by up to a tenth in the unit; which part of
the full deck (its loads, the code register's drivers, or the divider held in reset) makes the
difference was not isolated. ``open_loop_step_ratio``, the step per fine code between the first two
held runs, read 0.58 at ss_hot (51.1 against 87.7 kHz) in this run and in the run of commit
adf5306, and 0.225 (19.6 against 87.1 kHz) in the ss_hot run of commit 55adc61 below; it gates
nothing, and why it reads low there was not looked into.

The ss_hot start code lies 3 codes above bit 7's carry, with no clear code within six codes and
no clear neighbouring band in the table, so its check run crossed that carry, and passed.

On commit 421d49a, which holds GEAR_TRK.units_per_lsb and the proportional unit about 1.7 times
larger (``signoff sim signoff/pll.toml loop``, core extracted, tt and ff_cold side by side on
that commit, then ss_hot beside a scratch run on commit 55adc61, which changes only a comment),
with the verdicts and the reference step above, the bench locked at every corner:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - start band / fine code; band moved for the carries
     - 25 / 179; no
     - 24 / 84; no, nudged by +4
     - 24 / 39; yes
   * - fitted fine step / unit (kHz); unit on transistors, ratio; grid points that differ
     - 76.91 / 15.97; 15.48, 0.969; 96
     - 87.13 / 16.25; 15.21, 0.936; 0
     - 80.77 / 16.89; 16.03, 0.949; 0
   * - ``units_per_lsb``
     - 4
     - 5
     - 4
   * - tank at the start codes against 3.2 GHz (kHz)
     - 12.7
     - -659.1
     - 165.2
   * - settling run: start error / balance point (ps); lock flag (µs)
     - 37.2 / 44.77; 0.80
     - 640.3 / 69.56; 2.24
     - -167.5 / 29.61; 1.12
   * - settling run: tracking cycles with flag and state held; step on tracking cycle
     - 408, held; 331
     - 411, held; 331
     - 407, held; 331
   * - settling run: early / late, peak-to-peak (ps), last 32 cycles
     - 16 / 16, 0.29
     - 14 / 18, 0.30
     - 16 / 16, 0.29
   * - acquisition step, balance crossing, model / settling run (cycles); difference
     - 2.95 / 2.91; 1.57 %
     - 76.93 / 77.07; 0.19 %
     - 35.41 / 35.16; 0.71 %
   * - reference step, balance crossing, model / settling run (cycles); difference
     - 13.26 / 12.67; 4.65 %
     - 11.92 / 10.01; 19.09 %
     - 11.57 / 10.67; 8.43 %
   * - ``settle_error_pct``; model with twice the unit (cycles)
     - 4.65; 8.09
     - 19.09; 5.32
     - 8.43; 6.24
   * - check run: count, sign and size errors; ratio smallest / largest
     - 0, 0, 0; 0.907 / 1.014
     - 0, 0, 0; 0.930 / 1.017
     - 0, 0, 0; 0.910 / 1.009
   * - ``locked``
     - 1
     - 1
     - 1
   * - ``duty_pct``; analog power (mW)
     - 50.97; 14.86
     - 50.86; 12.69
     - 50.87; 16.94
   * - held run's line at 100 MHz / floor (dBc)
     - -76.3 / -79.5
     - -91.0 / -92.6
     - -87.0 / -76.8
   * - ngspice CPU (s): start codes and tank runs, settling, check
     - 874, 997, 643
     - 656, 1296, 416
     - 1266, 1136, 722

The settling runs lasted 408, 411 and 407 tracking cycles after 80, 224 and 112 cycles of
acquisition and the ten before the first divided edge, so they cost about 2.0 s of CPU a
reference cycle at tt and ss_hot and 2.1 at ff_cold. The whole bench took 2514, 2368 and 3124 s
of CPU at tt, ss_hot and ff_cold. The bench prints the CPU of every run as a comment
line. The held run's fold spans eight reference periods from 60 ns, across the divider's release
at 92 ns, and the run's time grid restarts at every reference edge, so its floor lies at -93 to
-77 dBc and the line is never resolved above it. A scratch run of the same deck at the tt start
codes of this table (band 25, fine 179, one unit), 401 ns long at a fixed step of 2 ps (829 of
its 201,000 steps were cut by the error control), folded from reference edge 6, 11 or 13 to its
end (33, 28 or 26 periods), gave a line of -111.0, -113.7 and -116.7 dBc against floors of
-111.1, -113.5 and -116.5 dBc. The line falls with the floor as the record grows, as noise in a
bin does, so on transistors the line at 100 MHz lies below about -116 dBc at tt and was not
resolved. That run took 862 s of CPU.

At ss_hot the reference step's difference, 19.09 %, lies within one point of the row's 20 %:
the settling run slewed the step off in 10.01 cycles and the model in 11.92, while the
acquisition step agreed to 0.19 %. Read from the two records, the model changed gear one lock
window (16 cycles) before the settling run, so the step, taken on the same tracking cycle, met
the two limit cycles at different phases: the moved edge's error was -1.10 ps in the model and
-0.93 ps in the settling run, and both then slewed at about 0.09 ps a cycle. That start is the
difference, the same sensitivity to the limit cycle's phase that
``doc/failures/loop_step_unit_sensitivity.md`` records for a doubled unit. The unit runs' grids differed in 96 points
at tt, so their 2 ps step was cut somewhere in one of them; the unit still read 0.969 of the
fitted one.

On commit 5f229ad, with the eight reference steps and the same design
(``signoff sim signoff/pll.toml loop``, core extracted, the three corners side by side), the
bench locked at every corner. The start codes, fitted steps and units repeated those of the
421d49a table above. The check runs passed with no count, sign or size error, and their ratios
were 0.902 / 1.025, 0.929 / 1.017 and 0.910 / 1.009.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - settling of the eight steps, settling run (cycles)
     - 16.17, 8.89, 13.99, 11.51, 13.87, 13.52, 14.15, 12.48
     - 11.40, 10.62, 10.98, 11.18, 13.31, 10.61, 10.87, 9.93
     - 12.03, 11.87, 11.62, 10.07, 9.99, 12.50, 12.08, 12.90
   * - mean step settling, model / settling run (cycles); difference
     - 11.81 / 13.07; 9.63 %
     - 10.70 / 11.11; 3.69 %
     - 11.22 / 11.63; 3.52 %
   * - acquisition step, model / settling run (cycles); difference
     - 2.96 / 2.91; 1.58 %
     - 76.93 / 77.07; 0.19 %
     - 35.41 / 35.16; 0.71 %
   * - ``settle_error_pct``; model with twice the unit (cycles)
     - 9.63; 8.71
     - 3.69; 7.35
     - 3.52; 7.14
   * - tracking cycles; early / late and peak-to-peak (ps) over the last 32 cycles
     - 635; 8 / 24, 1.37
     - 638; 15 / 17, 1.22
     - 640; 15 / 17, 1.63
   * - ``locked``; ``duty_pct``; analog power (mW)
     - 1; 50.97; 14.86
     - 1; 50.86; 12.69
     - 1; 50.87; 16.94
   * - ngspice CPU (s): start codes and tank runs, settling, check
     - 673, 1338, 730
     - 601, 1818, 523
     - 1019, 1737, 892

The first step at tt is the single step of the clean-clone run of commit 91f35ae, which read
16.28 cycles there against the 32 cycles before it and 16.17 here against 16, and the model's mean over the eight lies 1.3 cycles short of the
settling run's. Those runs stopped about 15 cycles after the last step, so their last 32 cycles
held that step's one-sided slew (8 early decisions at tt, the least that passes). The bench now
runs on until the last 32 cycles start 40 cycles after the last step, about 55 cycles more; the
clean-clone CI run is the first run with that rule.

The whole transistor loop at tt, ``make loop-tt`` (schematic, record in
``doc/records/loop_full_tt.txt``, plot in ``doc/img/lock_transient.png``), run on the code of
commit 28db786 with the present logic: ``locked = 1``, start error 177.8 ps against a balance
point of 44.0 ps, lock flag at 1.12 µs, 67 tracking cycles, 17 early and 15 late decisions and
a peak-to-peak of 0.52 ps over the last 32 cycles, every divided period 32 tank periods, a duty
cycle of 51.39 % and 14.65 mW of analog power. It took 336 s of CPU for the tank runs and
2848 s for the loop, 53 min 16 s of wall time. Its edge error reaches the balance point at
30.27 cycles. The runs are noiseless, so their peak-to-peak says nothing about jitter.

The record above predates the held verdicts and the reference step, so it shows 67 tracking
cycles and no step. ``make loop-tt`` and ``make loop-corners`` with them were started on commit
7cf66a2 (the resized unit, GEAR_TRK.units_per_lsb and the registered verdicts) and stopped by
hand after about 70 minutes of CPU each, at 1.49, 2.06 and 1.01 µs of simulated time at tt,
ss_hot and ff_cold. At tt the lock flag rose at 1.13 µs and held for the 22 tracking cycles
recorded, and the model on the run's own start crossed the balance point within 0.80 % of the
transistors. The whole loop ran at about 22 s of CPU a reference cycle with other runs on the
machine, so a run through 400 tracking cycles and the step needs about 3.5 hours of CPU a
corner. No record of these runs is committed. No run with device noise or mismatch was made.
