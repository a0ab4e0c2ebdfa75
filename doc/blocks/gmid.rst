DCO core sizing by gm/ID
========================

The cross-coupled pair of ``dco_core`` is sized from look-up tables of single kit devices
rather than from square-law estimates. ``model/gmid.py`` sweeps one sky130_fd_pr__nfet_01v8
and one sky130_fd_pr__pfet_01v8 unit in ngspice, turns the sweeps into tables normalised to
width, and evaluates the oscillator equations over a grid of coil values and gm/ID. The result
is a pair of design maps (tail current and 1 MHz phase noise) and a picked design point. The
method and equations follow "gm/ID methodology revisited for RF front ends: design maps of a
5.8 GHz LC-VCO in 20 nm FinFET", Section II for the tables and Section III for the maps.

Running ``python3 -m model.gmid`` sweeps the tt corner and the check corners (ss_hot and
ff_cold by default), prints the pick as ``name = value`` lines and writes
``doc/img/gmid_map.png``. ``--corner`` selects the mapping corner and ``--check`` the corners
on which the start-up margin is confirmed.

Device tables
-------------

Each device gets one ngspice process, which runs a ``.dc`` sweep of VGS at every VDS and
records the BSIM4 operating-point values of every point with ``save`` and ``wrdata``.

.. list-table:: Sweep set-up
   :header-rows: 1

   * - Item
     - Value
   * - width
     - 5 µm, ad = as = W·0.29, pd = ps = 2(W + 0.29)
   * - lengths
     - 0.15 µm (used by the maps) and 0.3 µm
   * - VDS
     - 0.3, 0.6, 0.9 and 1.2 V
   * - VGS
     - 0 to 1.8 V in 10 mV steps (181 points)
   * - body
     - nfet at VSB = 0.2 V (its source sits on the tail node), pfet at VSB = 0

The tables hold VGS, ID/W, gm/ID, gds/ID and three capacitances per width. BSIM4 reports its
intrinsic capacitances without overlap and junction terms, so the model adds them:
Cgg = cgg + cgso + cgdo + cgbo, Cdd = cdd + cgdo + capbd and Cgd = cgdo - cgd. At one bias
point of each device (VGS = VDS = 0.9 V, no body bias) these sums were compared with a 1 MHz
``.ac`` measurement of the gate and drain currents. Cgg and Cdd agreed within about 1 %, and
the pfet's small Cgd (0.09 fF at 5 µm) within 8 %.

Only the branch from the top of the VGS sweep down to the first gm/ID peak enters a table. The
pfet at L = 0.15 µm has a second, higher gm/ID peak near VGS = 0 at nanoamperes, and its
usable gm/ID ends at about 15.3 S/A. The reader rejects a missing column, a sweep with fewer or
more rows than requested, a VGS column off the requested grid, and any NaN. A gm column that
disagrees with d(ln ID)/dVGS by more than 10 % (median over the branch) is rejected as well.

Oscillator equations
--------------------

The tank is the differential coil L with its parallel conductance
g_ind = 1/(2π f0 L Q), Q = 10 and f0 = 3.2 GHz. Both devices of a side carry the same drain
current ID, and the tail carries 2 ID. With gm taken as the mean of the nfet and pfet
transconductances, the equations read as in the cited paper:

.. math::

   f_0 = \frac{1}{2\pi\sqrt{L\,C_{tank}}} \qquad (1)

   g_{tank} = g_{ind} + \frac{g_{ds,p}}{2} + \frac{g_{ds,n}}{2} \le \frac{g_{m,p}}{2} + \frac{g_{m,n}}{2} \qquad (2)

   g_m = k'_{osc}\, g_{ind}, \qquad
   k'_{osc} = \left(\frac{1}{k_{osc}} - \frac{1}{2}\frac{g_{ds,p}/I_D}{g_m/I_D}
   - \frac{1}{2}\frac{g_{ds,n}/I_D}{g_m/I_D}\right)^{-1} \qquad (3)

   V_o = \frac{8}{\pi}\,\frac{k_{osc}}{g_m/I_D} \qquad (4)

   PN(\Delta f) = 10\log\left(\frac{k_B T \pi^2}{64 Q^2}\,\frac{g_m}{I_D}\,\frac{1}{I_D}\,
   \frac{f_0^2}{\Delta f^2}\,\lambda\right), \qquad \lambda = \gamma + \frac{1}{k_{osc}} \qquad (5)

Equation (3) carries the factor 1/2 of equation (2) on each gds/gm term. Equation (4) is the
differential peak swing of the current-limited complementary pair on the loaded tank, which is
why it carries k_osc rather than k'_osc. Q in equation (5) is the loaded tank Q,
1/(2π f0 L g_tank), which the pair's gds pulls well below the coil's 10. Where equation (4)
exceeds the supply headroom (vdd - 0.2 V) the swing is clipped there and the phase noise rises
as 1/Vo². γ is taken as 1.5 for L = 0.15 µm.

