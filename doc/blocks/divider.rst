Divider path
============

The divider path turns the DCO's differential tank voltage into the 100 MHz divided clock that
``bbpd_saff`` samples. ``div_buf`` takes outp and outn through coupling capacitors and makes a
rail-to-rail single-ended clock. ``div32`` divides that clock by 32 in five TSPC toggle stages
and delivers it as the complementary pair out and outb. The third stage's output is
brought out as d8 (400 MHz at lock), which the band search counts. ``div_buf`` is not part of
``div32``, so the parent that joins them carries the wire between them.

``div32`` has an active-low reset, ``rst_n``. While it is low, stage 3 holds q low and the
other stages hold q high with the input clock running, and the logic releases it on a
reference edge when acquisition starts. out first rises 28 input cycles after the release and
every 32 cycles after that, so the first divided edge lands close to the next reference edge
and the first phase error of the loop is set by design rather than by the tank's start-up.

Every figure on this page comes from schematic simulations in ngspice with the kit's models.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Function
   * - ``div_buf``
     - inp inn out vdd vss
     - AC-coupled self-biased inverter pair, rail-to-rail clock on out, in phase with inp
   * - ``div2_tspc``
     - clk rst_n q qb vdd vss
     - TSPC divide-by-2, toggles on the rising edge of clk, q held high while rst_n is low
   * - ``div2_tspc_clear``
     - clk rst_n q qb vdd vss
     - as ``div2_tspc``, but q held low while rst_n is low
   * - ``div_out``
     - in out outb vdd vss
     - phase splitter, out in phase with in and outb its complement
   * - ``div32`` (parent)
     - clk rst_n d8 out outb vdd vss
     - five toggle stages in series sharing rst_n (stage 3 ``div2_tspc_clear``, the others
       ``div2_tspc``), and one ``div_out``

Input buffer
------------

Each tank node drives a 4 µm × 4 µm MIM capacitor (about 32 fF) into the gate of an inverter
that is biased at its own switching threshold by a res_high_po feedback resistor (0.35 µm ×
20 µm). The two input inverters are joined by a weak cross-coupled pair, so each crossing is
set by both tank nodes. The clock is taken from the inn side through a 2/4 µm and a 3/6 µm
inverter (nfet/pfet widths). An identical 2/4 µm inverter hangs on the inp side with its
output left open, so both input inverters see the same load.

The tank sees the coupling capacitor in series with the gate, and the inverter output feeds
back through the resistor and the gate-drain capacitance with a delay that is a sizeable part
of a cycle. The delayed feedback cancels most of the gate capacitance and appears mostly as a
parallel resistance, so the large-signal figures below are the ones that load the tank. They
are the fundamental of the current into inp divided by the fundamental of the voltage at inp,
integrated over 64 whole cycles. With a plain 10 fF capacitor and 20 kΩ resistor in place of
``div_buf`` at tt, the same measurement returned 10.01 fF and 20.0 kΩ. The MIM plate
parasitics are not in the kit's model and are not included. In layout the bottom plate should
face the gate node rather than the tank.

Toggle stage
------------

``div2_tspc`` is built around a nine-transistor true single-phase flip-flop whose output node
x3 is fed back to its data input. The input latch (mp1, mp2, mn1) is transparent while clk is low, the
precharged stage (mp3, mn2, mn3) evaluates on the rising edge, and the output stage (mp4, mn4,
mn5) writes the inverted state to x3. Because x3 is a dynamic node while clk is low, it carries
only a 0.5/0.84 µm inverter, which makes qb. A 1/2 µm inverter makes q from qb and clocks the
next stage. Stage 3 of ``div32`` uses ``div2_tspc_clear``, which differs only in its reset, and
the other four use ``div2_tspc``, so the later stages are larger than they need to be.

Reset
-----

Each stage inverts ``rst_n`` locally into ``reset``. In ``div2_tspc``, while ``reset`` is high,
mnr holds x2 low and mpr, which sits in series with the precharge device mp3, cuts the
precharge. With x2 low, mp4 holds x3 high and mn5 is off, and x3 high holds x1 low through mn1
with mp1 off. Every storage node is driven in both clock phases, no two devices fight, and the
stage draws no static current. Only the internal stack nodes (n1 to n4), which drive no gate, float
for part of a cycle. The held state (x1 low, x2 low, x3 and q high) is the state a stage is in
just after a rising clk edge. A stage released with clk high therefore does nothing until its
clk falls and rises again, and a stage released with clk low precharges x2 and toggles on the
next rising edge.

