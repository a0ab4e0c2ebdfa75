Block measurements for the loop model
=====================================

The ``blocks`` bench (``benches/blocks.py``, bench ``blocks`` of ``signoff/pll.toml``)
measures at one corner every block figure that the sampled loop model takes, and writes them to
``parameters.json`` in ``$SIGNOFF_DIR``. Every deck includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, so the leaf cells are the schematic now and their extraction later. The
bench shares no results with the other benches and writes no cache. It prints every figure as
``name = number`` (a list as ``name_0``, ``name_1``, ...), and it exits non-zero when a
simulation or a measurement fails or a key is left unmeasured. ``--stage`` runs a part alone
while working, and the bench then fails on the keys it left out. With every key measured, the
bench runs the loop model on ``parameters.json`` and prints its rows: ``lock_time_us`` from the
cold-start model (``model/coldstart.py``, worst over the divider's start errors) and
``jitter_ps``, ``ref_spur_dbc`` and ``jtf_bw_mhz`` with their parts from ``model/blocks.py``
(``doc/blocks/loop_model.rst``). A model run that fails (a loop that loses its band, for
example) prints no figure for its rows and makes the bench exit non-zero. The model takes
about 85 s of CPU a corner (commit bf3259d, tt), and 130 to 150 s with the resized unit's four sets of transfer runs (commits 4ec434b and b915ffd).

Every oscillator deck runs trap at a fixed step near 6.195 ps (50.4 steps a cycle at
3.2 GHz), chosen with the ``dco`` bench's rules to keep the tank off the time grid, without
``bypass``, with the tank preset and the next stages' inputs as MIM loads, as in
``doc/blocks/dco_bench.rst``.

Parameters
----------

.. list-table:: Keys of ``parameters.json`` (SI units)
   :header-rows: 1
   :widths: 24 76

   * - Key
     - Meaning and measurement
   * - ``corner``, ``source``
     - corner name, and ``schematic``
   * - ``band``
     - coarse band whose frequency at fine code 128 lies nearest 3.2 GHz
   * - ``band_frequency_hz``
     - 64 values, every band at fine code 128 with four proportional units on, each measured
       (a 3 ns window 12 ns after the band's operating point); ``band`` itself from an 8 ns
       window of the weights run
   * - ``fine_zero_hz``
     - frequency at fine code 0 in ``band``
   * - ``fine_weights_hz``
     - 8 values, bit 0 to 7: drop of each bit set alone from code 0 in ``band``
   * - ``fine_middle_hz``, ``fine_top_hz``
     - frequencies at fine codes 127 and 255 in ``band``. The model fits the bank's compression
       to the code-255 reading and prints how far its code 127 lies from ``fine_middle_hz``
   * - ``carry_check_hz``
     - step between the two codes of the largest step that the weights predict, measured as a
       direct pair
   * - ``unit_steps_hz``
     - 8 values: drop from k to k + 1 proportional units, k = 0 to 7, at the start code in
       ``band`` (the fine code whose fitted frequency lies nearest 3.2 GHz)
   * - ``unit_step_hz``
     - mean of ``unit_steps_hz``, read by the kick measurement and the cold-start model
   * - ``balance_s``
     - divided edge less reference edge, at vdd/2 on ``div_out`` and ``ref_clk``, at which the
       detector's decision turns from early to late (mean from both stored decisions)
   * - ``sigma_s``
     - detector input-referred rms noise as edge time (estimate, see Noise)
   * - ``path_sigma_s``
     - root sum of squares of the white parts of the ``ref_buf`` and ``div_out`` edge noise
       (estimate, see Noise)
   * - ``path_flicker_s2``
     - flicker coefficient K of the same edge noise, S(f) = K/f one-sided in s²/Hz, summed over
       both paths (estimate, see Noise)
   * - ``dco_frequency_hz``
     - tank frequency of the still impulse-sensitivity run (``band``, fine 128, four units)
   * - ``isf_phase_rad``, ``isf``
     - 24 kick phases, i × 15° from the rising zero crossing of ``outp - outn``, and the
       impulse sensitivity there, positive for a phase advance
   * - ``q_max_c``
     - tank capacitance across the coil, 1/((2π f)² L) at ``dco_frequency_hz``, times the
       peak of ``outp - outn`` in the still run
   * - ``noise_white_a2_hz``, ``noise_flicker_a2``
     - at the same 24 phases: white level W and flicker coefficient K of the tank's
       differential short-circuit noise current, S(f) = W + K/f
   * - ``update_delay_s``
     - rising ``ref_clk`` at vdd/2 to the proportional line at vdd/2, through the kit code
       register and its line driver
   * - ``kick_time_s``, ``kick_phase_s``
     - edge shift of the tank beyond the ideal frequency step after one proportional unit
       switches on, against time after the line's crossing, up to the next update 20 ns later,
       positive when the edges come later
   * - ``kick_fine_s``
     - 8 values: the settled edge shift of each fine bit set beyond its frequency step
   * - ``kick_clear_time_s``, ``kick_clear_phase_s``
     - the same record for the unit switched off again
   * - ``kick_fine_clear_s``
     - 8 values: the settled edge shift of each fine bit cleared
   * - ``kick_repeat_phase``, ``kick_repeat_shape_s``
     - 64 phases i/64 of the reference cycle after the rising ``ref_clk`` at vdd/2, and the
       edge shift there that the code register and the detector leave when they are clocked
       with unchanged data, less its ramp and of zero mean
   * - ``kick_repeat_step_s``
     - the edge shift that one such cycle adds, which the loop takes out as a static frequency
       error
   * - ``tail_sensitivity_hz_a``
     - frequency change per ampere drawn out of the tail node (through the pair), from the
       still run and a run with 10 µA drawn
   * - ``tail_noise_white_a2_hz``, ``tail_noise_flicker_a2``
     - white level and flicker coefficient of the tail transistor's drain current noise, bias
       chain and filter included, fitted over 10 kHz to 50 MHz (see Pulling)
   * - ``vcm_sensitivity_hz_v``
     - frequency change per volt of vcm, from the still run and a run with vcm about 10 mV lower
   * - ``vcm_noise_white_v2_hz``, ``vcm_noise_flicker_v2``
     - white level and flicker coefficient of vcm's noise voltage, fitted likewise
   * - ``pushing_hz_v``
     - frequency change per volt of vdd_dco, from runs at vdd ± 10 mV

Decks
-----

Tuning
~~~~~~

The ``dco`` bench's own deck and schedule (``dco.frequencies``) measure every band at fine code
128 with four units on, each band its own transient from a preset operating point. A band whose
period falls within 0.05 steps of a whole number of steps is run again at a step half a step a
cycle away. In the band nearest 3.2 GHz one transient steps through a lead-in code (fine 128
with five units, whose operating point the band run has preset, read and not used), code 0,
each bit alone, and codes 127 and 255, each read over 8 ns after it has settled. A second
transient measures, after the same lead-in, the pair of codes at the largest step that the
weights give. Two more, after the lead-in, step from 0 to 8 units at the start code and back
from 8 to 0, each code read over 24 ns after 16 ns of settling, because a unit is a fifth of
the fine step that the 8 ns window was set for. The tank still drifts after the lead-in's jump
of some 40 codes (about 10 kHz in each 44 ns reading at ff_cold), which a single run adds to
every step, so each unit is the mean of its rising and its falling step, and half their
difference is printed as ``unit_drift_hz``. The bench prints the start code, the largest
difference between the two halves of a unit's window (``unit_window_halves_hz``), the smallest
step of the fitted curve within 8 codes of the start code (``fine_lsb_min_hz``), the largest
unit (``unit_max_hz``), their ratio and the GEAR_TRK.units_per_lsb that the rule of
``doc/blocks/loop_model.rst`` gives. Without the lead-in, code 0 was read 60 ns after a
cold start, and at ss_hot bit 0 then weighed 109 kHz against a step of 91 kHz in the kick run.

Detector balance point
~~~~~~~~~~~~~~~~~~~~~~

``ref_in`` is driven through 50 Ω with 100 ps edges into ``ref_buf``, whose output carries the
loads of ``pll_analog``: the detector's clock pin, the kit capture flop, ``code_reg`` (23 kit
flops and their line drivers) and 60 fF of MIM for the wire. The last divider stage is a 40 ps
edge behind a 1.41 µm by 1 µm ``res_high_po`` (the output resistance of a TSPC stage) into
``div_out``, whose outputs carry about 8 fF of MIM each and the detector's inputs. The first
reference edge stores the opposite decision, and the second, 4 ns later, is the test edge. The
skew of the divided edge is bisected in 12 runs over 180 ps from each stored decision inside
one ngspice process, and the balance point is the mean of the two midpoints between the latest
early and the earliest late skew, measured at the detector's inputs. The last run also gives
the clock's rise at the detector, the rise of the differential input, the falls of the first
stages of ``ref_buf`` and ``div_out`` and the level at which ``div_out`` and ``div_outb``
cross.

Noise
~~~~~

One ``.noise`` deck holds three parts at their switching points.

* ``ref_buf`` with its input at the level, found by a ``.dc`` sweep, that puts its first
  stage's output at vdd/2, loaded as above. The output noise of the first stage, 10 kHz to 100 GHz, over that output's slew (80 %
  of vdd in its 10 to 90 % fall) is the buffer's edge noise.
* ``div_out`` likewise, with its output loaded by a detector in precharge.
* The detector in its integration phase: clock high, both inputs at the level where
  ``div_out`` and ``div_outb`` cross in the balance runs (0.72 V at tt), behind the divider's
  source resistance, and both outputs of the sense amplifier held at vdd through 0.1 Ω
  noiseless resistors. The noise across those resistors referred to ``inp``, from 10 kHz to
  1/(2 t_r) with t_r the clock's 10 to 90 % rise at the detector (11.9 GHz at tt), over the
  slew of the differential input (80 % of 2 vdd in its 10 to 90 % rise) is ``sigma_s``.

These are estimates. A stage held at its switching point integrates its own noise for longer
than during an edge, and the first stage of each buffer stands for the whole chain.

The ``ref_buf`` and ``div_out`` spectra are written and split. White and flicker,
S = W + K/f, are fitted from 10 kHz to 50 MHz, the Nyquist frequency of the detector's
once-a-cycle samples. The flicker below 50 MHz, K ln(5000), is kept as flicker, because the
loop tracks it like the reference's own phase, and the rest of the total from 10 kHz to
100 GHz is taken as white, because the samples fold it flat. Both parts are turned into edge
time over the same slew. The bench prints each path's flicker share of its fitted power below
50 MHz (``reference_flicker_share_pct``, ``divided_flicker_share_pct``) and the total as one
white figure (``path_total_sigma_s``), which is what ``path_sigma_s`` held before the split.

The detector's outputs are held because, left free at DC, the sense amplifier regenerates, its
internal nodes discharge and its input pair sits in triode, which does not describe a decision
(``doc/failures/blocks_detector_noise_bias.md``). Held, it stands for the start of the
integration phase and leaves out the noise of the regeneration that follows. At the crossing
level the input pair carries about 9 µA a side at tt.

Code update and kicks
~~~~~~~~~~~~~~~~~~~~~

The update deck drives ``ref_buf`` as above into ``code_reg``, whose data comes through about
3 kΩ of kit poly and changes half a cycle before the second reference edge, and whose lines are
loaded by a ``dco_fine_bank`` with its tank nodes held at their mean, MIM stand-ins for the
coarse switch inverters and 5 fF of MIM a line. It measures the delay of the proportional line
and of each fine line.

The kick deck is the ``dco`` with the kit ``buf_2`` line drivers of ``code_reg``, their inputs
driven through kit poly, and it runs twice in one process: once with the lines toggling, and
once with the same sources held, which keeps the same breakpoints and the same steps. The
toggles come every 20 ns from 40 ns: proportional unit 5 and then fine bits 0 to 7, each set
from code 0 and cleared again 20 ns later. Every clear thus finds the code that its set left,
and the larger bits' slow settling comes after the smaller bits have been read. The flops are left out because they set only the instant of the change,
which the update deck measures, and they made the deck five times slower. The tank's rising
zero crossings of the two runs are paired in order, and the edge shift is their difference,
which is zero to 10⁻²⁰ s before the first update. After each update a line is fitted to the
shift from 12 ns on, and the update's kick is that line at the update less the line of the
updates before. Its slope is the frequency step, and ``kick_unit_ratio`` and
``kick_unit_clear_ratio`` compare the unit's steps with ``unit_step_hz``. Read afterwards from
the records of the first version of the bench (updates 40 ns apart), the fitted lines left
residuals of 0.1 fs rms for the unit and 1.5 to 6 fs for the fine bits at tt, and 0.6 fs and 6
to 14 fs at ff_cold, where the tank's steps beat with the time grid, so fine kicks below about
10 fs are not resolved there. The update deck times the sets only, and the model places a clear
at the set's delay.

Kicks that repeat every cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The repeat deck (``repeat.sp``) holds the code of the measured band nearest 3.2 GHz at four
units. The reference comes through 50 Ω into ``ref_buf``, whose output clocks the whole
``code_reg``, the capture flop and the detector, with the reference wire's MIM load as in the
balance deck. The register's data are constant behind kit poly, and its lines drive the ``dco``
with their wires. The detector's inputs come from ``div_out`` driven by a source behind a TSPC
stage's output resistance, timed so that the divided edge reaches the detector near its balance
point (the source leads by ``balance_s`` plus the 103.5 ps that the balance deck's bisection
gives between the source and the detector's inputs at tt). The deck runs twice in one process,
with the reference clocking from 25 ns and with it held high on the same breakpoints. Both
start with the clock high, so that the flops' slaves are transparent at the operating point and
take the data.

The edge shift of the clocked run against the held one is read from the third rising
``ref_clk`` on, over four cycles. Its per-cycle means rise by ``kick_repeat_step_s`` a cycle,
and what is left after that ramp is folded onto the cycle in 64 bins. The bench prints the
largest change of any code line against the held run (``register_line_glitch_v``), the peak
and peak-to-peak of the shape, its 100 MHz line before any loop (``repeat_line_dbc``, the
sideband of 2π·3.2 GHz times its fundamental), and three figures of the detector's kickback
into the divided clock: the largest change of ``div_out - div_outb`` within 1 ns after each
reference edge (``kickback_divided_v``), the mean shift of the divided rising crossings
(``kickback_divided_shift_s``), and where those crossings lie against ``ref_clk``
(``kickback_divided_skew_s``).

The divided clock is a source in this deck, so the kickback cannot reach the tank here. Its
shift of the divided edge is the same on every cycle, and the balance deck, whose detector loads
the same ``div_out``, already holds it in ``balance_s``, so the model does not add it again. The
path back through ``div32`` and ``div_buf`` into the tank was not simulated, because the deck
with the divider and ``div_buf`` ran at about 2 s of CPU per simulated ns. The supplies are
ideal, so nothing couples through them.

Impulse sensitivity and tank noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``dco`` at ``band``, fine 128 and four units first runs alone for 60 ns plus 24 intervals
of 6 ns. Its rising zero crossings of ``outp - outn`` place the kicks and its window from 54 to
60 ns gives the peak and ``q_max_c``. Kick i lies i/24 of the local period after the first
rising crossing from 60 ns + i × 6 ns on, so the 24 kicks fall at exactly i × 15° of the cycle
at whatever frequency the tank runs. Each kick is a triangular current pulse of 25 ps from
``outn`` into ``outp`` that carries 1 % of ``q_max_c``.

A second process runs the ``dco`` twice with the same pulses, once positive and once negative.
The odd part of the edge shift, half the positive run's edge times less the negative run's,
holds the linear response. A drift common to both runs and every even-order term cancel in it.
A line is fitted to the odd shift in each interval from 2 ns after a kick to the next kick, and
the kick's phase step is the jump at the kick between that line and the line of the interval
before. A kick also leaves a frequency change that decays over tens of nanoseconds, which the
lines take as slope, so it does not enter the steps.

For the noise the ``dco`` is taken apart into ``dco_core``, ``dco_fine_bank`` and
``dco_bias`` without the coil, and ``outp`` and ``outn`` are held at the still run's voltages at
each kick instant through 0.1 Ω noiseless resistors. The tank's differential noise current is
the noise across the two resistors divided by twice their value, from 10 kHz to 10 GHz, and W
and K are fitted to it on the relative error. The bias nodes sit at their DC values, not at
their values in the cycle.

Pulling by the tail, vcm and the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail current's noise is common-mode and vcm's reaches the tank through the bank's gate
resistors and coarse switches, so the differential ISF sees neither. Both are measured as a
static sensitivity of the tank's frequency times the source's ``.noise`` density. The runs
follow the still run inside its ngspice process with the same deck, step and presets, each a
transient of 160 ns read from 80 to 155 ns with the ``dco`` bench's crossing fit. Bench
current sources sit on the core's tail node (``xdco.xcore.tail``) and on ``xdco.vcm``, and
``vdd`` alone is moved for the pushing, the code lines keeping their levels.

.. list-table:: Pulling runs
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Change from the still run
   * - ``tail``
     - 10 µA drawn out of the tail node to ground, so the pair carries 10 µA more
   * - ``vcm``
     - a current drawn out of vcm that lowers it by about 10 mV, sized from two ``op`` runs
       before the transients
   * - ``vdd_high``, ``vdd_low``
     - vdd_dco at vdd + 10 mV and vdd − 10 mV
   * - ``fm``
     - 4 µA at 1 MHz drawn out of the tail node from 100 ns on, one period read

A noise current of the tail transistor flows into the same node as the bench source, so the
frequency change per drawn ampere is the sensitivity that multiplies it. The supply current
(``dco_supply_current_a``) and the tail voltage are read in both runs, and
``tail_step_supply_a`` shows how much of the drawn current the tail transistor gives back
through its output conductance.

The FM run checks the quasi-static product. The frequency of each cycle between rising zero
crossings, undone from trap's warping, is fitted over the tone's period to a line plus the
tone's sine and cosine. The in-phase part gives the sidebands, 20·log\ :sub:`10`\ (Δf/(2f\ :sub:`m`)),
against those of ``tail_sensitivity_hz_a`` times 4 µA. The bench fails when they differ by more
than 2 dB, when the deviation has the other sign, or when the quadrature part exceeds the
in-phase part.

The noise points run in the tank-noise process. ``outp`` and ``outn`` are held at the tail's
mean voltage in the still run, which turns the nfet pair off, and the tail node is held at the
same voltage through a 0.1 Ω noiseless sense resistor, so the resistor carries the tail
transistor's drain current alone, with the bias chain and the gate filter behind it. The sense
resistor stays at 1 TΩ for the tank points. ``.noise`` gives the current from 1 kHz to 500 MHz
and vcm's open noise voltage in the same state, with the default sparse solver (KLU breaks
``.noise``). White and flicker, both held non-negative, are fitted on the relative error from
100 kHz to 50 MHz and then raised until the fit lies on or above the spectrum everywhere in that
band, because a filtered bias or an RC pole on vcm is neither white nor flicker. The fit starts
at 100 kHz because below it the gate filter's steeper region would set the whole fit, while the
loop holds the DCO's noise there some 30 dB under its open-loop level. The bench prints the
densities at 1 MHz, the rise and the largest excess left (``*_fit_rise_db``,
``*_fit_excess_db``) and the fit's error at 10 kHz (``*_fit_error_10khz_db``).

Results
-------

All figures are schematic simulations from ``signoff sim signoff/pll.toml blocks --corner
CORNER`` with the bench at commit 9de5051 (runs ``/work/runs/isf/run1_tt``, ``run1_ss_hot`` and
``run1_ff_cold``). The three corners ran at the same time, one ngspice process each, and every
run measured every key and exited with 0. The wall time was 11.8 minutes at tt, 11.5 at
ss_hot and 16.1 at ff_cold, where the balance runs took over twice as long. The tuning, detector
and kick stages gave the same figures as the bench at commit bb08d62, and the tank noise moved
with the new kick phases.

.. list-table:: ``blocks`` bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band (coarse code)
     - 27
     - 24
     - 28
   * - band frequency at fine 128 (GHz)
     - 3.20353
     - 3.19861
     - 3.19573
   * - bands 0 and 63 at fine 128 (GHz)
     - 3.5116, 2.8930
     - 3.5006, 2.8305
     - 3.4776, 2.9235
   * - quick window less the 8 ns reading, band above (kHz)
     - +35.3
     - -54.8
     - +43.5
   * - fine code 0 (GHz)
     - 3.21336
     - 3.20907
     - 3.20462
   * - fine weights, bits 0 to 7 (kHz)
     - 86.5, 173.6, 348.0, 695.4, 1386.3, 2722.3, 5258.6, 9839.5
     - 89.5, 182.0, 364.1, 727.8, 1453.7, 2863.7, 5552.9, 10460.3
     - 80.5, 161.0, 319.9, 637.9, 1272.1, 2487.0, 4788.0, 8897.4
   * - codes 127 and 255 less the weights (MHz)
     - +0.916, +3.195
     - +0.862, +3.070
     - +0.919, +3.149
   * - carry check (kHz)
     - 87.04
     - 89.94
     - 80.53
   * - proportional unit (kHz)
     - 8.600
     - 8.415
     - 8.580
   * - balance point (ps)
     - 48.00
     - 72.32
     - 32.36
   * - hysteresis (ps)
     - 0.001
     - -0.044
     - 0.000
   * - detector noise (ps, estimate)
     - 0.055
     - 0.127
     - 0.022
   * - ref_buf, div_out edge noise (ps, estimate)
     - 0.280, 0.114
     - 0.500, 0.052
     - 0.183, 0.020
   * - path noise (ps, estimate)
     - 0.302
     - 0.503
     - 0.184
   * - update delay (ps)
     - 272.8
     - 390.1
     - 198.9
   * - fine line skew (ps)
     - 49.2
     - 57.1
     - 47.1
   * - unit kick, settled (fs)
     - -1.58
     - -1.01
     - -0.66
   * - unit step in the kick run against unit_step_hz
     - 0.9997
     - 1.0008
     - 0.9964
   * - fine kicks, bits 0 to 7 (fs)
     - -5, -7, -25, -34, -96, -76, -100, -32
     - -4, -14, -29, -65, -151, -170, -257, -196
     - +1, -8, +9, +8, -9, -48, -13, +15
   * - ISF run frequency (GHz)
     - 3.19938
     - 3.19449
     - 3.19162
   * - q_max (pC), tank peak (V)
     - 2.365, 1.434
     - 1.937, 1.171
     - 2.804, 1.691
   * - ISF mean, rms, largest magnitude
     - +0.0008, 1.052, 1.593
     - +0.0017, 0.976, 1.458
     - +0.0001, 1.084, 1.643
   * - ISF cos and sin parts of the first harmonic
     - +0.908, -1.167
     - +0.937, -1.007
     - +0.885, -1.233
   * - white noise, mean over phases (A²/Hz)
     - 7.83e-22
     - 7.69e-22
     - 8.54e-22
   * - flicker K, mean over phases (A²)
     - 6.38e-14
     - 3.32e-14
     - 1.11e-13
   * - ngspice CPU (s): tuning, detector, kicks, ISF
     - 229, 162, 236, 79
     - 208, 168, 234, 77
     - 230, 388, 263, 84
   * - ngspice CPU (s), total
     - 705
     - 688
     - 965

The ISF and noise lists hold 24 values each, and the kick waveform 96 points. The ISF's mean
over the cycle is below 0.002 at every corner. Its first harmonic holds a part in cos φ of 0.89
to 0.94, near the 1 of a lossless tank, and a part in -sin φ of 1.01 to 1.23. The second is
the amplitude disturbance of a kick turned into phase by the tank's voltage-dependent
capacitance: a kick at the peak of the swing raises the amplitude and delays the edges. It
settles within 1 ns, because steps fitted from 1, 1.5, 2 and 3 ns after each kick moved it by
less than 0.08 at tt. The rms is therefore 0.98 to 1.08 and not the 0.71 of a sinusoidal
swing.

At tt the ISF stage was also run alone with kicks of 0.5 % and 2 % of q_max (runs
``/work/runs/isf/dev_tt_q05`` and ``dev_tt_q2``). Against the 1 % run every value moved by less
than 0.04 and 0.075 (rms of the difference 0.012 and 0.031), and the rms was 1.054 and 1.042,
so the kicks are small enough to be linear.

The frequency changes that the kicks leave summed in the odd shift to at most 68 kHz at tt,
36 kHz at ss_hot and 101 kHz at ff_cold. The even part of the shift, the mean of the two kicked
runs less the still run, came to -368, -500 and -324 fs after the 24 kicks, some -15 to -21 fs a
kick, which a kick of one sign would have added to every step.

The unit's step in the kick run agrees with ``unit_step_hz`` within 0.4 % at every corner,
which checks the DCO gain that the model takes. The fine lines switch within 47 to 57 ps of each
other, bit 7 last, with the kit ``buf_2`` on every line.

Pulling and phase noise by source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from ``signoff sim signoff/pll.toml blocks --corner CORNER`` at commit
230554b, three corners run side by side, with ``dco_core`` extracted from its drawing (``make
layout``) and the other cells as schematics. They hold the degenerated 1452/2 µm tail, the
threshold-referenced ``dco_bias`` with its filtered tail gate and the fine bank on vcm. Phase
noise and jitter are estimates from the model. At ff_cold the bench stopped in its
jitter-transfer runs (``doc/failures/blocks_tracking_loss_ff_cold.md``), after these figures
were printed.

.. list-table:: ``blocks`` bench, core extracted, commit 230554b
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - tail sensitivity (kHz/µA)
     - −56.00
     - −45.08
     - −71.73
   * - supply current drawn by the 10 µA step (µA)
     - 7.44
     - 7.67
     - 3.15
   * - FM check: sidebands measured, predicted (dBc), difference (dB)
     - −19.01, −19.02, +0.01
     - −20.67, −20.90, +0.23
     - −17.00, −16.87, −0.14
   * - tail current noise at 1 MHz (pA/√Hz)
     - 25.0
     - 23.2
     - 28.5
   * - tail fit: rise, excess left, error at 10 kHz (dB)
     - 2.96, 3.66, −12.7
     - 2.39, 3.03, −12.4
     - 3.49, 4.22, −13.0
   * - vcm sensitivity (kHz/mV), vcm noise at 1 MHz (nV/√Hz)
     - −1.64, 68.5
     - +0.56, 66.7
     - −1.86, 74.9
   * - vcm fit: rise, excess left (dB)
     - 13.8, 15.6
     - 15.1, 16.5
     - 13.6, 16.1
   * - pushing (MHz/V)
     - −203.7
     - −174.1
     - −180.9
   * - DCO at 1 MHz, open loop: tank, tail, vcm (dBc/Hz, estimates)
     - −119.2, −116.5, −138.4
     - −119.4, −119.7, −146.1
     - −117.8, −112.6, −137.5
   * - tail and vcm at 1 MHz read from the spectra without the fit (dBc/Hz)
     - −120.1, −142.0
     - −122.6, −151.6
     - −116.8, −140.1
   * - DCO at 1 MHz, total, and its flicker corner
     - −114.6 dBc/Hz, 0.57 MHz
     - −116.6 dBc/Hz, 0.25 MHz
     - −111.4 dBc/Hz, 1.09 MHz
   * - output at 1 MHz, linearised loop: DCO, detector and paths, −150 dBc/Hz reference
       (dBc/Hz)
     - −123.4, −121.5, −117.3
     - −120.3, −115.4, −115.6
     - −123.0, −126.6, −117.9
   * - jitter, linearised loop (ps, estimate)
     - 0.276
     - 0.395
     - 0.235
   * - jitter, sampled model (ps, estimate)
     - 0.299
     - 0.421
     - not printed
   * - white vdd_dco noise for 0.1 ps (nV/√Hz, estimate)
     - 6.2
     - 5.7
     - 8.9
   * - ``lock_time_us`` (cold-start model)
     - 43.74
     - 43.13
     - 43.74
   * - ngspice CPU (s) and model CPU (s)
     - 1181, 81
     - 1189, 83
     - 1434, 52

The tail term's fit to white and flicker bounds the spectrum from above over the band, so at
1 MHz it reads 3.7 to 4.4 dB above the spectrum itself. The fit's flicker coefficient is set
near 100 kHz, where the filter resistor's noise, falling as 1/f² above the filter's corner, is
larger than the tail's own. The pushing is two to three times that of the undegenerated tail
(−70.8 MHz/V at tt at commit a5a6fb1), and its cause in the new core was not isolated. The
supply noise for 0.1 ps moved less, from 6.8 to 6.2 nV/√Hz at tt, and why it moved so little
against the pushing was not checked.

The same bench on commit adf5306, whose fine bank has 2.4 kΩ varactor gate resistors in place of
10.7 kΩ (``doc/failures/loop_fine_carry_kick.md``), ran at the three corners side by side
(``signoff sim signoff/pll.toml blocks --corner CORNER``, core extracted). The bench now runs the
jitter records and the jitter-transfer runs apart, and at ff_cold every model run tracked to its
end, so every model row is printed there (``doc/failures/blocks_tracking_loss_ff_cold.md``).
The lower resistance raised the fine LSB and lowered the pushing. The vcm term rose by 2.7 dB
at tt and 5.0 dB at ff_cold and stays about 20 dB under the tail's there; why it moved, and why
it fell at ss_hot, was not checked. Phase noise and jitter are
estimates from the model.

.. list-table:: ``blocks`` bench, core extracted, commit adf5306
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - tail sensitivity (kHz/µA)
     - −56.86
     - −45.32
     - −71.93
   * - FM check: sidebands measured, predicted (dBc), difference (dB)
     - −18.86, −18.88, +0.03
     - −20.61, −20.85, +0.24
     - −16.95, −16.84, −0.11
   * - tail current noise at 1 MHz (pA/√Hz)
     - 25.1
     - 23.4
     - 28.7
   * - vcm sensitivity (kHz/mV), vcm noise at 1 MHz (nV/√Hz)
     - −2.25, 68.5
     - +0.11, 66.7
     - −3.33, 74.9
   * - pushing (MHz/V)
     - −192.7
     - −163.5
     - −163.9
   * - DCO at 1 MHz, open loop: tank, tail, vcm (dBc/Hz, estimates)
     - −119.2, −116.3, −135.7
     - −119.5, −119.6, −160.1
     - −117.9, −112.5, −132.5
   * - DCO at 1 MHz, total, and its flicker corner
     - −114.5 dBc/Hz, 0.59 MHz
     - −116.5 dBc/Hz, 0.26 MHz
     - −111.4 dBc/Hz, 1.12 MHz
   * - output at 1 MHz, linearised loop: DCO, detector and paths, −150 dBc/Hz reference (dBc/Hz)
     - −123.8, −121.7, −117.4
     - −120.6, −115.5, −115.8
     - −123.6, −126.7, −118.1
   * - fine LSB mean (kHz, fitted weights), unit (kHz)
     - 80.5, 9.66
     - 83.3, 9.33
     - 76.2, 10.77
   * - jitter, linearised loop (ps, estimate)
     - 0.288
     - 0.403
     - 0.249
   * - jitter, sampled model: noiseless reference, −150 dBc/Hz reference, target in the largest step (ps, estimates)
     - 0.291, 0.444, 0.392
     - 0.401, 0.528, 0.563
     - 0.285, 0.497, 0.304
   * - ``tracking_bw``: worse, noiseless, −150 dBc/Hz reference, linearised (MHz)
     - 2.36, 3.25, 2.36, 3.41
     - 2.06, 2.48, 2.06, 2.65
     - 2.53, 4.27, 2.53, 4.19
   * - ``ref_spur_dbc`` (noise in one bin, finding D7)
     - −101.0
     - −106.6
     - −95.8
   * - white vdd_dco noise for 0.1 ps (nV/√Hz, estimate)
     - 6.5
     - 6.0
     - 9.4
   * - ``lock_time_us`` (cold-start model)
     - 43.10
     - 44.01
     - 43.11
   * - ngspice CPU (s) and model CPU (s)
     - 1194, 72
     - 1185, 71
     - 1417, 71


The bench with the clears and the repeat deck ran on commit c2bd942 at tt and ss_hot side by
side and at ff_cold afterwards (``signoff sim signoff/pll.toml blocks --corner CORNER``, core
extracted).
Its circuits are those of commit adf5306, and its tuning, detector and ISF stages gave the same
figures (``unit_step_hz``, ``balance_s`` and the DCO's phase noise at 1 MHz agree to every printed
digit at the three corners). The model's jitter and tracking bandwidth moved with the new kicks,
from 0.291 to 0.299 ps and 2.36 to 2.33 MHz at tt, 0.401 to 0.412 ps and 2.06 to 2.09 MHz at
ss_hot, and 0.285 to 0.288 ps and 2.525 to 2.529 MHz at ff_cold.

.. list-table:: ``blocks`` bench, core extracted, commit c2bd942
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - unit kick, set and clear (fs)
     - −0.00, −0.96
     - +0.04, −0.36
     - −0.68, +0.90
   * - unit step in the kick run, set and clear, against ``unit_step_hz``
     - 0.954, 0.945
     - 0.981, 0.974
     - 0.869, 0.881
   * - fine kicks of bits 4 to 7, set (fs)
     - −134, −272, −530, −1280
     - −215, −343, −662, −1583
     - −136, −296, −543, −1231
   * - fine kicks of bits 4 to 7, clear (fs)
     - +29, +113, +172, +67
     - +55, +94, +98, +57
     - +29, +91, +140, +191
   * - largest code line change with the register clocked (µV)
     - 30.5 (c4)
     - 12.2 (p3)
     - 205
   * - repeating kick: step a cycle (fs), shape peak-to-peak (fs)
     - −3.24, 0.083
     - −3.30, 0.198
     - −12.4, 1.64
   * - repeating kick's line before the loop and its floor (dBc)
     - −129.1, −134.0
     - −124.0, −139.4
     - −127.9, −115.7
   * - detector kickback: ``div_out - div_outb`` change (mV), divided edge shift (ps), edge after ``ref_clk`` (ps)
     - 138, −2.23, 44.1
     - 99, −2.33, 36.4
     - 135, −1.32, 55.7
   * - ``ref_spur_dbc`` and its floor (dBc)
     - −99.4, −103.5
     - −104.3, −107.8
     - −99.0, −98.9
   * - ``ref_spur_quiet_dbc`` and its floor, tank noise off (dBc)
     - −114.7, −128.5
     - −118.8, −123.7
     - −106.3, −129.8
   * - ``jitter_ps``, ``jtf_bw_mhz``, ``lock_time_us`` (model, jitter an estimate)
     - 0.299, 2.33, 43.10
     - 0.412, 2.09, 44.01
     - 0.288, 2.53, 43.11
   * - ngspice CPU (s): tuning, detector, kicks with the repeat deck, ISF; all
     - 353, 162, 589, 472; 1577
     - 336, 179, 597, 462; 1574
     - 310, 374, 572, 409; 1665
   * - kick deck, repeat deck (ngspice CPU, s); model CPU (s)
     - 309, 269; 160
     - 300, 283; 167
     - 326, 233; 151

With updates 20 ns apart and fits from 12 ns, the set kicks of bits 5 to 7 at tt lie within
40 fs of those of commit adf5306 (updates 40 ns apart, fits from 20 ns), and bit 4's moved from
−213 to −134 fs. The fine bits' set and clear kicks are far from mirror images. Setting bit 7
delays the edges by 1.28 ps at tt beyond its frequency step, and clearing it advances them by
0.07 ps, where the mirror would give 1.28 ps. The unit's kicks are below 1 fs either way. With the register
clocked every cycle on unchanged data, no code line moved by more than 31 µV at tt and ss_hot
and 205 µV at ff_cold. The tank's repeating shape is under 0.2 fs peak to peak at tt and ss_hot,
and its line before the loop (−129.1 and −124.0 dBc) stands 4.9 and 15.4 dB above a floor taken
from only five cycles. At ff_cold the line lies 12 dB under its floor, so the 1.6 fs of shape
there is the residue of the drift and not a resolved kick. The clocked run's frequency drifts
over the window, 3.2 to 12.4 fs a cycle on average with a rising trend, which the quadratic takes
out. A bias node behind the banks settling slowly would look like this, and which node it is was
not found. The detector's kickback moves the divided edge that it samples by −1.3 to −2.3 ps,
the same on every cycle, which the balance deck already holds in ``balance_s``.

Against the bench of commit adf5306, the ngspice CPU rose by 383, 389 and 248 s at tt, ss_hot and
ff_cold (17 to 33 %), of which the repeat deck takes 269, 283 and 233 s. The model's CPU rose
from 72 to 160 s at tt (151 to 167 s over the corners), most of it the repeating kick in the
loop's per-cycle arithmetic. Commit bf3259d computes it in plain floats, and the model rows of
the bench (``model_rows`` of ``benches/blocks.py``) then took 84 s on the same tt parameters
with the same figures.

The bench with the resized proportional unit (2.55 µm shunt) ran at the three corners side by
side (``signoff sim signoff/pll.toml blocks --corner CORNER``, core extracted), tt and ss_hot at
commit 4ec434b and ff_cold at commit b915ffd, whose only change lets a single unit run fall
against the drift (``doc/failures/blocks_unit_reading_drift.md``). Phase noise and jitter are
estimates from the model. The bands, weights, detector, kicks and ISF are unchanged from commit
adf5306 within their last digits and are not repeated.

.. list-table:: ``blocks`` bench, core extracted, resized unit
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band, start code
     - 25, 168
     - 24, 89
     - 23, 93
   * - unit steps, 0 to 1 ... 7 to 8 units at the start code (kHz)
     - 16.84, 16.44, 16.18, 15.68, 15.46, 15.14, 14.73, 14.41
     - 16.76, 16.24, 15.78, 15.44, 15.16, 14.84, 14.50, 13.98
     - 17.53, 17.14, 17.17, 16.34, 15.88, 15.79, 14.90, 14.47
   * - drift a reading, largest halves difference (kHz)
     - 5.45, 2.04
     - 3.38, 1.33
     - 18.23, 6.49
   * - smallest fitted step within 8 codes, ratio, units_per_lsb
     - 45.3 kHz, 2.69, 3
     - 57.3 kHz, 3.42, 4
     - 17.3 kHz, 0.99, 1
   * - path noise white, flicker K (estimates)
     - 0.246 ps, 3.60e-27 s²
     - 0.389 ps, 1.19e-26 s²
     - 0.150 ps, 1.34e-27 s²
   * - flicker share below 50 MHz: ref_buf, div_out
     - 68.5 %, 58.0 %
     - 67.1 %, 10.8 %
     - 70.5 %, 28.3 %
   * - σ at the detector, linearised, over centres and references (ps, estimate)
     - 0.35 to 0.67
     - 0.56 to 0.80
     - 0.25 to 0.63
   * - ``tracking_bw``: lowest, highest (MHz)
     - 2.56, 4.41
     - 2.58, 3.24
     - 2.76, 5.86
   * - margins to 2 and to 8 MHz
     - 28 %, 81 %
     - 29 %, 147 %
     - 38 %, 36 %
   * - linearised, lowest and highest over every centre (MHz)
     - 2.79, 4.56
     - 2.51, 3.25
     - 2.90, 6.32
   * - peaking: transfer runs, linearised (dB)
     - 7.0, 7.4
     - 7.4, 8.4
     - 3.2, 6.3
   * - jitter: noiseless, −150 dBc/Hz reference, target in the largest step (ps, estimates)
     - 0.275, 0.368, 0.294
     - 0.484, 0.572, 0.476
     - 0.460, 0.667, 0.247
   * - jitter, linearised (ps, estimate)
     - 0.272
     - 0.421
     - 0.217
   * - ``ref_spur_dbc`` (noise in one bin, finding D7)
     - −100.9
     - −106.6
     - −95.8
   * - ``lock_time_us`` (cold-start model)
     - 42.88
     - 42.82
     - 43.59
   * - ngspice CPU (s) and model CPU (s)
     - 1380, 148
     - 1383, 148
     - 1606, 132

The ff_cold ratio comes from a fitted step of 17.3 kHz at the bit-5 carry next to the start
code, which the weights give (bit 5 less bits 0 to 4) but which the ``dco`` bench's measured
carries do not show (83.5 kHz from code 31 to 32 in band 32 at ff_cold, commit adf5306). With
units_per_lsb at 1 the gear holds its centre at one unit, and the noiseless jitter doubles
against the linearised figure. The model run again on the same ``parameters.json`` with
``python3 -m model.blocks PARAMETERS --units-per-lsb N`` (commit e2111c4) gave, with N at 3 and
at 4, 2.78 to 5.98 MHz (margins 39 % and 34 %, peaking 5.8 dB, jitter 0.324 ps) and 2.94 to
5.74 MHz (47 % and 39 %, 6.9 dB, 0.262 ps). Carried as white, as before, the path noise would
give a linearised jitter of 0.227, 0.307 and 0.200 ps at tt, ss_hot and ff_cold, against 0.272,
0.421 and 0.217 ps with its flicker.

The first filtered bias, with the 726/0.5 µm tail and no degeneration, gave the figures below
(commit a5a6fb1, tt and ss_hot). Its tail term was 16 dB above the tank's own at tt
(``doc/failures/dco_tail_flicker.md``).

.. list-table:: ``blocks`` bench, core extracted, commit a5a6fb1
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - tt
     - ss_hot
   * - tail sensitivity (kHz/µA)
     - −69.07
     - −67.42
   * - supply current drawn by the 10 µA step (µA)
     - 8.61
     - 10.36
   * - FM check: sidebands measured, predicted (dBc), difference (dB)
     - −17.23, −17.19, −0.03
     - −17.27, −17.40, +0.13
   * - tail current noise at 1 MHz (pA/√Hz)
     - 143.6
     - 116.9
   * - tail fit: rise, excess left, error at 10 kHz (dB)
     - 2.26, 2.75, −8.85
     - 2.01, 2.47, −8.75
   * - vcm sensitivity (kHz/mV), vcm noise at 1 MHz (nV/√Hz)
     - −0.067, 148
     - +2.30, 163
   * - vcm fit: rise, excess left (dB)
     - 12.2, 14.5
     - 15.2, 17.6
   * - pushing (MHz/V)
     - −70.8
     - −32.7
   * - DCO at 1 MHz, open loop: tank, tail, vcm (dBc/Hz, estimates)
     - −115.8, −100.3, −152.9
     - −115.2, −102.6, −119.0
   * - tail and vcm at 1 MHz read from the spectra without the fit (dBc/Hz)
     - −103.1, −163.0
     - −105.1, −131.5
   * - DCO at 1 MHz, total, and its flicker corner
     - −100.2 dBc/Hz, 8.1 MHz
     - −102.3 dBc/Hz, 4.6 MHz
   * - output at 1 MHz, linearised loop: DCO, detector and paths, −150 dBc/Hz reference
       (dBc/Hz)
     - −96.3, −128.6, −124.3
     - −92.8, −113.1, −113.4
   * - jitter, linearised loop (ps, estimate)
     - 3.64
     - 2.09
   * - white vdd_dco noise for 0.1 ps (nV/√Hz, estimate)
     - 6.8
     - 17.9
   * - ``lock_time_us`` (cold-start model)
     - 44.82
     - 43.43
   * - ngspice CPU (s): tuning, detector, kicks, ISF with pulling
     - 391, 173, 332, 508
     - 351, 193, 348, 498
   * - still and pulling runs alone (ngspice CPU, s)
     - 408
     - 401

The whole bench took 23.7 minutes of wall time and 1413 s of user CPU at tt (1404 s of it
ngspice). The still and pulling runs took 408 s, and the FM run holds 1.1 µs of the 1.97 µs
that they simulate.

The tail term is 15 dB above the tank's own noise at tt, and the DCO's total misses the budget's
−110 dBc/Hz at 1 MHz. Most of the tail current's noise at 1 MHz is the tail transistor's own
flicker, which ``doc/failures/dco_tail_noise_unfiltered.md`` puts at 138 pA/√Hz against 49 pA/√Hz
from the bias and its filter at tt. The loop model did not reach its tracking gear at
either corner: the tracking gear lost lock, and the second loss started a new band search
(coarse code 16 at cycle 2181 at tt and 2997 at ss_hot), which the model stops on. So the
bench printed no ``jitter_ps``, ``ref_spur_dbc`` or ``jtf_bw_mhz`` and exited with 1. The
linearised loop ignores loss of lock and puts the jitter at 3.6 ps at tt. vcm's noise peaks near
8 MHz, so its raised fit lies 10 to 13 dB over the spectrum at 1 MHz. The vcm term stays at
least 16 dB below the tail term all the same.

The bench was run again at tt on a clean export of commit 3cfea16, whose fine bank has 15 µm
series plates (core extracted). It read −69.00 kHz/µA,
an FM difference of −0.004 dB, −70.7 MHz/V, a DCO at 1 MHz of −115.8 (tank), −100.3 (tail) and
−141.4 dBc/Hz (vcm), 3.49 ps from the linearised loop and 7.0 nV/√Hz for 0.1 ps, with 1546 s of
ngspice CPU. Its loop model lost its band at cycle 2229 as before.

``doc/img/phase_noise_tt.png`` is drawn from the ``parameters.json`` of the tt run on a clean
clone of commit 374a1cf by
``python3 -m model.blocks PARAMETERS.json --plot doc/img/phase_noise_tt.png`` (158 s of CPU). It shows the
linearised loop by source and, beside it, the density of the model's own record with a noiseless
reference, which reached its tracking gear on those parameters.

Limits of these figures
-----------------------

* The weights hold near code 0 only: the fine bank compresses as bits are added, so code 255
  lies 3.1 to 3.2 MHz above the code-0 frequency less the sum of the weights (``doc/failures/blocks_fine_weights_compress.md``).
  The kick run sees the same in the steps of bits 5 to 7.
* The noise figures are estimates with the method above, and no run had device noise in a
  transient.
* The tail and vcm terms are quasi-static. They take the tail's drain at its mean voltage and
  the bias at DC, not at their values across the cycle, and vcm's noise at its node, not at each
  varactor gate behind its resistor.
* The ISF leaves out the frequency change that a kick leaves behind for tens of nanoseconds,
  which carries low-frequency noise into phase through the bias nodes behind the banks. No run
  has sized that path against the ISF.
* The ISF of the bench at commit bb08d62 sampled only part of the cycle at ss_hot and ff_cold
  (``doc/failures/blocks_isf_kick_phases.md``).
* The balance point (48.0 ps at tt) comes from a 40 ps source edge into ``div_out``. In the
  ``loop`` bench at tt the mean edge error over the last 32 locked cycles was 44.87 ps in the
  settling run, where a behavioural stage drives ``div_out`` through 1.5 kΩ, and 44.0 ps in the
  whole transistor loop (``doc/blocks/loop.rst``), so the edge that reaches ``div_out`` moves the
  point by some picoseconds.
* The repeat deck reads five cycles, from 30 to 80 ns after the tank's preset, so its line's
  floor rests on five coefficients, and the drift that the quadratic takes out was not followed
  to its end.
* The detector's kickback reaches the tank in no deck, since the divider and ``div_buf`` are
  left out of the repeat deck, and every supply is ideal.
* No mismatch and no extracted layout were run.
