Loop logic (pll_ctrl)
=====================

``rtl/pll_ctrl.sv`` is the synthesisable logic of the loop. It runs on the 100 MHz reference,
holds the register block, the start-up sequencer, the coarse-band search, the
proportional-integral filter with a staged acquisition gear and a tracking gear, the band moves
and the calibration failure, the lock and loss-of-lock detectors and the warm start, and drives
the coarse, fine and proportional codes of the DCO and the reset of the divider through the code
register beside the banks. Two small counters run in the clock domains of ``d8`` and
``div_out``. ``model/filter.py`` is a Python model of the same logic, bit-true cycle by cycle
(see `Python model`_).

The source compiles in Icarus Verilog 13 with ``-g2012`` and in Yosys through both
``read_slang`` and ``read_verilog -sv``. A generic ``synth -flatten`` of commit 96d70a2 gives
377 flip-flops and 4629 cells through ``read_slang`` and 4456 cells through ``read_verilog``.
The flow on sky130hd has not been run.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir
     - Function
   * - ``clk``
     - in
     - 100 MHz reference, from ``ref_buf``
   * - ``rst_n``
     - in
     - reset, asynchronous in assertion, released through a two-flop synchroniser
   * - ``early``
     - in
     - detector decision from the kit falling-edge capture flop. 1 means the divided edge came
       first, so the DCO is fast and the code must go up
   * - ``d8``
     - in
     - divide-by-8 tap of ``div32`` (400 MHz at lock), clocks the band-search counter
   * - ``div_out``
     - in
     - divided clock (100 MHz at lock), clocks the lock detector's edge counter
   * - ``reg_addr[2:0]``, ``reg_wdata[15:0]``, ``reg_we``
     - in
     - register port, written on the rising edge of ``clk``
   * - ``reg_rdata[15:0]``
     - out
     - read data of ``reg_addr``, combinational
   * - ``coarse[5:0]``
     - out
     - coarse code, to ``c0..c5`` through the code register
   * - ``fine[7:0]``
     - out
     - fine (integral) code, to ``f0..f7`` through the code register
   * - ``prop[7:0]``
     - out
     - proportional bank, thermometer (``prop[0]`` is the first unit), to ``p0..p7``
   * - ``div_rst_n``
     - out
     - reset of ``div32``, low holds the divider, through the code register
   * - ``locked``
     - out
     - lock flag, registered
   * - ``cal_fail``
     - out
     - calibration failure, high exactly in the fail state
   * - ``state[2:0]``
     - out
     - loop state, registered (see `States`_)
   * - ``lol``
     - out
     - loss of lock, registered. Set when the tracking gear loses lock, cleared when lock is
       declared again or when ``en`` or ``auto`` falls
   * - ``bias_en``
     - out
     - DCO bias enable, registered, high in every state but off
   * - ``dco_en``
     - out
     - DCO core enable, registered, high in every state but off and the first 100 cycles of
       start

Timing and latency
------------------

The detector decides on rising edge n, the kit capture flop takes its output on the falling
edge n + 1/2, and the kit flip-flops of the code register beside the banks take the codes on
rising edge n + 1. The ``coarse``, ``fine``, ``prop`` and ``div_rst_n`` outputs are therefore
the logic's next state, computed combinationally from its registers and ``early``. The logic's
own registers take the same next state on the same edge. The code register is the only register
on the code path, and the loop latency is exactly one reference cycle. The register holds one
flip-flop for ``div_rst_n`` beside the 22 of the codes, so the divider is released on the same
reference edge at which the state enters acquisition.

The logic forms two complete next states from its registers alone, one for ``early`` at 1 and
one for 0, and ``early`` only selects between them in ``pll_ctrl_select``. That module is kept
as its own level of hierarchy in synthesis (``read_slang --keep-hierarchy``), so that ``early``
cannot be folded back into the arithmetic. No state decision depends on ``early``. The verdict
of a lock window (pass, loss of lock, lock, stage step, count error) and the verdict of a move
window are held in registers on the edge of the window's last decision and act on the next edge,
and the cycle in between is filtered as usual. Only the decision-to-code path stays within the
cycle.

The path from the capture flop through the filter to the code register is a half-cycle path
(5 ns at 100 MHz) and must be constrained as such in the flow. The register port is a
full-cycle path.

``make timing`` (``flow/timing/timing.py``) reads the RTL with yosys's ``read_slang``, places
it between a kit ``dfrtn_1`` capture flop on ``early`` and 23 kit ``dfxtp_1`` flops of the code
register (``flow/timing/timing_top.v``), maps it with ``abc -D 5000`` onto the cells of
sky130_fd_sc_hd__ss_100C_1v60 and times the one netlist with OpenSTA against that Liberty and
against ff_n40C_1v95 (``flow/timing/pll_ctrl.sdc``). ``clk`` and ``div_out`` are 10 ns clocks
and ``d8`` a 2.5 ns (400 MHz) clock, the three are asynchronous to each other, and the late
derate is 1.05. There is no buffering, sizing or placement, and wires are ideal, so a net of
high fanout (the synchronised reset, the state register) carries its whole load on one cell.
The register port's inputs are not constrained. The front end ``read_verilog -sv`` reads the
same RTL, but the target uses ``read_slang``. Two runs are kept, both generated by the target:
``doc/records/timing_before.txt`` on the RTL of commit 96d70a2 (GEAR_TRK with units_per_lsb,
before any timing repair) and ``doc/records/timing_after.txt`` on that of commit 1b9ae8c
(verdicts registered, ``early`` selecting between two next states, the ``d8`` prescaler), both
with the target of that commit. Adders are mapped as Kogge-Stone trees before ``abc``. The
design review's figure (32.5 ns, 330 of 371 flops) came from another run whose script is not
in the tree.

.. list-table:: Worst register-to-register paths and slacks (ns)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Domain
     - ss path, before
     - ss slack, before
     - ss path, after
     - ss slack, after
   * - reference, rising to rising
     - 29.91
     - −20.20
     - 27.99
     - −18.28
   * - half cycle, capture flop to rising
     - 22.45
     - −17.74
     - 14.72
     - −10.29
   * - ``d8`` (400 MHz)
     - 3.07
     - −0.87
     - 2.13
     - 0.07
   * - ``div_out`` (Gray counter)
     - 4.71
     - 5.00
     - 4.17
     - 5.54
   * - reset recovery
     - 12.61
     - −8.33
     - 15.96
     - −13.43

At ff the slacks after the repairs are 1.53 ns (reference), −0.40 ns (half cycle), 1.75 ns
(``d8``) and −0.36 ns (recovery). At ss 222 of the 336 endpoints of ``clk`` failed before and 341
of 426 after, and none of the 29 of ``d8`` after. Before the repairs, ``early`` reached the ``prop`` output through 54 levels
of the generic netlist, ``fine`` and ``div_rst_n`` through 51, ``dco_en_q`` through 53 and the
integral through 44. After them it reaches every output and register through at most 8 levels:
1 to the integral, ``fine``, ``fine_q`` and ``coarse``, 4 to ``prop``, 5 to ``div_rst_n``, and
8 to ``dco_en_q`` and ``counted_band`` through comparisons of the selected timer and band. Both
records list every register.

Most of the remaining half-cycle path is load, not logic. In the run after the repairs the
capture flop drives the 177 multiplexers of ``pll_ctrl_select`` and more from one output (6.6 ns
at ss), and the selected ``detector_clear`` drives the lock detector from one gate (4.6 ns), with
four cells of logic between them. The reference path runs from the state register through the
stage's step, the integral's adder and clamp, the centre's product and the thermometer code into
the code register, and it too carries single-cell fanouts of several ns. The ``d8`` domain closes
at 400 MHz with 0.07 ns to spare at ss in this run, and with 0.02 to 0.15 ns in runs of the
target on the intermediate commits, because ``abc`` maps the unchanged counter differently as
the rest of the logic changes. The reference domain does not close at 10 ns at ss: the
filter's own path from the integral to the codes needs a further register stage or a buffered
netlist, and neither has been made (findings D10 and D13 stay open for the reference domain).

