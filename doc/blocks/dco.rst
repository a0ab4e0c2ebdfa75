LC DCO
======

The DCO is a complementary cross-coupled LC oscillator on a 1.5 nH differential coil. Its pair
and tail come from the gm/ID design maps (``model/gmid.py``), whose point is 1.5 nH with an nfet
gm/ID of 15.25 S/A, a pfet gm/ID of 10.91 S/A and a tail current of 4.37 mA at tt. The parent
``dco`` (``cells/dco.spice``) holds the coil model, the wire estimates and three leaf cells:
``dco_core`` with the pair, the tail, the enable and the 6-bit coarse bank, ``dco_fine_bank``
with the 8-bit integral bank and the 8-unit proportional bank, and ``dco_bias``. A code bit at
1 adds capacitance and lowers the frequency. Every code input drives only CMOS gates inside the
cells.

The figures on this page come from schematic simulations in ngspice with the kit's models,
except the rows marked as model figures, and they were made before the core was drawn, with
7.6 µm fixed plates. Since then ``dco_core`` is drawn (``layout/dco_core.py``,
``doc/blocks/dco_core_layout.rst``), and the ``dco``, ``blocks`` and ``loop`` benches simulate
its extraction. The figures of the drawn core are in that note and in the README.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Function
   * - ``dco``
     - outp outn c0..c5 f0..f7 p0..p7 en vdd vss
     - parent with the coil and the wire estimates
   * - ``dco_core``
     - outp outn c0 c1 c2 c3 c4 c5 nbias vcm en vdd vss
     - pair, tail, enable, coarse bank, fixed tank capacitance
   * - ``dco_fine_bank``
     - outp outn f0..f7 p0..p7 vcm vdd vss
     - integral varactors (binary) and proportional units (thermometer)
   * - ``dco_bias``
     - nbias vcm en vdd vss
     - tail bias and the bias of the nodes behind the tank's plates, off when en is low

Circuit
-------

The nfet and pfet pairs share the tank nodes, and an nfet tail mirrors ``nbias`` at 40 times the
bias diode (nfet 36.3/2 µm in ``dco_bias``). The tail is 1452 µm by 2 µm over 44 Ω of
res_high_po, and the diode is degenerated in the same ratio, because the tail's own flicker set
the DCO's phase noise (``doc/failures/dco_tail_flicker.md``). The pair's nfets sit in a p-well
of their own in deep n-well with the bulk on the tail, which keeps their gate to bulk under
1.95 V where the tank peaks above vdd (``doc/failures/dco_pair_voltage_ff_cold.md``). The tail
gate is driven by ``nbias`` directly, and a small clamp in the core pulls it to ground when en is
low. ``dco_bias`` also drives ``vcm``, about 0.95 V near the tank's common
mode, which biases every node behind a tank plate: the coarse switch nodes and the fine bank's
gate nodes. The kit documents its 1.8 V transistors to 1.95 V across any two terminals, and with
those nodes at vdd the tank's swing on top of the bias took them past 2.4 V
(``doc/failures/dco_device_voltage.md``).

The coarse bank has one pair of sky130_fd_pr__cap_mim_m3_1 plates per bit, scaled by area so that
(side + 0.15 µm)² doubles from bit to bit, which is exactly binary at the nominal edge term.
Since the core is drawn, bits 1 to 5 are 1.5 to 6.2 % smaller than that, because the drawn
bank's own wiring makes the large bits heavier than binary
(``doc/failures/dco_core_band_overlap.md``). An
nfet switch joins the two plates of a bit. Its drain and source are biased through res_high_po
resistors from a local inverter of the bit whose pfet source is on ``vcm`` (its n-well on vdd), so
an off switch sits with both nodes at vcm and its gate at ground (junctions reverse-biased) and
an on switch with both nodes at ground. Two
anti-parallel 3.0 µm plates across the tank set the top band. They were 7.6 µm (240 fF) until the
core was drawn, and the extraction's own wiring took part of the difference
(``doc/failures/dco_core_extracted_range.md``). They went from 5.5 µm to 3.0 µm with the longer,
degenerated tail, whose larger current in oscillation and drain capacitance took 35 to 120 MHz
off the top band on the schematic.