The cited paper gives both devices one gm/ID. At 1.8 V the two gate drives and the tail must
fit under the supply, VGS,n + VGS,p + 0.2 V ≤ vdd, and the pfet's weak drive makes that
choice narrow. The map's gm/ID axis is therefore the nfet's, and the pfet takes the gate drive
that remains (its gm/ID follows from its table). The pair's gm/ID in equations (3) to (5) is
the mean of the two.

The 1.0 V differential swing floor comes from the interface of ``div_buf`` and ``clk_buf``
(0.5 V peak on each side). For each grid point k_osc is the larger of the start-up floor and
the value that equation (4) needs for that swing, and at the pick the swing sets it.

Constraints and assumptions
---------------------------

A grid point is feasible when every row of the first table holds. Among the feasible points
whose phase noise is -110 dBc/Hz or better, those within 3 % of the least tail current are
kept, and the pick is the one of them with the most coarse room. Remaining ties go to the lower
current, the better phase noise, then to the smaller coil and gm/ID.

.. list-table:: Constraints
   :header-rows: 1

   * - Quantity
     - Rule
   * - start-up margin k_osc
     - at least 2.5 at ss_hot and ff_cold with the picked widths and tail current
   * - differential peak swing
     - at least 1.0 V
   * - tail headroom, vdd - VGS,n - VGS,p
     - at least 0.2 V
   * - 1 MHz phase noise
     - -110 dBc/Hz or better
   * - coarse room at 3.50 GHz
     - at least 0 (see below)
   * - fine LSB capacitance, 2 C_tank · 78 kHz / 3.2 GHz
     - at least 0.08 fF, so the coil is at most 1.51 nH

The coarse room is the capacitance left at 3.50 GHz (all coarse bits off) once the fixed
capacitance and the off capacitance of the coarse bank are placed. The coarse bank must span
the tank capacitance of 2.89 to 3.50 GHz (the ±14 % window that covers the MIM spread), and
its off capacitance is that span divided by (on/off ratio - 1). The fixed capacitance per tank
node is Wn(Cdd + Cgg + 2Cgd)n + Wp(Cdd + Cgg + 2Cgd)p plus the coil shunt and the loads. The
factor 2 on Cgd counts the cross-coupled overlap between two antiphase nodes. The tank sees
half of the node capacitance, plus the fine bank minimum.

.. list-table:: Assumptions of the model
   :header-rows: 1

   * - Quantity
     - Value
   * - coil shunt capacitance
     - 100 fF per node per nH
   * - loads and wiring
     - 40 fF per node
   * - fine bank minimum
     - equal to its 20 MHz range, 2 C_tank · 20 MHz / 3.2 GHz
   * - coarse cell on/off ratio
     - 4
   * - excess noise factor γ
     - 1.5
   * - tail headroom
     - 0.2 V

Maps
----

.. figure:: ../img/gmid_map.png

   Tail current and 1 MHz phase noise against coil and nfet gm/ID (model from tt ``.dc``
   tables of schematic devices). Hatching marks infeasible points, the black lines the coarse
   room limit, the dotted line the LSB limit and the dashed line 1.0 nH. The star is the pick.

No nfet gm/ID below about 8 S/A leaves the pfet a usable gate drive. Below an nfet gm/ID of
about 12 S/A the pfet must work so near its gm/ID peak that its width and capacitance use up
the coarse room, and above about 18 S/A (for coils of 1.0 to 1.5 nH) the nfet does the same.
Every defined point of the tt map lies below -110 dBc/Hz, so the noise limit does not bind.
The swing floor sets k_osc near 5, so the current depends mainly on the coil and little on
gm/ID.

Pick
----

.. list-table:: Pick (model, from tt ``.dc`` tables)
   :header-rows: 1

   * - Quantity
     - Pick
     - Least current
     - At 1.0 nH (pick rule)
   * - coil L
     - 1.50 nH
     - 1.50 nH
     - 1.00 nH
   * - gm/ID nfet / pfet
     - 15.25 / 10.91 S/A
     - 18.0 / 8.99 S/A
     - 15.25 / 10.91 S/A
   * - Wn / Wp (L = 0.15 µm)
     - 272 / 545 µm
     - 651 / 307 µm
     - 408 / 818 µm
   * - tail current
     - 4.37 mA
     - 4.27 mA
     - 6.55 mA
   * - differential peak swing
     - 1.0 V
     - 1.0 V
     - 1.0 V
   * - 1 MHz phase noise (estimate)
     - -117.3 dBc/Hz
     - -117.3 dBc/Hz
     - -119.0 dBc/Hz
   * - k_osc at tt
     - 5.14
     - 5.30
     - 5.14
   * - loaded tank Q
     - 6.0
     - 6.1
     - 6.0
   * - C_tank / fixed part
     - 1649 / 857 fF
     - 1649 / 1114 fF
     - 2474 / 1212 fF
   * - coarse room
     - 307 fF
     - 50 fF
     - 534 fF
   * - fine LSB capacitance
     - 0.080 fF
     - 0.080 fF
     - 0.121 fF
   * - tail headroom
     - 0.20 V
     - 0.20 V
     - 0.20 V

