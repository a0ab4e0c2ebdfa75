clk_buf
=======

Circuit
-------

``clk_buf`` turns the DCO tank voltages into the CMOS sampling clock of the ADC.
Each tank node (``inp``, ``inn``) is AC-coupled through a 21 fF MIM capacitor into an inverter.
Each gate is biased through a 50 kohm ``res_high_po`` resistor from a replica of the input
inverter, a diode-connected inverter with the same n to p ratio, so it rests at the inverter's
trip point without a resistor around the inverter itself.
The p side slices ``inp`` and drives a second inverter, a third inverter and the output driver into
the 200 fF load at ``out``. The n side slices ``inn`` through the same first stage and a second and
third inverter, and its output ``a3n`` drives only the activity detector. The two tank nodes see
nearly the same load, and only ``inp`` sets the edges at ``out``.

.. code-block:: text

   inp ─┤21 fF├─ gp ─[1/2.2]─ a1p ─[1.5/3.3]─ a2p ─[5/11.5]─ a3p ─[13/38]─ out ── 200 fF load
                 │              └ pfet to vdd while squelched
                 └ 50 k ─ bp ─┬ switch ─ tripp  (replica, its nfet trim on ctl)
                              └ nfet to vss while squelched
   inn ─┤21 fF├─ gn ─[1/2.2]─ a1n ─[1.0/3.3]─ a2n ─[5/11.5]─ a3n ─► edge pulses ─► idle ─► run
                 └ 50 k ─ bn ── switch ─ tripn  (replica)                 ready ◄─ RC ◄─ en
   out ─ 25 k, 100 fF ─ lpf ─► amplifier ◄─ ref
                                  └─► ctl ─ 10 k ─ 1 pF, preset to tripn while squelched

Inverter widths are nfet/pfet in um, at the minimum length.

A slow duty loop trims the p-side replica. ``out`` is low-pass filtered (25 kohm, 100 fF) and
compared with a ``res_high_po`` divider near vdd/2 by a five-transistor amplifier. The amplifier
charges a 1 pF integrator through a 10 kohm zero resistor, and its output (``ctl``) drives an nfet
beside the p-side replica's nfet. A higher ``ctl`` lowers the p-side gate bias (``tripp``) and with
it the duty cycle. The n-side replica carries the same nfet with its gate on its own output
(``tripn``), so the two replicas match when ``ctl`` equals ``tripn``. The loop holds the average of
``out`` at the divider's level (0.896 V at tt). The crossing duty cycle differs from the average by
the asymmetry of the output edges, about +0.8 % at tt (see Results).

The activity detector turns each rising edge of ``a3n`` into a pulse of three inverter delays,
which discharges the node ``idle`` against a 1.2 uA long-channel pfet. While the tank drives the
n side, ``idle`` stays low. When the edges stop, ``idle`` rises and the squelch acts:

* the p-side gate bias is switched from ``tripp`` to ``vss``, and a pfet holds ``a1p`` high, so
  ``out`` is held low,
* the amplifier's bias and the reference divider are switched off,
* the integrator is preset to ``tripn``, so that the loop starts near its balance when the edges
  return.

The n side is not squelched, so the detector keeps watching the tank. Its second-stage nfet is
narrower than the p side's, so ``a2n`` rests high with a still tank and the larger n-side
stages draw no crowbar current.

``en`` low switches off both replicas, opens the n-side gate bias, pulls ``gn`` to ``vdd`` and
forces ``idle`` high, so the squelch holds ``out`` low at once and no device carries a DC
current. ``en`` also reaches the detector's discharge path through an RC delay (about 180 kohm
and a 14 by 14 um MIM capacitor). The squelch therefore stays on for 40 to 90 ns after ``en`` rises, which the
preset needs because the replicas have just been switched on. Without the delay a tank that
already runs would release the squelch at once, and the loop would start from the preset's
floating level.

The previous cell self-biased each input inverter from its own output and joined the two first
stages with a cross-coupled pair. With a still tank it free-ran near 630 MHz, and the reasons for
each part of the present cell are in ``doc/failures/clk_buf_free_running.md``.

Every device is a kit device. The sizes and their reasons are in ``cells/clk_buf.spice``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - DCO tank nodes, 0.5 to 0.8 V peak a side at any common mode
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
     - 7 nA with a still tank
   * - high
     - still, or too small to drive the n side
     - low
     - 64 uA
   * - high
     - running
     - clock, from 60 ns after ``en`` rises at tt
     - 2.30 mA at 3.2 GHz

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
``enable_falling`` the last falling edge after the tank stops or ``en`` falls. A case whose duty cycle cannot be measured stops the deck with
an error, so the swing cases run last.

``benches/clk_buf_mc_tb.sp`` places ten instances, each with its own source resistors and load and
``en`` tied to ``vdd``, in one deck at tt with ``MC_MM_SWITCH=1``. Each instance draws its own
device mismatch under the header's fixed seed (1). A loop of ``setseed`` and ``mc_source`` was
tried first and gave ten identical samples, because the header's ``.option seed=1`` is read again
on every reload.