``div2_tspc_clear`` holds q low instead. While ``reset`` is high, mnr1 holds x1 low and
mpr, at the supply end of the input latch's pull-up stack, cuts that stack. mpr2, driven by
``rst_n`` directly, holds x2 high, and mnr3 holds x3 low with mp4 off. mn1 is off because x3 is
low, and the evaluate path is off because x1 is low, so again no two devices fight in either
clock phase. The held state (x1 low, x2 high, x3 and q low) is the state just after a rising clk
edge that leaves q low, so this stage also makes no edge when it is released with clk high. A
short transient of the cell alone at tt, which is not kept as a bench, drew about 1 nA from its
supply in reset with clk held low or high, and q stayed below 5 mV while clk ran.

The five q outputs form a ripple counter that counts down, because each stage toggles on the
rising edge of the stage before it. With q1 as the least significant bit, the reset state is 27
(q3 low, every other q high). out rises when the count wraps from 0 to 31, which is 28 clk edges
after the release and every 32 edges after that, and out falls 12 edges after the release. d8 is
low during reset, rises after 4 edges and then toggles every 4 edges. Stages 2, 3 and 5 see a
static high clock during reset and stage 4 a static low clock. Stage 4 therefore precharges x2
at the release and toggles on the first rising edge of d8, which is the count from 24 to 23 and
so a real edge of the counter. The first rising edge of q1 comes one input cycle after the first
edge that stage 1 takes, so the skew of ``rst_n`` along the five stages only has to stay well
below one input cycle. Stage 1 alone sets the phase.

The reset state sets where the first divided edge lands. With every stage held high (state 31),
out first rose 32 input cycles after the release, and the release flop, the buffer and the
ripple from clk to out put the first edge 1.30 to 1.61 ns after the next reference edge at tt
(``doc/failures/div_reset_first_edge_late.md``). State 27 takes 4 input cycles (1.25 ns) out of
the first period, which puts the edge 0.05 to 0.36 ns after the next reference edge at tt, near
the detector's balance point of about +42 ps. Only stage 3 is changed, because a clear stage 2
or 4 would move the edge by 2 or 8 cycles, and stage 1 runs at the full input rate and keeps
the cell whose toggle margin was measured.

Stage 1 takes the first clk edge that rises more than about 160 ps (tt) after ``rst_n``
crosses vdd/2 at the port (222 ps at ss_hot, 116 ps at ff_cold). Near that boundary x2 is only partly
precharged when clk rises, and the first toggle of q1 can come up to 257 ps late (tt) but still
resolves before the next clk edge. In a window of about 0.02 ps at the boundary (tt), stage 1
loses one input edge instead, and the first divided edge comes one input cycle late
(``doc/failures/div_reset_lost_edge.md``).

The release is driven by a kit flip-flop clocked by the reference and a kit buffer
(``sky130_fd_sc_hd__dfxtp_1`` and ``sky130_fd_sc_hd__buf_2`` in ``div_reset_tb``). ``rst_n``
presents 12.5 to 12.6 fF at the ``div32`` port, which includes the 4 fF wire estimate along the
stages (``div_reset_tb``, schematic, all corners).

Parent and output splitter
--------------------------

In ``div32`` each stage is clocked by the previous stage's q, d8 is stage 3's q, and stage 5's
q drives ``div_out``. ``div_out`` makes out through two inverters and outb through an always-on
pass gate and one inverter, with a cross-coupled pair (0.6/1.0 µm) between the two middle
nodes. The 3/1.3 µm output inverters drive the detector input and its wire. The parent
carries wire estimates as plain capacitors (cw_clk, cw_rst 4 fF, cw_q1, cw_q2, cw_q4 3 fF,
cw_q5 2 fF, cw_d8, cw_out, cw_outb 5 fF), which are removed once the block is drawn.

Devices
-------

All devices have L = 0.15 µm. Widths are in µm.