Each integral bit is 2^k inversion-mode nfet_01v8 varactors per side, each 0.42 µm by 0.15 µm
(one instance with ``m`` and the kit's ``mult`` at 2^k), with their gates on a common node behind
a 15 µm series MIM (about 460 fF). The gate node is biased to ``vcm`` through a resistor, and a
local inverter drives the source and drain of both sides' varactors. A bit at 1 pulls source and
drain low, the gate sits about vcm above the channel and the channel inverts. A bit at 0 holds
them at vdd, about vcm - vdd below the gate, and the channel is depleted.

With the gate at vcm in place of vdd, the gate swings through the threshold for part of each
cycle, and the kit's width bins then matter. With each bit a single varactor 0.42 µm times 2^k
wide, the step from fine code 127 to 128 was 1.96 mean LSB, against 1.44 with the gate at vdd
(band 27, tt, ``dco_fine_tb.sp``, schematic), so every bit is now built from the same unit. The smaller step of a varactor at vcm was made up by the larger series MIM.

Each proportional unit is one minimum varactor per side on a second gate node (pa, pb), driven
like an integral bit. The node sits between a 2 µm series MIM (9.2 fF) and a 2.55 µm shunt MIM
(about 15 fF) to vss and is biased to ``vcm`` through the same resistor as the integral node
(about 11 kΩ). One unit moves the tank by about a fifth of a fine LSB near 3.2 GHz, 1.7 times
the eighth-LSB unit of the 3.25 µm shunt, because the tracking gear's bandwidth is set by the
unit against 0.4 to 0.9 ps of noise at the detector (findings D5 and E2). The step goes close
to the square of the divider ratio. With 0 and 8 units in band 27 at tt (schematic core,
3.355 GHz, ``dco_prop_tb.sp`` cut to those two runs of 600 ns), shunts of 3.25, 2.7 and
2.45 µm gave units of 10.76, 16.08 and 19.63 kHz, and 2.55 µm was interpolated from them. The
smaller shunt lowers the node's capacitance, so its settling after a unit switches is faster
than the 0.5 ns of the 3.25 µm divider. Every unit that is on adds capacitance to the node, so
the next one moves the tank slightly less, and the step falls by about 10 % from the first unit
to the eighth.

The coil is a pi model: 1.13 Ω, 1.5 nH and 1.13 Ω in series between the tank nodes, and at each
end 150 fF to a 287 Ω substrate resistor. Its differential Q is 9.7 at 2.89 GHz, 10.0 at
3.2 GHz and 10.2 at 3.5 GHz. Plain R, L and C appear only in the coil model and in the wire
estimates (``cw_*``: 15 fF on each tank node for the wiring outside the drawn core, 10 fF on
each coarse line, 5 fF on each fine and proportional line and on en and nbias; the tank estimate
was 20 fF while the core was a schematic).

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size (µm)
     - Reason
   * - pair nfet (xmn1, xmn2)
     - W 272, L 0.15 (``wn``)
     - map point 1.5 nH, nfet gm/ID 15.25 S/A, tt
   * - pair pfet (xmp1, xmp2)
     - W 545, L 0.15 (``wp``)
     - map point 1.5 nH, pfet gm/ID 10.91 S/A, tt
   * - tail (xmtaila, xmtailb)
     - W 726 each, L 2 (``wtail``, ``ltail``)
     - 40 times the bias diode, long for its flicker; 4.74 mA at tt with the drain at 0.44 V (``benches/dco_bias_tb.sp``)
   * - tail degeneration (xrdeg0 to xrdeg7)
     - res_high_po 5.73 x 5.1, eight in parallel, 44 Ω
     - 1 + gm·Rs divides the tail's own noise, 0.2 V of headroom
   * - bias diode
     - W 36.3, L 2, over five of the same resistor units in series, in ``dco_bias``
     - fed by an 11x copy of the reference current (``doc/blocks/dco_bias.rst``)
   * - fixed MIM (xcfixa, xcfixb)
     - 3.0 x 3.0, across the tank (``wfix``)
     - keeps code 0 above 3.28 GHz with the extracted wiring and the degenerated tail
   * - coarse plates, bit 0 to 5
     - 3.41, 4.85, 6.91, 9.77, 13.76, 19.42 square (3.41, 4.89, 6.98, 9.93, 14.11, 20.01 on the
       schematic alone)
     - binary area, ±14 % of the tank capacitance
   * - coarse switches, bit 0 to 5
     - W 5.3 times 2^k, L 0.15
     - switch Q about 30 at 3.2 GHz
   * - switch-node resistors
     - res_high_po 0.35 x 40 (bits 4 and 5: x 20 and x 10)
     - bias time constant at most 12 ns
   * - integral varactors, bit k
     - 2^k units of W 0.42, L 0.15 (``m`` = 2^k)
     - binary by count, every bit in one width bin
   * - integral series MIM
     - 15 x 15
     - LSB of 61.7 kHz in band 32 at tt with vcm held at 0.93 V and 10.7 kΩ gate resistors (60.0 kHz at 14.4 µm); 76.3 kHz mean with 2.4 kΩ (``dco`` bench, commit adf5306)
   * - proportional varactors
     - W 0.42, L 0.15, one a side per unit
     - smallest varactor of the kit
   * - proportional series and shunt MIM
     - 2 x 2 and 2.55 x 2.55
     - unit about a fifth of the LSB, 1.7 times that of the 3.25 µm shunt (see Circuit)
   * - varactor gate resistors
     - res_high_po 0.69 x 4 (integral), 0.35 x 10 (proportional)
     - the integral gates' time constant is about 1.3 ns (2.4 kΩ against about 0.55 pF,
       estimated), so the tank holds 0.95 to 0.97 of a large bit's step in the loop check's
       window (``dco_carry_tb.sp``; 0.88 to 0.90 at ff_cold with 10.7 kΩ,
       ``doc/failures/loop_fine_carry_kick.md``); the proportional gates about 0.5 ns

