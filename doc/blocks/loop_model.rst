Sampled loop model
==================

``model/loop.py`` steps the PLL once a reference cycle. The filter, the gear change, the lock
detector and the warm start are ``LoopFilter`` of ``model/filter.py``, which is bit-true to
``rtl/pll_ctrl.sv``, so the model runs the logic's own arithmetic and register writes. Around it
the model carries the detector's sign decision with its balance offset and Gaussian noise, the
one-cycle latency, the code update a short delay after the rising edge, and a DCO and divider
that count 32 tank cycles exactly across a code change.

The DCO is a straight line in the fine code and the proportional units (``linear_dco``). Any
function of (fine, units) that returns a frequency in Hz can be passed to ``simulate`` in its
place, for example one built from the per-bit weights of the ``dco`` bench. The DCO phase noise,
the per-bit weights, the code-update kicks and the phase grid inside the cycle for the reference
spur are not in the model yet, so it does not yet serve the ``blocks`` bench.

Equations
---------

Reference edge n lies at n·T with T = 10 ns. The divided edge of cycle n is d\ :sub:`n` and its
edge error is e\ :sub:`n` = d\ :sub:`n` − n·T, positive when the divided edge is late. The phase
error is e\ :sub:`n` − b, where b is the detector's balance offset.

* Detector: early\ :sub:`n` = 1 when e\ :sub:`n` < b + w\ :sub:`n`, with w\ :sub:`n` drawn from
  a normal distribution of rms σ (seeded ``numpy`` generator, none when σ = 0).
* Latency: the filter reads early\ :sub:`n` on edge n + 1, and the codes it returns there reach
  the banks at (n + 1)·T + t\ :sub:`u`, where t\ :sub:`u` is the update delay.
* DCO: f = f\ :sub:`start` − Δf\ :sub:`fine`·(fine − fine\ :sub:`start`) − Δf\ :sub:`unit`·(units − 1),
  constant between code updates. f\ :sub:`start` is 3.2 GHz plus the start frequency error.
* Divider: d\ :sub:`n+1` is the instant at which the integral of f from d\ :sub:`n` reaches 32
  cycles, taken piece by piece across every code update inside the period
  (``divided_edge``).

The start follows ``benches/loop_ctrl.sv``. The model writes MANUAL, GEAR_ACQ, GEAR_TRK,
LOCK_CFG and CTRL = 0x0007 through ``LoopFilter.write``, one register an edge, and the next edge
is the warm start, where acquisition begins and the divider is released. That edge is cycle 0.
The first divided edge is placed at d\ :sub:`1` = T + b + start error, so the start error is
stated against the balance point. Until then there are no divided edges. ``div32`` holds its
output high in reset (``benches/div_reset_tb.sp``), so the detector reads early on every edge up
to and including the warm-start edge. The logic ignores all of them: off and manual do not
filter, the warm-start edge loads the integral from MANUAL, and the decision read on edge 1 is
discarded by design. The first decision that moves the filter is that of the first divided edge,
read on edge 2. A run stops when the phase error reaches half a reference period, because the
detector would then compare the edge with the neighbouring reference edge.

Parameters
----------

Parameters are given as keywords to ``parameters()``, as a JSON object (``--parameters``) or as
command options. An unknown name, a missing required value, a value of the wrong type, a value
that is not finite and a value out of range raise ``ValueError``. Register fields must fit their
width.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 50

   * - Name
     - Unit
     - Default
     - Meaning
   * - ``fine_step``
     - Hz
     - required
     - frequency step of one fine code, positive
   * - ``unit_step``
     - Hz
     - required
     - frequency step of one proportional unit, positive
   * - ``balance``
     - s
     - required
     - detector balance offset b, within a quarter period (about +42 ps at tt)
   * - ``sigma``
     - s
     - required
     - rms detector noise, 0 for a noiseless run
   * - ``start_error``
     - s
     - required
     - first divided edge against the balance point
   * - ``start_frequency_error``
     - Hz
     - 0
     - DCO at the start codes less 3.2 GHz
   * - ``update_delay``
     - s
     - 0.4 ns
     - code update after the rising edge, 0 to T/2
   * - ``alpha_acq``, ``beta_acq``
     -
     - 2, 16
     - GEAR_ACQ
   * - ``alpha_trk``, ``beta_trk``
     -
     - 5, 4 (the datapath saturates it at 1)
     - GEAR_TRK
   * - ``window``, ``threshold``
     -
     - 5, 8
     - LOCK_CFG (a window of 2\ :sup:`window` cycles)
   * - ``manual_coarse``, ``manual_fine``
     -
     - 32, 128
     - MANUAL, the start codes
   * - ``cycles``
     -
     - 3000
     - reference cycles after the warm start
   * - ``tracking_cycles``
     -
     - 0
     - stop this many cycles after the gear change (0 runs all cycles)
   * - ``seed``
     -
     - 1
     - noise seed
   * - ``swap_detector``
     -
     - false
     - inverts the decision, for the sign test
   * - ``settle_band``
     - s
     - 10 ps
     - phase band of the settling figure
   * - ``lock_phase_band``
     - s
     - 5 ps
     - phase band of the lock figure
   * - ``lock_frequency_band``
     - LSB
     - 1
     - frequency band of the lock figure, in fine steps