Three clocks enter the logic. ``d8`` and ``div_out`` come from ``div32`` and have no fixed phase
to ``clk``, so every path between their domains and the reference domain crosses as follows.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Crossing
     - Design
   * - gate to the d8 counter
     - the reference domain opens and closes a gate register, which two flip-flops clocked by
       ``d8`` synchronise. The counter clears and counts on the first gated ``d8`` edge and
       stops two ``d8`` edges after the gate closes. It is a 4-bit prescaler that carries into
       4-bit and 5-bit counters through registered carries, with their increments formed an
       edge ahead, so no path in the domain is longer than a 4-bit increment
   * - d8 counter to the reference domain
     - on the ``d8`` edge after the counter stops, a done flag toggles, and two flip-flops
       clocked by ``clk`` bring it over. The count is read on the first edge at or after 4
       cycles past the gate's close once the toggle has arrived, and the search or the move
       acts on it one edge later. The 13 bits have stopped by then and are a false path in the
       flow. Without a toggle 64 cycles after the usual read (no oscillation, or ``d8`` below
       about 5 MHz) the state goes to fail
   * - div_out count to the reference domain
     - a 16-bit Gray counter clocked by ``div_out``, read through two flip-flops clocked by
       ``clk``. One bit changes at each edge, so a sample taken during a change reads the old
       or the new count, and a window's count is off by at most one from sampling

The Gray counter was chosen over sampling ``div_out`` itself, because at lock the divided edges
sit on the reference edges, where a sample of the clock's level is the detector's own coin toss
and says nothing about the number of edges. The two stages and a register that holds the
change of the count from one cycle to the next delay the count by three cycles, which cancels in
a difference of two counts except at the divider's release (see `Lock detector`_).
All three domains are reset by the synchronised reset. ``bias_en`` and ``dco_en`` are registered
in the logic and take the next state on the same edge as the code register.

Registers
---------

Every register is a 16-bit word. Writes take effect on the rising edge of ``clk`` with
``reg_we`` high. Unused bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 6 14 36 10 34

   * - Addr
     - Name
     - Bits
     - Access
     - Reset value
   * - 0
     - CTRL
     - en[0], auto[1], warm[2], hold[3]
     - RW
     - 0x0000 (all clear)
   * - 1
     - GEAR_ACQ
     - alpha[3:0], beta[8:4]
     - RW
     - 0x0102 (alpha 2, beta 16)
   * - 2
     - GEAR_TRK
     - alpha[3:0], beta[6:4], units_per_lsb[10:7]
     - RW
     - 0x02C5 (alpha 5, beta 4, units_per_lsb 5)
   * - 3
     - LOCK_CFG
     - window[3:0], threshold[9:4]
     - RW
     - 0x0085 (window 5, that is 32 cycles, threshold 8)
   * - 4
     - MANUAL
     - coarse[5:0], fine[13:6]
     - RW
     - 0x2020 (coarse 32, fine 128)
   * - 5
     - STATUS
     - locked[0], lol[1], cal_fail[2], state[5:3]. The state reads 3 (acquisition) in every
       acquisition stage, because the stage is not a register field
     - RO
     - 0x0000
   * - 6
     - CODES
     - coarse[5:0], fine[13:6]
     - RO
     - 0x2020, the codes last applied
   * - 7
     - COUNT
     - count[12:0], the last band-search count of ``d8`` edges
     - RO
     - 0x0000

GEAR_TRK.units_per_lsb is the number of proportional units in one fine LSB, to be set from the
ratio that the ``dco`` bench measures. GEAR_TRK.beta and units_per_lsb read back as written,
but the datapath saturates them as given in `Filter`_. The reset value of 5 keeps the applied
code monotonic for any unit smaller than a quarter of an LSB, which covers the resized unit
(about a sixth of an LSB) and the eighth-LSB unit before it.

The README's ``tracking_bw``, ``jitter`` and peaking figures hold for GEAR_TRK with alpha 5,
beta 1 and the units_per_lsb that the ``blocks`` bench takes from its fitted fine curve, 3, 4 and
2 at tt, ss_hot and ff_cold, that is 0x0195, 0x0215 and 0x0115 (model on the bench's parameters,
clean-clone CI run of commit c0fd8e7, core extracted). For silicon, units_per_lsb is set by the
rule in `Filter`_ from the ``dco`` bench's measured carries, which give 3, 4 and 3 in the same
run, so the word is 0x0195 at tt, 0x0215 at ss_hot and 0x0195 at ff_cold. At ff_cold the
figures were computed with 2. The model on the ff_cold parameters of commit b915ffd gave 2.78 to
5.98 MHz with 3 (``doc/blocks/blocks.rst``). The reset word 0x02C5 (alpha 5, beta 4,
units_per_lsb 5) is not that setting. Its beta saturates at (9 - 5) >> 1 = 2 units, twice the
proportional step of the figures, and no figure covers it. Its N of 5 also lies above the 3
that the measured carries give at tt (``units_per_lsb_ratio`` 3.11 in the same run).

States
------

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - state
     - Name
     - Condition and codes
   * - 0
     - off
     - ``en`` low. Codes from MANUAL, 1 proportional unit, divider in reset, bias and DCO off
   * - 1
     - manual
     - ``en`` high, ``auto`` low. As off, with bias and DCO on
   * - 2
     - start
     - cold start, 200 cycles. Codes from MANUAL, divider in reset, bias on, DCO on for the
       last 100 cycles
   * - 3
     - acquisition
     - filter in the acquisition gear, in one of its stages, divider running
   * - 4
     - tracking
     - filter in the tracking gear, divider running, ``locked`` high
   * - 5
     - search
     - band search, fine 128, 1 unit, divider running except in its last cycle
   * - 6
     - fail
     - calibration failure. The nearest band, fine 128, 1 unit, divider in reset, ``cal_fail``
       high, until ``en`` or ``auto`` falls

Automatic operation begins when ``en`` and ``auto`` are both set while the state is off or
manual. Clearing ``en`` or ``auto`` in any state returns to off or manual, clears ``locked``,
``lol`` and the failure, and puts the divider back into reset, so a new enable is the only way
out of the fail state.

.. list-table:: Transitions of automatic operation
   :header-rows: 1
   :widths: 18 18 64

   * - From
     - To
     - Condition
   * - manual
     - acquisition
     - ``warm`` set (warm start)
   * - off
     - start
     - ``warm`` set or clear
   * - manual
     - start
     - ``warm`` clear (cold start)
   * - start
     - acquisition
     - 200 cycles after the entry, with ``warm`` set
   * - start
     - search
     - 200 cycles after the entry, with ``warm`` clear
   * - search
     - acquisition
     - the cycle after the seventh count, in the band kept or, when it is out of reach, in the
       next band, which is counted first
   * - search
     - fail
     - the band kept is out of reach and is band 0 or 63
   * - acquisition
     - tracking
     - a lock window passes in the last stage
   * - acquisition
     - acquisition
     - a band move (the coarse code changes by one, the new band is counted and acquisition
       starts again)
   * - acquisition
     - fail
     - a move beyond band 0 or 63, a third move, or 2000 filter cycles of acquisition
   * - tracking
     - acquisition
     - loss of lock, or a band move
   * - tracking
     - search
     - a second loss of lock within 100,000 cycles (1 ms) of the first
   * - tracking
     - fail
     - a band move beyond band 0 or 63

With ``warm`` set, the coarse code is loaded from MANUAL.coarse and the integral from
MANUAL.fine with a zero fraction, and the band search is skipped. From manual the state goes
straight to acquisition. From off it passes through start first, so the bias and the DCO are
enabled and the DCO has run for 1 µs before the divider is released. The codes presented in that
cycle are MANUAL.fine with the centre of an integral with a zero fraction (beta units, see
`Filter`_), so the first held cycle repeats them. Manual mode itself applies 1 unit. MANUAL.fine must lie
inside the integral's clamp, otherwise the first filter step moves it onto the clamp.

The divider is released on the edge that enters acquisition, and the detector's decision on
that edge was taken while the divider was still in reset. That decision is read on the next
edge and discarded: the integral and the lock detector do not move, and the codes stay at the
entry codes. The entry from the search works in the same way, except that the divider has run
through the search and is reset for exactly one cycle before it is released again, so that its
first divided edge has the position that the warm start gives it.

Sequencer
---------

