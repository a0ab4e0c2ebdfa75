clk_buf
=======

Circuit
-------

``clk_buf`` turns the DCO tank voltages into the CMOS sampling clock of the ADC.
Each tank node (``inp``, ``inn``) is AC-coupled through a 60 fF MIM capacitor into an inverter of
2/6 um. Each gate is biased through a 50 kohm ``res_high_po`` resistor from a replica of that
inverter, a diode-connected copy of it, so it rests at the inverter's trip point without a
resistor around the inverter itself. Both bias nodes carry 50 fF, so the tank's swing stays off
them.
The p side slices ``inp`` through five inverting stages into the 200 fF load at ``out``: the input
stage, a second stage of the same size, a third stage of 6/18 um, a NAND whose second input is the
squelch, and a 16/48 um driver. The n side slices ``inn`` through the same first two stages and a
2/6 um third stage, whose output ``a3n`` drives only the activity detector. The two tank nodes see
the same load, and only ``inp`` sets the edges at ``out``.

.. code-block:: text

   inp ─┤60 fF├─ gp ─[2/6]─ a1p ─[2/6]─ a2p ─[6/18]─ a3p ─[nand]─ a4p ─[16/48]─ out ── 200 fF
                 │                                           run ┘
                 └ 50 k ─ bp ─┬ switch ─ tripp  (replica, its trim on ctl)
                              └ switch ─ boff   (while squelched)
   inn ─┤60 fF├─ gn ─[2/6]─ a1n ─[2/6]─ a2n ─[2/6]─ a3n ─► edge pulses ─► idle ─► run
                 └ 50 k ─ boff ◄─ 5 % divider ◄─ tripn  (replica)    ready ◄─ RC ◄─ en
   out ─ 25 k, 100 fF ─ lpf ─► amplifier ◄─ ref
                                  └─► ctl ─ 10 k ─ 1 pF, preset to tripp while squelched

Inverter widths are nfet/pfet in um, at the minimum length. The pfets are three times the nfets,
because at ss and -40 C the pfet's threshold is about 0.9 V and it is the weaker device at full
swing. The input stage drives a fan-out of one, because at that crossing its trip point lies in
weak inversion and it could not slew a larger stage within a half cycle.

A slow duty loop trims the p-side replica. ``out`` is low-pass filtered (25 kohm, 100 fF) and
compared with a ``res_high_po`` divider near vdd/2 by a five-transistor amplifier. The amplifier
charges a 1 pF integrator through a 10 kohm zero resistor, and its output (``ctl``) drives an nfet
and a pfet beside the replica's own devices, a quarter of it. A higher ``ctl`` lowers the p-side
gate bias (``tripp``), and since ``out`` follows the inverse of ``gp``, it raises the duty cycle.
The trim moves ``tripp`` by 0.2 to 0.3 V either way. While squelched, the integrator is preset to
``tripp`` itself, where the trim devices act as diodes and the replica rests within 13 mV of the
input stage's trip point. The loop holds the average of ``out`` at the divider's level (0.896 V
at tt). The crossing duty cycle differs from the average by the asymmetry of the output edges,
about +0.8 % at tt (see Results).

The activity detector turns each rising edge of ``a3n`` into a pulse of three inverter delays,
which discharges the node ``idle`` against a 1.2 uA long-channel pfet. While the tank drives the
n side, ``idle`` stays low. The n side is biased 5 % below its trip point (43 to 52 mV at every
crossing) through a ``res_xhigh_po`` divider of 64 kohm and 1.16 Mohm hung on its replica, so with
a still tank its chain rests at the rails and gives no edge. A ratio offset in the replica gave
only 12 mV at ss and -40 C, where the trip point lies in weak inversion. When the edges stop,
``idle`` rises and the squelch acts:

* the NAND holds ``a4p`` high, so ``out`` is held low,
* the p-side gate bias is switched from ``tripp`` to the n side's offset bias ``boff``, so the p
  side also rests at the rails, and every gate stays near mid-rail with a running tank,
* the amplifier's bias and the reference divider are switched off,
* the integrator is preset to ``tripp``, so that the loop starts near its balance when the edges
  return.

The n side is not squelched, so the detector keeps watching the tank.