The pair widths and the tail current are the map's. The tail width was first scaled from the
1.0 nH design by the ratio of the currents and came out at 4.36 mA in the operating point, so it
was kept. The coil and every capacitance of the tank scale with the coil value, so the coarse
plates and switches were scaled by area to two thirds of the 1.0 nH design. The fixed MIM was
then set from the transient band edges, because the pair's mean capacitance in oscillation is
about 66 fF above its operating-point value. The map left 307 fF of room for the fixed MIM, and
240 fF was used.

Maps against simulation
-----------------------

.. list-table:: Model against schematic at tt (``dco_start_tb.sp``, ``dco_margin_tb.sp``)
   :header-rows: 1

   * - Figure
     - Maps (model)
     - Schematic, tt
     - Difference
   * - tail current, operating point
     - 4.37 mA
     - 4.36 mA
     - -0.1 %
   * - supply current in oscillation (tail and 0.2 mA bias)
     - 4.57 mA
     - 4.92 to 4.97 mA
     - +7.6 to +8.7 %
   * - differential peak swing
     - 1.00 V
     - 1.36 to 1.51 V
     - +36 to +51 %
   * - 1 MHz phase noise (estimate)
     - -117.3 dBc/Hz
     - not simulated
     -
   * - gm/ID nfet / pfet, operating point
     - 15.25 / 10.91 S/A
     - 14.18 / 10.93 S/A
     - -7.0 / +0.2 %
   * - start-up margin at 3.2 GHz
     - 5.14
     - 4.14
     - -19 %

The schematic ranges run over coarse codes 0, 32 and 63. The operating point matches the map.
In oscillation the tail draws about 8 % more, and the swing is well above the map. The small-
signal tank loss at 3.2 GHz is 6.6 mS, but the measured swing and current imply about 4.2 mS in
large-signal operation, so the pair loads the tank less than the map's gds at the DC point
suggests. The start-up margin is lower than the map's because the map counts only the coil and
the pair's gds, while the schematic also loses in the coarse switches, the substrate branch and
the varactors.

