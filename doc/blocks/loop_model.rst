Sampled loop model
==================

``model/loop.py`` steps the PLL once a reference cycle. The filter, the gear change, the lock
detector and the warm start are ``LoopFilter`` of ``model/filter.py``, which is bit-true to
``rtl/pll_ctrl.sv``, so the model runs the logic's own arithmetic and register writes. Around it
the model carries the detector's sign decision with its balance offset and Gaussian noise, the
one-cycle latency, the code update a short delay after the rising edge, and a DCO and divider
that count 32 tank cycles exactly across a code change.

The DCO is a straight line in the fine code and the proportional units (``linear_dco``), or
any function of (fine, units) that returns a frequency in Hz, such as ``weights_dco`` built from
the per-bit weights of a band. On top of this the model can carry the tank's white and flicker
frequency noise, the path noise of every edge, a noisy or modulated reference and the
code-update kick of every toggled bit. Each of these is off by default, and a run with all of
them off is the same, bit for bit, as the run without them, so the ``loop`` bench's
``model_agreement`` figure does not move. ``model/blocks.py`` takes the ``blocks`` bench's
parameters at one corner and gives the jitter, reference spur and tracking bandwidth from these
terms.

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

The terms below are added only when they are switched on.

* Per-bit DCO (``weights_dco``): f = f\ :sub:`0` − Σ bit\ :sub:`j`·w\ :sub:`j` −
  (D(units) − D(4)), where f\ :sub:`0` is the band's frequency at fine code 0 with four units on,
  w\ :sub:`j` the drop of bit j set alone (``model.tuning.fine_curve``) and D(k) the summed drop
  of the first k units, each unit with its own measured step (Δf\ :sub:`unit`·k where only the
  mean is given).

* Reference: edge n lies at n·T + r\ :sub:`n`, with r\ :sub:`n` = A·sin(2π·f\ :sub:`m`·n·T)
  plus white noise of rms σ\ :sub:`ref`. The detector compares e\ :sub:`n` − r\ :sub:`n` with
  b, and the code update follows the reference at n·T + r\ :sub:`n` + t\ :sub:`u`.
  e\ :sub:`n` stays the output's own edge error against n·T.
* Path noise: p\ :sub:`n`, white of rms σ\ :sub:`path` plus flicker of one-sided density
  K\ :sub:`path`/f (s²/Hz), is added to the edge that the detector sees, so early\ :sub:`n` = 1
  when e\ :sub:`n` − r\ :sub:`n` + p\ :sub:`n` < b + w\ :sub:`n`. It does not move the output
  directly, but the loop follows its flicker as it follows the reference. The flicker is drawn
  like the DCO's below, with sections from 1 kHz up to the Nyquist frequency of 50 MHz.
* DCO noise: the one-sided frequency noise S\ :sub:`f`\ (f) = S\ :sub:`w` + S\ :sub:`fl`/f
  (Hz²/Hz), the sum of the tank, tail and vcm terms below, moves every divided edge by
  −δf\ :sub:`n`·T/f\ :sub:`0`. The white part is drawn as
  δf\ :sub:`n` of variance S\ :sub:`w`/(2T). The flicker part is the sum of first-order
  sections with poles evenly spaced on a log scale, two a decade from 1 kHz to 30 MHz. A section
  of spectrum A\ :sub:`k`/(1 + (f/f\ :sub:`k`)²) with A\ :sub:`k` = c/f\ :sub:`k` sums over k to
  c·π/(2·f·ln r), r being the pole ratio, so c = 2·S\ :sub:`fl`·ln r/π. Each section is an AR(1)
  recursion at T with a = exp(−2π·f\ :sub:`k`·T), started from its own stationary spread.
  Below 1 kHz the flicker part flattens, an error that the loop's high-pass on the tank noise
  keeps out of the jitter band.
* Kicks: every code update at τ\ :sub:`n` adds Δu\ :sub:`n`·k\ :sub:`u`\ (t − τ\ :sub:`n`)
  + Σ ±k\ :sub:`j` to the excess edge time, where Δu\ :sub:`n` is the change in proportional
  units, k\ :sub:`u` the measured waveform of one unit set with its static frequency step taken
  out, and k\ :sub:`j` the settled step of fine bit j, positive when the bit is set and negative
  when it is cleared. The divided edge moves by the change of this sum between the two edges.

Each noise has its own seeded stream (``numpy`` generator seeded with (seed, k)), so switching
one on changes no other draw.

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
   * - ``alpha_trk``, ``beta_trk``, ``units_per_lsb``
     -
     - 5, 4, 0
     - GEAR_TRK. A ``units_per_lsb`` of 0 is the word without the field, whose centres are 1,
       3, 5 and 7 from the top two fraction bits. The datapath saturates beta at
       (9 − units_per_lsb)//2, and at 1 with the field at 0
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
   * - ``dco_white``, ``dco_flicker``
     - Hz²/Hz, Hz²
     - 0, 0
     - tank frequency noise S\ :sub:`w` and S\ :sub:`fl`
   * - ``path_sigma``
     - s
     - 0
     - rms white path noise at every edge the detector sees
   * - ``path_flicker``
     - s²
     - 0
     - flicker coefficient K\ :sub:`path` of the path noise
   * - ``reference_sigma``
     - s
     - 0
     - rms white noise of the reference edge
   * - ``reference_amplitude``, ``reference_frequency``
     - s, Hz
     - 0, 0
     - modulation of the reference edge, below half the reference frequency

