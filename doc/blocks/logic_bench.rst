Logic bench
===========

The ``logic`` bench of ``signoff/pll.toml`` runs ``rtl/pll_ctrl.sv`` in Icarus Verilog 13 under
cocotb and closes its loops around a continuous-time model of the DCO, the divider and the
detector (``model/plant.py``). Every case checks itself against a stated rule. The bench also
runs an Icarus reset test, and ``model/coldstart.py`` gives the lock time of a cold start from
the same plant with the bit-true Python mirror of the logic (``model/filter.py``). Everything
here is a model. No transistor, schematic or layout is simulated.

Plant
-----

The DCO frequency is taken from a parameter set with the keys that the ``blocks`` bench writes.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Key
     - Meaning
   * - ``band_frequency_hz``
     - the 64 band frequencies at fine code 128 with no proportional unit on, falling from
       band 0 to band 63
   * - ``band``
     - the band in which the fine weights and the unit were measured
   * - ``fine_zero_hz``
     - frequency at fine code 0 in that band
   * - ``fine_weights_hz``
     - the frequency drop of each of the 8 fine bits set alone from code 0
   * - ``unit_step_hz``
     - frequency drop of one proportional unit
   * - ``balance_s``, ``sigma_s``
     - the detector's balance point and its rms noise

In band b the frequency is f_b + s_b·(c(fine) − c(128) − units·unit_step), where c is the fine
curve built from the weights (``model.tuning.fine_curve``) and s_b = (f_b / f_band)³, because a
fixed capacitance step moves the frequency in proportion to f³. The fine curve at code 128 must
agree with ``band_frequency_hz`` within half a band step, and a set that is incomplete, not
finite, out of order or inconsistent is refused.

The DCO runs only with ``bias_en`` and ``dco_en`` high. It starts 0.5 µs after ``dco_en`` rises,
and not before ``bias_en`` has been high for 1 µs. A ``dco_en`` rise before ``bias_en`` is
counted as a sequence error. The codes reach the tank 0.4 ns after the reference edge at which
the code register takes them, and the phase is accumulated across every update with
``model.loop.divided_edge``. The divider is held with ``div_out`` high and ``d8`` low while
``div_rst_n`` is low. Released, it counts DCO cycles so that its first ``div_out`` rise lands
``start_error`` past the balance point of the next reference edge at 3.2 GHz, and ``d8`` toggles
every 4 DCO cycles in step with it. The detector samples ``div_out`` at the reference edge plus
the balance point plus seeded Gaussian noise, so it reads 1 (early) when the divided edge came
first. A reference phase step shifts that instant, and a drift adds a frequency proportional to
time.

The parameter sets of the cases are in ``tests/cases/logic_plant_*.json``. Those of tt, ss_hot
and ff_cold are typed-in figures in the range of the ``dco`` bench's schematic figures there,
and ``logic_plant_high.json`` has every band above 3.2 GHz. The two sets at 1.71 V and −40 °C
(``logic_plant_ss_cold.json``, ``logic_plant_tt_cold.json``) are read from the ``dco`` bench's
records at those conditions with the core extracted (``tests/cases/logic_plant.md``).

A plant may also carry the tail bias's start-up error, a frequency offset held from the DCO's
start to the end of the fast-charge pulse after ``dco_en`` and then decaying with the bias
filter's time constant (``bias_offset``, ``bias_pulse`` and ``bias_time_constant``). It is zero
unless a case sets it.

Testbench
---------

Each cycle the testbench reads the logic's outputs 1 ns before rising edge n, which is what the
code register beside the banks takes on that edge, and applies them to the plant at edge n plus
0.4 ns. It drives ``d8`` and ``div_out`` as clocks at the plant's edge times (rounded to 1 ps,
and kept at least 1 ps before a reference edge that they precede, so that rounding never moves
an edge onto the clock) and puts the detector's decision of edge n on ``early`` at the falling edge that follows, as the
kit capture flop does, so the logic reads it on edge n + 1. Register writes are driven at a
falling edge and taken on the next rising edge. Each case resets the logic and counts its own
cycles, and every limit is a number of reference cycles. A cocotb time-out in simulated time
stands behind each case.