Testbenches
-----------

All five are plain decks run with ``python3 benches/spice.py benches/NAME.sp --corner CORNER``.
They drive the code bits from vdd or ground and use trap integration. ``dco_start_tb.sp`` and
``dco_margin_tb.sp`` load each tank node with a 3 x 3 µm MIM (20 fF) to vss for the divider and
output buffer inputs. ``dco_fine_tb.sp`` and ``dco_prop_tb.sp`` use the load of the ``dco``
bench at the time they were run, a 1.7 x 1.7 µm MIM (about 6 fF), which was the input
capacitance of ``div_buf`` and of the earlier ``clk_buf`` at their bias point.

``dco_start_tb.sp`` raises en at 0.2 ns through 50 Ω with a 30 ps edge and starts the tank from a
10 mV imbalance. It runs 60 ns at 5 ps steps for coarse codes 0, 32 and 63 with the fine code at
128 and four proportional units on. The frequency is the mean over 40 cycles after 40 ns, the
amplitude and supply current are taken over 45 to 60 ns, and the start-up time is the time at
which the differential swing first reaches 90 % of its final value.

``dco_fine_tb.sp`` measures the fine steps in coarse bands 27 and 0 (top band) in one ngspice
process, with ``alterparam`` and ``reset`` between runs. Each run is 30 ns at 2 ps steps, with
the tank preset at 1.15 V and 1.06 V, near its steady common mode of 1.10 V and its swing, and
the frequency is the mean over rising zero crossings 60 to 90 of outp - outn. The settings are
fine 128, 127, 0 and 255 with four proportional units. Differences between settings share the
time step, so the frequency warping of trap integration cancels from the steps.

``dco_prop_tb.sp`` measures the proportional unit and the mean fine LSB in the band nearest
3.2 GHz. Each code line is driven through about 1 kΩ of res_high_po, as in the ``dco`` bench.
The deck first finds the band with runs of 40 ns at fine code 128 with four units and a step of
6.25 ps, each read over 40 cycles after 20 ns. It starts at band 40, repeats that run, and then
moves one band a run towards 3.2 GHz until the frequency has passed it. Of the bands run, it
keeps the one nearest 3.2 GHz, as the band search does. The walk stops with an error if it
leaves codes 0 to 63. In the kept band it runs 0 to 8 units at fine code 128, then fine codes 0
and 255 with four units. Each of these runs lasts 1 µs from a preset tank and is written with
``wrdata`` from 200 ns on. Their step places the kept band's period at 50.382 steps, and the log
prints it (``step = ...``). ``benches/period.py`` then fits the period to every zero crossing of
outp - outn in two windows of 399 ns, with the step from the log (6.21213 ps at tt):

.. code-block:: sh

   python3 benches/spice.py benches/dco_prop_tb.sp --corner tt --dir build/run/prop_tt
   python3 benches/period.py build/run/prop_tt/prop_?.txt build/run/prop_tt/fine_0.txt \
       build/run/prop_tt/fine_255.txt --start 201e-9 --length 399e-9 --step 6.21213e-12