.. list-table:: ``div_buf``
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - Xcp, Xcn (cap_mim_m3_1)
     - 4 × 4
     - large against the gate, small on the tank
   * - Xrp, Xrn (res_high_po)
     - 0.35 × 20
     - self-bias, high-pass corner far below 2.89 GHz
   * - mn1p/mp1p, mn1n/mp1n
     - 1.0 / 2.0
     - drive for the taper within the tank load budget
   * - mnxp/mpxp, mnxn/mpxn
     - 0.42 / 0.42
     - weak cross-coupling
   * - mn3/mp3, mn3d/mp3d
     - 2.0 / 4.0
     - taper, dummy copy on the inp side
   * - mn5/mp5
     - 3.0 / 6.0
     - first stage clock and its wire

.. list-table:: ``div2_tspc``
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - mp1, mp2 / mn1
     - 2.0, 2.0 / 1.0
     - stacked pull-up of the input latch
   * - mp3 / mn2, mn3
     - 1.5 / 2.0, 2.0
     - precharge and stacked evaluate
   * - mpr
     - 3.0
     - cuts the precharge in reset, wide to keep the stack fast
   * - mnr
     - 0.42
     - holds x2 low in reset, minimum to keep x2 light
   * - mp4 / mn4, mn5
     - 2.0 / 2.0, 2.0
     - output stage, stacked pull-down
   * - mn6/mp6
     - 0.5 / 0.84
     - light load on the dynamic node x3
   * - mn7/mp7
     - 1.0 / 2.0
     - next stage's clock
   * - mni/mpi
     - 0.42 / 0.84
     - reset inverter, static load, small input

``div2_tspc_clear`` has the same mp1 to mp7, mn1 to mn7, mni and mpi as ``div2_tspc``, with mp3
tied to the supply, and these reset devices:

.. list-table:: ``div2_tspc_clear``
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - mpr
     - 2.0
     - cuts the latch pull-up in reset, at the supply end to keep x1 light
   * - mnr1
     - 0.42
     - holds x1 low in reset
   * - mpr2
     - 0.42
     - holds x2 high in reset
   * - mnr3
     - 0.42
     - holds x3 low in reset, minimum on the dynamic node

.. list-table:: ``div_out``
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - mn1/mp1
     - 0.5 / 1.75
     - delay matched to the pass gate
   * - mnt/mpt
     - 0.55 / 1.75
     - delay matched to the inverter
   * - mnx1/mpx1, mnx2/mpx2
     - 0.6 / 1.0
     - pulls the two crossings together
   * - mn2/mp2, mn3/mp3
     - 1.3 / 3.0
     - detector input and wire

Testbenches
-----------

``benches/div_tb.sp`` drives ``div_buf`` from a 3.2 GHz differential sine centred at vdd/2
through 200 Ω a side, with 0.5 V and then 0.8 V peak a side in the same ngspice process. The
buffer clocks ``div32``. out and outb are each loaded by a 3 fF MIM capacitor in place of the
detector's input pair, which was not available, and d8 by another in place of the counter's
clock pin. The buffer and the divider have separate supplies. ``rst_n`` is held low through the
operating point and released at 1 ns through 1 kΩ
(``doc/failures/div_reset_operating_point.md``). The run is 50 ns with a 6.25 ps step (50
points a cycle), and everything is measured after 18 ns over two periods of out. Skew is the
time from out crossing vdd/2 to outb crossing vdd/2 in the opposite direction, for the rising
and the falling edge of out. Rise and fall times are 10 to 90 %.

``benches/div_toggle_tb.sp`` steps the input frequency with ``alterparam`` in one ngspice
process, at 0.2 GHz and then from 3.0 to 6.0 GHz in 0.25 GHz steps, each for 40 input cycles.
Two copies of the first stage run side by side, each loaded by a second stage and the parent's
wire estimates. One is clocked by a 30 ps-edge rail-to-rail pulse through 50 Ω. The other is
clocked by ``div_buf`` from a 0.5 V peak sine through 200 Ω a side. ``rst_n`` is released at
50 ps. A step passes when the stage output shows exactly 10 periods in 20 input cycles (the
measured ratio within 0.01 of 2, where one missed edge shifts it by 0.1) and swings below 10 %
and above 90 % of vdd. The highest toggle frequency is the last step of the unbroken passing
run from 3.0 GHz. The 0.2 GHz step checks that the dynamic nodes hold at the clock rate of the
fifth stage.