Phase grid
----------

A record of one divided edge a cycle folds the 100 MHz spur onto 0 Hz, so ``phase_grid``
rebuilds the excess edge time x(t) on 64 points inside every reference cycle. Between divided
edges the tank runs on the applied codes from each update instant, and the kicks add on top:
x(t) = e\ :sub:`m` − (1/f\ :sub:`0`)·∫(f − f\ :sub:`0`)dt from d\ :sub:`m` to t + K(t) − K(d\ :sub:`m`),
d\ :sub:`m` being the last divided edge at or before t and K the summed kicks. The tank noise
enters at the divided edges only.

K holds three kinds of kick (``Kicks`` in ``model/loop.py``). A unit set adds the measured set
waveform from its update instant and a unit cleared adds the measured clear waveform, each as
many times as units changed. A fine bit set or cleared adds its own settled step at the update.
The repeating kick R(t) = s·t/T + p(t/T mod 1) comes back every cycle whatever the codes do,
with s the shift that one cycle adds and p the measured shape of zero mean, interpolated
around the cycle. ``simulate`` adds the same K(following) − K(edge) to every divided edge, so
the loop sees s as a static frequency error and takes it out, and what stays in the grid is p.
Without clear records the model takes a clear as the opposite of its set, as it did before the
bench measured the clears.

The spur is the line of the synchronous average of x over the record. Each cycle n gives the
complex coefficient c\ :sub:`n` of its 64 points at the reference frequency, the line is
ĉ = mean(c\ :sub:`n`), and ``ref_spur_dbc`` is 20·log\ :sub:`10`(2π·f\ :sub:`0`·\|ĉ\|), the
sideband of the phase 2π·f\ :sub:`0`·x(t), which for narrow-band FM of index β is β/2. The floor
beside it is the standard error of ĉ: the cycles are split into 16 batches in order, and the
floor is √(Σ\|b\ :sub:`k` − ĉ\|²/(16·15)) over the batch means b\ :sub:`k`, in the same dBc. For
independent cycles it equals the expected \|ĉ\| of noise alone, and a slow wander that ties
neighbouring cycles together raises it. A line under its floor is not resolved, and a line of
noise alone falls by 10·log\ :sub:`10` of the ratio when the record grows, with its floor.
``folded_edges`` in ``model/spectrum.py`` does the same for a list of crossing instants, such as
the tank's rising zero crossings of a held-code transistor run: the excess edge time is each
edge less a least-squares quadratic through all of them, which takes out the frequency and a
slow settling drift, and each whole period after the first edge gives its coefficient from a
least-squares fit of an offset and the fundamental to its edges. No slope is fitted inside a
cycle, because the sawtooth of a step repeated every cycle is such a slope and is the line
itself. Both need at least 16 cycles.

A single transient on a fixed step is not a clean reference for such a fold. ngspice shortens
its steps at every corner of a PWL source, and each shortening leaves a small numerical phase
step in the tank. The kick deck's held run at tt (commit c2bd942, no reference, the data
sources' corners every 20 ns) folded modulo 10 ns from 60 ns on reads a line of −89.1 dBc
against a floor of −111.2 dBc, and its fold modulo 20 ns shows 21 fs peak to peak against 3 fs
modulo 7 ns. A held-code run whose reference has corners every cycle must therefore be read
against a run with the same corners, as the repeat deck of the ``blocks`` bench is.

Linearised loop
---------------

``LinearLoop`` is the tracking gear around lock. The decision s = ±1 (early = +1) is replaced by
s = −K·v + q, where v = e − r + p − w is the input of the sign, K = √(2/π)/σ\ :sub:`v` and q is
white of variance 1 − 2/π. A decision read on edge n + 1 lowers the tank by
F = Δf\ :sub:`unit`·s + Δf\ :sub:`fine`·2\ :sup:`−alpha`·Σs from the update instant, so

   (z² − z)·X = (T/f\ :sub:`0`)·(ρ·z\ :sup:`−1` + 1 − ρ)·F,   ρ = (t\ :sub:`u` − b)/T,

and G = X/S. With L = K·G the output is X = (L·(R − P + W) + G·Q + N)/(1 + L), where N is the
tank's free-running edge time, of density (T/f\ :sub:`0`)²·S\ :sub:`f`/\|1 − z\ :sup:`−1`\|².
P carries the path's flicker density K\ :sub:`path`/f beside its white part, so inside the
loop's band the flicker reaches the output and stays out of σ\ :sub:`v`.
σ\ :sub:`v` counts the loop's own error, V = (−R + P − W + G·Q + N)/(1 + L), and is solved
together with K. With ρ = 0 and no integral, H = L/(1 + L) is g·z\ :sup:`−2`/(1 − z\ :sup:`−1` +
g·z\ :sup:`−2`) of the tracking-gear section below. The linearised jitter and bandwidth check
the time-domain figures.