A cold start, and a warm start from off, enter start, where ``bias_en`` rises on the first edge
and ``dco_en`` 100 cycles (1 µs) later, so the bias settles before the core starts. Another 100
cycles later, 2 µs in all, the band search begins, or acquisition at the MANUAL codes for a warm
start. The codes of start are the MANUAL codes.

Band search
-----------

The search runs seven steps on coarse[5:0] with the fine code at 128 and 1 proportional unit.
Each step takes 533 cycles: 16 cycles for the DCO to settle in its new band, a window of exactly
512 cycles (5.12 µs) in which ``d8`` is counted, 4 cycles for the counter to stop and its done
toggle to arrive, on whose last edge the count is read into COUNT, and one more edge on which the
next band goes out. A slow ``d8`` delays the read until the toggle arrives. At 3.2 GHz the window holds
2048 edges of ``d8``, 1.56 MHz a count. A higher coarse code adds capacitance and lowers the
frequency, so a count above 2048 means that the band is fast.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Step
     - Band counted
     - Decision on its count
   * - 0 to 5
     - the bits decided so far, bit 5 - k set
     - keep bit 5 - k if the count is above 2048, then set bit 4 - k
   * - 5
     - odd band T
     - the other band of the last pair is T + 1 if T is fast (T - 1 when T is 63), else T - 1
   * - 6
     - the other band
     - keep it if its distance to 2048 is strictly below that of T, else T

The search ends on the edge after the seventh count, which enters acquisition in the band
kept. The search and the seventh count take 7 × 533 + 1 = 3732 cycles, 37.32 µs. The count is
exact when ``d8`` runs through the whole window, the edges of ``d8`` that fall in a
synchroniser's aperture aside. Because the nearer of the last two bands is kept, the band lies
within about half a band step of its target (4 to 5.5 MHz at the corners), which is more than
the 1 MHz of the first stage's proportional term.

The integral is therefore preset from the count N of the band kept, to
128 + 24 · (N − 2048) whole LSB, clamped like the integral. A count is 1.5625 MHz and the fine
step of the parameter sets lies between 58.5 and 67.3 kHz (ff_cold and ss_hot), which is 23.2
to 26.7 codes a count, and 24 is used at every corner. With the count's own error of up to one
count, the preset lies within about 1.6 MHz of the target, and in the cold-start model within
15 LSB (0.9 MHz). A measured slope would need a second count at another fine code, 5.3 µs
more, and would gain less than the count's own error at these 3 to 4 counts.

A count more than 8 from 2048 (12.5 MHz, beyond the fine range of every parameter set with
2.5 counts to spare) means that no fine code brings the band to 3.2 GHz. The search then does
not enter acquisition in that band. At band 63 (too fast) or 0 (too slow) it goes to the fail
state, otherwise the band moves by one towards the target and is counted as after a band move.
Without this, a band that no fine code reaches would slip cycles 3.6 % off, which the 32-cycle
lock window can pass (``doc/failures/logic_false_lock_short_window.md``).

Band moves and calibration failure
----------------------------------

In acquisition and in tracking a 64-cycle window runs on every filter cycle, across stage steps,
and counts the cycles on which the new integral sits on its low clamp and on its high clamp.
In acquisition a window that ends with 48 or more cycles on one clamp moves the band, and in
tracking one with 16 or more, on the edge after the window's last cycle. The band moves by one towards that side (up from the high clamp,
where the DCO is fast even with the largest fine code). Held cycles are not counted. The window
restarts at every entry into acquisition, at lock and at loss of lock.

A tracking loop whose integral has reached a clamp still holds the phase with its proportional
unit for a few tens of cycles, and its integral then sits on the clamp on about half of the
cycles, so 48 would not be reached before the tracking test declares loss of lock. Under a slow
drift the loss would come first at every band, and a second loss within 1 ms would start a band
search (``doc/failures/logic_drift_search.md``). A move in tracking is taken ahead of a loss of
lock that falls in the same cycle, because the clamp caused it. It clears ``locked`` but does
not set ``lol`` or start the relock timer.

After a move the new band is counted as in the search, with fine 128 and 1 unit: 16 cycles to
settle, 512 cycles of ``d8`` count and 4 to drain, with the divider running. On the last of
these edges the count goes to COUNT and the divider is reset for one cycle, and on the next the
state enters acquisition as from the search, with the integral preset from the count, the stage
at 0 and the first decision discarded. A count out of reach moves the band once more. A move
thus costs 533 cycles before acquisition, and the acquisition timer restarts with it. Without
the count, a move re-centred the integral at 128 with the phase error of the old band, and the
loop rang on to the time-out (``doc/failures/logic_cold_start_acquisition_ring.md``).

A move, off a clamp or after a count out of reach, that would return to the band counted just
before the present one counts the band beyond that one instead (two bands further on from the
present band, where that stays within 0 to 63). Two bands out of order then no longer trap the
loop: with bands 31 and 32 swapped in the logic bench's plant, every cold start moved between
bands 30 and 31 until the third move failed, and with the rule each goes on from band 30 to
band 32 and locks there (``swapped_bands``). The rule can also skip a band that a drift brings
the loop back to, and the move count still ends such a sequence at its third move.

The fail state is entered, with fine 128 and the nearest band, when

* a move would leave band 0 or 63 (the band stays),
* a third move is due, by the clamp or by a count out of reach (the band takes that move),
* 2000 filter cycles (20 µs) pass in acquisition since its entry or the last move (the band
  stays),
* no done toggle comes from the ``d8`` domain 64 cycles after the read of a search count or of
  the count after a move would have come (the band stays).

The move count is cleared whenever lock is declared and whenever acquisition is entered from
off, manual or the search. Loss of lock restarts the timer. A lock window that passes in the
cycle where a move or the time-out falls wins. The time-out counts only
filter cycles, so a hold does not run it down. Every stage needs a window that passes, so with
the reset gear (three windows) a lock window of 1024 cycles or more can never lock before the
time-out (``doc/failures/rtl_window_beyond_time_out.md``).

Filter
------

The integral is an unsigned 8.12 fixed-point word (8 integer and 12 fractional bits). With
s = +1 when ``early`` is 1 and s = -1 otherwise, each counted cycle in acquisition or tracking
moves it by s · (4096 >> shift) and clamps it to [beta_acq, 255 - beta_acq] whole LSB, where
beta_acq is the GEAR_ACQ field in every stage and in both gears, so the proportional term can
never clip. In tracking the shift is GEAR_TRK.alpha. In acquisition stage k it is
GEAR_ACQ.alpha + 2k, saturated at 12, which is a step of one fraction bit. A GEAR_ACQ.alpha
above 12 gives no integral step in any stage, so a proportional-only acquisition gear can still
be set (``doc/failures/rtl_stage_alpha_saturation.md``).

The bank is held at a centre c that follows the fraction f of the integral that drives the
cycle's codes (integral[11:0] / 4096). With N = min(GEAR_TRK.units_per_lsb, 7) and
b = min(GEAR_TRK.beta, (9 - N) >> 1), the centre is c = b + floor(f · N) units, and the
tracking gear applies c ± b. The centres then span b to b + N - 1, so every setting stays
within the 8 units of the bank (2b + N - 1 ≤ 8). A units_per_lsb above 7 leaves no unit on
either side of the top centre and is used as 7. Integer part and centre together apply the
integral to within one unit, and both gears apply the same frequency for the same integral.

The applied code (fine plus units over the real ratio R) rises with the integral at every step
inside an LSB, and at a carry it moves from b + N - 1 units to b units of the next code, which
is a rise as long as N - 1 units are less than the fine step there. N must therefore be at most
the smallest fine step divided by the unit, rounded up, and an N above R makes the code fall back
at every carry (finding D6). A units_per_lsb of 0 selects the centres of the eighth-LSB bank,
c = 1 + 2 · integral[11:10] with b = 1, so that a GEAR_TRK word written without the field leaves
the gear as it was before the field existed. Those centres fall back at every carry with a unit
larger than an eighth of an LSB.

Acquisition stages
~~~~~~~~~~~~~~~~~~

Acquisition runs in stages of falling gain. Stage k has the proportional term
beta_k = GEAR_ACQ.beta >> 2k fine LSB and the integral shift above. The stage is 0 when
acquisition is entered and in every other state. When a lock window ends and passes in stage
k, the loop moves to stage k + 1 if beta_(k+1) is not zero. Otherwise the gear changes to
tracking. Each step and the gear change set the integral to the window mean, so every stage
starts from the frequency that the previous one applied on average, and a fresh window starts.

