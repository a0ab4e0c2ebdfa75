Reference buffer and bang-bang detector
=======================================

Circuit
-------

``ref_buf`` takes the 100 MHz CMOS reference and drives the reference clock net. It is a chain of
four inverters that taper by 4.7, 3.4 and 3.2 from stage to stage, so the output is in phase with the input and
the rising reference edge is also the rising edge at ``out``. The first inverter is small to keep
the load on the pad low. The output driver (19 µm nfet, 54 µm pfet) is sized for a rise under
50 ps at tt into the whole net, which is the ``bbpd_saff`` clock pin, the clock of the falling-edge
capture flop (``sky130_fd_sc_hd__dfrtn_1``), 22 code-register flops
(``sky130_fd_sc_hd__dfxtp_1``), the logic's clock port and about 60 fF of wire, some 150 fF in all.

``bbpd_saff`` is a StrongARM sense amplifier followed by a NAND SR latch. While ``clk`` is low,
four pfets precharge both outputs of the sense amplifier (``op``, ``on``) and both drains of the
input pair (``dp``, ``dn``). On the rising edge the clocked tail turns on, the input pair
(``inp`` from ``div32`` out, ``inn`` from ``div32`` outb) unbalances the two sides and the
cross-coupled pair regenerates, so one of ``op`` and ``on`` falls to ``vss``. The latch then holds
the decision through the low phase, while the sense amplifier is precharged again.

Two details differ from a textbook sense amplifier, and each one fixes a failure that was seen in
simulation.

* An always-on nfet (0.42 µm, gate at ``vdd``) joins ``dp`` and ``dn``. The divided clock is
  rail to rail and is still switching while the detector regenerates, so one input device turns
  fully off during the decision. Without this path the side whose input device is off cannot
  discharge and a late edge is read as early.
* Each sense-amplifier output reaches the latch through two inverters. The NAND inputs loaded
  ``op`` and ``on`` by an amount that depended on the stored state, which pulled the threshold
  toward the previous decision.

The detector decides after the clock pin crosses vdd/2, because the tail needs time to turn on
and the inputs are integrated over a short aperture. The decision instant is the skew at which
an input edge gives either decision with equal likelihood. It sits 35 ps after the clock crossing
at tt, 45 ps at ss_hot and 28 ps at ff_cold (Results). The loop locks the divided edge to this
instant, so the skew is a static phase offset between the reference and the divided clock and
does not enter the loop dynamics.

``q`` is 1 when the rising edge of the divided clock comes before the decision instant, which
means the divided clock is early. ``q`` drives the D input of the capture flop and nothing else.
``qb`` is unloaded.

Every device is a kit device. The sizes and their reasons are in ``cells/ref_buf.spice`` and
``cells/bbpd_saff.spice``.

.. list-table:: Ports of ``ref_buf``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``in``
     - input
     - 100 MHz CMOS reference
   * - ``out``
     - output
     - reference clock net, in phase with ``in``
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground

.. list-table:: Ports of ``bbpd_saff``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - reference clock from ``ref_buf``, decides on the rising edge
   * - ``inp``, ``inn``
     - input
     - divided clock and its complement (``div32`` out and outb)
   * - ``q``
     - output
     - 1 when the divided edge is early, held through the low phase
   * - ``qb``
     - output
     - complement of ``q``
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground

.. list-table:: Main devices of ``bbpd_saff`` (L = 0.15 µm)
   :header-rows: 1

   * - Device
     - W (µm)
     - Reason
   * - clocked tail
     - 2.0
     - fast turn-on, short aperture
   * - input pair
     - 2.0 each
     - offset and noise against the load on the divider
   * - always-on nfet between ``dp`` and ``dn``
     - 0.42
     - discharge path for both sides, small enough to keep the pair gain
   * - cross-coupled nfets and pfets
     - 1.0 each
     - regeneration
   * - precharge pfets
     - 0.84 (outputs), 0.42 (pair drains)
     - reset within the low phase
   * - output inverters
     - 0.42/0.84, then 0.64/1.26
     - state-independent load on ``op`` and ``on``
   * - NAND latch
     - 1.0 each
     - drives the capture flop D input

Testbenches
-----------