DCO phase noise
---------------

``model/noise.py`` gives the tank's phase noise from its impulse sensitivity function Γ(x), the
maximum charge swing q\ :sub:`max` at the node where the kicks were injected, and the one-sided
current noise at that node at the same phases, white S\ :sub:`i`\ (x) in A²/Hz and flicker
K\ :sub:`i`\ (x) with S(f) = K\ :sub:`i`/f. It follows "A General Theory of Phase Noise in
Electrical Oscillators", Section III for the 1/f² and 1/f³ regions, and Section IV
(Cyclostationary Noise Sources) for a density that changes across the cycle. The source is taken
as one noise process whose modulating function is the square root of its density, so the
effective ISF is Γ(x)·√S(x), and

* L(Δf) = ⟨Γ²·S\ :sub:`i`⟩ / (2·q\ :sub:`max`\ ²·(2π·Δf)²) from the white part,
* L(Δf) = ⟨Γ·√K\ :sub:`i`⟩² / (2·q\ :sub:`max`\ ²·(2π·Δf)²·Δf) from the flicker part,

where ⟨ ⟩ is the mean over one cycle of the samples joined by straight lines. With
L = a/Δf² + c/Δf³, the time-domain model takes S\ :sub:`w` = 2a and S\ :sub:`fl` = 2c. Several
uncorrelated sources with different modulating functions add exactly in the white part, but not
in the flicker part, where this form holds for one dominant source.

The tail current's noise is common-mode, so the differential ISF cannot see it, but it moves the
frequency through the pair's amplitude-dependent capacitance. The same holds for vcm, which
biases the fine bank's varactor gates and the coarse switches. Both enter as frequency noise
through a sensitivity K measured on the tank (``pulled_noise``):
S\ :sub:`f`\ (f) = K²·(S\ :sub:`w,x` + S\ :sub:`fl,x`/f), with K in Hz/A for the tail and
Hz/V for vcm and the source's one-sided density in A²/Hz or V²/Hz. For a white current noise
i (A/√Hz) this is L(f) = 10·log\ :sub:`10`\ ((K·i)²/(2f²)). The product is quasi-static and
holds far below the tank's half-bandwidth f\ :sub:`0`/2Q (about 160 MHz). The three terms are
uncorrelated and their white and flicker parts add.

The supply enters through the pushing K\ :sub:`vdd` (Hz/V). The specification gives no supply
noise, so the model states the white vdd_dco density that would add 0.1 ps rms over the jitter
band through the linearised loop, 0.1 ps/√(∫\|N\|² df) with N the loop's output density for a
unit frequency noise of K\ :sub:`vdd`\ ²·1 V²/Hz, taken at the noiseless reference's detector
gain.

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

Jitter, spur and tracking bandwidth
-----------------------------------

``python3 -m model.blocks PARAMETERS.json [--plot PNG]`` reads the ``blocks`` bench's parameter
file of one corner (``read_parameters``), runs ``figures`` and prints them as
``name = value``. It exits with 1 and a message when the file is missing, garbled or truncated,
lacks a key, holds a wrong type or a value that is not finite or out of range. Keys it does not
name are ignored. The model runs the loop bench's gears (GEAR_ACQ alpha 1, beta 16, LOCK_CFG
window 16 cycles, threshold 6) and the tracking gear that the logic sets (GEAR_TRK alpha 5, beta
saturated at 1), from a warm start at the fine code nearest 3.2 GHz with a start error of 20 ps.
Every run drops its first 1024 tracking cycles.