.. list-table:: Stages of the reset gear (alpha 2, beta 16)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Stage
     - Proportional term
     - Integral step
     - Next
   * - 0
     - 16 LSB
     - 1/4 LSB
     - stage 1
   * - 1
     - 4 LSB
     - 1/16 LSB
     - stage 2
   * - 2
     - 1 LSB
     - 1/64 LSB
     - tracking

With beta 5 the stages are 5 and 1, and with beta 3 or less the first window that passes changes
the gear directly.

Codes
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Cycle
     - ``fine``
     - ``prop`` units
   * - acquisition, stage k
     - integer part of the new integral + s · beta_k
     - c of the new integral
   * - stage step from k
     - integer part of the window mean + s · beta_(k+1)
     - c of the window mean
   * - tracking
     - integer part of the new integral
     - c + s · b of the new integral
   * - gear change
     - integer part of the window mean
     - c + s · b of the window mean
   * - hold, or first cycle after entry
     - integer part of the integral
     - c of the integral
   * - loss of lock
     - integer part of the new integral + s · beta_0
     - c of the new integral
   * - band move and its count, search, fail
     - 128
     - 1
   * - entry from the search or a count
     - integer part of the preset
     - 1
   * - off, manual, start
     - MANUAL.fine
     - 1
   * - warm-start edge
     - MANUAL.fine
     - b

The gear and stage that are registered at the start of a cycle set that cycle's step.

Window mean
~~~~~~~~~~~

In acquisition a 27-bit sum register adds, on every counted cycle, 16 · fine + integral[11:8],
where ``fine`` is the fine code last put out and the integral is the one that produced it. The
sum is cleared wherever the lock window restarts. The window mean, in the integral's units, is
(sum · 2^12) / (16 · 2^window) + 128, formed as a shift and clamped like the integral. The 128
is half a sixteenth of an LSB and undoes the truncation of the fraction. The bank applies
c / R above ``fine``, and c is b + floor(f · N), which is f · N + b - 1/2 units on average. The
mean of fine plus fraction is therefore the applied code less the centre's offset of b - 1/2
units, and an integral set to it applies the same mean frequency in the next stage or gear, to
within half a unit where the fraction stays inside one unit over the window.

A single gear change from beta 16 with a 32-cycle window landed the integral 1 to 2 LSB from
the code that the loop needed, outside the reach of the tracking gear, and the loop model needed
a 512-cycle window and beta 5 to avoid it (``doc/failures/rtl_gear_change_mean.md``,
``doc/failures/rtl_gear_change_window_length.md``). The stages shrink the proportional term by
four at each step, so each mean only has to land within the reach of the next stage.

Hold
~~~~

While ``hold`` is set in acquisition or tracking the integral, the stage, the sum and the lock
detector are frozen and the codes are those of the integral, whatever the detector decides. The
first cycle after the entry into acquisition is treated in the same way.

Lock detector
-------------

The decisions are counted over consecutive windows of counted cycles, starting with the first
decision after the discarded one. Held cycles are not counted. A window passes when all three
tests hold:

* the sum of its signs lies within ±threshold,
* no run of equal decisions longer than the run limit has ended or continued inside it,
* the number of ``div_out`` edges counted over it is its length ±1,
* in acquisition, the edge errors of every window since the entry add up to -1, 0 or +1.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Gear
     - Window
     - Sign-sum threshold
     - Run limit
   * - acquisition
     - 2^LOCK_CFG.window
     - LOCK_CFG.threshold
     - 16
   * - tracking
     - 256
     - 96
     - 64

In acquisition a window that passes in the last stage sets ``locked`` and moves the loop to the
tracking gear, and one that passes in an earlier stage steps the stage. The same threshold
applies in every stage. The run counter is not cleared at a window boundary or a stage step, so
a run that straddles two windows is counted whole. Entry into acquisition clears the window, the
sign sum, the run counter, the code sum, the edge count, the summed edge error and the stage.

A loop that slips a divided cycle every 32 to 64 reference cycles, about 50 to 100 MHz off,
gives each 32-cycle window an edge error of 0 or ±1, and its runs of about 16 to 32 decisions
can stay within the run limit, so three windows in a row could pass and declare lock 3 % off
(``doc/failures/logic_false_lock_short_window.md``). The summed error grows by one edge every
window or two, and a window that takes it beyond ±1 fails, sets the sum to 0 and returns the
loop to stage 0, where the next three windows must pass again. A locked loop keeps the sum
within ±1, because the synchronised count differs from the true one by at most one edge at
either end. Below about 50 MHz the runs of a slipping loop exceed 16. With the logic bench's
tt plant the model was warm-started at MANUAL codes 15 to 300 MHz from 3.2 GHz in steps of
15 MHz, both signs (40 runs of 3000 cycles), and ``locked`` never rose. Before the summed
error was added, it rose at 100 and 120 MHz.

In tracking a window that fails is a loss of lock: ``locked`` falls, ``lol`` rises, the stage
goes to 0 and the loop returns to the acquisition gear with the integral it has. A second loss
while the timer started by the first is below 100,000 cycles (1 ms) starts the band search
again instead. After each gear change, to tracking or back, the detector is cleared and waits
64 filter cycles before a fresh window starts, so that no window holds the transient of the
change.

The edge count of a window is the sum, over its counted cycles, of the change that each cycle
sees in the synchronised Gray count, so held cycles add nothing. Because of the two-stage
synchroniser and the change register, the count of a window covers the cycles three edges before
its own. In the first window after the divider's release two of those cycles lie before the
release, and that window expects two edges fewer than its length. A window's verdict is taken
from registers on the edge after its last decision. A divider whose first edge comes a cycle late then still
passes (``doc/failures/rtl_first_window_count.md``).

The tracking values come from the loop model (``model/loop.py``, ``simulate`` with the
parameters of ``tests/cases/loop_model_tt.json``, GEAR_TRK beta 1, 104,000 cycles, seeds 1 to 3
and start frequency errors of -50, 0 and +50 kHz, run here). Over the tracking part of the nine
runs, 103,700 cycles each, the longest run of equal decisions was 16 to 18 and the largest sign
sum over a 256-cycle window 8 to 12 at a σ of 0.1 ps at the detector. At 1 ps the longest run
was 38 and the largest sum 24. The acquisition values are exceeded in the same runs, with sums
of 10 to 12 over 32 cycles and runs of 17 and 18. A threshold of 48 is four times the largest
sum seen at 0.1 ps and 3 σ of a sum of 256 random signs, and a run limit of 64 is 3.5 times the
longest run. A drift of the DCO adds a bias to the sum, because the integral must follow it
with more decisions of one sign. At 30 MHz/ms and GEAR_TRK.alpha 5 (1/32 LSB a step, 64.5 kHz
a fine LSB) the bias is 38 over 256 cycles. With 48, the plant of the logic bench's drift cases
lost lock in mid-band on sums of 53 to 61 (model, seeds 14 and 15), and two such losses within
1 ms started a band search. The threshold is 96, the bias of that drift plus 3 σ of random signs
with margin. A lost loop still fails on its run length or its edge count, which after a 2 ns
phase step took 319 cycles instead of 63 (logic bench, ``phase_step_relock``). The count over
256 cycles fails for a frequency error above about 1 %, and the run
limit catches the smaller errors whose beat outlasts 64 cycles
(``doc/failures/rtl_count_test_short_window.md``).

Filter test
-----------