Figures
-------

Each run records, for every cycle, e\ :sub:`n`, the decision, the fine code and units applied
at n·T + t\ :sub:`u`, the state, the lock flag, the frequency error of the applied codes and the
frequency error of the integral alone (its integer part with its centre units). ``run
--record FILE`` writes the first seven as text. ``summarize`` gives the figures below, and the
``run`` command prints them as ``name = value``.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - ``lock_flag_cycle``
     - first cycle with ``locked`` set, which is the gear change
   * - ``gear_error_lsb``
     - at the gear change, 3.2 GHz less the frequency of the integral just set, in fine steps.
       Positive when the integral is above the code that the frequency needs
   * - ``settle_cycle``
     - first cycle from which the phase error stays within ±``settle_band`` to the end
   * - ``lock_cycle``
     - first cycle from which the phase error stays within ±``lock_phase_band`` and the
       integral's frequency error within ±``lock_frequency_band`` to the end. Lock time and
       settling come from these errors, not from the flag
   * - ``early_count``, ``late_count``, ``edge_pkpk_ps``
     - decisions of each sign and the edge-error peak-to-peak over the last 32 cycles
   * - ``locked``
     - 1 when both counts are at least 8, the peak-to-peak is below 40 ps and the phase never
       slipped
   * - ``tracking_run``
     - longest run of equal decisions from the gear change on
   * - ``slip_cycle``
     - cycle at which the phase error reached half a period, if it did

Commands
--------

.. code-block:: text

   python3 -m model.loop run --fine-step 74e3 --unit-step 8.5e3 --balance 42e-12 \
       --sigma 0.1e-12 --start-error 100e-12 --record build/run/model/record.txt
   python3 -m model.loop choose --balance 42e-12 --sigma 0.1e-12 --workers 4

``choose`` runs every candidate of a grid of GEAR_ACQ alpha and beta and LOCK_CFG window and
threshold (options ``--alpha-acq``, ``--beta-acq``, ``--window``, ``--threshold``) over every
corner (``--corner FINE UNIT``, repeated), every start error (``--start-errors FIRST LAST
STEP``) and every start frequency error (``--start-frequency-errors``), each case with its own
noise seed. A run passes when the gear changes, the lock figure is reached and the lock verdict
holds. The gear-change error must stay within half the tracking reach, the frequency error in
fine steps that tracking removes within one run of 16 decisions, 16·2\ :sup:`−alpha_trk` +
unit/fine (0.6 to 0.72 LSB at the corners below). Candidates are ranked by failed runs, then
errors outside half the reach, then the worst lock cycle, the worst gear-change error and the
mean lock cycle. The command prints the best candidate with its budget, and exits with 1 when no
candidate passes every run inside half the reach.

Acquisition gear and lock window
--------------------------------

The acquisition gear is stepped (``doc/blocks/pll_ctrl.rst``): each lock window that passes
quarters beta and raises alpha by two, until the last stage hands over to tracking with the
window mean. With the mean handover alone, and no stages, the only settings that kept the
handover within half the tracking reach over the corners needed a 512-cycle window and beta 5,
and locked at cycle 2069 at worst (``doc/failures/rtl_gear_change_window_length.md``).

The sweep below is the model with the stepped gear (``build/run`` script over ``simulate`` and
``summarize``, not the ``choose`` command, whose grid does not yet hold the stages). Each corner
takes its own fine step and unit and the start range of the divider reset at that corner
(``doc/blocks/divider.rst``): tt 67.9/8.6 kHz from +0.01 to +0.32 ns, ss_hot 73.0/8.4 kHz from
+0.52 to +0.83 ns, ff_cold 60.7/8.6 kHz from −0.33 to −0.02 ns against the balance point, in
10 ps steps, b = 42 ps, t\ :sub:`u` = 0.4 ns, no start frequency error. A run passes when the
lock verdict holds 66 cycles after the gear change. The closed-loop benches write the bench
setting, and the reset values are what the logic starts with.

.. list-table:: Stepped acquisition gear (model)
   :header-rows: 1
   :widths: 28 10 12 12 14 12 12

   * - Setting (GEAR_ACQ alpha/beta, LOCK_CFG window/threshold)
     - σ
     - Corner
     - Failed runs
     - Gear change, worst (median)
     - Handover error, worst
     - Runs
   * - bench: 1/16, 16 cycles/6
     - 0
     - tt
     - 0
     - 193 (129)
     - 0.51 LSB
     - 32
   * - bench
     - 0
     - ss_hot
     - 0
     - 337 (257)
     - 0.54 LSB
     - 32
   * - bench
     - 0
     - ff_cold
     - 0
     - 193 (145)
     - 0.72 LSB
     - 32
   * - bench
     - 0.1 ps
     - tt, ss_hot, ff_cold
     - 0
     - 193, 337, 193
     - 0.51, 0.46, 0.43 LSB
     - 64 each
   * - reset: 2/16, 32 cycles/8
     - 0
     - tt, ss_hot, ff_cold
     - 0
     - 289, 417, 289
     - 0.25, 0.31, 0.28 LSB
     - 32 each
   * - reset
     - 0.1 ps
     - tt, ss_hot, ff_cold
     - 0
     - 353, 449, 321
     - 0.25, 0.31, 0.43 LSB
     - 64 each