.. list-table:: Parameter file of the ``blocks`` bench (SI units)
   :header-rows: 1
   :widths: 26 12 62

   * - Key
     - Size
     - Meaning
   * - ``corner``, ``source``
     - text
     - corner name, and where the values come from
   * - ``band``, ``band_frequency_hz``
     - 1, 64
     - band that holds 3.2 GHz, and the frequency of every band
   * - ``fine_zero_hz``, ``fine_weights_hz``
     - 1, 8
     - frequency at fine code 0 with four proportional units on, and the drop of each bit set
       alone from code 0 (bit 0 first)
   * - ``unit_step_hz``, ``unit_steps_hz``
     - 1, 8
     - mean frequency drop of one proportional unit, and the drop from k to k + 1 units at the
       start code
   * - ``balance_s``, ``sigma_s``, ``path_sigma_s``, ``path_flicker_s2``
     - 1 each
     - detector balance offset, rms detector noise, rms white path noise (reference buffer and
       divider) at the detector, and the path's flicker coefficient
   * - ``dco_frequency_hz``
     - 1
     - tank frequency at which the ISF and the kicks were taken
   * - ``isf_phase_rad``, ``isf``, ``noise_white_a2_hz``, ``noise_flicker_a2``
     - N each
     - ISF at rising phases in [0, 2π), and the one-sided white density and flicker K of the
       current noise at the same node and phases
   * - ``q_max_c``
     - 1
     - maximum charge swing at that node
   * - ``update_delay_s``
     - 1
     - code update after the rising reference edge
   * - ``kick_time_s``, ``kick_phase_s``
     - M each
     - excess edge time after one proportional unit is set at time 0, beyond the static ramp
       Δf\ :sub:`unit`·t/f of its frequency step. The model fails when the last third of the
       record is not flat within a quarter of that ramp's slope
   * - ``kick_fine_s``
     - 8
     - settled excess edge time after each fine bit is set alone
   * - ``kick_clear_time_s``, ``kick_clear_phase_s``
     - M' each
     - the same record for the unit cleared, held to the same test
   * - ``kick_fine_clear_s``
     - 8
     - settled excess edge time after each fine bit is cleared alone
   * - ``kick_repeat_phase``, ``kick_repeat_shape_s``, ``kick_repeat_step_s``
     - P each, 1
     - phases (fractions of the cycle, rising inside [0, 1)) and the shape p of the kick
       that repeats every cycle, and its step s a cycle
   * - ``tail_sensitivity_hz_a``, ``tail_noise_white_a2_hz``, ``tail_noise_flicker_a2``
     - 1 each
     - frequency change per ampere drawn through the pair at the tail node, and the one-sided
       white density and flicker K of the tail transistor's drain current noise
   * - ``vcm_sensitivity_hz_v``, ``vcm_noise_white_v2_hz``, ``vcm_noise_flicker_v2``
     - 1 each
     - frequency change per volt of vcm, and the white density and flicker K of vcm's noise
   * - ``pushing_hz_v``
     - 1
     - frequency change per volt of vdd_dco

.. list-table:: Figures of ``model.blocks``
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Definition
   * - ``jitter_ps``
     - rms of e\ :sub:`n` from 10 kHz to 50 MHz, Welch density (Hann, 2\ :sup:`15`-cycle
       segments, half overlap) of one tracking record of 2\ :sup:`17` cycles with a noiseless
       reference. An estimate, because the noise comes from simulated sensitivities and device
       noise and the record is sampled once a reference cycle
   * - ``jitter_linear_ps``
     - the same band through ``LinearLoop``, the analytic cross-check
   * - ``jitter_crystal_ps``, ``crystal_added_ps``
     - jitter with the reference at the accepted floor (−150 dBc/Hz), and its root-sum-square
       difference from ``jitter_ps``
   * - ``jitter_carry_ps``, ``carry_code``
     - jitter with the target moved to the middle of the band's largest fine step, and the
       first code of that step
   * - ``ref_spur_dbc``, ``ref_spur_floor_dbc``
     - line at 100 MHz of the synchronous average of the 64-point phase grid over 8192
       tracking cycles of the jitter run, and its floor
   * - ``ref_spur_quiet_dbc``, ``ref_spur_quiet_floor_dbc``
     - the same from a run of 8192 tracking cycles with the tank's noise off, whose floor is
       low enough to show what the kicks alone leave
   * - ``jtf_bw_low_mhz``, ``jtf_bw_high_mhz``
     - lowest and highest 3 dB point of \|H\| = \|X/R\| over four sets of runs: the centre with
       the smallest and the one with the largest unit, each with a noiseless reference and with
       the accepted floor. The target is moved so that the start code with the centre's units
       on lies on it (``centred``). The reference is modulated at 0.5, 1, 1.5, 2, 3, 4, 5, 6,
       8, 10, 12, 16 and 20 MHz with an amplitude of half the rms white noise at the detector
       (√(σ² + σ\ :sub:`path`\ ² + σ\ :sub:`ref`\ ²)/2), each over 16384 tracking cycles and
       four seeds. H is the ratio of the Hann-windowed Fourier terms at the modulation
       frequency, averaged as a complex number over the seeds, and the 3 dB point is the first
       crossing of −3 dB, interpolated in dB on a log frequency scale
   * - ``jtf_margin_low_pct``, ``jtf_margin_high_pct``
     - how far each may move as a share of itself before it leaves 2 to 8 MHz:
       100·(low/2 MHz − 1) and 100·(8 MHz/high − 1)
   * - ``jtf_bw_mhz``
     - the one of the two with the smaller margin, on a log scale
   * - ``jtf_centre_low``, ``jtf_centre_high``, ``jtf_held_low_pct``, ``jtf_held_high_pct``
     - the centres (units on) of the lowest and highest bandwidth, and the share of their
       cycles whose units lie within beta of that centre; the rest sit on a neighbouring
       centre or across a carry
   * - ``jtf_peaking_db``
     - largest \|H\| of the four sets of runs at the modulation frequencies (dB)
   * - ``jtf_bw_linear_low_mhz``, ``jtf_bw_linear_high_mhz``, ``jtf_peaking_linear_db``
     - lowest and highest 3 dB point and the largest peaking of the linearised loop over every
       centre that GEAR_TRK.units_per_lsb gives and both references
   * - ``detector_sigma_low_ps``, ``detector_sigma_high_ps``
     - the span of σ\ :sub:`v`, the rms at the detector that the linearised loop solves over the
       same centres and references (estimates)
   * - ``phase_noise_1mhz_dbc``, ``flicker_corner_khz``
     - open-loop DCO phase noise at 1 MHz, tank, tail and vcm together (estimate), and the
       offset where its 1/f³ and 1/f² parts are equal
   * - ``phase_noise_tank_1mhz_dbc``, ``phase_noise_tail_1mhz_dbc``, ``phase_noise_vcm_1mhz_dbc``
     - the open-loop DCO phase noise at 1 MHz by source (estimates)
   * - ``output_dco_1mhz_dbc``, ``output_detector_1mhz_dbc``, ``output_reference_1mhz_dbc``
     - output phase noise at 1 MHz through the linearised loop of the DCO, of the detector and
       paths, and of a reference at the accepted floor alone (estimates)
   * - ``supply_noise_for_0p1ps_v_rthz``
     - white vdd_dco noise density that would add 0.1 ps rms over the jitter band (estimate)