Every case checks, on every cycle on which ``locked`` is high, that the DCO was within 1 MHz of
3.2 GHz at the codes that the register took on the same edge as the flag. The lock verdict used below is that of ``model/loop.py``: over the last 32 cycles
both decisions at least 8 times each and the divided edge error within 40 ps peak to peak.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Pass rule
   * - ``cold_start_tt``, ``cold_start_ss_hot``, ``cold_start_ff_cold``
     - enable and automatic codes from reset, start error 0.3 ns. ``bias_en`` rises before
       ``dco_en``, the divider runs from at least 200 cycles after the enable, a band search
       runs, ``locked`` rises within 8000 cycles (80 µs) of the enable, the lock verdict holds
       256 cycles later, COUNT reads 2048 ± 8, and the lock flag of the cold-start model on the
       same plant and seed comes within 32 cycles (one lock window) of the logic's. The
       detector's noise is drawn afresh from the seed at the enable, so that plant and model
       draw the same sequence
   * - ``cold_start_ss_hot_late``
     - as above at ss_hot with the latest start error of the divider reset (0.87 ns), with the
       seed of the cold-start model's worst run there
   * - ``cold_start_ss_cold_unmended_bias``, ``cold_start_tt_cold_unmended_bias``
     - as above on the ss and tt sets at 1.71 V and −40 °C (``logic_plant_ss_cold.json``,
       ``logic_plant_tt_cold.json``), seeds 11, 12 and 13, with the tail bias's start-up error
       measured on the cell before its mend, with the fast-charge pfet's well on vdd: 11.9 MHz
       (ss) and 8.7 MHz
       (tt) fast from the DCO's start to the end of the pulse, 2.22 and 2.18 µs after
       ``dco_en``, then decaying with 75 µs. Each seed must also hold ``locked`` without
       ``lol`` to 10,000 cycles after the enable, with the verdict there. Listed misses
       (``doc/failures/dco_bias_cold_fast_charge.md``). Every ss seed and tt seeds 11 and 13
       set ``cal_fail`` 5935 cycles after the enable, and tt seed 12 locked at 4160 and held
   * - ``cold_start_ss_cold_bias_row``, ``cold_start_tt_cold_bias_row``
     - as above with the largest error that the bias row admits, 3 mV at the end of the same
       pulse, taken at the steepest pushing measured at each corner (0.380 MHz/mV at ss and
       0.584 MHz/mV at tt), so 1.14 MHz and 1.75 MHz. Every seed locked within 8000 cycles,
       with the verdict 256 cycles later and at 10,000 cycles: at 4192, 4192 and 4192 cycles
       (ss) and 4160, 4256 and 4224 (tt). The model's flag came 64 cycles from the logic's on
       ss seed 12 and tt seeds 12 and 13, so both are listed misses
       (``doc/failures/logic_cold_start_model_decision_flip.md``)
   * - ``cold_start_ss_cold_mended_bias``, ``cold_start_tt_cold_mended_bias``
     - as above with the shipped bias's error, the larger of its errors 2 µs after ``en`` and
       50 to 100 ns after the pulse on the ``dco_bias_cold`` bench (commit 0db3a72, +1.79 mV at
       ss and -1.54 mV at tt) at the same pushing, so 0.68 MHz slow (ss) and 0.90 MHz fast (tt),
       held to the end of the shipped pulse, 5.52 and 4.21 µs after ``dco_en``. Every seed
       locked within 8000 cycles, with the verdict 256 cycles later and at 10,000 cycles, and
       none set ``cal_fail``: at 4192, 4192 and 4256 cycles (ss) and 4256, 4192 and 4224 (tt).
       The model's flag came 96 cycles from the logic's on ss seed 13 and 64 cycles on tt seed
       11, so both are listed misses (``doc/failures/logic_cold_start_model_decision_flip.md``)
   * - ``cold_start_between_bands``
     - as above on the tt set moved so that 3.2 GHz lies half way between the fine-128
       frequencies of bands 27 and 28, where the seventh count decides
   * - ``cold_start_band_edge``
     - as above on the tt set moved so that 3.2 GHz is the top of band 27's fine range
   * - ``warm_start_tt``
     - MANUAL set 0.3 MHz from the target, manual codes for 200 cycles, then automatic codes
       with ``warm``. The warm-start edge applies MANUAL.fine with the centre's b units (2 at
       the reset GEAR_TRK), lock within 3000 cycles, the verdict 256 cycles later, and no
       search
   * - ``warm_start_5mhz``
     - MANUAL set 5 MHz above the target in band 27, within its fine reach but beyond the first
       stage's proportional term, then a warm start. Lock within 6000 cycles without
       ``cal_fail``, and the verdict 256 cycles later
   * - ``swapped_bands``
     - the tt set moved so that 3.2 GHz is band 31's frequency at fine 128, then bands 31 and
       32 swapped, so that 3.2 GHz lies in band 32. Ten cold starts (seeds 60 to 69, start
       error 0.3 ns), each locking in band 32 within 8000 cycles with the verdict 256 cycles
       later and no ``cal_fail``
   * - ``calibration_failure``
     - no band reaches 3.2 GHz. ``cal_fail`` rises within 8000 cycles, ``locked`` never rises,
       the state is fail with STATUS bit 2 set, and the codes are band 63 at fine 128
   * - ``drift_up``, ``drift_down``
     - warm start 30 LSB from the clamp that a drift of ±30 MHz/ms runs into, within 130,000
       cycles. At least 4 band moves in the filter states, each by one band the way the drift
       needs, ``locked`` rising again after each, no ``cal_fail`` and no band search
   * - ``phase_step_relock``
     - locked, then a 2 ns step of the reference phase. ``lol`` rises within 6000 cycles, the
       next state is acquisition, no search, lock again and the verdict 256 cycles later.
       ``lol`` is high on every cycle from the loss to the relock and on no other
   * - ``second_loss_search``
     - as above, then a −2 ns step after the relock, well within 1 ms. A band search runs and
       the loop locks again with the verdict
   * - ``gear_change_quarter0`` to ``3``
     - the plant moved so that the needed integral is 128 + q/4 + 1/8 LSB, warm start at 124.
       At the gear change the integral's frequency lies within half the tracking reach of
       3.2 GHz (``model.loop.tracking_reach``), and ``locked`` holds, without ``lol``, for 1024
       tracking cycles, with the verdict at the end
   * - ``ratio5_quarter0`` to ``3``, ``ratio7_quarter0`` to ``3``
     - the tt set with its unit set to 1/5.3 or 1/7.2 of the band's mean fine step, GEAR_TRK
       alpha 5, beta 1 and units_per_lsb 5 or 7, moved so that the needed frequency is the
       centre's at the integral 150 + q/4, and drifting up by 0.1 LSB a µs so that the integral
       crosses a carry while it tracks. Warm start at 146. ``locked`` holds without ``lol`` for
       1024 tracking cycles with the verdict at the end, the centre's frequency (fine code and
       c = units ∓ b) never rises as the logic's integral rises over the tracking cycles, and
       the longest run of one decision from tracking cycle 320 on is at most 1.25 times that of
       an ideal bank plus 2. The ideal bank is the same case, seed and drift with the unit set
       to exactly 1/5 or 1/7 of the mean step
   * - ``clamp_target_1``, ``clamp_target_7``, ``clamp_target_254``
     - the tt set moved so that 3.2 GHz needs fine code 1, 7 (beta/2 − 1) or 254 in band 27,
       outside the integral's clamp, warm start at 128. Every band move is by one towards the
       target (down for 1 and 7, up for 254), at least one move, lock within 8000 cycles with
       the verdict 256 cycles later, and no ``cal_fail``
   * - ``no_lock_far_off``
     - warm start 14 MHz below 3.2 GHz, beyond the fine reach of the band. Lock within 6000
       cycles, without ``cal_fail`` (the per-cycle check covers the 1 MHz rule). A listed miss:
       the logic rings to the 20 µs acquisition limit and sets ``cal_fail``
   * - ``registers``
     - reset values of all 8 registers, writes to STATUS, CODES and COUNT ignored, three
       patterns read back through the field masks of the writable registers, CTRL in manual
       mode, and STATUS and CODES equal to the outputs and bank codes once locked