``tests/test_filter.py`` compiles ``rtl/pll_ctrl.sv`` with ``tests/cases/filter_tb.sv`` in
Icarus, runs it with ``vvp`` once a case and compares its output with code sequences worked by
hand. A missing ``iverilog`` or ``vvp`` fails the test. The bench drives ``div_out`` with one
edge in the middle of every cycle in which the code register releases the divider, as a divider
would, and models the code register with a flip-flop on the rising edge, and each row it prints holds the codes and ``div_rst_n`` that
this register holds after an edge, with the state and ``locked``. A case is a signs file and a
file of expected rows in ``tests/cases/``. The signs file begins with a ``setup`` line (GEAR_ACQ,
GEAR_TRK, LOCK_CFG, MANUAL and the CTRL word of the warm start, in hex), followed by one decision
(0 or 1) a cycle. A ``hold``, ``free``, ``manual`` or ``auto`` line sets or clears that CTRL bit
on the edge that reads the next decision. The bench writes CTRL = 0x0001 (manual) before the
other registers, so that the warm start is taken from manual. Row -1 is the edge that writes
the warm start's CTRL and row 0 the warm-start edge. The expected rows were first derived
cycle by cycle from the rules above. When GEAR_TRK.units_per_lsb was added, every case's setup
was given a units_per_lsb (5, 7, 6 and 12 for quarter0 to quarter3, 0 for hold and
no_integral) and the rows were regenerated from the RTL. Of the new rows only cycles 1 to 5 of
quarter1 were checked by hand, and the descriptions below still give the centres of the
eighth-LSB rule. ``tests/test_filter_model.py`` checks that the Python model gives the same
rows, and the mutation table further down was made before the field and has not been rerun.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Case
     - What it holds
   * - main
     - alpha 2 beta 8 (stages 8 and 2), alpha 3 beta 2, window 8, threshold 2, coarse 21, fine
       12. Seventeen late decisions walk the integral from 12 to its clamp at 8. The third
       window has a sign sum of 0 but inherits a run of 17 and fails. The fourth passes at cycle
       33 with a mean of 8.75 and steps to stage 1, where the integral crosses 9.0 on the fourth
       early decision and the window passes at cycle 41 with a mean of 9.40625. Tracking with
       beta 2 saturated to 1 walks through every centre, then six held cycles at 9.90625 (7
       units) and one more tracking cycle
   * - quarter0 to quarter3
     - beta_acq 3 or 2, so the first window that passes changes the gear, and windows of 4
       cycles. The first fails, and the second passes with a mean of 59.125, 102.375, 197.5 or
       100.875, giving centres 1, 3, 5 and 7 at the gear change, with beta_trk 1, 0, 7 and 3
       and the gear change on a late, late, early and early decision. Each runs on in tracking
       across the quarters
   * - hold
     - warm start with ``hold`` set, released two cycles later, then a hold inside a 2-cycle
       window in acquisition (integral 40.5, 5 units) and another in tracking (41.375, 3
       units). The window completes only with counted cycles and passes with a mean of 40.875
   * - clamp
     - beta_acq 4 (stages 4 and 1). A window mean of 2.125 is clamped to 4.0 at the stage step,
       a window of stage 1 fails at the clamp, and a mean of 3.125 is clamped to 4.0 again at
       the gear change. The tracking step is clamped there too, and eight early decisions then
       take the integral from 4.0 to 4.25
   * - restart
     - a return to manual three cycles into a window, then a second warm start from manual,
       whose first window must not include the old entries (mean 79.125, a step to stage 1)
   * - stages16
     - the reset gear alpha 2 beta 16, window 4, threshold 2, fine 100. Stage steps at cycles 5
       and 13 (means 96.0 and 96.1875, then fine offsets of ±4 and ±1), a failing window in
       each of stages 1 and 2 in which the integral crosses a quarter on the fourth early
       decision (steps of 1/16 and 1/64 LSB), and the gear change from stage 2 at cycle 21
       (mean 96.25)
   * - stages5
     - beta 5, window 2. Stage 0 steps to stage 1 at cycle 3 (mean 202.75), a hold inside
       stage 1 is followed by the gear change at cycle 11 (mean 203.5), so there are exactly two
       stages
   * - stage_restart
     - beta 8, window 2. A stage step at cycle 3, a return to manual in stage 1 and a second
       warm start, which runs in stage 0 again (fine ±8) and steps to stage 1, not to tracking
   * - step_floor
     - alpha 11 beta 4. The shift of 13 in stage 1 saturates at 12, so one late decision takes
       the integral from 28.0 below the boundary (fine 26, 7 units)
   * - no_integral
     - alpha 13 beta 4. Neither stage moves the integral, so a late decision leaves it at 30.0

Every case starts with a discarded decision of the sign that would move the codes, and every
case checks the rise of ``div_rst_n`` on the warm-start edge.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Check
     - Pass condition
   * - codes
     - every row equals the case's expected rows (262 rows in 13 cases)
   * - reset
     - no output bit and no bit of any register read is x or z, checked before the first clock
       edge after ``rst_n`` falls, during reset and after its release
   * - reset values
     - each register reads its reset value, and unused bits of GEAR_TRK and LOCK_CFG read 0
       after writing 0xffff
   * - warm start
     - rows -1 and 0 hold the MANUAL codes with 1 unit, in state 0 and then 3
   * - divider reset
     - ``div_rst_n`` is low in row -1 and high from row 0, and in every row it is high exactly
       in states 3 and 4
   * - first decision
     - row 1 holds the codes of row 0
   * - thermometer
     - every ``prop`` word is a thermometer code
   * - off, start, manual
     - after each case, CTRL 0x0000, 0x0003 and 0x0001 give the MANUAL codes with 1 unit, the
       divider in reset, ``locked`` low and states 0, 2 and 1
   * - bad input
     - a missing signs file, a missing or garbled setup line, a non-numeric sign, a CTRL write
       with no decision after it and a short row all fail

Each fault below was applied to a copy of the RTL outside the product, and the test was run
against the copy through ``PLL_CTRL_SOURCE``. The test failed on all 61. The second column
names the cases whose codes differ. The comparison with the model (`Python model`_) caught 54
of them, missing those marked with an asterisk.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Fault in the copy
     - Cases whose codes fail
   * - integral sign swapped
     - all
   * - acquisition fine sign swapped
     - all
   * - tracking proportional sign swapped
     - all but quarter1, restart, stage_restart
   * - step of 8192 >> alpha
     - all but step_floor
   * - step of 2048 >> alpha
     - all but no_integral
   * - tracking alpha + 1 alone
     - main, quarter0 to quarter3, hold, clamp
   * - acquisition alpha - 1 alone
     - all but clamp, step_floor, no_integral
   * - beta_acq doubled in ``fine``
     - all
   * - beta_trk doubled in ``prop``
     - all but quarter1, restart, stage_restart
   * - codes and ``div_rst_n`` registered in the logic
     - all, and the reset, divider and bench checks
   * - run limit raised from 16 to 30 (*)
     - main
   * - clamp removed (*)
     - main, clamp
   * - centre without its odd unit (2q)
     - all
   * - acquisition centre from the old integral
     - all but clamp, no_integral
   * - tracking centre from the old integral
     - all but restart, stage_restart, no_integral
   * - centre from integral[10:9]
     - all but step_floor
   * - off and manual at 4 units
     - all
   * - beta_trk not saturated
     - main, quarter2, quarter3, stages16
   * - beta_trk always 1 (*)
     - quarter1
   * - gear-change proportional sign swapped
     - all but quarter1, restart, stage_restart
   * - integral kept at the gear change
     - all but restart, stages16, stage_restart, step_floor, no_integral
   * - acquisition codes at the gear change
     - all but restart, stage_restart
   * - gear change without the decision
     - all but quarter1, restart, stage_restart
   * - mean over a window one longer
     - all but clamp
   * - mean over a window one shorter
     - all
   * - sum without the fraction
     - all but clamp, no_integral
   * - sum with the fraction of the new integral
     - main
   * - mean without the last entry
     - all but clamp
   * - sum kept at the window end
     - all but restart, stage_restart
   * - sum kept at the warm start
     - restart, stage_restart
   * - mean clamp removed (*)
     - clamp
   * - hold at 4 units
     - all
   * - hold ``fine`` from the moved integral
     - main, quarter1, quarter3, hold, stages5
   * - hold counted by the lock detector
     - hold, stages5
   * - hold moves the integral
     - all but clamp, no_integral
   * - first decision used
     - all but hold
   * - first decision counted by the lock detector
     - all
   * - a decision discarded at every state change
     - all but restart, stage_restart
   * - warm start with half a fraction
     - all
   * - stage beta not shifted
     - all but quarter0 to quarter3, hold
   * - stage beta shifted by k, not 2k
     - all but quarter0 to quarter3, hold
   * - stage alpha not raised
     - main, restart, stages16, stages5, stage_restart
   * - stage alpha raised by k, not 2k
     - main, restart, stages16, stages5, stage_restart
   * - stage alpha not saturated (*)
     - step_floor
   * - alpha above 12 saturated as well (*)
     - no_integral
   * - no stages
     - all but quarter0 to quarter3, hold
   * - one stage too many
     - all but restart, stage_restart
   * - stage step on a failed window
     - main, stages16
   * - stage step keeps the integral
     - restart, stages16, stages5, stage_restart, step_floor, no_integral
   * - stage step with the old beta
     - all but quarter0 to quarter3, hold
   * - stage step without the decision
     - all but quarter0 to quarter3, hold
   * - stage step with the tracking proportional codes
     - all but quarter0 to quarter3, hold
   * - stage step without a fresh window
     - main, clamp, restart, stages16, stages5, step_floor, no_integral
   * - stage kept through manual and the warm start
     - stage_restart
   * - stage cleared by a hold
     - stages5
   * - mean without the half quarter
     - all but hold, clamp, restart
   * - mean with a whole quarter
     - all but clamp
   * - half quarter added after the clamp (*)
     - clamp
   * - ``div_rst_n`` alone registered in the logic
     - all, and the reset, divider and bench checks
   * - ``div_rst_n`` high in start
     - none, the off, start and manual check fails
   * - ``div_rst_n`` inverted
     - all