The datasheet accepts a reference with a flat phase-noise floor of −150 dBc/Hz or lower, which
is also the crystal that it quotes. A floor of L over 0 to 50 MHz is a white reference edge of
rms √(2·10\ :sup:`L/10`·50 MHz)/(2π·100 MHz), 0.50 ps at −150 dBc/Hz. Reference noise adds to
the detector noise, lowers the detector gain and so the bandwidth, which is why the noisiest
accepted reference sets the lower end of the tracking bandwidth.

.. list-table:: Figures on the synthetic parameters (model, run ``work_noise/figures_synthetic_tt`` at commit 82ccfd8)
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - Value
     - Note
   * - jitter, noiseless reference (estimate)
     - 0.140 ps
     - linearised 0.132 ps
   * - jitter with a −150 dBc/Hz reference (estimate)
     - 0.350 ps
     - adds 0.32 ps
   * - jitter with the target in the largest step (code 31 to 32, 1.9 LSB) (estimate)
     - 0.72 ps
     - see ``doc/failures/loop_model_carry_step.md``
   * - reference spur
     - −116 dBc
     - noise in the bin, no line (see below)
   * - tracking bandwidth, noiseless reference
     - 5.77 MHz
     - linearised 5.84 MHz
   * - tracking bandwidth, −150 dBc/Hz reference
     - 2.40 MHz
     -
   * - ``jtf_bw_mhz``
     - 2.40 MHz
     - the reference case
   * - DCO phase noise at 1 MHz (estimate)
     - −119.2 dBc/Hz
     - flicker corner 58 kHz
   * - tank, tail and vcm at 1 MHz (estimates)
     - −121.9, −122.6, −143.0 dBc/Hz
     - open loop
   * - output at 1 MHz: DCO, detector and paths, reference (estimates)
     - −136.6, −131.9, −118.8 dBc/Hz
     - linearised loop
   * - white vdd_dco noise for 0.1 ps (estimate)
     - 340 nV/√Hz
     - pushing −5 MHz/V

The parameters are ``tests/cases/blocks_synthetic_tt.json``, written by
``tests/cases/blocks_synthetic.py``. They are synthetic values in the range of the typical
corner (fine weights summing to two band steps of 9 MHz, unit 8.5 kHz, σ 0.1 ps, path noise
0.05 ps, balance 42 ps, a filtered tail of −20 kHz/µA with 50 pA/√Hz) and come from no simulation, so the table shows what the model does and
says nothing about the design. The figures of the design come from the ``blocks`` bench at each
corner (``doc/blocks/blocks.rst`` and the README's results).

``doc/img/phase_noise_tt.png`` shows the DCO's open-loop phase noise by source (tank, tail and
vcm) and the output phase noise by source from the linearised loop, on the parameters that the
``blocks`` bench measured at tt on a clean clone of commit 374a1cf (the resized proportional
unit, units_per_lsb 3) with the core extracted (``doc/blocks/blocks.rst``). It was written by
``python3 -m model.blocks PARAMETERS.json --plot doc/img/phase_noise_tt.png``. The density of
the model's own record, with a noiseless reference, is drawn beside them only where the model
reaches its tracking gear, which it did on those parameters.

.. figure:: ../img/phase_noise_tt.png

   Phase noise by source, tt, parameters of the blocks bench at commit 374a1cf, core extracted
   (model, estimate).

The bandwidth and the jitter varied with the reference floor as below (run
``noise/floors_synthetic_tt``, four seeds). The model and the linearised loop agree within 5 %
on the bandwidth and within 8 % on the jitter at every floor.