``benches/div_reset_tb.sp`` clocks ``div32`` from ``div_buf`` and the same 0.5 V peak tank
stand-in as ``div_tb``, with the same loads. A 100 MHz reference with 50 ps edges through 50 Ω
clocks a kit ``sky130_fd_sc_hd__dfxtp_1``, whose D input rises 5 ns before the release edge at
21 ns. Its Q drives a kit ``sky130_fd_sc_hd__buf_2``, a 20 fF wire estimate and ``rst_n``, so
the divider is held in reset for about 20 ns with its clock running. The reference is shifted
against the input clock in 16 steps over one input cycle, and then halved six times around the
phase at which the first out edge moves by one input cycle, all in one ngspice process with
``alterparam``. The delay is taken from the reference crossing vdd/2 at the flop's clock pin to
the first rising crossing of out. Each out edge is traced back through q5, q4, d8, q2 and q1
to the clk edge that wrapped the counter, taking at each stage the last rise of its clock
before its own rise. The first period is counted in clk edges from the first clk rise after
``rst_n`` crosses vdd/2, so it reads 29 where that rise comes too soon after the release for
stage 1 to take it (``doc/failures/div_reset_count.md``). A phase passes when:

* q1, q2, q4 and out stay above 90 % of vdd and d8 below 10 % over the last 9 ns of the reset,
* the first out edge follows 28 or 29 clk edges as above,
* the second period holds exactly 32 clk edges and lasts 32 input cycles to within 0.1, and
* the delay from the wrapping clk edge to out is the same for both edges to within 5 ps.

Over the run, every phase that counts 29 must have its first clk rise sooner after the release
than every phase that counts 28. A missing or extra edge moves a count by one. A failed phase or measure makes ngspice exit
with status 1. The input capacitance of
``rst_n`` is the charge through a 0 V source at the ``div32`` port over 1.5 ns from the release
edge, divided by vdd.

Results
-------

All figures are schematic. ``div_tb`` figures, where the two amplitudes differ, are given as
0.5 V / 0.8 V peak.

.. list-table:: ``div_tb``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - input cycles per period of out
     - 32
     - 32
     - 32
   * - d8 period (ns)
     - 2.500
     - 2.500
     - 2.500
   * - out duty (%)
     - 48.7
     - 48.4
     - 48.9
   * - skew at out rising (ps)
     - 0.0
     - -3.9
     - 2.3
   * - skew at out falling (ps)
     - 2.0
     - 4.1
     - -2.0
   * - out rise / fall time (ps)
     - 59 / 42
     - 77 / 62
     - 47 / 31
   * - ``div_buf`` out low / high at 0.5 V peak (V)
     - -0.04 / 1.89
     - -0.04 / 1.81
     - -0.04 / 1.98
   * - ``div_buf`` out duty (%)
     - 48.1 / 47.8
     - 51.0 / 49.7
     - 46.9 / 46.9
   * - ``div_buf`` supply current (mA)
     - 0.38 / 0.41
     - 0.34 / 0.38
     - 0.43 / 0.44
   * - ``div32`` supply current (mA)
     - 0.27
     - 0.27
     - 0.28
   * - ``div_buf`` input capacitance, large signal (fF)
     - 0.7 / 1.5
     - 1.7 / 1.9
     - -0.1 / 1.4
   * - ``div_buf`` input parallel resistance (kΩ)
     - 18.0 / 15.0
     - 23.0 / 20.0
     - 11.9 / 11.5

The input capacitance, measured at inp, stays below 2 fF at every corner and amplitude, well
within the 10 fF allowed on each tank node. The inn side is built identically and carries the
same load. The parallel resistance of 11.5 kΩ or more per side is over 100 times the tank's own
parallel resistance (about 100 Ω per side at a Q of 10), so it lowers the tank Q by under 1 %.
Every ``div_tb`` figure is within 1 ps, 0.1 % and 0.01 mA of the figure recorded before the
reset was added. With ``div2_tspc_clear`` as stage 3, ``div_tb`` was rerun at tt and every
figure in the table repeated to the digits shown. It was not rerun at ss_hot or ff_cold.

.. list-table:: ``div_toggle_tb``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - highest toggle frequency, first stage on the pulse clock (GHz)
     - 6.0 or more
     - 5.5
   * - highest toggle frequency, first stage behind ``div_buf`` (GHz)
     - 5.75
     - 4.5
   * - division at 0.2 GHz, both copies
     - correct
     - correct

