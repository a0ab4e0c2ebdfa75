"""Loop filter of pll_ctrl, bit-true to rtl/pll_ctrl.sv cycle by cycle."""

from typing import NamedTuple

OFF, MANUAL, START, ACQUIRE, TRACK, SEARCH, FAIL = range(7)

CTRL, GEAR_ACQ, GEAR_TRK, LOCK_CFG, MANUAL_CODES, STATUS, CODES, COUNT = range(8)

FRACTION_BITS = 12
ONE = 1 << FRACTION_BITS
MEAN_FRACTION_BITS = 4
HALF_MEAN_STEP = ONE >> MEAN_FRACTION_BITS + 1
RUN_LIMIT = 16
SUM_BITS = 27
WINDOW_COUNT_BITS = 16
DIV_COUNT_BITS = 16
D8_COUNT_BITS = 13

# tracking-gear lock test, and the wait after every gear change
TRACK_WINDOW = 256
TRACK_THRESHOLD = 96
TRACK_RUN_LIMIT = 64
GEAR_WAIT = 64

# sequencer, in reference cycles
BIAS_CYCLES = 100
START_CYCLES = 200
SEARCH_SETTLE = 16
SEARCH_WINDOW = 512
SEARCH_DRAIN = 4
SEARCH_READ = SEARCH_SETTLE + SEARCH_WINDOW + SEARCH_DRAIN - 1
SEARCH_TARGET = 2048
HANDOVER = 7

# fine codes a count of the search, taken the same at every corner
COUNT_SLOPE = 24

# counts from the target beyond which the fine range cannot reach
REACH_COUNTS = 8

# band move, calibration failure and relock
MOVE_WINDOW = 64
MOVE_OCCUPANCY = 48
TRACK_OCCUPANCY = 16
MOVE_LIMIT = 2
ACQUIRE_LIMIT = 2000
RELOCK_CYCLES = 100_000

# proportional bank
BANK_UNITS = 8
UNITS_PER_LSB = 5
BETA_TRK = 4

FIELDS = {"alpha_acq": 4, "beta_acq": 5, "alpha_trk": 4, "beta_trk": 3, "units_per_lsb": 4,
          "window": 4, "threshold": 6, "manual_coarse": 6, "manual_fine": 8}


class Codes(NamedTuple):
    coarse: int
    fine: int
    prop_units: int
    state: int
    locked: bool
    div_rst_n: bool
    lol: bool = False
    cal_fail: bool = False
    bias_en: bool = False
    dco_en: bool = False


def units_used(units_per_lsb):
    """Units an LSB that the centre steps by; above 7 no unit is left either side of a centre."""
    return min(units_per_lsb, 7)