.. list-table:: Reference floor, synthetic tt (model)
   :header-rows: 1
   :widths: 20 16 20 22 22

   * - Floor (dBc/Hz)
     - σ\ :sub:`ref`
     - Bandwidth
     - Linearised bandwidth
     - Jitter (estimate)
   * - −170
     - 0.05 ps
     - 5.95 MHz
     - 5.86 MHz
     - 0.130 ps
   * - −165
     - 0.09 ps
     - 5.31 MHz
     - 5.32 MHz
     - 0.142 ps
   * - −160
     - 0.16 ps
     - 4.28 MHz
     - 4.40 MHz
     - 0.169 ps
   * - −155
     - 0.28 ps
     - 3.27 MHz
     - 3.38 MHz
     - 0.226 ps
   * - −150
     - 0.50 ps
     - 2.43 MHz
     - 2.51 MHz
     - 0.337 ps

At the accepted floor the synthetic corner keeps 0.43 MHz above the specification's minimum. If
a measured corner falls below it, the accepted floor must come down (−155 dBc/Hz gives 3.3 MHz
here), because the tracking gear cannot be made faster without raising the noiseless figure.

At the accepted floor the reference noise outweighs the detector's, so the bandwidth hardly
depends on σ. The linearised loop with the synthetic tank and path noise gives the spread below
(run ``noise/sigma_synthetic_tt``). Only a 10 kHz unit with σ of 0.06 ps exceeds the
specification's 8 MHz maximum with a noiseless reference.

.. list-table:: Linearised tracking bandwidth, noiseless and at −150 dBc/Hz (model)
   :header-rows: 1
   :widths: 16 28 28 28

   * - σ
     - unit 7 kHz
     - unit 8.5 kHz
     - unit 10 kHz
   * - 0.06 ps
     - 6.69 / 2.42 MHz
     - 7.76 / 2.53 MHz
     - 8.88 / 2.62 MHz
   * - 0.10 ps
     - 5.53 / 2.41 MHz
     - 6.21 / 2.51 MHz
     - 6.92 / 2.60 MHz
   * - 0.15 ps
     - 4.57 / 2.38 MHz
     - 5.00 / 2.48 MHz
     - 5.43 / 2.57 MHz

The tracking gear's integral is strong against its proportional step. With GEAR_TRK alpha 5 the
linearised \|H\| peaks at 8.0 dB with a noiseless reference and 12.2 dB at the accepted floor.
Alpha 6 lowers the peaks to 4.3 and 7.9 dB but brings the linearised bandwidth at the accepted
floor to 1.92 MHz, below the specification's minimum, so alpha 5 stays (run
``noise/alpha_synthetic_tt``). The specification sets no limit on the peaking.

In steady tracking a unit is set or cleared on every cycle, so the mean of the set and clear
waveforms repeats every cycle and puts a line at 100 MHz, while their difference goes to half
the reference and the noise. With a clear that mirrors its set, the model shows no line and only
the noise in the bin, which is what the figure read before the clears and the repeating kick
were measured (``doc/failures/blocks_spur_noise_floor.md``).

On the parameters that the ``blocks`` bench measured at commit c2bd942 (core extracted), the
run with the tank's noise off shows a line of −114.7, −118.8 and −106.3 dBc at tt, ss_hot and
ff_cold, 13.8, 4.9 and 23.5 dB above its floor. The run with the tank's noise gives −99.4,
−104.3 and −99.0 dBc against floors of −103.5, −107.8 and −98.9 dBc, so there the line is not
resolved from the noise. The quiet run was repeated by hand on the same files with one kind of kick changed
at a time (seed 1, model):

.. list-table:: Line of the quiet run with one kind of kick changed (dBc, line and floor)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Kicks
     - tt
     - ss_hot
     - ff_cold
   * - as measured
     - −114.7, −128.5
     - −118.8, −123.7
     - −106.3, −129.8
   * - repeating kick removed
     - −114.6, −131.1
     - −124.3, −123.5
     - −112.1, −129.6
   * - unit clear as the mirror of its set
     - −130.0, −125.3
     - −123.9, −122.0
     - −113.9, −129.7
   * - fine clears as the mirrors of their sets
     - −112.6, −123.5
     - −118.3, −120.6
     - −106.9, −127.1
   * - every clear mirrored, repeating kick removed
     - −139.3, −127.6
     - −136.5, −124.2
     - −133.0, −128.0

At tt the difference between the unit's set and clear waveforms makes the line, and at ss_hot
and ff_cold it and the repeating kick add about equally. The repeating kick's shape at ff_cold
lies under the repeat deck's own floor (``doc/blocks/blocks.rst``), so its share there is an
upper bound. The unit changes on about 48 % of the tracking
cycles. The fine bits change on under 1.3 % of them, so their much larger difference between set
and clear moves the line little.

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

Tracking gear
~~~~~~~~~~~~~