Sequence cases
~~~~~~~~~~~~~~

``tests/cases/sequence_tb.sv`` runs the cold start, the search, the moves, the failures and
loss of lock. A case file gives the setup words as above, a ``dco`` line with the count of
``d8`` edges over 512 cycles at band 0 and its fall a band, the number of cycles to run and
events at given cycles: ``early 0``, ``early 1`` or ``early alternate`` (the cycle number's
lowest bit), a CTRL write, ``div 0`` or ``div 1`` (a stopped or running divider) and ``late 1``
(no divided edge in the first cycle after a release). The bench drives ``d8`` with the count of
the band in the code register, spread so that any 512 consecutive cycles hold exactly that
count, and ``div_out`` with one edge a cycle while the code register releases the divider. Both
are placed in the half cycle before the edge that ends the cycle. The bench prints a line for
every edge on which the state, the banked coarse code or ``div_rst_n``, ``locked``, ``lol``,
``cal_fail``, ``bias_en``, ``dco_en`` or COUNT changes, and the expected lines, each a cycle
number followed by those values, were derived by hand. Cycle 0 is the edge that writes CTRL.
When the setup's CTRL word holds ``warm``, the bench writes CTRL = 0x0001 (manual) before
cycle -1.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Case
     - What it holds
   * - cold
     - cold start with counts of 2300 - 9 · band: bias at 1, DCO at 101, search at 201, bands
       32, 16, 24, 28, 26, 27 and the seventh count at 28 (2048 against 2057), acquisition at
       3926 and lock at 4023. Early decisions from 4100 lose lock at the end of the first
       tracking window (4343), alternating ones relock at 4503, and early ones from 4600 lose it
       again at 4823, which starts a new search. With the decisions still early after it, the
       integral reaches its clamp and the band moves at 9061. Band 29 counts 2039, more than 8
       below 2048, so the band moves back to 28 at 9594, whose count of 2048 starts acquisition
       at 10127, and the third move fails at 10640 in band 29
   * - search
     - counts of 2304 - 9 · band, so the bit-0 trial (band 29) is slow and the seventh count
       looks at band 28, which is nearer (2052 against 2043)
   * - timeout
     - warm start with no divided clock. Every window fails its count and the acquisition
       times out 2000 filter cycles after entry. A warm start with a divider whose first edge
       comes a cycle late locks, its first window holding 30 edges against the 31 expected
   * - bottom
     - warm start in band 0 with late decisions: the move below band 0 fails
   * - occupancy
     - a window with exactly 48 cycles at the high clamp moves the band, the count of the new
       band and the divider reset 532 cycles later, a window with 47 that does not move it,
       and the low clamp that then moves the band down
   * - track
     - two tracking windows with a sign sum of 96 each, the first with a run of 64 early
       decisions (lock kept) and the second with a run of 65 (lock lost)
   * - clear
     - two moves from band 10, each with its count, lock, a loss, and two more moves before a
       third fails in band 15, so lock has cleared the move count
   * - warm_off
     - a warm start written straight from off: bias at 4, DCO at 104, acquisition at the
       MANUAL codes with the divider released at 204, and lock at 301
   * - track_move
     - warm start at fine 236 and lock at 98, then 60 and 40 early decisions in tracking,
       which hold the integral on its clamp 239 for 45 cycles of the move window that ends at
       482: the band moves from tracking without loss of lock, is counted, and locks again at
       1112
   * - slip
     - warm start with a divider that drops one edge every 32 cycles from 20 to 916: each window
       passes its own count, the summed error returns the loop to stage 0 on every other window,
       and lock comes at 994, two windows after the last drop. Two edges dropped in the first
       tracking window lose lock at 1314 on that window's count
   * - relock
     - a loss at 418, a relock at 771 set by six failing windows and one held cycle, and a
       second loss at 100,419, one edge after the 1 ms timer has run out, which returns to
       acquisition instead of searching

``test_sequence_cases_catch_mutation`` applies each of 38 mutations to a copy of the RTL in a
temporary folder and fails if every sequence case still matches. All 38 are caught: the search
comparison and the choice of the seventh band and of the other band with their signs swapped,
search windows of 511 and 513 cycles, a drain of 3, the divider kept running at the hand-over, a
start of 201 cycles, a bias-only phase of 99, the move direction swapped, a move window of 63
cycles, a move limit of 3, the move count kept at lock, occupancies of 47 and 49, a time-out of
2001, a tracking window of 257, a gear wait of 63, a tracking threshold of 95, tracking run
limits of 63 and 65, loss of lock on a passing window, no search on a second loss, the count
test removed, the first window expecting its full length, a count tolerance of 0 to +2 edges
instead of -1 to +1, a relock timer of 100,001 cycles and one that never runs out, a reach of 9
counts, the move after a count out of reach swapped, the count after a move read a cycle early,
a warm start from off taken at once, the warm start at the end of start skipped (a search
instead), a tracking occupancy of 48, no move in tracking, a loss of lock taken ahead of a move,
the summed edge error ignored, and the stage kept when it fails. Not caught are a relock timer
of 99,999 cycles and a tracking threshold of 97, which a sum of 256 signs, always even, cannot
tell from 96. The integral preset shows in no sequence event, so its mutations are left to the
model comparison (see `Python model`_).

The hand-worked codes take about 0.9 s and the sequence cases with their mutations about 60 s.

Python model
------------

``model/filter.py`` holds ``LoopFilter``, every register and counter of ``pll_ctrl`` in the
same arithmetic: the sequencer, the band search with the ``d8`` counter, the filter with its
stages, gear change, centre, hold and first-decision discard, the band moves and the failures,
the lock and loss-of-lock tests with the synchronised ``div_out`` count, and the divider reset.
It is built with the register fields (``alpha_acq``, ``beta_acq``, ``alpha_trk``, ``beta_trk``,
``window``, ``threshold``, ``manual_coarse``, ``manual_fine``) and the CTRL bits (``enable``,
``auto``, ``warm``, ``hold``), which default to the reset values, and starts in the state that
reset leaves.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Call
     - Function
   * - ``step(early, d8_edges=0, div_edges=1)``
     - one rising reference edge. ``early`` is the decision that the logic reads on it,
       ``d8_edges`` and ``div_edges`` the rising edges of ``d8`` and ``div_out`` since the
       previous edge. Returns ``Codes``
   * - ``write(address, data)``
     - register-port write, taken on the same edge as the ``step`` before it
   * - ``read(address)``
     - register-port read between edges (CTRL to COUNT)