``benches/clk_buf_cin_tb.sp`` is an AC analysis at the bias point with ``inp`` driven and ``inn``
held at vdd/2. With DC inputs the cell is squelched, so the figure is the input of the squelched
p side. The input capacitance is the imaginary part of the input admittance over 2πf.

Results
-------

All figures are schematic simulations at commit 576ae73, run with
``python3 benches/spice.py DECK --corner CORNER``.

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
     - 0.007
     - 0.12
     - 0.002
   * - supply current, ``still_on`` and ``still_tank`` (uA)
     - 64
     - 73
     - 93
   * - first edge after ``en`` rises, ``enable_running`` (ns)
     - 60.2
     - 90.9
     - 41.8
   * - last edge after the tank stops, ``tank_stop`` (ns)
     - 0.06
     - 28.8
     - 0.01
   * - last edge after ``en`` falls, ``enable_falling`` (ns)
     - 0.95
     - 1.03
     - 0.62
   * - first edge of ``growing`` (ns), and the amplitude then (mV a side)
     - 50.3, 457
     - 52.8, 588
     - 47.4, 344

The amplitude at the first edge of ``growing`` is an upper bound, because the squelch waits for
several edges of the n side, and the tank grows by a third in 3 ns. The swing cases give the
threshold more closely.

.. list-table:: Duty cycle at the 200 fF load (%)
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
   * - ``clk_buf_tb``, 3.2 GHz, 0.65 V
     - 50.86
     - 51.06
     - 50.71
   * - ``clk_buf_tb``, 2.9 GHz, 0.65 V
     - 50.78
     - 51.37
     - 50.63
   * - ``clk_buf_tb``, 3.5 GHz, 0.65 V
     - 50.96
     - 50.86
     - 50.79
   * - ``clk_buf_tb``, 3.2 GHz, 0.5 V
     - 50.81
     - 50.83
     - 50.69
   * - ``clk_buf_tb``, 3.2 GHz, 0.8 V
     - 50.95
     - 51.51
     - 50.73
   * - ``clk_buf_start_tb``, ``nominal``
     - 50.82
     - 50.86
     - 50.69
   * - ``clk_buf_start_tb``, ``growing``
     - 50.82
     - 50.85
     - 50.69
   * - ``clk_buf_start_tb``, ``enable_running``
     - 50.82
     - 50.93
     - 50.69
   * - ``clk_buf_start_tb``, ``swing_0p5``
     - 50.81
     - 50.78
     - 50.68
   * - ``clk_buf_start_tb``, ``swing_0p4``
     - 50.79
     - 43.76, missed (124 toggles in 50 ns)
     - 50.68
   * - ``clk_buf_start_tb``, ``swing_0p3``
     - 47.68, missed (191 toggles in 50 ns)
     - missed, no edges
     - 50.66

A clean 3.2 GHz clock gives 320 toggles in 50 ns, and every case not marked missed gave 319 or 320.

.. list-table:: Edges and current at 3.2 GHz, 0.65 V, ``clk_buf_tb``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - rise, 20 to 80 % (ps)
     - 49.8
     - 65.9
     - 37.5
   * - fall, 80 to 20 % (ps)
     - 48.8
     - 70.0
     - 33.1
   * - supply current (mA)
     - 2.30
     - 2.14
     - 2.32
   * - supply current, 3.5 GHz (mA)
     - 2.46
     - 2.19
     - 2.52

Under mismatch (``clk_buf_mc_tb``, tt, ten samples) the duty cycle spans 50.68 to 51.33 %.

The small-signal input capacitance of the squelched p side at 3.2 GHz (``clk_buf_cin_tb``) is
3.95 fF at tt, 4.16 fF at ss_hot and 3.74 fF at ff_cold, in parallel with 72, 80 and 66 kohm.

.. list-table:: CPU time
   :header-rows: 1

   * - Bench
     - Corner
     - Time (``/usr/bin/time``, user)
   * - ``clk_buf_start_tb``, twelve cases
     - tt, ss_hot, ff_cold
     - 199 s, 204 s, 243 s
   * - ``clk_buf_tb``, five cases
     - tt, ss_hot, ff_cold
     - 76 s, 67 s, 70 s
   * - ``clk_buf_mc_tb``, ten instances
     - tt
     - 288 s
   * - ``clk_buf_cin_tb``
     - each corner
     - 0.4 to 0.6 s

Limitations
-----------

The cell does not give a clean clock at 0.4 V a side at ss_hot, nor at 0.3 V a side at tt and
ss_hot. The DCO's schematic bench gives at least 0.53 V a side at ss_hot, and 0.5 V is met at every
corner, so the margin at ss_hot is small. At those amplitudes the squelch may release while the
p side still drops edges, so ``out`` can carry a broken clock while a tank grows through them.

The duty cycle sits 0.7 to 1.5 % above 50 %, because the loop regulates the average of ``out``
and the rising edge has a slower tail than the falling edge.
The ``loop`` bench's duty cycle in the README was measured with the previous cell and has not
been rerun at a commit with this one.
The input capacitance is the small-signal value of the squelched cell. The large-signal value over
a cycle of the running cell was not measured.
Mismatch was run at tt only, with a running tank. The still cases were not run under mismatch or
with device noise, so the detector's margin against noise with a still tank is not known.