The tracking gear toggles beta units around a centre that climbs from beta by
floor(fraction·N) as the integral's fraction rises, with N the GEAR_TRK.units_per_lsb field,
and falls back to beta when the integral carries into the next fine code. Across one LSB the
centre climbs N − 1 units, so the applied frequency keeps falling at a carry while
(N − 1)·u\ :sub:`max` < Δf\ :sub:`min`, where Δf\ :sub:`min` is the smallest fine step near
the code the loop holds and u\ :sub:`max` the largest unit. The ``blocks`` bench takes
Δf\ :sub:`min` on its fitted curve within 8 codes of the start code, inside the clamp, the reach
of the handover's error with a margin, because that curve's steps at the large carries are not
reliable (at ff_cold it rose by 11 kHz at one of them). The ``dco`` bench takes the smallest of
its measured carry steps in band 32, which holds for any code of that band.
``units_per_lsb`` (``model/loop.py``) takes the largest N that keeps
(N − 1)·u\ :sub:`max` ≤ Δf\ :sub:`min` − u\ :sub:`max`/4, a quarter unit being kept for the
reading error of both, and at most 9 − 2·beta. It does not round Δf\ :sub:`min`/u\ :sub:`max`
down, because a smaller N leaves a jump at every carry larger than the 2·beta units that the gear
toggles wherever the step is near its mean, and the loop then rides its integral across the
carry. With a unit near a fifth of the LSB this gives N = 4 where rounding down gives 3. The
``blocks`` bench sets N from its own reading at each corner, and the ``dco`` bench prints the
same ratio from band 32.