``en`` low switches off both replicas at their header and foot, grounds both bias nodes and forces
``idle`` high, so the squelch holds ``out`` low at once and no device carries a DC current. ``en``
also reaches the detector's discharge path through an RC delay (about 180 kohm and a 14 by 14 um
MIM capacitor). The squelch therefore stays on for 40 to 90 ns after ``en`` rises, which the
preset needs because the replicas have just been switched on. Without the delay a tank that
already runs would release the squelch at once, and the loop would start from the preset's
floating level.

An earlier cell self-biased each input inverter from its own output and joined the two first
stages with a cross-coupled pair. With a still tank it free-ran near 630 MHz
(``doc/failures/clk_buf_free_running.md``). The cell that followed, with four minimum-size stages,
a weak n-side second stage as the detector's offset and the squelch on the p-side gate bias, gave
no clock at ss and -40 C (``doc/failures/clk_buf_cold_swing.md``).

Every device is a kit device. The sizes and their reasons are in ``cells/clk_buf.spice``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - DCO tank nodes, 0.5 to 0.8 V peak a side at any common mode, 2.9 to 3.5 GHz
   * - ``en``
     - input
     - enable from the sequencer's DCO enable, active high
   * - ``out``
     - output
     - sampling clock into the ADC's 200 fF sampling-switch load
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground

.. list-table:: Operating states
   :header-rows: 1

   * - ``en``
     - Tank
     - ``out``
     - Supply current (tt)
   * - low
     - any
     - low
     - 8 nA with a still tank
   * - high
     - still, or too small to drive the n side
     - low
     - 216 uA
   * - high
     - running
     - clock, from 57 ns after ``en`` rises at tt
     - 3.21 mA at 3.2 GHz

Testbenches
-----------

``benches/clk_buf_tb.sp`` drives each input from a sine at vdd/2 common mode through 200 ohm, the
two sides in antiphase, and loads ``out`` with a 200 fF MIM capacitor to ``vss``. ``en`` is tied to
``vdd``. It runs five cases (3.2 GHz at 0.65 V peak, 2.9 and 3.5 GHz at 0.65 V, 3.2 GHz at 0.5 and
0.8 V). Each case is a 136 ns transient with trap and 5 ps steps. The first 120 ns are discarded
and the remaining 16 ns (46 to 56 cycles) are measured. ``benches/duty.py`` takes the duty cycle at
vdd/2 from the ``wrdata`` file over every full cycle. Rise and fall are 20 to 80 % of vdd at the
load, and the current is the mean supply current over the measured window.

``benches/clk_buf_start_tb.sp`` drives each input through a source resistance from a stand-in of
the tank, a 3.2 GHz sine whose amplitude is constant, grows by e every 10 ns from 3 mV to 0.65 V,
or falls to zero at 150 ns. ``en`` comes through 1 kohm with a 100 ps edge, and the load is the
200 fF MIM capacitor. Each case prints the toggles of ``out`` in a window (moves from below 20 %
to above 80 % of vdd or back, ``duty.py --activity``), the mean, lowest and highest level of
``out`` there, the duty cycle at vdd/2 when the tank runs and the mean supply current. The still
cases run at a 20 ps step, the others at 5 ps.

.. list-table:: Cases of ``clk_buf_start_tb``
   :header-rows: 1

   * - Case
     - Tank
     - ``en``
     - Window (ns)
   * - ``still_off``
     - still at vdd/2, 200 ohm
     - low
     - 50 to 400
   * - ``still_on``
     - still at vdd/2, 200 ohm
     - high
     - 50 to 400
   * - ``still_tank``
     - still at 1.1 V, 300 ohm
     - high
     - 50 to 400
   * - ``still_enable``
     - still at vdd/2, 200 ohm
     - rises at 100 ns
     - 150 to 400, and 10 to 90 before the rise
   * - ``growing``
     - grows from 3 mV, full from 54 ns
     - high
     - 200 to 250
   * - ``enable_running``
     - 0.65 V from the start
     - rises at 100 ns
     - 300 to 350, and 10 to 90 before the rise
   * - ``nominal``
     - 0.65 V
     - high
     - 150 to 200
   * - ``tank_stop``
     - 0.65 V, still from 150 ns
     - high
     - 200 to 300
   * - ``enable_falling``
     - 0.65 V
     - falls at 150 ns
     - 160 to 300
   * - ``swing_0p5``, ``swing_0p4``, ``swing_0p3``
     - 0.5, 0.4 and 0.3 V
     - high
     - 150 to 200