The six cases at 1.71 V and −40 °C run the cold-start model with the same bias error as the
plant. Their lock figures are cycles after the CTRL write from one run of
``python3 benches/logic.py`` on the model and the RTL (35 cases, 322 s of CPU; the two
``mended_bias`` cases from a run of 37 cases at commit 0db3a72 with the cases added, 299 s of
CPU, in which the other four read the same), with no transistor simulated.

Reset test
----------

``benches/logic_reset_tb.sv`` holds every input at a driven level, with ``d8`` and ``div_out``
running as 400 and 100 MHz clocks, asserts ``rst_n`` between reference edges and releases it on
a falling edge. It samples all 31 output bits and the read data of all 8 addresses (159 bits)
once in reset, on 16 cycles after the release and on 260 cycles after a cold-start enable
(CTRL 0x0003), which take the logic through the start into the band search, and counts every bit
that was X or Z in any sample as ``reset_unknown_bits``.

Bench output
------------

``benches/logic.py`` runs the reset test and the cases in ``$SIGNOFF_DIR`` and prints
``failures``, ``cases`` and ``reset_unknown_bits``, with one comment line of figures and one of
outcome for each case. A reset bench that does not compile or prints no count, a missing tool or
cocotb, a results file that is missing or garbled, and a case that crashes, times out or is
absent from the results each count as a failure. ``cases`` is the number of cases in the results
file.