Each crossing is the root of a cubic through the four nearest samples, and the fit has its own
offset for rising and falling crossings. A crossing that is missing or extra stops the script
with a non-zero exit. The frequency is corrected for the warping of trap at a fixed step h with
f = tan(πf'h)/(πh). The script prints the frequency of each window, the spread between windows,
the rms residual of the crossing times and the step from the file before. The unit is an eighth
of f(0 units) - f(8 units), and the mean LSB is (f(fine 0) - f(fine 255))/255.

The preset's common mode leaves a charge on the tail's filtered gate that holds the tank
frequency for much longer than a run, by about 0.17 MHz per mV at ff_cold
(``doc/failures/dco_prop_bench_preset_memory.md``). Every run is therefore preset from the common
mode of the run before, in whole millivolts (``cm``) and microvolts (``cm_micro``), and two runs
of 40 ns and one of 1 µs with no unit (``lead_0.txt``) come before the written runs. A run of
40 ns comes before each fine code. The same charge decays during each run, so the frequency
drifts by tens of kHz a microsecond and the two windows disagree by that drift. It is common to
the runs at a corner, and the steps are read in each window as well as from the mean.

At 6.25 ps a 3.2 GHz cycle is exactly 50 steps, and near 3.2 GHz the tank frequency can beat
with the time grid (``doc/failures/dco_prop_grid_beat.md``). At ff_cold band 45 at 6.25 ps
left 46 to 66 fs after the drift was taken out of the fit, and 4.4 to 5.3 fs at 50.382 steps a
period. At tt band 43 left 0.5 fs at 6.25 ps and 1.0 fs at 50.382 steps. The drift makes the
residual of a plain period fit about 107 fs at tt, so that residual no longer marks a beat.

``dco_margin_tb.sp`` takes the operating point with en high and a 1 A differential AC current
into the tank at the band frequency (3.5, 3.2 and 2.89 GHz for codes 0, 27 and 63). The pair's
negative conductance is (gmn + gmp)/2, the tank loss is that plus the real part of the measured
admittance, and the margin is their ratio.

``dco_carry_tb.sp`` steps the whole DCO (schematic core, band 23, four proportional units) at
60 ns from fine code 194 to 227 (bit 5 on), from 227 to 194 and from 191 to 224 (bit 6's carry),
with each fine line driven through 200 Ω with a 30 ps edge, about a kit buf_2. It prints
``held``, the share of the settled step that the tank's phase shows from 61 to 71 ns, the window
in which the loop bench's check reads a correction, and the mean shift of the varactor gates'
common mode over that window. The periods before and after the step are each the mean of 32.

.. list-table:: Carry kick (``dco_carry_tb.sp``, commit adf5306, schematic core); ``held`` for 194 to 227, 227 to 194 and 191 to 224, and the gates' shift
   :header-rows: 1

   * - Gate resistors
     - tt
     - ss_hot
     - ff_cold
   * - 10.7 kΩ (commit 8a7f9ec's fine bank)
     - not run
     - not run
     - 0.875, 0.904, 0.877; -12.0 mV
   * - 2.4 kΩ
     - 0.961, 0.963, 0.962; -3.2 mV
     - 0.971, 0.965, 0.970; -3.9 mV
     - 0.955, 0.973, 0.953; -2.6 mV

The 33-code step was 3.01, 3.03 and 2.83 MHz at tt, ss_hot and ff_cold with 2.4 kΩ, and 2.52 MHz
at ff_cold with 10.7 kΩ: the lower resistance raised the fine step by about 12 %. Each corner took
roughly 4 to 6 minutes of wall time for its three runs of 110 ns while other simulations shared
the machine; the CPU time was not recorded.

A variant of ``dco_fine_tb.sp`` was run once and is not kept as a testbench. It steps the fine
code through the carries 0 to 1, 63 to 64, 127 to 128, 191 to 192 and 254 to 255 in band 0
(with the earlier preset of 1.19 V and 1.10 V, 20 fF loads and the quarter-LSB proportional
divider).

Results
-------

Schematic simulations, fine code 128 and four proportional units on unless stated. The tables
below this first one were made with the fine bank's gates biased at vdd, the varactors of each bit
drawn as one wide device, a 10.2 µm series MIM and a 3.8 µm shunt MIM, and they have not been
rerun since.

.. list-table:: Fine bank with its gates at vcm (``dco_fine_tb.sp``, schematic core, the fine bank of commit ebce271 with its 14.4 µm series MIM, the other cells of commit 1c975bd with its placeholder vcm divider)
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - band 27: fine range (0 to 255)
     - 18.77 MHz
     - 17.41 MHz
   * - band 27: mean LSB
     - 73.6 kHz
     - 68.3 kHz
   * - band 27: step 127 to 128
     - 69.7 kHz
     - 69.1 kHz
   * - band 0: fine range
     - 24.55 MHz
     - 22.37 MHz
   * - band 0: mean LSB
     - 96.3 kHz
     - 87.7 kHz
   * - band 0: step 127 to 128
     - 92.8 kHz
     - 98.7 kHz

The same deck gave a fine range of 19.55 MHz in band 27 and 26.14 MHz in band 0 at tt with the
bank biased at vdd on the same core, so the range is 4 to 6 % smaller than before. The fixed MIM
of the core was 5.5 µm in these runs, so band 0 runs near 3.6 GHz on the schematic. Each
frequency comes from two zero crossings 30 cycles apart, which on a fixed step can put a single
step off by tens of kHz, so the carry steps here are rough. The ``dco`` bench gives the steps and
overlaps on the extracted core (``doc/blocks/dco_bench.rst``).


.. list-table:: Band edges, swing and current (``dco_start_tb.sp``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - frequency, coarse 0
     - 3.501 GHz
     - 3.492 GHz
     - 3.467 GHz
   * - frequency, coarse 32
     - 3.147 GHz
     - 3.107 GHz
     - 3.151 GHz
   * - frequency, coarse 63
     - 2.887 GHz
     - 2.825 GHz
     - 2.918 GHz
   * - mean band step
     - 9.74 MHz
     - 10.6 MHz
     - 8.72 MHz
   * - swing per side (peak), coarse 0 / 32 / 63
     - 0.76 / 0.72 / 0.68 V
     - 0.63 / 0.57 / 0.53 V
     - 0.88 / 0.86 / 0.83 V
   * - supply current in oscillation
     - 4.92 to 4.97 mA
     - 3.91 to 3.95 mA
     - 6.21 to 6.25 mA
   * - start-up time after en
     - 12 to 13 ns
     - 18 to 19 ns
     - 10 ns

The coarse range covers 3.12 to 3.28 GHz at every corner, with at least 187 MHz to spare at the
top (ff_cold) and 202 MHz at the bottom (ff_cold).

.. list-table:: Proportional unit and mean fine LSB in the band nearest 3.2 GHz (``dco_prop_tb.sp``, commit 3152d20, schematic core, long runs at 50.382 steps a period)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band kept
     - 43
     - 37
     - 45
   * - search frequency, 40 ns at 6.25 ps
     - 3.1951 GHz
     - 3.2055 GHz
     - 3.2034 GHz
   * - step of the long runs
     - 6.21213 ps
     - not run
     - 6.19611 ps
   * - frequency, fine 128, 4 units
     - 3.195162 GHz
     - not run
     - 3.203149 GHz
   * - unit, (f(0) - f(8))/8
     - 15.71 kHz
     - not run
     - 16.71 kHz
   * - mean LSB, (f(0) - f(255))/255
     - 80.77 kHz
     - not run
     - 76.39 kHz
   * - unit in LSB
     - 0.194
     - not run
     - 0.219

The deck's absolute frequencies carry its preset's charge. A start with the tail node also
preset, as in the loop decks, ran 16.1 MHz higher at tt, so the kept band is the nearest to
3.2 GHz for this deck's own start. The ss_hot band comes from the deck's search alone, run in a copy cut before the long runs and
in a form that did not yet repeat the first run. At tt the two windows gave units of 15.705 and
15.709 kHz and LSBs of 80.74 and 80.79 kHz, and at ff_cold 16.711 and 16.713 kHz and 76.35 and
76.44 kHz. Every run's windows differed by 22.9 to
23.1 kHz with residuals of 107 fs (fine code 0: 29.7 kHz, 139 fs; fine code 255: 17.6 kHz,
87 fs), which is the drift of the preset's charge. With a quadratic term in the fit the residuals
are 1.1 to 1.4 fs for the unit runs, 2.4 fs at fine code 0 and 9.7 fs at fine code 255, whose
period lies near 50.5 steps. The common mode fell by about 1 µV a unit, so every preset was a
few µV off its run's own level. At about 0.2 kHz per µV, from the lead-in run against the
0-unit run, that leaves the unit uncertain by about 0.2 kHz (estimate). At ff_cold the windows of every run
fell by 113.5 to 113.9 kHz (fine code 0: 89.6 kHz) with residuals of 530 to 532 fs, and a fit
with quadratic and cubic terms left 4.4 to 5.3 fs.

.. list-table:: Step of each proportional unit at fine code 128, mean of the two windows (``dco_prop_tb.sp``, commit 3152d20, schematic core)
   :header-rows: 1

   * - Units
     - tt, band 43, 6.21213 ps
     - ff_cold, band 45, 6.19611 ps
   * - 0 to 1
     - 15.63 kHz
     - 18.27 kHz
   * - 1 to 2
     - 16.53 kHz
     - 17.38 kHz
   * - 2 to 3
     - 16.16 kHz
     - 17.20 kHz
   * - 3 to 4
     - 16.11 kHz
     - 17.12 kHz
   * - 4 to 5
     - 15.94 kHz
     - 16.39 kHz
   * - 5 to 6
     - 15.29 kHz
     - 16.13 kHz
   * - 6 to 7
     - 15.42 kHz
     - 15.70 kHz
   * - 7 to 8
     - 14.58 kHz
     - 15.51 kHz

The two windows agree within 0.07 kHz on every step at tt and within 0.35 kHz at ff_cold, so the
drift cancels from the steps. At tt the steps fall from 16.5 kHz at the second unit to 14.6 kHz
at the eighth, and the first reads 15.6 kHz. All lie within +5 and -7 % of their mean. At
ff_cold they fall steadily from 18.3 to 15.5 kHz, within +9 and -7 % of their mean. The earlier
tables of this deck, on the eighth-LSB divider and in band 27, were made before the schematic
core moved about 180 MHz above the extracted one, and the deck's band range then left it in
band 31 at 3.311 GHz (``doc/failures/dco_prop_bench_band_range.md``). The unit on the extracted
core at the loop's start code is read by the ``blocks`` bench (``doc/blocks/blocks.rst``), and
in band 32 by the ``dco`` bench.

.. list-table:: Fine steps (``dco_fine_tb.sp``, schematic, four proportional units)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band 27: frequency at fine 128
     - 3.2024 GHz
     - 3.1619 GHz
     - 3.2035 GHz
   * - band 27: fine range (0 to 255)
     - 17.28 MHz
     - 17.96 MHz
     - 15.59 MHz
   * - band 27: mean LSB
     - 67.8 kHz
     - 70.4 kHz
     - 61.1 kHz
   * - band 27: step 127 to 128
     - 82.0 kHz
     - 90.0 kHz
     - 71.8 kHz
   * - band 0: frequency at fine 128
     - 3.5094 GHz
     - 3.4962 GHz
     - 3.4759 GHz
   * - band 0: fine range
     - 22.87 MHz
     - 24.20 MHz
     - 20.17 MHz
   * - band 0: mean LSB
     - 89.7 kHz
     - 94.9 kHz
     - 79.1 kHz
   * - band 0: step 127 to 128
     - 119.1 kHz
     - 122.2 kHz
     - 96.7 kHz

.. list-table:: Steps at the carries in band 0 (carry variant of ``dco_fine_tb.sp``)
   :header-rows: 1

   * - Fine codes
     - tt
     - ss_hot
     - ff_cold
   * - 0 to 1
     - 115.3 kHz
     - 118.6 kHz
     - 101.0 kHz
   * - 63 to 64
     - 119.0 kHz
     - 126.2 kHz
     - 104.7 kHz
   * - 127 to 128
     - 118.6 kHz
     - 121.7 kHz
     - 88.3 kHz
   * - 191 to 192
     - 85.6 kHz
     - 93.0 kHz
     - 72.1 kHz
   * - 254 to 255
     - 69.1 kHz
     - 72.6 kHz
     - 51.9 kHz

Every step measured is positive (frequency falls as the code rises) and below 150 kHz. The
largest is 126 kHz, at 63 to 64 in band 0 at ss_hot. The step falls toward the top of the code
because the series MIM compresses the varactor step as more varactors turn on.

.. list-table:: Small-signal start-up margin (``dco_margin_tb.sp``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - tail current, operating point
     - 4.36 mA
     - 3.55 mA
     - 5.59 mA
   * - gm/ID nfet / pfet
     - 14.2 / 10.9 S/A
     - 13.3 / 9.5 S/A
     - 18.2 / 11.5 S/A
   * - margin, coarse 0 / 27 / 63
     - 4.44 / 4.14 / 3.81
     - 4.06 / 3.59 / 3.17
     - 4.87 / 4.70 / 4.47

The map's tail current starts at ss_hot in the bottom band with a margin of 3.17, so it was not
raised.

CPU time
--------

Each figure is user time from ``/usr/bin/time`` on one thread, measured while other simulations
shared the machine.

.. list-table::
   :header-rows: 1

   * - Testbench
     - tt
     - ss_hot
     - ff_cold
   * - ``dco_start_tb.sp`` (3 runs of 60 ns)
     - 55 s
     - 44 s
     - 55 s
   * - ``dco_fine_tb.sp`` (8 runs of 30 ns)
     - 85 s
     - 78 s
     - 72 s
   * - ``dco_prop_tb.sp``, commit 3152d20 (12 runs of 1 µs; 9 of 40 ns at tt, 12 at ff_cold)
     - 2426 s
     - not run
     - 2606 s
   * - ``dco_prop_tb.sp`` before commit b41fe76 (12 runs of 40 ns, 11 of 1 µs)
     - 1451 s
     - 1519 s
     - 1446 s
   * - the same at 6.195 ps
     - 1439 s
     - 1530 s
     - 1457 s
   * - ``dco_margin_tb.sp``
     - 1.6 s
     - 1.4 s
     - 4.5 s
   * - carry variant (10 runs of 30 ns)
     - 193 s
     - 183 s
     - 188 s

Not run and open
----------------

* The fine steps need a vcm that holds still. A change of fine code draws charge from vcm
  through the gate resistors, and the bias of commit ba0e7cb lets vcm recover over hundreds of
  nanoseconds, during which the tank follows it. In band 0 at ff_cold the carries 127, 191 and
  223 read 152 to 194 kHz in the ``dco`` bench's windows, and 83 kHz each with vcm held at
  0.93 V (cells of commit ebce271, ``doc/blocks/dco_bench.rst``), and the bench at commit
  1ddc6ac misses ``fine_step`` at ff_cold with 183.8 kHz. A stiffer vcm from ``dco_bias``, or charge-balanced
  code lines in the fine bank, is open.
* The supply current in oscillation is 4.92 to 4.97 mA at tt, against 4.7 mA (4.5 mA tail and
  0.2 mA bias) in the power budget. The swing at ss_hot (0.53 V a side in the bottom band) is
  above the 0.45 V that the divider and output buffer need, so a smaller tail could close the
  gap. This was not tried, because the tail is the map's.
* At ff_cold the swing is 0.83 to 0.88 V a side, above the 0.5 to 0.8 V of the interface.
* The proportional unit was measured only in the band nearest 3.2 GHz at each corner. Band 0
  was not run with the present divider.
* The repaired ``dco_prop_tb.sp`` was run in full at tt and ff_cold. At ss_hot only its band
  search was run, and the drift of each run's preset charge is left in the runs.
* The mean LSB in band 0 at ss_hot is 94.9 kHz, near the 95 kHz top of the window, and in band
  27 at ff_cold it is 61.1 kHz, near the bottom.
* Per-bit weights in the bottom and middle bands, the carries outside band 0 and the overlap of
  adjacent bands are left to the ``dco`` command bench, which was not run with this design.
* The crossings of the ranges (slow and cold, fast and hot at low supply, passives against
  transistors) were not run.
* Phase noise was not simulated. The map's -117.3 dBc/Hz at 1 MHz is an estimate.
* The 32x coarse plate is 20 µm square. Whether a plate of that size is drawn as one piece is a
  layout question that has not been checked against the kit's rules.