The handover still lands up to 0.7 LSB from the needed code with the 16-cycle window, more than
the tracking gear's one unit, and the tracking gear then removes the rest with its integral. A
last stage with a longer window would close that gap; it is tied to the loss-of-lock test, which
is not built yet.

The tracking gear stays at alpha 5, beta 1. The linearised gain g = beta·Δt·√(2/π)/σ, with Δt
the edge shift of one unit held for a cycle, and the 3 dB frequency of
g·z\ :sup:`−2`/(1 − z\ :sup:`−1` + g·z\ :sup:`−2`) at σ = 0.1 ps are given below. They are
linearised figures. The bandwidth is to be judged with the detector noise measured by the benches.
At this σ a 12 kHz unit would exceed the specification's 8 MHz maximum.

.. list-table:: Tracking gear, linearised (σ = 0.1 ps, beta 1)
   :header-rows: 1
   :widths: 30 30 40

   * - Unit
     - g
     - 3 dB frequency
   * - 6 kHz
     - 0.150
     - 3.2 MHz
   * - 8.5 kHz
     - 0.212
     - 5.4 MHz
   * - 12 kHz
     - 0.299
     - 10.3 MHz

Limits of the tracking gear
---------------------------

* The unit must be at least about 0.08 of the fine LSB. At 125 kHz with a 6 kHz unit the
  tracking gear holds a limit cycle of about 10 ps and fails the lock verdict in 35 of 155 runs
  with the chosen gears, 14 runs with a 7 kHz unit, 1 with 8.5 kHz and none with 10 kHz
  (``doc/failures/loop_model_small_unit.md``). No acquisition gear passed every run with 6 kHz.
  With 10 kHz, 31 of the 155 runs change gear just outside half the reach (up to 0.32 LSB). That corner of the 55 to 125 kHz and 6 to 12 kHz
  spread is therefore left out of the choice.
* The gear change used to set the integral about one unit (−0.12 to −0.135 LSB) below the mean
  code that acquisition applied, because the window sum left out half a quarter of the centre
  (``doc/failures/loop_model_window_mean_offset.md``). The logic now adds it.
* From the gear change on, the longest runs of equal decisions are 39 to 49 at the four
  corners, while the edge peak-to-peak over the last 32 cycles stays within 0.6 to 1.2 ps. A
  loss-of-lock test with the run limit of 16 would trip in tracking at these settings.

Tests
-----

``tests/test_loop_model.py`` takes about 1 s. Its inputs are in ``tests/cases/loop_model_*``.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Test
     - Known answer
   * - limit cycle
     - noiseless, alpha 15 (no integral step), beta 8, f\ :sub:`start` set so that the two codes
       give periods of T ± δ. The decisions run three early and three late, the period is 6
       cycles, and the peak-to-peak is (3 − 2ρ)·δ within 0.2 %, where ρ = (t\ :sub:`u` − b)/T
       is the share of a period spent on the old code
   * - integral ramp
     - DCO 2 MHz fast, alpha 3, beta 0: every decision is early and fine = 128 + ⌊(n − 1)/8⌋
   * - detector sign
     - the right sign gives the lock verdict and a phase within 5 ps, the swapped sign slips
       beyond half a period with the phase above the start error from cycle 40 on
   * - divided period
     - 32/f exactly at a fixed code, 9.997000937 ns for 0.4 ns at 3.2 GHz and the rest at
       3.201 GHz, and the model's every period across a code update equal to the same formula
   * - start
     - e\ :sub:`1` = b + start error, e\ :sub:`2` − e\ :sub:`1` = 32/f\ :sub:`start` − T, and the
       held decisions change nothing
   * - figures
     - lock verdict at 8 and 24 early decisions passes, at 7 and 25 or a 40 ps peak-to-peak
       fails, the worst-case pick in both orders, the linearised bandwidth at g of 0.10, 0.18
       and 0.26 (1.90, 4.18 and 7.87 MHz)
   * - bad input
     - negative or zero steps, NaN, infinity, a string, a bool, an unknown name, each missing
       required value, register fields out of range, garbled, unknown and incomplete JSON files
       and garbled options all fail

Cost
----

The ``choose`` command with its default grid (72 candidates, 44,640 runs) took 499 s of user CPU
on four workers (2 min 23 s of wall time). One run of 3000 cycles takes about 0.1 s. The wider
search of 988 candidates ran with the same functions in the run folder in about 29 minutes on
four workers.

Not modelled or not run
-----------------------

The model has no DCO phase noise, no per-bit weights, no code-update kicks and no phase grid for
the reference spur. The ``loop`` bench runs it on the settling run's start at each corner and
prints the settling-time difference (``doc/blocks/loop.rst``). The
band search, cold start and loss of lock are not in the logic and not in the model. Detector
noise, balance offset and steps are assumed values until the benches measure them at each
corner.