The pick lies on the LSB limit (1.50 nH). The current surface is flat across the feasible
gm/ID, so the 3 % window spans nfet gm/ID from 14.75 to 18.0 S/A at 1.5 nH, and the room peaks
near its middle.

.. list-table:: Tail current across the feasible window (model, tt)
   :header-rows: 1

   * - nfet / pfet gm/ID (S/A)
     - Wn / Wp at 1.5 nH (µm)
     - tail at 1.5 nH (mA)
     - coarse room at 1.5 nH (fF)
     - tail at 1.0 nH (mA)
     - coarse room at 1.0 nH (fF)
   * - 12.0 / 13.2
     - 124 / 1221
     - 4.54
     - -23 (infeasible)
     - 6.81
     - 38
   * - 15.25 / 10.91
     - 272 / 545
     - 4.37
     - 307
     - 6.55
     - 534
   * - 18.0 / 8.99
     - 651 / 307
     - 4.27
     - 50
     - 6.41
     - 148

The least-current point was set aside for the following reason. Its 50 fF of room is 3 % of
the tank capacitance and 5 % of the pair's own capacitance (about 1000 fF of the 1114 fF fixed
part), which the model takes from small-signal tables at the DC point. The pair's capacitance
moves with the process corner and with the large swing, and any excess over the model comes
out of the fixed MIM that places code 0 at 3.50 GHz. The schematic DCO at the pick needed
240 fF of fixed MIM (two 7.6 µm plates) where the map left 307 fF, so 67 fF went to
capacitance that the map does not count. At the least-current point that excess is larger than
the whole room, and the top band could not reach 3.50 GHz at tt. The middle of the window
keeps the same 1 MHz phase noise and swing for 2.3 % more tail current (0.10 mA). The drawn
core's own wiring then took about 110 fF more of that room, and the fixed MIM became two 5.5 µm
plates (``doc/failures/dco_core_extracted_range.md``).

With the picked widths and tail current, k_osc is 5.10 at ss_hot and 4.89 at ff_cold, and the
tail headroom is 0.22 V and 0.28 V. The start-up floor of 2.5 was therefore never raised. At
1.0 nH the model asks for 6.4 mA at its least-current point (6.55 mA by the pick rule), above
the 4.5 mA budgeted for the DCO tail, because the gds of the L = 0.15 µm pair loads the tank to
a Q near 6 and the 1.0 V swing then needs the extra current. Mapped at ss_hot instead of tt,
the pick stays at 1.5 nH with an nfet gm/ID of 12.5 and a tail current of 3.40 mA.
``python3 -m model.gmid`` prints the least-current point beside the pick, with the prefix
``least_current_``.

Verification
------------

``tests/test_gmid.py`` holds three cases, none of which runs ngspice.

.. list-table::
   :header-rows: 1

   * - Test
     - Input
     - Check
   * - known gm/ID
     - single-piece EKV device written as two VDS sweeps
     - gm/ID, ID/W, VGS and interpolated gds/ID within 1 % at x = 1 (16.6 S/A)
   * - pick order
     - 3 × 4 map with a noise failure, an infeasible point, points inside and just outside
       the 3 % window with unequal room, and a tie in current and room
     - the expected pick in both orders of the axes, and the least current without a window
   * - truncated sweep
     - ``tests/cases/gmid_*.dat`` cut from a tt nfet sweep
     - short sweep, missing column, NaN and absent file each raise ``SweepError``

All three pass. Each was also run against copies of the model with a swapped noise
comparison, a reversed tie-break, a doubled gm column, a missing width normalisation and a
row-count check that only caught excess rows, and each of these copies failed one case. The
current window was checked in the same way against copies with the room order reversed, the
room left out, the noise tie-break left out or inverted, a 5 % window, and a window taken from
the least current of every point rather than of the good ones, and each failed the pick case.

CPU time
--------

One corner's two sweeps take 0.6 to 1.1 s of ngspice CPU time, from ``getrusage`` of the child
processes, depending on the load of the machine. The final run took 0.94 s at tt, 0.75 s at
ss_hot and 0.83 s at ff_cold. The whole ``python3 -m model.gmid`` run, three corners and the
plot included, took 5.1 s of user CPU time under ``/usr/bin/time``.

Not covered
-----------

The figures are model figures from small-signal tables at the DC point (VDS = VGS). The
phase noise is an estimate from equation (5) and leaves out the tail's noise and flicker
upconversion. The schematic DCO built at the pick is compared with the model on the DCO
page. No ``.noise`` or ISF run of it was made. Coil Q is held at 10 at every corner, the tail
current is held constant across corners, and the coil shunt, load and coarse-cell figures
are the assumptions listed above rather than values taken from drawn cells.