``growing`` also prints the first rising edge of ``out`` and the tank amplitude at that time,
``enable_running`` the delay from ``en`` to the first rising edge, and ``tank_stop`` and
``enable_falling`` the last falling edge after the tank stops or ``en`` falls. A case whose duty
cycle cannot be measured stops the deck with an error, so the swing cases run last.

``benches/clk_buf_mc_tb.sp`` places ten instances, each with its own source resistors and load and
``en`` tied to ``vdd``, in one deck at tt with ``MC_MM_SWITCH=1``. Each instance draws its own
device mismatch under the header's fixed seed (1). A loop of ``setseed`` and ``mc_source`` was
tried first and gave ten identical samples, because the header's ``.option seed=1`` is read again
on every reload.

``benches/clk_buf_cin_tb.sp`` is an AC analysis at the bias point with ``inp`` driven and ``inn``
held at vdd/2. With DC inputs the cell is squelched, so the figure is the input of the squelched
p side. The input capacitance is the imaginary part of the input admittance over 2πf.

The sign-off configuration runs ``clk_buf_tb`` as the ``clk_buf`` bench (``benches/block.py``,
which swaps the deck's include of the cell for the netlist it is given) at ss_hot's process,
supply and passives at -40 C, and its rows ``clk_buf_cold_0p5``, ``clk_buf_cold_0p65`` and
``clk_buf_cold_0p8`` hold the duty cycle at 0.5, 0.65 and 0.8 V a side to 47 to 53 %. ``make
crossings`` runs ``clk_buf_tb`` and ``clk_buf_start_tb`` at the 20 crossings of 1.71 and 1.89 V,
-40 and 125 C, tt, ss and ff transistors, and high and low passives with ss and ff
(``benches/crossings.py``), and writes ``doc/records/crossings_clk_buf.txt`` as the runs end. A
run misses where a duty cycle lies outside 47 to 53 %, where a still, disabled or stopped case
toggles, where a running case at 0.5 V or more gives fewer than 319 toggles in 50 ns, or where a
figure is missing. The cases of 0.4 and 0.3 V lie below the cell's input range and are printed
only.

Results
-------

All figures are schematic simulations of the cell of this note, run with
``python3 benches/spice.py DECK --corner CORNER`` at tt, ss_hot and ff_cold and with ``make
crossings`` at the 20 crossings (``doc/records/crossings_clk_buf.txt``).

.. list-table:: Still tank and enable, ``clk_buf_start_tb``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - toggles of ``out`` in every still case, while ``en`` is low, after the tank stops and after
       ``en`` falls
     - 0
     - 0
     - 0
   * - level of ``out`` in those windows (V)
     - 0.0000
     - 0.0000
     - 0.0000
   * - supply current, ``still_off`` (uA)
     - 0.008
     - 0.14
     - 0.002
   * - supply current, ``still_on`` and ``still_tank`` (uA)
     - 216
     - 205
     - 306
   * - first edge after ``en`` rises, ``enable_running`` (ns)
     - 56.7
     - 83.5
     - 40.0
   * - last edge after the tank stops, ``tank_stop`` (ns)
     - 0.43
     - 29.7
     - 0.31
   * - last edge after ``en`` falls, ``enable_falling`` (ns)
     - 1.47
     - 2.97
     - 0.80
   * - first edge of ``growing`` (ns), and the amplitude then (mV a side)
     - 46.0, 298
     - 49.0, 401
     - 43.1, 224

The amplitude at the first edge of ``growing`` is an upper bound, because the squelch waits for
several edges of the n side, and the tank grows by a third in 3 ns.

.. list-table:: Duty cycle at the 200 fF load (%)
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
     - 20 crossings
   * - ``clk_buf_tb``, 3.2 GHz, 0.65 V
     - 50.83
     - 50.37
     - 50.80
     - 50.10 to 51.73
   * - ``clk_buf_tb``, 2.9 GHz, 0.65 V
     - 50.80
     - 50.52
     - 50.71
     - 50.11 to 51.70
   * - ``clk_buf_tb``, 3.5 GHz, 0.65 V
     - 50.81
     - 50.32
     - 50.87
     - 50.15 to 51.71
   * - ``clk_buf_tb``, 3.2 GHz, 0.5 V
     - 50.48
     - 50.24
     - 50.57
     - 50.10 to 51.26
   * - ``clk_buf_tb``, 3.2 GHz, 0.8 V
     - 51.22
     - 50.61
     - 51.04
     - 50.20 to 52.04
   * - ``clk_buf_start_tb``, ``nominal``
     - 50.62
     - 50.35
     - 50.64
     - 50.12 to 51.24
   * - ``clk_buf_start_tb``, ``growing``
     - 50.59
     - 50.34
     - 50.60
     - 50.11 to 51.15
   * - ``clk_buf_start_tb``, ``enable_running``
     - 50.62
     - 50.32
     - 50.60
     - 50.11 to 51.49
   * - ``clk_buf_start_tb``, ``swing_0p5``
     - 50.42
     - 50.30
     - 50.50
     - 50.11 to 50.97
   * - ``clk_buf_start_tb``, ``swing_0p4``
     - 50.37
     - 50.31
     - 50.46
     - 50.03 to 50.82 where it runs, no edge (squelched) at ss, 1.71 V, -40 C, both passives
   * - ``clk_buf_start_tb``, ``swing_0p3``
     - 50.35
     - no edge (squelched)
     - 50.44
     - 49.99 to 50.76 where it runs, no edge (squelched) at 7 crossings

A clean 3.2 GHz clock gives 320 toggles in 50 ns. Every case with a duty cycle in the table gave
319 or 320, and at every crossing every still, disabled or stopped case gave none. The 0.4 and
0.3 V cases give either a clean clock or none: where the n side does not toggle, the squelch
holds ``out`` low.

.. list-table:: Edges and current at 3.2 GHz, 0.65 V, ``clk_buf_tb``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - rise, 20 to 80 % (ps)
     - 42.5
     - 55.8
     - 30.7
   * - fall, 80 to 20 % (ps)
     - 41.0
     - 58.3
     - 27.7
   * - supply current (mA)
     - 3.21
     - 3.13
     - 3.22
   * - supply current, 3.5 GHz (mA)
     - 3.46
     - 3.32
     - 3.49

Over the 20 crossings the supply current at 3.2 GHz and 0.65 V spans 2.67 mA (ss, 1.71 V,
-40 C) to 3.96 mA (ff, 1.89 V, 125 C).

Under mismatch (``clk_buf_mc_tb``, tt, ten samples) the duty cycle spans 50.40 to 50.99 %.

The small-signal input capacitance of the squelched p side at 3.2 GHz (``clk_buf_cin_tb``) is
9.00 fF at tt, 9.46 fF at ss_hot and 8.97 fF at ff_cold, in parallel with 21.7, 19.9 and
26.8 kohm.

.. list-table:: CPU time
   :header-rows: 1

   * - Bench
     - Corner
     - Time (``/usr/bin/time``, user)
   * - ``clk_buf_start_tb``, twelve cases
     - tt, ss_hot, ff_cold
     - 248 s, 234 s, 265 s
   * - ``clk_buf_tb``, five cases
     - tt, ss_hot, ff_cold
     - 80 s, 76 s, 85 s
   * - ``clk_buf_mc_tb``, ten instances
     - tt
     - 323 s
   * - ``make crossings``, 40 runs on 8 workers
     - 20 crossings
     - 956 s of wall time (commit 3013b2d)

Limitations
-----------

The cell draws 3.21 mA at tt against 2.30 mA for the cell before it, and 216 uA with ``en`` high
and a still tank against 64 uA, because the replicas are full copies of the input stage and
five stages drive the load. Its input capacitance rose from 3.95 to 9.0 fF a side, and the
``dco`` and ``blocks`` benches carry that as a 2.2 by 2.2 um MIM on each tank node.

With ``en`` low and a tank still running, which the product does not enter because ``en`` also
disables the DCO, the gates swing about ground, and with 0.9 V a side the input devices see up to
2.6 V. With the tank running and ``en`` high, the edges overshoot the rails, so with 0.9 V a side
the largest voltage across two terminals of a device is 1.96 V at tt and 2.05 to 2.09 V at 1.89 V,
in the detector's inverters and for tens of picoseconds (scratch decks, schematic). The ``stress``
bench reads the DCO's devices only.

The duty cycle sits 0.1 to 2.1 % above 50 %, because the loop regulates the average of ``out``
and the rising edge has a slower tail than the falling edge.
The input capacitance is the small-signal value of the squelched cell. The large-signal value over
a cycle of the running cell was not measured.
Mismatch was run at tt only, with a running tank. The still cases were not run under mismatch or
with device noise, so the detector's margin against noise with a still tank is not known beyond
its 43 to 52 mV offset.