``Codes`` holds, for that edge, what the code register and the logic's own registers take:
``coarse``, ``fine``, ``prop_units`` (the ``prop`` word is ``thermometer(prop_units)``),
``state``, ``locked``, ``div_rst_n``, ``lol``, ``cal_fail``, ``bias_en`` and ``dco_en``. The
edges given to a step fall in the cycle during which the codes of the previous step were applied,
so a sampled loop takes the ``d8`` and divided phases that those codes produce. An edge within a
synchroniser's aperture of a reference edge is counted in one of the two cycles in silicon, and
the model takes it where it is given. With the defaults, a ``step(early)`` sees a divider that
gives one edge a cycle and no ``d8``, which suits the warm start and tracking of
``model/loop.py``. A cold start needs ``d8_edges`` from the DCO frequency of the search bands
(about 4 a cycle), and ``div_edges`` of 0 while ``div_rst_n`` was low. The constants of the
sequence (``START_CYCLES``, ``SEARCH_READ``, ``ACQUIRE_LIMIT``, ``RELOCK_CYCLES`` and the
others, with ``COUNT_SLOPE``, ``REACH_COUNTS`` and ``TRACK_OCCUPANCY``) and the states
``SEARCH`` and ``FAIL`` are module names. The attributes ``stage``,
``integral``, ``count`` and ``moves`` can be read between steps. A field that does not fit its
width, a decision other than 0 or 1 and a negative or non-integer edge count raise
``ValueError``.

``tests/test_filter_model.py`` runs the RTL in Icarus (``tests/cases/filter_model_tb.sv``) and
the model on the same stimulus and compares every output on every cycle: the codes,
``div_rst_n``, state, ``locked``, ``lol``, ``cal_fail``, ``bias_en``, ``dco_en`` and COUNT. A
stimulus line holds the decision, a register write and the numbers of ``d8`` and ``div_out``
edges, which the testbench drives as pulses in the half cycle before the edge.

The warm sequence has 10,000 cycles. Its decisions come from a sampled loop around the model
with white phase noise (Python ``random``, seed 5), and the register writes follow a fixed
schedule. The first configuration (the reset gears, window 32) is warm-started from manual,
returns to manual from stage 2 and starts again, holds in tracking, returns to manual from
tracking and from the middle of a window, and holds inside stage 1. A second configuration
(alpha 3 beta 9, window 256) is entered through start and manual with a warm start under hold,
and holds in stage 1 and in tracking. The phase wanders while a hold freezes the codes, and
tracking loses lock twice after a hold and relocks. The test checks five gear changes, the two
losses, the stage steps, the holds, both signs in tracking and every proportional setting from 0
to 8 units.

The cold sequence has 20,000 cycles around a DCO of linear bands (3.41 GHz less 10 MHz a band,
75 kHz a fine step and 9 kHz a unit), with d8 and divided phases advanced by the codes, the
divider's phase restarted at its release and a detector noise of 0.1 ps (seed 7). It starts
cold, searches, locks, loses lock on a 4 MHz step and relocks, loses it again on a second step
and searches again, then runs four warm starts: one band too fast (one move, then lock), with
the oscillator stopped and the detector reading early (two moves and a failing third), four
bands too fast (the time-out) and band 0 too slow (a failing move below band 0). The test checks
that sequence of states, the 200 start cycles with the DCO enabled 100 cycles after the bias,
the length of both searches with the one-cycle divider reset, the two losses, the four moves
with the divider reset 532 cycles after each of the first three, and the three failures. While
the oscillator is stopped no ``d8`` edge comes, and the ``d8`` counter, which clears on the
first edge of its gate, keeps its last count. The model does the same.

``test_model_comparison_catches_mutation`` applies five mutations of the integral preset and
the count after a move to a copy of the RTL and fails unless it differs from the model on the
warm or the cold sequence: the preset's sign swapped, a slope of 25 codes a count, the count of
the wrong band of the last pair, no count after a move in acquisition, and a ``d8`` gate that
stays shut during that count. All five are caught.

A mismatch, a missing ``iverilog`` or ``vvp``, an unparsed row and a missing, garbled or short
stimulus line all fail. The same file runs the model through every hand-worked case of the
filter test and every sequence case and compares its rows and events, and checks the integral
step of the model in each stage, including the saturation at one fraction bit and the zero step
of an alpha above 12. The file takes about 6 s.

Closed loop in d_cosim
----------------------

``benches/loop_ctrl.sv`` wraps ``pll_ctrl`` for ngspice's ``d_cosim`` with Icarus. After
``rst_n`` rises it acts as a bench-side register master and performs the register writes of a
warm start through ``pll_ctrl``'s register port, so nothing inside ``pll_ctrl`` is forced. The
writes go out one per cycle, counted in rising edges after the release of ``rst_n``:

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Edge
     - Register
     - Value
   * - 3
     - MANUAL
     - ``+coarse``, ``+fine``
   * - 4
     - GEAR_ACQ
     - ``+alpha_acq``, ``+beta_acq``
   * - 5
     - CTRL
     - 0x0001 (en, manual codes)
   * - 6
     - LOCK_CFG
     - ``+window``, ``+threshold``
   * - 7
     - CTRL
     - 0x0007 (en, auto, warm), or 0x000f with ``hold`` when ``+hold`` is above 0
   * - 7 + ``+hold``
     - CTRL
     - 0x0007, only when ``+hold`` is above 0
   * - 8 + ``+hold``
     - GEAR_TRK
     - ``+alpha_trk``, ``+beta_trk``

Manual mode comes before the warm start, because a warm start from off passes through the 2 µs
of start. GEAR_TRK is used only once the loop tracks, so it is written after the warm start.

The warm start is taken on edge 8, where the state reads acquisition and the divider is
released. The decision read on edge 9 is discarded, so the filter first moves on edge 10, or
with ``+hold=N`` on edge 8 + N when N is 2 or more. ``+hold`` runs from 0 (the default) to
60,000, and a value outside that range stops the simulation. A plusarg that is not given takes
the register's reset value. Until MANUAL has been written the wrapper presents the ``+coarse``
and ``+fine`` codes itself with 1 proportional unit, ``div_rst_n`` low and state 0, so the code
register holds the preset codes through reset instead of the reset value of MANUAL. These edges
were checked with an Icarus bench around the wrapper (``+hold=6``) in the run folder, which is
not part of the tests.

The wrapper leaves ``lol``, ``bias_en`` and ``dco_en`` of ``pll_ctrl`` unconnected, because the
decks enable the DCO themselves and judge lock from the loop. With the present logic (count
preset, count after a move, tracking moves, the summed edge error and the manual write before
the warm start), the ``loop`` bench at tt (``signoff sim signoff/pll.toml loop --corner tt``,
schematic, run at commit 50e9993) printed ``locked = 1``: the settling run locked 1.28 µs after
the divider's release with 68 tracking cycles and an edge error of 0.90 ps peak-to-peak over its
last 32 cycles, the check run passed (``check_passed = 1``), the settling time agreed with the
model to 0.57 %, the duty cycle was 51.40 % and the analog power 14.68 mW. The run took 1179 s
of CPU (355 s preparation, 458 s settling run, 366 s check run). At commit 1c3acea, before these
changes, the settling run locked 1.12 µs after the release. The extra 16 cycles, one lock
window, have not been traced. A first window one edge short, which a late first divided edge
gives, followed by a window one edge short at a boundary where the count is read a cycle late,
would sum to two and return stage 0 once. Its ports are the ``d_cosim`` vectors. Icarus sends
the inputs of the top module and then its outputs, each in declaration order and each vector
with its most significant bit first:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Vector
     - Bits, in order
   * - ``d_in``
     - ``clk rst_n early d8 div_out``
   * - ``d_out``
     - ``coarse[5] .. coarse[0]``, ``fine[7] .. fine[0]``, ``prop[7] .. prop[0]``,
       ``div_rst_n``, ``locked``, ``cal_fail``, ``state[2] .. state[0]`` (28 bits)

The subcircuit ``ctrl_bridge`` in ``benches/ctrl_bridge.spice`` holds the bridges and the
``d_cosim`` instance, and is included unchanged by the behavioural and the transistor loop.
Its ports are analog nodes:

``clk rst_n early d8 div_out c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7
div_rst_n locked cal_fail state0 state1 state2``, with the parameter ``rline`` (default 1 kΩ).

Inside it, one ``adc_bridge`` (``ctrl_adc``) turns the five inputs into digital nodes with a
threshold at vdd/2 and 20 ps delays, and one ``dac_bridge`` (``ctrl_dac``, 0 to vdd, 20 ps edges)
drives each output through a series resistor ``rline`` into the analog line. The input bridge
has no unknown band (``in_low`` = ``in_high``), because a clock that passes through x reaches
Icarus as two rising edges (see ``doc/failures/rtl_cosim_double_clock.md``). The bridge models
read the global parameter ``vdd`` that the corner header sets. The ``d_cosim`` model is not in
the subcircuit, so that each deck sets its own plusargs:

