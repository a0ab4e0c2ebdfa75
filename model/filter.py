"""Loop filter of pll_ctrl, bit-true to rtl/pll_ctrl.sv cycle by cycle."""

from typing import NamedTuple

OFF, MANUAL, START, ACQUIRE, TRACK = range(5)

CTRL, GEAR_ACQ, GEAR_TRK, LOCK_CFG, MANUAL_CODES = range(5)

FRACTION_BITS = 12
ONE = 1 << FRACTION_BITS
HALF_QUARTER = ONE >> 3
RUN_LIMIT = 16
SUM_BITS = 25
WINDOW_COUNT_BITS = 16

FIELDS = {"alpha_acq": 4, "beta_acq": 5, "alpha_trk": 4, "beta_trk": 3, "window": 4,
          "threshold": 6, "manual_coarse": 6, "manual_fine": 8}


class Codes(NamedTuple):
    coarse: int
    fine: int
    prop_units: int
    state: int
    locked: bool
    div_rst_n: bool


def centre(integral):
    """Proportional units that stand for the top two fraction bits of an integral."""
    return 1 + 2 * ((integral >> 10) & 3)


def thermometer(units):
    """The prop[7:0] word of a number of units, the low bits set."""
    return (1 << units) - 1


class LoopFilter:
    """Registers, filter, acquisition stages, gear change and lock detector of pll_ctrl.

    step() takes the decision that the logic reads on one rising edge and returns what leaves
    the logic for that edge: the codes and div_rst_n that the bank register takes, and the
    state and locked flag that the logic's own registers take.
    """

    def __init__(self, alpha_acq=2, beta_acq=16, alpha_trk=5, beta_trk=4, window=5,
                 threshold=8, manual_coarse=32, manual_fine=128, enable=False, auto=False,
                 warm=False, hold=False):
        values = dict(alpha_acq=alpha_acq, beta_acq=beta_acq, alpha_trk=alpha_trk,
                      beta_trk=beta_trk, window=window, threshold=threshold,
                      manual_coarse=manual_coarse, manual_fine=manual_fine)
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

    def write(self, address, data):
        """Register port write, taken on the same edge as a step() called just before it."""
        if address == CTRL:
            self.enable, self.auto, self.warm, self.hold = (bool(data >> bit & 1)
                                                            for bit in range(4))
        elif address == GEAR_ACQ:
            self.alpha_acq, self.beta_acq = data & 15, data >> 4 & 31
        elif address == GEAR_TRK:
            self.alpha_trk, self.beta_trk = data & 15, data >> 4 & 7
        elif address == LOCK_CFG:
            self.window, self.threshold = data & 15, data >> 4 & 63
        elif address == MANUAL_CODES:
            self.manual_coarse, self.manual_fine = data & 63, data >> 6 & 255

    def step(self, early):
        if early not in (0, 1):
            raise ValueError(f"a decision is 0 or 1, got {early!r}")
        early = bool(early)

        # filter arithmetic
        stage_beta = self.beta_acq >> 2 * self.stage
        following_beta = self.beta_acq >> 2 * (self.stage + 1)
        if self.state == TRACK:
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
        track_beta = 1 if self.beta_trk else 0

        # mean code of the lock window, in quarter LSB
        code_applied = 4 * self.fine + (self.integral >> 10 & 3)
        code_sum_next = (self.code_sum + code_applied) & (1 << SUM_BITS) - 1
        mean = ((code_sum_next << 10 >> self.window) + HALF_QUARTER) & (1 << 20) - 1
        mean = min(max(mean, low), high)

        # lock detector arithmetic
        window_last = (1 << self.window) - 1
        if self.run_length and early == self.last_early:
            run_next = self.run_length if self.run_length > RUN_LIMIT else self.run_length + 1
        else:
            run_next = 1
        run_too_long_next = self.run_too_long or run_next > RUN_LIMIT
        sign_sum_next = self.sign_sum + 1 if early else self.sign_sum - 1
        window_done = self.window_count == window_last
        window_passed = abs(sign_sum_next) <= self.threshold and not run_too_long_next

        # next state and codes
        state_next = self.state
        stage_next = 0
        locked_next = self.locked
        integral_next = self.integral
        coarse_next = self.manual_coarse
        fine_next = self.manual_fine
        units = 1
        detector_clear = detector_count = False

        if not self.enable:
            state_next, locked_next = OFF, False
        elif not self.auto:
            state_next, locked_next = MANUAL, False
        elif self.state in (OFF, MANUAL):
            if self.warm:
                state_next = ACQUIRE
                integral_next = self.manual_fine * ONE
                detector_clear = True
            else:
                state_next = START
        elif self.state in (ACQUIRE, TRACK):
            coarse_next = self.coarse
            stage_next = self.stage
            if self.hold or self.entry:
                fine_next = self.integral >> FRACTION_BITS
                units = centre(self.integral)
            elif self.state == TRACK:
                integral_next = filtered
                fine_next = integer_part
                units = centre(filtered) + (track_beta if early else -track_beta)
            elif window_done and window_passed and following_beta:
                stage_next = self.stage + 1
                integral_next = mean
                fine_next = (mean >> FRACTION_BITS) + (following_beta if early
                                                       else -following_beta)
                units = centre(mean)
                detector_count = True
            elif window_done and window_passed:
                state_next, stage_next, locked_next = TRACK, 0, True
                integral_next = mean
                fine_next = mean >> FRACTION_BITS
                units = centre(mean) + (track_beta if early else -track_beta)
                detector_count = True
            else:
                integral_next = filtered
                fine_next = (integer_part + stage_beta if early
                             else integer_part - stage_beta) & 255
                units = centre(filtered)
                detector_count = True

        div_rst_n = state_next in (ACQUIRE, TRACK)

        # lock detector
        if detector_clear:
            self.window_count = self.sign_sum = self.run_length = self.code_sum = 0
            self.run_too_long = False
        elif detector_count:
            self.last_early = early
            self.run_length = run_next
            if window_done:
                self.window_count = self.sign_sum = self.code_sum = 0
                self.run_too_long = False
            else:
                self.window_count = (self.window_count + 1) & (1 << WINDOW_COUNT_BITS) - 1
                self.sign_sum = sign_sum_next
                self.run_too_long = run_too_long_next
                self.code_sum = code_sum_next

        # state registers
        self.entry = state_next == ACQUIRE and self.state != ACQUIRE
        self.state = state_next
        self.stage = stage_next
        self.locked = locked_next
        self.integral = integral_next
        self.coarse = coarse_next
        self.fine = fine_next

        return Codes(coarse_next, fine_next, units, state_next, locked_next, div_rst_n)