Results
-------

Run ``signoff sim signoff/pll.toml logic --out build/signoff/logic`` on the logic of commit
1b9ae8c, 30 cases. The case ``warm_start_5mhz`` was added after that run and its figure comes
from ``python3 benches/logic.py`` on the same logic (31 cases, 154 s of wall time on one core),
whose other figures were the same. All figures are of the model and the RTL.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Case
     - Outcome
     - Figures
   * - ``cold_start_tt``
     - miss
     - lock 4192 cycles after the CTRL write, model 4288, three windows apart
       (``doc/failures/logic_cold_start_model_decision_flip.md``), band 27, COUNT 2045
   * - ``cold_start_ss_hot``
     - pass
     - lock 4192 (model 4192), band 24, COUNT 2045
   * - ``cold_start_ff_cold``
     - pass
     - lock 4256 (model 4256), band 28, COUNT 2046
   * - ``cold_start_ss_hot_late``
     - pass
     - lock 4352 (model 4352), band 24, COUNT 2045
   * - ``cold_start_between_bands``
     - pass
     - lock 4192 (model 4160), band 27, COUNT 2045
   * - ``cold_start_band_edge``
     - pass
     - lock 4288 (model 4288), band 26, COUNT 2049
   * - ``warm_start_tt``
     - pass
     - lock 163 cycles after the warm start, start codes 27/185 with 2 units
   * - ``warm_start_5mhz``
     - pass
     - 4.98 MHz off at the warm start, lock 1027 cycles after it
   * - ``swapped_bands``
     - pass
     - 10 of 10 cold starts lock in band 32. On the logic of commit ebf8b4e, before the rule
       for a move back, all 10 set ``cal_fail`` after moving between bands 30 and 31 (run by
       hand with the same plant and seeds)
   * - ``calibration_failure``
     - pass
     - ``cal_fail`` 3934 cycles after the enable, band 63 at fine 128, STATUS 0x0034, no lock
       flag
   * - ``drift_up``, ``drift_down``
     - pass
     - 4 moves each (bands 27 to 31 and 27 to 23), a relock after each, no search, 101,540 and
       105,892 cycles
   * - ``phase_step_relock``
     - pass
     - ``lol`` 320 cycles after the step, relock after 929, ``lol`` high for the 609 cycles in
       between
   * - ``second_loss_search``
     - pass
     - second ``lol`` after 320 cycles, relock through the search after 4246
   * - ``gear_change_quarter0`` to ``3``
     - pass
     - gear change after 195, 163, 227 and 227 cycles, errors +12.12, +8.22, +8.22 and +16.44 kHz
       against 20.24 kHz, longest runs 7, 8, 8 and 11
   * - ``ratio5_quarter0`` to ``3``
     - pass
     - 2, 2, 3 and 3 integer parts crossed, no rise of the centre's frequency, longest runs 8,
       10, 9 and 9 against the ideal bank's 9, 9, 8 and 10
   * - ``ratio7_quarter0`` to ``3``
     - pass
     - 2, 2, 3 and 2 integer parts crossed, no rise of the centre's frequency, longest runs 14,
       8, 9 and 13 against the ideal bank's 11, 9, 9 and 15
   * - ``clamp_target_1``, ``7``, ``254``
     - pass
     - one move each the right way (27 to 26, 26, 28), lock 1882, 1306 and 1210 cycles after
       the warm start
   * - ``no_lock_far_off``
     - miss
     - ``cal_fail`` at the 20 µs acquisition limit, cycle 2002, no lock flag
       (``doc/failures/logic_warm_start_far_off_ring.md``)
   * - ``registers``
     - pass
     - 51 reads, none wrong

