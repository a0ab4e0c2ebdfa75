DCO tuning bench
================

The ``dco`` bench measures the tuning of the oscillator: the ends of the range, the overlap of
adjacent coarse bands, and the largest and smallest step between adjacent fine codes, and it
reads the tail current and frequency of one code at three temperatures. The same script, run
as the ``stress`` bench (``benches/dco.py --only stress``), reads the largest voltage across any
two terminals of the DCO's 1.8 V transistors at the extreme codes, so that a fault planted in the
DCO reruns only those eight codes. The ``dco`` bench runs ``benches/dco.py --only tuning``, and
each is run once a corner by the sign-off command. The script includes
``$SIGNOFF_NETLIST`` for ``dco_core``, ``dco_fine_bank`` and ``dco_bias`` and the parent
``cells/dco.spice`` from the project, so the same script serves the schematic now and the
extracted cells later. The selection of carry pairs and the pick of the worst step are in
``model/tuning.py``.

Testbench
---------

The parent ``dco`` is supplied from ``{vdd}`` and enabled. Each tank node carries a 2.2 µm by
2.2 µm cap_mim_m3_1 to vss (about 11 fF), the input capacitance of ``div_buf`` and ``clk_buf`` at
their bias point (about 2 fF and 9 fF). The results below were run with a 1.7 µm plate (about
6 fF), the input of the earlier ``clk_buf``, unless they say otherwise. The cells themselves
are left out, because their rail-to-rail edges at a fixed step and the tight tolerances below
stopped a run at ss_hot with a time step too small. Each of
the 22 code lines is driven through a kit res_high_po of about 3 kΩ, close to the output
resistance of a kit buffer, from a PWL source with 50 ps edges.

Runs
----

Every coarse band is a transient of its own, started from an operating point. Inside it the fine
and proportional codes follow each other on the PWL sources, so the bias of the fine bank is
carried from code to code. A band is never changed inside a transient, because a coarse switch
that turns on waits until its nodes discharge through 9 to 37 kΩ, and the tank then takes over
100 ns to settle. One ngspice process runs all transients of a pass, and ``alterparam`` with
``reset`` sets the code levels and change times of the next one.

The operating point is preset (``.ic``) with the tank's common mode, the voltage of the tail node
``xdco.xcore.tail`` and a small differential voltage, which the operating point holds as a
current in the coil and which starts the tank near its swing. Each transient hands these values
to the next. The common mode and the tail are its averages over the last 2 ns, and the
differential preset is scaled by the ratio of the final swing to the swing of the first cycle.
A later pass starts a code from the values that the same band and fine code left in an earlier
pass. The first transient of a pass without such values runs 60 ns before its window.

.. list-table:: Settling and windows
   :header-rows: 1

   * - Pass
     - Codes
     - After the operating point
     - After a change of code
     - Window
   * - ``bands_low``, ``bands_high``
     - every band at fine code 0, then every band at fine code 255, four proportional units on
     - 16 ns
     - none
     - 3 ns
   * - ``bands_shifted``
     - the overlap pairs near the time grid, at 6.1881 ps
     - 16 ns
     - none
     - 3 ns
   * - ``carries_63``, ``carries_32``, ``carries_0``
     - the 15 carry pairs of the band, its range end, and in band 32 fine code 0 with 0 to 8
       proportional units, one unit apart, four units last so that it stays next to code 1
     - 40 ns
     - 8 ns + 6 ns · ln(1 + jump)
     - 8 ns

The jump is the change of fine code plus the change of proportional units. Each band end starts
from the presets of its neighbouring band at the same fine code, so the remains of the start are
alike in every band and largely cancel in an overlap. The carry pairs run upwards from code 0 in
bands 32 and 0 and downwards from code 255 in band 63, each pair one code after the other.

Frequency
---------