def track_beta(beta_trk, units_per_lsb):
    """GEAR_TRK.beta saturated so that every centre holds beta units on both sides."""
    units = units_used(units_per_lsb)
    return min(beta_trk, 1 if units == 0 else (BANK_UNITS + 1 - units) // 2)


def centre(integral, units_per_lsb=0, beta_trk=1):
    """Proportional units of the bank's centre: floor(fraction x units_per_lsb) above beta.

    A units_per_lsb of 0 keeps the eighth-LSB bank's centres 1 + 2q from the top two fraction
    bits q, which is also what a GEAR_TRK word without the field selects.
    """
    units = units_used(units_per_lsb)
    if units == 0:
        return 1 + 2 * (integral >> FRACTION_BITS - 2 & 3)
    return track_beta(beta_trk, units_per_lsb) + ((integral & ONE - 1) * units >> FRACTION_BITS)


def thermometer(units):
    """The prop[7:0] word of a number of units, the low bits set."""
    return (1 << units) - 1


class LoopFilter:
    """Registers, sequencer, band search, filter, lock detector and band moves of pll_ctrl.

    step() takes what the logic reads on one rising edge and returns what leaves the logic for
    that edge: the codes and div_rst_n that the bank register takes, and the state, flags and
    enables that the logic's own registers take. d8_edges and div_edges are the rising edges of
    d8 and div_out since the previous edge, none of them within a synchroniser's aperture of a
    reference edge.
    """

    def __init__(self, alpha_acq=2, beta_acq=16, alpha_trk=5, beta_trk=BETA_TRK,
                 units_per_lsb=UNITS_PER_LSB, window=5, threshold=8, manual_coarse=32,
                 manual_fine=128, enable=False, auto=False, warm=False, hold=False):
        values = dict(alpha_acq=alpha_acq, beta_acq=beta_acq, alpha_trk=alpha_trk,
                      beta_trk=beta_trk, units_per_lsb=units_per_lsb, window=window,
                      threshold=threshold, manual_coarse=manual_coarse,
                      manual_fine=manual_fine)
        for name, value in values.items():
            if not isinstance(value, int) or isinstance(value, bool):
                raise ValueError(f"{name} must be an integer, got {value!r}")
            if not 0 <= value < 1 << FIELDS[name]:
                raise ValueError(f"{name} = {value} does not fit {FIELDS[name]} bits")
            setattr(self, name, value)
        self.enable, self.auto, self.warm, self.hold = (bool(enable), bool(auto), bool(warm),
                                                        bool(hold))

        # state registers at reset
        self.state = OFF
        self.stage = 0
        self.locked = False
        self.lol = False
        self.entry = False
        self.integral = 128 * ONE
        self.coarse = 32
        self.fine = 128

        # lock detector at reset
        self.window_count = 0
        self.sign_sum = 0
        self.run_length = 0
        self.run_too_long = False
        self.last_early = False
        self.code_sum = 0
        self.div_window = 0
        self.count_error = 0
        self.first_window = False
        self.gear_wait = 0
        self.counting = False

        # sequencer at reset
        self.timer = 0
        self.search_step = 0
        self.search_code = 32
        self.search_band = 32
        self.search_first = 0
        self.count = 0
        self.gate = False
        self.moves = 0
        self.move_window = 0
        self.clamp_low = 0
        self.clamp_high = 0
        self.loss_timer = 0
        self.bias_en = False
        self.dco_en = False

        # d8 counter and the synchronised div_out count
        self.d8_count = 0
        self.d8_fresh = False
        self.div_count = 0
        self.div_sync_first = 0
        self.div_sync = 0
        self.div_last = 0

    def write(self, address, data):
        """Register port write, taken on the same edge as a step() called just before it."""
        if address == CTRL:
            self.enable, self.auto, self.warm, self.hold = (bool(data >> bit & 1)
                                                            for bit in range(4))
        elif address == GEAR_ACQ:
            self.alpha_acq, self.beta_acq = data & 15, data >> 4 & 31
        elif address == GEAR_TRK:
            self.alpha_trk, self.beta_trk = data & 15, data >> 4 & 7
            self.units_per_lsb = data >> 7 & 15
        elif address == LOCK_CFG:
            self.window, self.threshold = data & 15, data >> 4 & 63
        elif address == MANUAL_CODES:
            self.manual_coarse, self.manual_fine = data & 63, data >> 6 & 255

    def read(self, address):
        """Register port read between edges."""
        words = {CTRL: self.enable | self.auto << 1 | self.warm << 2 | self.hold << 3,
                 GEAR_ACQ: self.alpha_acq | self.beta_acq << 4,
                 GEAR_TRK: self.alpha_trk | self.beta_trk << 4 | self.units_per_lsb << 7,
                 LOCK_CFG: self.window | self.threshold << 4,
                 MANUAL_CODES: self.manual_coarse | self.manual_fine << 6,
                 STATUS: (self.locked | self.lol << 1 | (self.state == FAIL) << 2
                          | self.state << 3),
                 CODES: self.coarse | self.fine << 6,
                 COUNT: self.count}
        return words[address]

    def centre(self, integral):
        return centre(integral, self.units_per_lsb, self.beta_trk)

    def step(self, early, d8_edges=0, div_edges=1):
        if early not in (0, 1):
            raise ValueError(f"a decision is 0 or 1, got {early!r}")
        for name, value in (("d8_edges", d8_edges), ("div_edges", div_edges)):
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                raise ValueError(f"{name} must be a whole number of edges, got {value!r}")
        early = bool(early)

        # counters in the d8 and div_out domains, up to this edge
        # The counter clears on the first d8 edge of a gate, so it keeps its last count while
        # no edge comes.
        if self.gate and d8_edges:
            start = 0 if self.d8_fresh else self.d8_count
            self.d8_count = (start + d8_edges) & (1 << D8_COUNT_BITS) - 1
            self.d8_fresh = False
        self.div_count = (self.div_count + div_edges) & (1 << DIV_COUNT_BITS) - 1

        # filter arithmetic
        tracking = self.state == TRACK
        stage_beta = self.beta_acq >> 2 * self.stage
        following_beta = self.beta_acq >> 2 * (self.stage + 1)
        if tracking:
            alpha = self.alpha_trk
        elif self.alpha_acq > FRACTION_BITS:
            alpha = self.alpha_acq
        else:
            alpha = min(self.alpha_acq + 2 * self.stage, FRACTION_BITS)
        step = ONE >> alpha
        moved = self.integral + step if early else self.integral - step
        low = self.beta_acq * ONE
        high = (255 - self.beta_acq) * ONE
        filtered = min(max(moved, low), high)
        integer_part = filtered >> FRACTION_BITS
        beta = track_beta(self.beta_trk, self.units_per_lsb)

        # mean of fine plus fraction over the lock window, in sixteenths of an LSB
        shift = FRACTION_BITS - MEAN_FRACTION_BITS
        code_applied = (self.fine << MEAN_FRACTION_BITS) + (self.integral >> shift
                                                            & (1 << MEAN_FRACTION_BITS) - 1)
        code_sum_next = (self.code_sum + code_applied) & (1 << SUM_BITS) - 1
        mean = ((code_sum_next << shift >> self.window) + HALF_MEAN_STEP) & (1 << 20) - 1
        mean = min(max(mean, low), high)

        # lock detector arithmetic
        window_last = TRACK_WINDOW - 1 if tracking else (1 << self.window) - 1
        run_limit = TRACK_RUN_LIMIT if tracking else RUN_LIMIT
        sign_limit = TRACK_THRESHOLD if tracking else self.threshold
        if self.run_length and early == self.last_early:
            run_next = self.run_length if self.run_length > run_limit else self.run_length + 1
        else:
            run_next = 1
        run_too_long_next = self.run_too_long or run_next > run_limit
        sign_sum_next = self.sign_sum + 1 if early else self.sign_sum - 1
        window_done = self.window_count == window_last
        mask = (1 << DIV_COUNT_BITS) - 1
        div_total = (self.div_window + self.div_sync - self.div_last) & mask
        div_expected = window_last + (0 if self.first_window else 1)
        div_error = (div_total - div_expected) & mask
        count_passed = div_error in (0, 1, mask)

        # In acquisition the edge count must also hold within one edge summed over every window
        # since the entry, so that a loop slipping a cycle every window or two cannot lock.
        if div_error >> DIV_COUNT_BITS - 1:
            div_error -= 1 << DIV_COUNT_BITS
        count_error_next = self.count_error + div_error
        count_held = abs(count_error_next) <= 1
        window_passed = (abs(sign_sum_next) <= sign_limit and not run_too_long_next
                         and count_passed and (tracking or count_held))

        # band search arithmetic
        search_bit = 32 >> self.search_step
        fast = self.d8_count > SEARCH_TARGET
        kept = self.search_code if fast else self.search_code & ~search_bit
        if not fast:
            other = self.search_code - 1
        else:
            other = 62 if self.search_code == 63 else self.search_code + 1
        nearer = (self.search_code if abs(self.d8_count - SEARCH_TARGET)
                  < abs(self.search_first - SEARCH_TARGET) else self.search_band)

        # band move arithmetic
        clamp_low_next = self.clamp_low + (filtered == low)
        clamp_high_next = self.clamp_high + (filtered == high)
        move_done = self.move_window == MOVE_WINDOW - 1
        occupancy = TRACK_OCCUPANCY if tracking else MOVE_OCCUPANCY
        move_low = move_done and clamp_low_next >= occupancy
        move_high = move_done and clamp_high_next >= occupancy
        move_failed = (self.moves == MOVE_LIMIT or (move_high and self.coarse == 63)
                       or (move_low and self.coarse == 0))
        if move_high and self.coarse != 63:
            move_band = self.coarse + 1
        elif move_low and self.coarse != 0:
            move_band = self.coarse - 1
        else:
            move_band = self.coarse

        # integral at acquisition entry, from the count of the band kept or moved to
        if self.counting or self.search_code != self.search_band:
            kept_count = self.count
        else:
            kept_count = self.search_first
        preset = min(max(128 + COUNT_SLOPE * (kept_count - SEARCH_TARGET), self.beta_acq),
                     255 - self.beta_acq) * ONE
        reach_fast = kept_count > SEARCH_TARGET + REACH_COUNTS
        reach_slow = kept_count < SEARCH_TARGET - REACH_COUNTS
        end_band = (reach_fast and self.coarse == 63) or (reach_slow and self.coarse == 0)
        if reach_fast:
            reach_band = min(self.coarse + 1, 63)
        else:
            reach_band = max(self.coarse - 1, 0)

        # next state and codes
        state_next = self.state
        stage_next = 0
        locked_next, lol_next = self.locked, self.lol
        integral_next = self.integral
        coarse_next = self.manual_coarse
        fine_next = self.manual_fine
        units = 1
        handover = detector_clear = detector_count = window_fresh = False
        gear_wait_next = self.gear_wait
        counting_next = False
        timer_next = self.timer
        search_step_next, search_code_next = self.search_step, self.search_code
        search_band_next, search_first_next = self.search_band, self.search_first
        count_next = self.count
        moves_next = self.moves
        move_window_next = self.move_window
        clamp_low_kept, clamp_high_kept = self.clamp_low, self.clamp_high
        loss_timer_next = 0

        def enter_acquisition(moves=0):
            nonlocal detector_clear, window_fresh, gear_wait_next, timer_next, moves_next
            nonlocal move_window_next, clamp_low_kept, clamp_high_kept
            detector_clear = window_fresh = True
            gear_wait_next = timer_next = move_window_next = 0
            clamp_low_kept = clamp_high_kept = 0
            moves_next = moves

        def count_band(band, moves):
            nonlocal state_next, stage_next, locked_next, coarse_next, fine_next, units
            nonlocal integral_next, counting_next, detector_clear, timer_next, moves_next
            state_next, stage_next, locked_next = ACQUIRE, 0, False
            coarse_next, fine_next, units = band, 128, 1
            integral_next = 128 * ONE
            counting_next = detector_clear = True
            timer_next = 0
            moves_next = moves + 1

        def fail(band):
            nonlocal state_next, stage_next, locked_next, coarse_next, fine_next, units
            state_next, stage_next, locked_next = FAIL, 0, False
            coarse_next, fine_next, units = band, 128, 1

        if not self.enable:
            state_next, locked_next, lol_next = OFF, False, False
        elif not self.auto:
            state_next, locked_next, lol_next = MANUAL, False, False
        elif self.state in (OFF, MANUAL):
            if self.warm and self.state == MANUAL:
                state_next = ACQUIRE
                integral_next, units = self.manual_fine * ONE, beta
                enter_acquisition()
            else:
                state_next, timer_next = START, 0
        elif self.state == START:
            if self.timer == START_CYCLES - 1 and self.warm:
                state_next = ACQUIRE
                integral_next, units = self.manual_fine * ONE, beta
                enter_acquisition()
            elif self.timer == START_CYCLES - 1:
                state_next, timer_next = SEARCH, 0
                search_step_next, search_code_next = 0, 32
                coarse_next, fine_next = 32, 128
            else:
                timer_next = self.timer + 1
        elif self.state == SEARCH:
            coarse_next, fine_next = self.search_code, 128
            timer_next = self.timer + 1
            if self.search_step == HANDOVER and end_band:
                fail(reach_band)
            elif self.search_step == HANDOVER and (reach_fast or reach_slow):
                count_band(reach_band, 0)
            elif self.search_step == HANDOVER:
                state_next = ACQUIRE
                integral_next = preset
                enter_acquisition()
            elif self.timer == SEARCH_READ:
                timer_next = 0
                search_step_next = self.search_step + 1
                count_next = self.d8_count
                if self.search_step < 5:
                    search_code_next = kept | search_bit >> 1
                elif self.search_step == 5:
                    search_band_next, search_first_next = self.search_code, self.d8_count
                    search_code_next = other
                else:
                    search_code_next, handover = nearer, True
                coarse_next = search_code_next
        elif self.state in (ACQUIRE, TRACK):
            coarse_next = self.coarse
            stage_next = self.stage
            if self.loss_timer and self.loss_timer != RELOCK_CYCLES:
                loss_timer_next = self.loss_timer + 1
            if self.counting:
                fine_next = 128
                timer_next = self.timer + 1
                if self.timer == SEARCH_READ:
                    count_next, handover, counting_next = self.d8_count, True, True
                elif self.timer == SEARCH_READ + 1 and (end_band or (
                        (reach_fast or reach_slow) and self.moves == MOVE_LIMIT)):
                    fail(reach_band)
                elif self.timer == SEARCH_READ + 1 and (reach_fast or reach_slow):
                    count_band(reach_band, self.moves)
                elif self.timer == SEARCH_READ + 1:
                    integral_next = preset
                    enter_acquisition(self.moves)
                else:
                    counting_next = True
            elif self.hold or self.entry:
                fine_next = self.integral >> FRACTION_BITS
                units = self.centre(self.integral)
            elif tracking:
                integral_next = filtered
                fine_next = integer_part
                units = self.centre(filtered) + (beta if early else -beta)
                move_window_next = (self.move_window + 1) % MOVE_WINDOW
                clamp_low_kept = 0 if move_done else clamp_low_next
                clamp_high_kept = 0 if move_done else clamp_high_next
                if self.gear_wait:
                    gear_wait_next = self.gear_wait - 1
                else:
                    detector_count = True
                if (move_low or move_high) and move_failed:
                    fail(move_band)
                elif move_low or move_high:
                    count_band(move_band, self.moves)
                elif detector_count and window_done and not window_passed:
                    locked_next, lol_next, detector_clear = False, True, True
                    if self.loss_timer:
                        state_next, timer_next = SEARCH, 0
                        search_step_next, search_code_next = 0, 32
                        coarse_next, fine_next, units = 32, 128, 1
                        loss_timer_next = 0
                    else:
                        state_next, stage_next = ACQUIRE, 0
                        fine_next = (integer_part + self.beta_acq if early
                                     else integer_part - self.beta_acq) & 255
                        units = self.centre(filtered)
                        gear_wait_next = GEAR_WAIT
                        timer_next = move_window_next = 0
                        clamp_low_kept = clamp_high_kept = 0
                        loss_timer_next = 1
            else:
                timer_next = self.timer + 1
                move_window_next = (self.move_window + 1) % MOVE_WINDOW
                clamp_low_kept = 0 if move_done else clamp_low_next
                clamp_high_kept = 0 if move_done else clamp_high_next
                if self.gear_wait:
                    gear_wait_next = self.gear_wait - 1
                else:
                    detector_count = True
                passed = detector_count and window_done and window_passed
                timed_out = self.timer == ACQUIRE_LIMIT - 1

                if passed and following_beta:
                    stage_next = self.stage + 1
                    integral_next = mean
                    fine_next = (mean >> FRACTION_BITS) + (following_beta if early
                                                           else -following_beta)
                    units = self.centre(mean)
                elif passed:
                    state_next, stage_next, locked_next, lol_next = TRACK, 0, True, False
                    integral_next = mean
                    fine_next = mean >> FRACTION_BITS
                    units = self.centre(mean) + (beta if early else -beta)
                    detector_clear = True
                    gear_wait_next = GEAR_WAIT
                    moves_next = timer_next = move_window_next = 0
                    clamp_low_kept = clamp_high_kept = 0
                elif timed_out or ((move_low or move_high) and move_failed):
                    state_next, stage_next = FAIL, 0
                    coarse_next = self.coarse if timed_out else move_band
                    fine_next = 128
                elif move_low or move_high:
                    count_band(move_band, self.moves)
                else:
                    integral_next = filtered
                    fine_next = (integer_part + stage_beta if early
                                 else integer_part - stage_beta) & 255
                    units = self.centre(filtered)
                    if detector_count and window_done and not count_held:
                        stage_next = 0
        elif self.state == FAIL:
            coarse_next, fine_next = self.coarse, 128

        div_rst_n = state_next in (SEARCH, ACQUIRE, TRACK) and not handover

        # lock detector
        if detector_clear:
            self.window_count = self.sign_sum = self.run_length = self.code_sum = 0
            self.div_window = self.count_error = 0
            self.run_too_long = False
            self.first_window = window_fresh
        elif detector_count:
            self.last_early = early
            self.run_length = run_next
            if window_done:
                self.window_count = self.sign_sum = self.code_sum = self.div_window = 0
                self.run_too_long = self.first_window = False
                self.count_error = count_error_next if count_held and not tracking else 0
            else:
                self.window_count = (self.window_count + 1) & (1 << WINDOW_COUNT_BITS) - 1
                self.sign_sum = sign_sum_next
                self.run_too_long = run_too_long_next
                self.code_sum = code_sum_next
                self.div_window = div_total
        self.div_last = self.div_sync
        self.div_sync, self.div_sync_first = self.div_sync_first, self.div_count

        # sequencer registers
        gate_next = ((state_next == SEARCH or counting_next)
                     and SEARCH_SETTLE <= timer_next < SEARCH_SETTLE + SEARCH_WINDOW)
        if gate_next and not self.gate:
            self.d8_fresh = True
        self.gate = gate_next
        self.timer = timer_next
        self.search_step, self.search_code = search_step_next, search_code_next
        self.search_band, self.search_first = search_band_next, search_first_next
        self.count = count_next
        self.moves = moves_next
        self.move_window = move_window_next
        self.clamp_low, self.clamp_high = clamp_low_kept, clamp_high_kept
        self.loss_timer = loss_timer_next
        self.gear_wait = gear_wait_next
        self.counting = counting_next
        self.bias_en = state_next != OFF
        self.dco_en = state_next != OFF and (state_next != START or timer_next >= BIAS_CYCLES)

        # state registers
        self.entry = state_next == ACQUIRE and window_fresh
        self.state = state_next
        self.stage = stage_next
        self.locked, self.lol = locked_next, lol_next
        self.integral = integral_next
        self.coarse = coarse_next
        self.fine = fine_next

        return Codes(coarse_next, fine_next, units, state_next, locked_next, div_rst_n,
                     lol_next, state_next == FAIL, self.bias_en, self.dco_en)