Behind ``div_buf`` at ss_hot the stage divides by 2.29 at 4.75 GHz and not at all from 5.0 GHz,
so the buffered path toggles 0.9 GHz above 3.6 GHz. Before the reset was added it reached
4.75 GHz at ss_hot and the top of the sweep at tt. At ss_hot the two reset devices cost about
the same: a cell without mnr and a cell without mpr each reached 4.5 GHz, and only the cell
without either reached 4.75 GHz. Neither a 5 µm mpr nor a 2 µm mp3 behind a 4 µm mpr
recovered the step. "6.0 or more" means that the top of the sweep passed. The toggle bench
was not rerun at ff_cold after the reset was added, and it was not rerun for the reset state
27, which left stages 1 and 2 unchanged.

.. list-table:: ``div_reset_tb``, 22 release phases a corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - phases passed
     - 21
     - 22
     - 22
   * - reference edge to ``rst_n`` at the ``div32`` port (ps)
     - 363
     - 485
     - 291
   * - reference edge to first out rising edge (ns)
     - 10.048 to 10.360
     - 10.558 to 10.871
     - 9.711 to 10.023
   * - first out edge after the next reference edge (ns)
     - 0.05 to 0.36
     - 0.56 to 0.87
     - -0.29 to 0.02
   * - spread over release phase (ps)
     - 312
     - 312
     - 312
   * - clk edges to the first out edge, then in the second period
     - 28 or 29, then 32
     - 28 or 29, then 32
     - 28 or 29, then 32
   * - first clk rise that stage 1 takes, after ``rst_n`` (ps)
     - 160
     - 222
     - 116
   * - wrapping clk edge to out (ps)
     - 1085
     - 1412
     - 864
   * - latest first toggle of q1 (ps)
     - 232
     - 242
     - 228
   * - ``rst_n`` input capacitance at the ``div32`` port (fF)
     - 12.5
     - 12.5
     - 12.6

The delay falls linearly with the release phase and jumps back by one input cycle where the
release meets a clk edge, so the spread at each corner is one input cycle. Over the three
corners the first out edge comes -0.29 to +0.87 ns from the reference edge one period after
the release, against the detector's balance point of about +42 ps at tt. The flop and buffer
account for 0.29 to 0.49 ns of the delay and the wrapping clk edge to out for 0.86 to 1.41 ns.
The detector decides 28 to 45 ps after its clock crossing, so the start error of the loop is
that much smaller.

The phase that failed at tt (163.879 ps) lost one input edge in stage 1 and put the first out
edge 0.67 ns after the next reference edge, with 30 clk edges counted. A scan of the same deck
at tt in 0.002 ps steps from 163.862 ps found the lost edge from 163.878 to 163.898 ps, with
correct counts on both sides and a first toggle of q1 up to 257 ps late just before the window.
``div32`` built only from ``div2_tspc`` (state 31) loses the edge in the same way at tt, at
166.373 and 166.378 ps. With that all-high ``div32`` the bench counted 33 and 32 clk edges at two
phases and failed, which checks that it catches a wrong reset state.

CPU time
--------

User seconds from ``/usr/bin/time`` for a whole run, model loading included, on a machine
shared with other runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - ``div_tb``, both amplitudes
     - 13.9
     - 13.1
     - 13.9
   * - ``div_toggle_tb``, 14 steps
     - 20.2
     - 19.0
     - not run
   * - ``div_reset_tb``, 22 phases
     - 211
     - 202
     - 221

Not run
-------

- The detector's real input pair loads out and outb only as a 3 fF capacitor each. The
  skew and edge figures must be rerun with a copy of the ``bbpd_saff`` input pair.
- ``div_buf`` was driven by a sine through 200 Ω, not by the DCO tank, so the frequency pull
  of its input capacitance on the tank was not simulated. The reset bench uses the same
  stand-in, so the tank's own phase at release was not simulated either.
- The reset was not simulated inside ``pll_analog`` or the closed loop, and its assertion
  while the divider runs was not checked for edges at out.
- The lost input edge at the release boundary was scanned at tt only. ss_hot and ff_cold met
  it at none of their 22 phases, which does not show that they are free of it.
- The highest toggle frequency of ``div2_tspc_clear`` was not measured. It divides correctly at
  800 MHz in ``div_tb`` (tt) and ``div_reset_tb`` (all corners).
- No mismatch run and no extracted netlist. Supply noise and jitter of the divider path were
  not simulated.
- The operating point at ff_cold needs dynamic gmin stepping. ngspice reports it as a note and
  the transient runs normally.