The transient uses trap at a fixed step of 6.25 ps (50 steps a cycle at 3.2 GHz), reltol 1e-5
and a large trtol, so the step never shrinks except near a change of code. Each transient writes
``v(outp)`` and ``v(outn)`` with ``wrdata``, and ``benches/dco.py`` takes every zero crossing of
their difference in the window from the cubic through the two samples on each side. A
least-squares line through the crossings, half a period apart, gives the period, with a term of
opposite sign on rising and falling crossings for a differential offset. The tank's own
frequency is f = tan(πf'h)/(πh), where f' is the fitted frequency and h the step.

A reading fails, and the bench exits non-zero, if the record is missing, garbled or ends before
the window, if any step in the window differs from h, if the differential swing is under 0.2 V,
if two crossings in a row have the same direction or a gap is off the median by over 30 % (a
missed or doubled cycle), or if the window holds fewer than 8 cycles.

With trap at a fixed step the simulated tank is pulled onto a whole number of steps a cycle
(``doc/failures/dco_bench_grid_lock.md``). Every reading therefore gives its steps a cycle. An
overlap pair with a band end within 0.05 steps of a whole number is run again, both codes, at
6.1881 ps (50.5 steps a cycle at 3.2 GHz), or a quarter step further if that leaves a code near
the grid. A carries pass runs at 6.25 ps if its band clears the grid by 0.1 steps, and
otherwise at the step nearest 6.25 ps that puts the middle of the band at half a step. The two
codes of a step or of an overlap always share one step, because the warping correction leaves an
offset of about 19 kHz for a change of step of 0.9 %.

Device voltage
--------------

The kit documents its 1.8 V transistors (nfet_01v8, pfet_01v8 and their lvt and hvt variants) up
to 1.95 V across any two terminals. The bench lists every such transistor below ``dco`` from the
netlist it is given (``$SIGNOFF_NETLIST``, so the extraction of the core with Magic's device and
net names) and from ``cells/dco.spice``. Each terminal is mapped to its net in the deck, for
example ``xdco.xcore.sa5`` inside a cell or ``outp`` at a port. A transistor with other than
four nodes, a cell that the netlist lacks or a transistor model that the bench does not know
stops the bench.

The ``stress`` pass runs each of the eight codes below as its own transient from an operating
point. The record holds every terminal net and lasts 1 ns, about three cycles. It starts 60 ns
after the operating point in the ``stress`` bench, which has no band passes before it. Where the
band passes have left presets for the same band and fine code (both passes in one run, without
``--only``), it starts 40 ns after it, three time constants of the slowest bias behind a plate
(the switch nodes of bits 0 to 3).

.. list-table:: Codes of the device voltage
   :header-rows: 1

   * - Coarse
     - Fine
     - Proportional units
   * - 0 and 63
     - 0 and 255
     - 0 and 8

For every transistor and every pair of terminals (gate to source, gate to drain, drain to
source, gate to bulk, drain to bulk, source to bulk) the bench takes the largest absolute
difference over the record. ``max_device_v`` is the largest of these over all codes. A net that
is missing from the record stops the bench, so no transistor is left out. Comment lines give the
worst device and pair of every code, and the largest forward bias of a drain or source junction
(positive when a junction conducts, negative when every junction stays reverse-biased).

Temperature drift
-----------------

After the band passes, one more ngspice process runs band 32, fine code 128 and four units at
-40, 27 and 125 °C, at the corner's process and supply, each from an operating point with 60 ns of warm-up and an
8 ns window. ``option temp`` is set after each ``reset``, because a reset restores the header's
``.temp``. The tail current is the mean drain current of the core's transistors that join
``tail`` to vss over the window (``@m...[id]``, which includes the merged fingers' ``m``), and
it must lie between zero and the DCO's supply current, so a failed measure stops the bench. The
frequency is read from the window as in the band passes. These figures are printed beside the
rows and gate nothing.

The tail's gate is filtered with a time constant of tens of microseconds, so in 68 ns the tail
current and the frequency still follow the operating point that the preset of the tail node
sets. The band passes leave no preset for band 32, fine code 128 and four units, so the drift
runs start from the deck's first preset. While the stress pass ran in the same process, they
started from the values that its last code (band 63) left: the tail then read 0.9 to 3.1 %
lower and band 32 4 to 11 MHz higher than in the clean-clone CI run of commit 9e696dd. The
figures show the drift's direction and size at one start, not the settled tail.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Limit
   * - ``fmin_ghz``
     - every coarse, fine and proportional bit at 1
     - at most 3.12
   * - ``fmax_ghz``
     - every bit at 0
     - at least 3.28
   * - ``band_overlap_pct``
     - smallest of (f(b+1, 0) - f(b, 255)) over the smaller fine range of bands b and b+1
     - at least 25
   * - ``fine_step_khz``
     - largest f(n) - f(n+1) over the carry pairs of bands 63, 32 and 0
     - at most 150
   * - ``fine_min_step_khz``
     - smallest f(n) - f(n+1) over the same pairs
     - at least 0
   * - ``band_step_mhz``
     - mean band step at the middle of the fine range
     - none
   * - ``fine_lsb_khz``
     - fine range of band 32 over 255
     - none
   * - ``prop_unit_khz``
     - band 32, fine code 0, (f with no unit - f with 8 units) / 8
     - none
   * - ``prop_unit_min_khz``, ``prop_unit_max_khz``
     - smallest and largest drop from k to k + 1 units, k = 0 to 7, at the same code
     - none
   * - ``units_per_lsb_ratio``, ``units_per_lsb``
     - smallest f(n) - f(n+1) over the carry pairs of band 32 against the largest unit, and
       the GEAR_TRK.units_per_lsb that it gives (``doc/blocks/loop_model.rst``)
     - none
   * - ``window_agreement_khz``
     - largest difference between the two halves of a carries window
     - none
   * - ``max_device_v``
     - largest voltage across two terminals of a 1.8 V transistor, eight codes (``stress`` bench)
     - at most 1.95 (``device_voltage``)
   * - ``tail_ma_m40``, ``tail_ma_27``, ``tail_ma_125``
     - tail current of band 32, fine 128, four units at -40, 27 and 125 °C (mA)
     - none
   * - ``f_ghz_m40``, ``f_ghz_27``, ``f_ghz_125``
     - frequency of the same code at the same temperatures
     - none

Lines starting with ``#`` give the steps used, the step of every pair in each band, any carries
window whose halves differ by over 5 kHz, and the CPU time of each pass. ``--plot`` also writes
``doc/img/dco_tuning.png`` with the 64 band lines between fine codes 0 and 255 and the measured
carry codes of bands 63, 32 and 0. The sign-off run does not pass it.

Precision
---------

The carry steps of band 0 at ff_cold were run again with twice the settling (20 ns plus 10 ns
per ln of the jump) and 16 ns windows. Every step agreed with the bench within 1.6 kHz. Bands 24
to 39 were run as a pass of their own with 16 ns and with 50 ns after the operating point, at
ss_hot and at ff_cold. The overlaps agreed within 0.2 % of the fine range, except the first pair
of the ff_cold pass (0.55 %), whose presets had not yet been handed on from a neighbour. The
smallest overlap at ff_cold, bands 31 and 32, read 26.45 % and 26.49 %. Band 0 carries at
reltol 1e-6 in place of 1e-5 agreed within 0.4 kHz, and at 1e-4 moved by up to 10 kHz. The run
at half the step has not been repeated on the present bench.

Results
-------

With the resized proportional unit (2.55 µm shunt) the bench ran at tt and ss_hot at commit
b915ffd (``signoff sim signoff/pll.toml dco --corner CORNER``, core extracted). Every ``dco``
row is met there. The unit figures below were taken again from the lines that the run printed,
with the two steps either side of the four-unit code taken as their mean
(``doc/failures/dco_bench_unit_order.md``, commit fa3da13). The first ff_cold run stopped on
that step. The ff_cold column is the run again on commit 7ac9add, which met every row too;
its device voltage of 1.928 V is the closest to the 1.95 V limit. Band 32 falls by about
0.42, 0.40 and 0.32 MHz a degree from −40 to 125 °C at tt, ss_hot and ff_cold.

.. list-table:: dco bench, core extracted, resized unit
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``fmin_ghz``, ``fmax_ghz``
     - 2.9009, 3.4664
     - 2.8526, 3.4827
     - 2.9220, 3.4013
   * - ``band_overlap_pct``
     - 52.29
     - 49.32
     - 59.15
   * - ``fine_step_khz``, ``fine_min_step_khz``
     - 118.09, 46.09
     - 120.69, 50.65
     - 115.77, 44.25
   * - ``fine_lsb_khz``
     - 76.28
     - 77.88
     - 71.71
   * - ``prop_unit_khz``, smallest and largest unit (kHz)
     - 17.62, 16.51, 19.07
     - 15.86, 14.94, 16.53
     - 20.25, 18.41, 22.27
   * - smallest step of band 32, ``units_per_lsb_ratio``, ``units_per_lsb``
     - 59.4 kHz, 3.11, 3
     - 67.4 kHz, 4.08, 4
     - 61.8 kHz, 2.77, 3
   * - ``max_device_v``
     - 1.840
     - 1.751
     - 1.928
   * - band 32 at −40, 27 and 125 °C (GHz)
     - 3.1777, 3.1462, 3.1084
     - 3.1896, 3.1610, 3.1240
     - 3.1328, 3.1084, 3.0797
   * - ngspice CPU (s)
     - 1115
     - 1075
     - 1090

The figures below come from ``signoff sim signoff/pll.toml dco --corner CORNER`` at commit
230554b, three corners run side by side, with ``dco_core`` extracted from its drawing (the
degenerated 1452/2 µm tail, the pair's nfets on the tail in an isolated p-well, fixed plates of
3 µm), the fine bank's gates on vcm and the threshold-referenced ``dco_bias``.

.. list-table:: dco bench, core extracted, commit 230554b
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``fmin_ghz``
     - 2.8962
     - 2.8496
     - 2.9149
   * - ``fmax_ghz``
     - 3.4567
     - 3.4759
     - 3.3868
   * - ``band_overlap_pct``
     - 46.55
     - 47.22
     - 54.02
   * - ``fine_step_khz``
     - 109.0 (band 0, at code 2)
     - 114.3
     - 106.0
   * - ``fine_min_step_khz``
     - 42.76
     - 50.55
     - 36.25
   * - ``band_step_mhz``
     - 8.618
     - 9.626
     - 7.219
   * - ``fine_lsb_khz``
     - 70.82
     - 74.49
     - 63.51
   * - ``prop_unit_khz``
     - 9.417
     - 8.633
     - 10.17
   * - ``window_agreement_khz``
     - 3.78
     - 6.35
     - 8.40
   * - ``max_device_v``
     - 1.841 (gate to source of bit 0's switch, coarse 63)
     - 1.751 (the same)
     - 1.929 (gate to bulk of bit 5's switch, coarse 63)
   * - worst in ``dco_fine_bank``, in ``dco_bias``
     - 1.823, 1.800
     - 1.724, 1.710
     - 1.915, 1.890
   * - largest forward junction bias (V)
     - +0.065 (drain of a pair pfet above vdd)
     - +0.049 (the same)
     - +0.080 (the same)
   * - ``tail_ma_m40``, ``tail_ma_27``, ``tail_ma_125``
     - 4.565, 4.713, 4.803
     - 3.955, 4.104, 4.195
     - 5.301, 5.483, 5.628
   * - ``f_ghz_m40``, ``f_ghz_27``, ``f_ghz_125``
     - 3.1705, 3.1397, 3.1026
     - 3.1842, 3.1560, 3.1196
     - 3.1232, 3.1001, 3.0726
   * - ngspice CPU (s)
     - 1132
     - 1074
     - 1085

With the pair's nfets on the tail, the largest voltage in the core is a coarse switch's gate on
its code line at vdd, with a few tens of mV of the tank's swing coupled onto the line. The
figures of the earlier core (commit 1ddc6ac, ss_hot from dd95da3, whose netlists differ only in
a comment, with the undegenerated tail and the pair's bulk on vss) follow.

.. list-table:: dco bench, core extracted, commits 1ddc6ac and dd95da3
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``fmin_ghz``
     - 2.8640
     - 2.8112
     - 2.9002
   * - ``fmax_ghz``
     - 3.3734
     - 3.3649
     - 3.3541
   * - ``band_overlap_pct``
     - 32.68
     - 42.41
     - 47.26
   * - ``fine_step_khz``
     - 136.8 (band 0, 191 to 192)
     - 118.1 (band 0, 191 to 192)
     - 183.8 (band 0, 191 to 192), missed
   * - ``fine_min_step_khz``
     - 38.01
     - 44.26
     - 31.30
   * - ``band_step_mhz``
     - 7.876
     - 8.534
     - 6.996
   * - ``fine_lsb_khz``
     - 62.80
     - 66.66
     - 56.66
   * - ``prop_unit_khz``
     - 10.02
     - 9.384
     - 10.19
   * - ``window_agreement_khz``
     - 21.1
     - 13.1
     - 32.9
   * - ``max_device_v``
     - 1.865 (gate to bulk of a pair nfet, coarse 0)
     - 1.763 (gate to bulk of a pair nfet, coarse 0)
     - 1.965 (gate to bulk of a pair nfet, coarse 0), missed
   * - worst in ``dco_fine_bank``
     - 1.814 (bit-4 sd line 14 mV beyond a rail)
     - 1.722 (bit-6 sd line 12 mV past a rail)
     - 1.912 (bit-4 sd line 22 mV above vdd, drain to bulk of its varactors)
   * - largest forward junction bias
     - +0.065 (drain of a pair pfet above vdd)
     - +0.053 (drain of a pair pfet above vdd)
     - +0.075 (the same)
   * - ``tail_ma_m40``, ``tail_ma_27``, ``tail_ma_125``
     - 4.459, 4.647, 4.753
     - 3.927, 4.091, 4.169
     - 5.223, 5.450, 5.618
   * - ``f_ghz_m40``, ``f_ghz_27``, ``f_ghz_125``
     - 3.1249, 3.0894, 3.0520
     - 3.1212, 3.0906, 3.0567
     - 3.1016, 3.0651, 3.0306
   * - ngspice CPU (s)
     - 1214
     - 1390
     - 1239

The largest voltage sits on the cross-coupled pair, whose tank node peaks 65 to 75 mV above vdd
where the pfet's drain junction catches it, so a pair nfet sees that peak from gate to bulk. At
ff_cold (vdd 1.89 V) it is 1.965 V. The fine bank's own worst is the sd line of bit 4, whose
minimum driver lets its 16 varactors pull it 14 to 22 mV past the rail. The integral gate nodes
swing 0.28 to 1.61 V at tt and 0.20 to 1.62 V at ff_cold, the proportional gate nodes 0.72 to
1.15 V, and the bit-5 coarse switch node at coarse 0 swings 0.29 to 1.60 V and 0.20 to 1.62 V.
The varactors' junctions stay reverse-biased. The largest forward bias in the fine bank is that
bit-4 line 22 mV above vdd at the drain of its driver's pfet, and in the core an on switch's
nodes dip 37 to 43 mV below ground at coarse 63.

The fine steps of these runs are not settled. Windows after the large jumps to the carries 127,
191 and 223 differ by 10 to 33 kHz between their halves, always in the direction of a step that
is still growing, and those carries give the largest steps. Band 0 at ff_cold was run again on
the cells of commit ebce271 (series MIM 14.4 µm, ``dco_bias`` of commit ba0e7cb) through
``dco.frequencies`` with the bench's windows and step (codes 0, 1, 127, 128, 191, 192, 223,
224), once as in the bench and once with vcm held by a 0.93 V source inside a copy of
``dco_bias``:

.. list-table:: Band 0 steps at ff_cold, bench windows (kHz)
   :header-rows: 1

   * - Step
     - vcm from ``dco_bias``
     - vcm held at 0.93 V
   * - 0 to 1
     - 68.4
     - 71.8
   * - 127 to 128
     - 193.6
     - 83.2
   * - 191 to 192
     - 187.6
     - 83.3
   * - 223 to 224
     - 151.7
     - 82.5
   * - largest difference of the halves
     - 34.8
     - 4.3

With vcm held, every carry step is close to the first one and the windows agree, so the large
steps come from vcm, which moves when the fine code changes and recovers slowly. A 2 pF MIM from vcm to vss in the fine bank cut the carry
steps to 148 to 160 kHz and the halves to 22 kHz at most, and gate resistors of 3 µm in place of
10 µm changed nothing. The bench's waits follow the gate nodes' time constant and are not
meant to cover a bias that recovers over hundreds of nanoseconds. The same slow vcm also puts
``fine_lsb_khz`` and ``prop_unit_khz`` in doubt, since both are read across jumps of 255 codes
and 8 units.

On the cells of commit 1ddc6ac (series MIM 15 µm) with vcm held the same way, the same band 0
codes at ff_cold gave 73.0, 85.5, 86.2 and 85.8 kHz with halves within 4.0 kHz, and band 32 at
tt gave an LSB of 61.74 kHz and a unit of 8.51 kHz (halves within 3.2 kHz), against 62.80 and
10.02 kHz in the bench.

Each corner took 20 to 23 minutes of ngspice CPU, of which the ``extremes`` pass took 113 to 116 s. A
``reset`` drops the save list, so every run names the vectors it keeps again. This is needed for
the tail current, and it did not change the CPU time of the band passes (``bands_low`` of the
ebce271 run at tt, 284 s with the list and 288 s without).

The figures of the schematic below were made before the core was drawn, with the proportional
divider of ``dco_fine_bank`` at 2 µm series and 3.8 µm shunt MIM and the fine bank's gates at vdd.

.. list-table:: dco bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``fmin_ghz``
     - 2.8875
     - 2.8248
     - 2.9184
   * - ``fmax_ghz``
     - 3.5246
     - 3.5144
     - 3.4893
   * - ``band_overlap_pct``
     - 39.78
     - 35.96
     - 26.45
   * - ``fine_step_khz``
     - 127.1
     - 128.9
     - 117.0
   * - ``fine_min_step_khz``
     - 37.5
     - 39.3
     - 34.1
   * - ``band_step_mhz``
     - 9.83
     - 10.65
     - 8.81
   * - ``fine_lsb_khz``
     - 64.7
     - 67.3
     - 58.5
   * - ``prop_unit_khz``
     - 8.22
     - 7.50
     - 8.34
   * - ``window_agreement_khz``
     - 1.7
     - 1.7
     - 2.6
   * - band ends run again at 6.1881 ps
     - 24
     - 20
     - 28
   * - step of the carries of bands 63, 32, 0 (ps)
     - 6.25, 6.2839, 6.25
     - 6.25, 6.25, 6.2856
     - 6.25, 6.25, 6.1908
   * - ngspice CPU (s)
     - 739
     - 618
     - 713

Every row is met at every corner. The largest step is the carry from 15 to 16 in band 0 at each
corner, and the smallest is among the pairs from 251 to 255 of band 63. The smallest overlap is
between bands 31 and 32 at tt and ff_cold and between bands 60 and 61 at ss_hot. Each corner
takes 10 to 12.5 minutes of CPU, of which the two passes of band ends are about half.
``doc/img/dco_tuning.png`` was drawn by the bench's plot code from the records of the tt run.