The unit is sized by the H(z) mapping, not by scaling a bandwidth with the unit. With
g = beta·Δt·√(2/π)/σ\ :sub:`v`, Δt being the edge shift of one unit held for a cycle, the
section above gives 2, 4 and 8 MHz at g of 0.10, 0.18 and 0.26. The window spans 2.52 in g, and
σ\ :sub:`v` spans about 2.2 over the corners and both references, so beta·Δt is put near the
geometric mean of what the two ends need, and a margin under 10 % at either end means the span
of σ\ :sub:`v` must be cut (its largest term at ss_hot is ``ref_buf``'s noise) rather than the
unit moved. The model takes the unit of each centre and reports the lowest and the highest
bandwidth over them.

GEAR_TRK alpha sets the integral's share of the gear. A lower alpha raises the peaking and the
top of the range, and a higher one lowers the bottom. Before the resize, in the linearised loop
on the parameters of commit adf5306 with units 1.6, 1.7 and 1.8 times those read there (±5 %
about each for the centres) and the path flicker carried as flicker, the range over the three
corners and both references was 2.50 to 7.01 MHz at alpha 5 and 1.7 times (peaking 3.7 to
8.6 dB), 3.13 to 7.57 MHz at alpha 4 (7.1 to 13.9 dB) and 1.93 to 6.38 MHz at alpha 6 (1.9 to
5.4 dB). On the resized unit's own parameters (``blocks`` bench, commit 4ec434b), the
linearised loop over the centres and both references gives the ranges below. Alpha 6 falls
below 2 MHz at ss_hot, so alpha stays at 5, the lowest peaking that holds both margins.

.. list-table:: Tracking bandwidth of the linearised loop against GEAR_TRK alpha (commit 4ec434b parameters, model)
   :header-rows: 1

   * - Alpha
     - tt
     - ss_hot
   * - 4
     - 3.51 to 5.34 MHz, 12.1 dB
     - 3.15 to 3.96 MHz, 13.7 dB
   * - 5
     - 2.79 to 4.56 MHz, 7.4 dB
     - 2.51 to 3.25 MHz, 8.4 dB
   * - 6
     - 2.17 to 3.82 MHz, 4.5 dB
     - 1.93 to 2.59 MHz, 5.3 dB The integral
then moves 2\ :sup:`−5` LSB a decision, and the lock test allows a sign sum of 96 in 256
decisions, so a steady drift is followed without a loss of lock up to
0.375·Δf\ :sub:`LSB`·2\ :sup:`−5`/T, about 89 kHz/µs for a 76 kHz LSB. The ``dco`` bench's
drift of about −0.4 MHz per degree makes that 0.2 °C/µs, far beyond any thermal rate.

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

``tests/test_noise.py``, ``tests/test_spectrum.py``, ``tests/test_loop_noise.py`` and
``tests/test_blocks.py`` cover the noise, the phase grid and the figures, in about 6 s together.

``tests/test_tracking_units.py`` covers the tracking gear's settings in about 2 s: the
units_per_lsb rule at ratios of 3.59, 4.00, 4.24 and 4.30 (4, 4, 4 and 5), its limits and its
check that the worst carry keeps falling over ratios from 1.3 to 7.9, the mean unit of each
centre, ``weights_dco`` with eight units, the smallest fitted step near the start code with a
smaller one further away and outside the clamp, the margins, the target placed on a centre, the
path flicker's record (K/f within 25 % at 30 kHz, 300 kHz and 3 MHz) and its linearised effect
(the output carries K/f inside the band, and flicker of the same power as a white path raises
the jitter and the detector gain), the peaking, GEAR_TRK's field in the warm-start writes and the
command's ``--units-per-lsb``. A broken input fails in each case.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Test
     - Known answer
   * - tail and vcm terms
     - −72 kHz/µA with 0.68 nA/√Hz white gives 10·log((K·i)²/(2f²)), −89.2 dBc/Hz at 1 MHz,
       and twice K gives 6 dB more. A flicker source falls 30 dB a decade. Terms add as powers,
       a negative density or a non-finite value fails. In the figures the synthetic tail and
       vcm terms come out at their closed forms, the DCO's total is their power sum with the
       tank, a louder tail raises the jitter, and the supply budget halves with twice the
       pushing
   * - phase noise
     - Γ = sin x with a white source: Γ\ :sub:`rms`\ ² = 1/2 and L = S/(4·q²·(2πΔf)²), 20 dB a
       decade. Γ = sin x + 0.25 with flicker: only Γ\ :sub:`dc` = 0.25 counts, 30 dB a decade.
       Cyclostationary, Γ = cos x with a modulating function 1 + cos x: ⟨Γ\ :sub:`eff`\ ²⟩ = 7/8
       and ⟨Γ\ :sub:`eff`⟩ = 1/2, and 1/8 with the noise at sin x instead
   * - noise records
     - white frequency noise of variance S\ :sub:`w`/(2T), flicker within 25 % of
       S\ :sub:`fl`/f from 30 kHz to 3 MHz, the sections' sum within 5 % of 1/f, −150 dBc/Hz as
       0.50 ps
   * - terms off
     - every new term at zero, and zero kicks, give exactly the same run as before
   * - per-bit DCO and limit cycle
     - the noiseless acquisition limit cycle on ``weights_dco``: six-cycle period, peak-to-peak
       (3 − 2ρ)·δ, integrated jitter equal to the rms of the six-point pattern, and on the phase
       grid the square-wave FM sideband 2·Δf/(π·f\ :sub:`m`) at a sixth of the reference within
       2 % with no line at 100 MHz
   * - periodic kick
     - a kick that is one cycle of sinusoidal FM of peak Δf, set on every cycle, gives the
       narrow-band FM sideband β/2 = Δf·T/2 within 0.05 dB for either sign. Set and cleared in
       turn it gives no line at 100 MHz and one at 50 MHz
   * - kicks
     - toggled bits and units with their signs, the kick's share before and after the next edge,
       and a record that still holds the static ramp, of either sign, fails
   * - linearised loop
     - with ρ = 0 and no integral, \|H\| equals g/(z² − z + g) and the 3 dB points at g of 0.10,
       0.18 and 0.26 are 1.90, 4.18 and 7.87 MHz. The time-domain jitter transfer at 1 and
       15 MHz with σ = 0.3 ps follows the linearised \|H\| within 20 %
   * - spectrum
     - a tone in and out of the jitter band, white noise taking its share of the band, the
       narrow-band FM sideband, a known gain and delay, the 3 dB point of a first-order low-pass
       and of a peaked response
   * - figures
     - short records of the synthetic file: jitter within 25 % of the linearised one, the crystal
       adding to it, the reference lowering the bandwidth, and the worse bandwidth picked in both
       orders
   * - bad parameter file
     - the truncated and garbled files in ``tests/cases/``, a missing file, each of five missing
       keys, wrong types, lengths and ranges, NaN and infinity, and a kick record that still
       holds its ramp all fail

Cost
----

``python3 -m model.blocks`` on the synthetic file took 62 s of CPU (one process), within the
five minutes a corner that the ``blocks`` bench allows. Runs of the tracking gear
take about 8 µs a cycle with the noise and kicks on.

The ``choose`` command with its default grid (72 candidates, 44,640 runs) took 499 s of user CPU
on four workers (2 min 23 s of wall time). One run of 3000 cycles takes about 0.1 s. The wider
search of 988 candidates ran with the same functions in the run folder in about 29 minutes on
four workers.

Not modelled or not run
-----------------------

The repeating kick is the one that the code register, the capture flop and the detector leave
in the tank with ideal supplies. The detector's kickback reaches the model only as the constant
shift of the divided edge inside ``balance_s``, and its path back into the tank through the
divider was not simulated. Fine-bit kicks are settled steps at the update instant, without their
own waveform or the skew between lines, and a clear is placed at its set's delay. Jitter is sampled once a reference cycle, so tank noise
above 50 MHz folds into the band. The ``loop`` bench runs the model on the settling run's start
at each corner with every new term off and prints the settling-time difference
(``doc/blocks/loop.rst``). The band search, cold start and loss of lock are not in the logic and
not in the model. No parameter file from the ``blocks`` bench was run: every figure above comes
from the synthetic file, and the detector noise, path noise, ISF, device noise and kicks are
assumed until the benches measure them at each corner. The tail and vcm terms are quasi-static, K·i(f)
with white and flicker fitted to the bench's ``.noise``, and hold only far below f\ :sub:`0`/2Q.