.. code-block:: text

   .model loop_ctrl_cosim d_cosim simulation="ivlng" delay=100p
   + sim_args=["loop_ctrl" "+coarse=32" "+fine=128" "+alpha_acq=2" "+beta_acq=16"
   + "+alpha_trk=5" "+beta_trk=4" "+window=4" "+threshold=6"]

   xcontrol ref rst_n early d8 div_out c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7
   + p0 p1 p2 p3 p4 p5 p6 p7 div_rst_n locked cal_fail state0 state1 state2 ctrl_bridge rline=1k

The first string of ``sim_args`` names the compiled Icarus file in the run folder. The deck
compiles it in its control block before the transient, with the run folder's links to
``benches/`` and ``rtl/``:

.. code-block:: text

   shell iverilog -g2012 -o loop_ctrl benches/loop_ctrl.sv rtl/pll_ctrl.sv

A compile error appears as an ``error`` line in the log, which ``benches/spice.py`` reports as
a failed run. The ``d_cosim`` outputs follow the Icarus events by ``delay`` (100 ps instead of the
default 1 ns). A rising reference edge changes the code lines at least 100 ps after the code
register has sampled them, which is the register's hold margin. In the behavioural bench the
decision captured on the falling edge reaches the code lines about 250 ps later, 4.7 ns ahead
of the next rising edge. In the transistor loop, ``early`` is the Q of the kit capture flop,
``clk`` the ``ref_buf`` output, and each code line and ``div_rst_n`` drive the D input of their
kit code-register flop. Text that the Icarus simulation prints with ``$display`` did not reach
the ngspice log in every run. Tracing is better written to a file with ``$fdisplay`` and
``$fflush``.

Behavioural loop bench
----------------------

``benches/loop_behav_tb.sp`` closes the loop around ``pll_ctrl`` on ideal elements. It is a
stepping stone towards the transistor loop and contains no kit device.

* The DCO is f = f0 − 78 kHz · fine − 10 kHz · prop units, which puts it 300 kHz fast at fine
  128 with 1 unit on. The coarse code does not enter f, and the bench checks that it stays at
  its start value.
* The divider by 32 is held while the banked ``div_rst_n`` is low, and its first edge comes a
  full divided period after the release. Two B-source currents into 1 F capacitors count the
  time spent in reset and the phase that the DCO gains on 3.2 GHz once released, both in ps and
  both weighted by the released fraction of the ``div_rst_n`` line. Their difference, wrapped
  onto the reference period, is the edge error of the divided clock against the reference
  (positive when early).
* ``div_out`` and ``d8`` are square waves built from the divided phase and drive the logic's
  ports. The results below predate the lock detector's edge count, which uses ``div_out``.
* The detector is an XSPICE flip-flop on the rising reference edge and the capture flop an
  XSPICE flip-flop on its inverted clock. The detector samples the level that the divided
  clock has at the ideal reference edge, which is low until the first divided edge is due and
  then set by the sign of the edge error. Sampling the square wave itself would let the time
  step decide between two edges a few ps apart.
* The code register is 23 XSPICE flip-flops on the rising reference edge (22 codes and
  ``div_rst_n``), each with a ``dac_bridge``, 1 kΩ and 5 fF in front of the DCO's code inputs
  and the divider. The lines from ``ctrl_bridge`` are loaded with 2 fF.
* The reference is a 100 MHz pulse with 20 ps edges behind 50 Ω, and ``rst_n`` is released
  at 15 ns.
* The transient runs 3.201 µs with trap, a 50 ps step limit and ``uic``.

The bench uses GEAR_ACQ alpha 2 beta 16 (stages 16, 4 and 1), GEAR_TRK alpha 5 beta 4 (1 unit
in the datapath), a lock window of 16 cycles and threshold 6, coarse 32 and fine 128. Before the
acquisition stages existed, a single gear change with beta_acq 12 and a window of 32 cycles
landed 1.1 LSB below the code the loop needed, and the tracking gear ran one-sided (see
``doc/failures/rtl_gear_change_mean.md``). The figures are measured by ``meas`` in the deck and
printed as ``name = value``:

.. list-table::
   :header-rows: 1
   :widths: 32 40 28

   * - Figure
     - Definition
     - Limit of the run
   * - ``acquire_terr_ps``
     - edge error when the state enters acquisition, which is that of the first divided edge
     -
   * - ``release_ps``
     - from the entry into acquisition (``state0`` line) to the release (banked
       ``div_rst_n``), negative when the release comes first
     - within ±200 ps
   * - ``settle_ns``
     - from the entry into acquisition to the last time the edge error leaves ±10 ps
     -
   * - ``lock_ns``
     - from the entry into acquisition to the rise of ``locked``
     -
   * - ``tracking_cycles``
     - whole reference cycles from the rise of ``locked`` to the end
     - at least 64
   * - ``early_count``, ``late_count``
     - captured decisions of each sign over the last 32 cycles
     - at least 8 each
   * - ``edge_pp_ps``
     - peak-to-peak edge error over the last 32 cycles
     - below 40 ps
   * - ``behav_locked``
     - 1 when every limit is met, ``locked`` stays high to the end and the coarse code does
       not move
     - 1

Results (behavioural, ideal DCO, divider and detector). The corner sets only the supply of the
bridges and the temperature, and the deck scales every level with the supply.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``acquire_terr_ps``
     - -68.3
     - -69.9
     - -67.8
   * - ``release_ps``
     - -67.3
     - -67.2
     - -67.3
   * - ``settle_ns``
     - 129
     - 131
     - 128
   * - ``lock_ns``
     - 810
     - 810
     - 970
   * - ``tracking_cycles``
     - 229
     - 229
     - 213
   * - ``early_count`` / ``late_count``
     - 14 / 18
     - 14 / 18
     - 17 / 15
   * - ``edge_pp_ps``
     - 0.20
     - 0.20
     - 0.20
   * - ``behav_locked``
     - 1
     - 1
     - 1

The divider is released 67 ps before the state line shows acquisition, and the loop starts
68 ps late. At tt the edge error is within ±10 ps from 13 cycles after the entry into
acquisition. Stage 0 passes its third window, because the first holds the slew and the second a
sign sum above 6, and stages 1 and 2 each pass their first window, so the gear changes 81 cycles
after the entry. The gear change applies fine 132 with 0 units, which is centre 1 of a window
mean between 132.0 and 132.25 less one unit for a late decision. At its centre the bank would
apply 132.13 fine steps against the 131.97 that the loop needs. The tracking gear, whose unit
moves the edge by 0.03 ps a cycle, works this off with one run of 17 late decisions and then
settles to runs of 4 to 6, with fine 131 or 132 and the bank between 0 and 8 units. The ss_hot
run changes gear after the same windows, at fine 131 with 6 units. At ff_cold the start error is
0.5 ps closer to zero, the first window of stage 2 fails on its sign sum, and the gear changes
one window later. The runs are noiseless, so their edge error says nothing about jitter.

Each run takes 7.9 to 8.5 s of CPU time (user and system from ``/usr/bin/time`` around
``python3 benches/spice.py benches/loop_behav_tb.sp --corner tt``, including the corner header,
the Icarus compile and the co-simulation).

Not run
-------

``make timing`` maps and times the logic without buffering or placement, and the reference
domain does not close at 10 ns at ss there. The kit's OpenROAD flow has not been run. The logic bench (``doc/blocks/logic_bench.rst``) runs the RTL
around a model of the plant. The behavioural loop bench has not been run with the present
logic. The acquisition's last stage keeps the window of LOCK_CFG, which the loop model finds can
hand over up to 0.7 LSB off with 16 cycles, and a longer last-stage window is not built. In
the model, warm starts 3 to 7 MHz fast of the logic bench's tt plant locked at 3, 4, 6 and
7 MHz (at 6 and 7 after a band move), but at 5 MHz the loop rang without holding a clamp long
enough to move and reached the 20 µs time-out. The warm start has no count, and acquisition from
it rings like a cold start did before the preset once the error exceeds the first stage's
proportional term of about 1 MHz. The relock
timer's end is checked on one side only (sequence case relock).