``benches/ref_buf_tb.sp`` drives ``in`` from a 100 MHz pulse source with 200 ps edges through
50 ohm. ``out`` is loaded by a copy of ``bbpd_saff``, one ``dfrtn_1`` and 22 ``dfxtp_1`` from the
kit's SPICE, one ``sky130_fd_sc_hd__clkbuf_4`` input standing for the logic's clock port, and a
60 fF MIM capacitor for the wire. ``ref_buf`` has its own supply source. The bench runs one
10.6 ns transient and measures the delay from ``in`` to ``out`` at vdd/2, the 10 to 90 % rise and
fall at ``out`` (the detector's clock pin) and the average supply current over one period.

``benches/bbpd_tb.sp`` drives ``clk`` through 50 ohm with a 50 ps linear ramp (40 ps from 10 to
90 %, close to the ``ref_buf`` edge). ``inp`` and ``inn`` come from complementary sources with
40 ps ramps, each through a 1.41 by 1.0 µm ``res_high_po`` of about 2 kohm, which stands for the
output resistance of a TSPC stage. ``q`` drives the D input of a kit ``dfrtn_1`` that is clocked
by ``clk``. Every run has two rising clock edges. The first one stores the opposite of the
expected decision, and the second one, at 4 ns, is the test edge, so every decision has to move
the latch. The inputs swap again at 6.5 ns, while ``clk`` is high, to check that the decision is
held, and the capture flop reads ``q`` on the falling edge at 9 ns. All runs take place in one
ngspice process with ``alterparam``, trap and a 1 ps step.

The bench first finds the decision instant by bisection over ±50 ps in 14 runs, once with ``q``
stored low and once with ``q`` stored high. The two results give the hysteresis, and their mean
is the threshold. It then runs input skews of ±50, ±5, ±1, ±0.2, ±0.05 and ±0.01 ps around that
threshold. A decision is counted right only if ``q`` moved to the expected value, reached 90 % of
its swing and was captured by the flop. The bench prints the clock-to-q delay (``clk`` at vdd/2 to
``q`` at vdd/2) and the settling time (to 90 % of the swing) of every run. The input capacitance
is the charge drawn through ``inp`` over a full input edge divided by the swing, once while
``clk`` is low and once while it is high. The supply current is the charge of one cycle times
100 MHz.

Results
-------

All figures are schematic simulations.

.. list-table:: ``ref_buf_tb``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - delay, rising (ps)
     - 245
     - 318
     - 187
   * - delay, falling (ps)
     - 257
     - 309
     - 216
   * - rise at the detector clock pin, 10 to 90 % (ps)
     - 42
     - 55
     - 32
   * - fall at the detector clock pin, 90 to 10 % (ps)
     - 37
     - 50
     - 27
   * - supply current (mA)
     - 0.055
     - 0.056
     - 0.055

Most of the delay is the 200 ps input edge. The rise exceeds 50 ps only at ss_hot, where no limit
was set.

.. list-table:: ``bbpd_tb``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - decision instant after the clock crossing (ps)
     - 35.1
     - 45.1
     - 27.5
   * - hysteresis (ps)
     - -0.006
     - -0.012
     - -0.006
   * - clock-to-q, ``q`` rising, early by 50 ps (ps)
     - 162
     - 217
     - 126
   * - clock-to-q, ``q`` falling, late by 50 ps (ps)
     - 197
     - 276
     - 150
   * - clock-to-q at ±0.01 ps (ps)
     - 337 / 379
     - 455 / 512
     - 247 / 276
   * - worst settling to 90 % (ps)
     - 402
     - 549
     - 292
   * - smallest skew decided right, early / late (ps)
     - 0.01 / 0.01
     - 0.01 / 0.01
     - 0.01 / 0.01
   * - wrong decisions in the sweep
     - 0
     - 0
     - 0
   * - input capacitance, ``clk`` low / high (fF)
     - 1.62 / 2.54
     - 1.61 / 2.49
     - 1.64 / 2.59
   * - supply current at 100 MHz (µA)
     - 5.4
     - 5.5
     - 5.4

Every decision is settled at least 4.4 ns before the falling edge at which the capture flop
samples ``q``. The hysteresis is within two bisection steps (0.006 ps each), so no memory of
the previous decision is resolved. The smallest skew of 0.01 ps is the smallest one in the sweep and
is set by the bisection step and the simulator's accuracy. In silicon the resolution is set by
device noise, which a transient run does not contain. The current is well under the 0.05 mA that
the power budget allows, because the detector switches only about 30 fF a cycle.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - ``ref_buf_tb`` (one transient, about 700 transistors)
     - 30 s
     - 29 s
     - 35 s
   * - ``bbpd_tb`` (40 transients)
     - 177 s
     - 179 s
     - 183 s

The times are user CPU seconds of the whole run, from ``/usr/bin/time``. The ``bbpd_tb`` runs
at all three corners shared the machine with other runs.

Not run
-------

* Input-referred offset from device mismatch was not simulated. With an assumed matching
  coefficient of 5 mV·µm, the 2.0 by 0.15 µm input pair has about 9 mV rms of offset, which the
  40 ps input edges turn into about 0.1 ps of static skew. It adds to the static phase offset and
  not to the jitter.
* The detector's input-referred noise (``.noise`` at the switching point) was not run, so the
  detector's share of the jitter budget is not yet backed by a simulation.
* The crossings of the corner ranges (slow and cold, fast and hot at low supply) were not run.
* The logic's clock port is taken as one ``clkbuf_4`` input, and the 60 fF of wire is one lumped
  MIM capacitor with no resistance.
* Both benches include the kit's standard-cell SPICE from ``/opt/pdk``, because ngspice does not
  expand an environment variable in ``.include``. A kit installed elsewhere needs that line
  changed.