``failures`` = 2, ``cases`` = 30 (31 with ``warm_start_5mhz``), ``reset_unknown_bits`` = 0 (of 159). The two misses are listed
and stay in: ``cold_start_tt`` and ``no_lock_far_off``. On the logic of commit 96d70a2 with the
legacy centres forced on (a copy of the RTL with units_per_lsb taken as 0), the four ``ratio5``
cases failed on a rise of the centre's frequency at a carry and the four ``ratio7`` cases
passed, since 1 + 2q units stay monotonic on a bank of 7.2 units an LSB.

The eight misses of the run on the logic of commit 2752404 and their causes are in
``doc/failures/logic_cold_start_acquisition_ring.md`` (``cold_start_ss_hot_late``,
``cold_start_between_bands`` and the three ``clamp_target`` cases),
``doc/failures/logic_false_lock_short_window.md`` (``calibration_failure``) and
``doc/failures/logic_drift_search.md`` (``drift_up``, ``drift_down``). The lock of a cold start
now comes 448 to 608 cycles sooner, because acquisition starts from the preset integral. The loss of
lock after a 2 ns phase step comes 256 cycles later, on the run length of the second tracking
window instead of the sign sum of the first, because the tracking threshold is now 96.

Cold-start model
----------------

``model.coldstart.lock_time_us(parameters)`` takes a parameter set (a path, its JSON object or a
checked ``Dco``), writes enable and automatic codes to the mirror of the logic, and steps the
mirror and the plant one reference cycle at a time. Lock is the first cycle from which the divided edge stays within
5 ps of the balance point and the integral's frequency within one fine step of 3.2 GHz to the
end of the run, which stops 512 cycles after ``locked`` has risen and held. It is taken from
these errors, not from the flag. The lock time counts from the edge at which the sequencer leaves
the off state, and the figure is the worst over divider start errors of −0.29, 0, 0.3, 0.6,
0.87 and 1.2 ns, each with its own noise seed. The last is the first edge one input cycle late,
which a release inside the divider's lost-edge window gives (``doc/failures/div_reset_lost_edge.md``). A start that never locks gives an infinite lock time.
``python3 -m model.coldstart PARAMETERS.json`` prints ``lock_time_us`` and exits with 1 above
the specification's 80 µs.

.. list-table:: Cold-start model on the bench's parameter sets
   :header-rows: 1
   :widths: 20 20 20 40

   * - Set
     - ``lock_time_us``
     - Worst start error
     - Search path
   * - tt
     - 43.74
     - 1.2 ns
     - 32 16 24 28 26 27 28, keeps 27
   * - ss_hot
     - 43.74
     - 1.2 ns
     - 32 16 24 20 22 23 24, keeps 24
   * - ff_cold
     - 44.38
     - 1.2 ns
     - 32 16 24 28 26 27 28, keeps 28
   * - high
     - none (cal_fail)
     - −0.29 ns
     - 32 48 56 60 62 63 62, keeps 63

Run on the model of the merge of the mended logic, with the 1.2 ns start error added. Each set
took 4 to 6 s of CPU. Of the worst figure, 2 µs is the start and 37.25 µs the search, so
acquisition from the preset integral takes 4.5 to 5.1 µs at the latest start error. A band move adds 5.33 µs for the count of the new band
and an acquisition like the one after the search, so even two moves after the search stay
within the specification's 80 µs. The sets are typed-in figures, so these are not the
specification's ``lock_time`` row, which the ``blocks`` bench computes from its measured
parameters.

Tests
-----

``tests/test_plant.py``, ``tests/test_coldstart.py`` and ``tests/test_logic_bench.py`` check the
tuning law in the weighted band and at the f³ scaling of bands 0 and 63, the divided edges at
exactly 3.2 GHz, a code update inside a period against ``divided_edge``, the detector's sign for
a fast and a slow DCO, the seeded noise, the bias and start, the drift, a search path worked by
hand on bands 10 MHz apart with its time base (200 cycles of start and seven counts of 532
cycles), the worst start picked in both orders, the reset test's count on a stand-in with three
unknown bits, and the parsing of a results file with a failure. Garbled and missing parameter
sets and results files, a reset bench that does not compile, and an absent case all fail.
