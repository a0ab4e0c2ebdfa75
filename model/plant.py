"""DCO, divider and detector that the logic closes its loops around, in continuous time."""

import bisect
import json
import math
from dataclasses import dataclass
from typing import NamedTuple, Optional

import numpy as np

from model.loop import DIVIDE, REFERENCE, TARGET, divided_edge
from model.tuning import FINE_BITS, FINE_CODES, compressed_curve, fine_curve

BANDS = 64
MIDDLE_FINE = FINE_CODES // 2

# the dco bench's f^3 law: a fixed capacitance step moves the frequency in proportion to f^3
STEP_EXPONENT = 3

D8_HALF = 4

UPDATE_DELAY = 0.4e-9
BIAS_SETTLE = 1.0e-6
DCO_START = 0.5e-6

# fast-charge pulse of dco_bias after en at tt, 27 C, and its filter's time constant
BIAS_PULSE = 4.3e-6
BIAS_TIME_CONSTANT = 75e-6

REQUIRED = ("band_frequency_hz", "band", "fine_zero_hz", "fine_weights_hz", "unit_step_hz",
            "balance_s", "sigma_s")


@dataclass(frozen=True)
class Dco:
    band_frequency: np.ndarray
    band: int
    fine_zero: float
    fine_weights: np.ndarray
    unit_step: float
    balance: float
    sigma: float
    fine_top: Optional[float] = None
    units_measured: int = 0

    def frequency(self, band, fine, units):
        """Tank frequency at a coarse band, fine code and number of proportional units on.

        band_frequency holds each band at fine 128 with units_measured units on. The fine curve
        and the unit are measured in the band of the parameter set and scale with
        (f_band / f_that_band)^3 in the others.
        """
        if not 0 <= band < BANDS or not 0 <= fine < FINE_CODES or not 0 <= units <= 8:
            raise ValueError(f"codes out of range: band {band}, fine {fine}, units {units}")
        curve = self.curve
        scale = (self.band_frequency[band] / self.band_frequency[self.band]) ** STEP_EXPONENT
        return float(self.band_frequency[band]
                     + scale * (curve[fine] - curve[MIDDLE_FINE]
                                - self.unit_step * (units - self.units_measured)))

    @property
    def curve(self):
        """Fine curve of the measured band, compressed to the code-255 reading where one is given."""
        if self.fine_top is None:
            return fine_curve(self.fine_zero, self.fine_weights)
        return compressed_curve(self.fine_zero, self.fine_weights, self.fine_top)

    def fine_step(self, band):
        """Mean fine step of a band."""
        curve = self.curve
        scale = (self.band_frequency[band] / self.band_frequency[self.band]) ** STEP_EXPONENT
        return float(scale * (curve[0] - curve[-1]) / (FINE_CODES - 1))


def _number(values, name):
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return float(value)


def _numbers(values, name, length):
    items = values[name]
    if not isinstance(items, list) or len(items) != length:
        raise ValueError(f"{name} must be a list of {length} numbers")
    return np.array([_number({name: item}, name) for item in items])


def bias_error(offset, pulse, time_constant, since_enable):
    """Frequency error of the tail bias at a time since dco_en.

    The error is offset from the start to the end of the fast-charge pulse, then
    offset * exp(-(t - pulse) / time_constant). It is positive while nbias is below the diode,
    where the DCO runs fast.
    """
    if since_enable <= pulse:
        return offset
    return offset * math.exp(-(since_enable - pulse) / time_constant)


def dco_parameters(values):
    """Checked Dco from a parameter set as the blocks bench writes it."""
    if not isinstance(values, dict):
        raise ValueError("a parameter set is an object of named values")
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ValueError(f"missing parameter {', '.join(missing)}")

    bands = _numbers(values, "band_frequency_hz", BANDS)
    weights = _numbers(values, "fine_weights_hz", FINE_BITS)
    band = values["band"]
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise ValueError(f"band must be an integer from 0 to {BANDS - 1}, got {band!r}")
    units = values.get("units_measured", 0)
    if isinstance(units, bool) or not isinstance(units, int) or not 0 <= units <= 8:
        raise ValueError(f"units_measured must be an integer from 0 to 8, got {units!r}")
    top = _number(values, "fine_top_hz") if "fine_top_hz" in values else None
    dco = Dco(bands, band, _number(values, "fine_zero_hz"), weights,
              _number(values, "unit_step_hz"), _number(values, "balance_s"),
              _number(values, "sigma_s"), top, units)

    # physical checks
    if np.any(bands <= 0) or np.any(np.diff(bands) >= 0):
        raise ValueError("band_frequency_hz must be positive and fall from band 0 to band 63")
    if np.any(weights <= 0):
        raise ValueError("every fine weight must be a positive frequency drop")
    if not dco.unit_step > 0:
        raise ValueError(f"unit_step_hz must be positive, got {dco.unit_step}")
    if dco.sigma < 0 or abs(dco.balance) >= REFERENCE / 4:
        raise ValueError("sigma_s must not be negative and balance_s must lie within a quarter "
                         "period")

    # The fine curve and the band list are separate measurements of the same band, so they
    # must agree at fine 128 to within half a band step.
    neighbours = bands[max(band - 1, 0):band + 2]
    half_step = np.min(np.abs(np.diff(neighbours))) / 2
    middle = dco.curve[MIDDLE_FINE]
    if abs(middle - bands[band]) > half_step:
        raise ValueError(f"the fine curve gives {middle:.6g} Hz at fine 128 in band {band}, "
                         f"the band list {bands[band]:.6g} Hz")
    return dco


def load(path):
    with open(path) as handle:
        try:
            values = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
    return dco_parameters(values)


def after_cycles(start, frequency, changes, cycles):
    """Instant at which a number of DCO cycles have elapsed since start.

    divided_edge counts DIVIDE cycles, so every frequency is scaled to count any number.
    """
    scale = DIVIDE / cycles
    return divided_edge(start, frequency * scale,
                        [(time, value * scale) for time, value in changes])


class Codes(NamedTuple):
    band: int
    fine: int
    units: int
    divider_run: bool
    bias_en: bool
    dco_en: bool


class Edge(NamedTuple):
    time: float
    d8: int
    div_out: Optional[int]


class Plant:
    """DCO with its bias and start, div32 with its reset, and the detector.

    The divider is held with div_out high and d8 low. Once released with the DCO running, its
    first div_out rise comes after the DCO cycles that put it at start_error past the balance
    point of the next reference edge at 3.2 GHz, and d8 toggles every 4 DCO cycles in step
    with it.
    """

    def __init__(self, dco, seed=1, start_error=0.0, drift=0.0, update_delay=UPDATE_DELAY,
                 bias_settle=BIAS_SETTLE, dco_start=DCO_START, bias_offset=0.0,
                 bias_pulse=BIAS_PULSE, bias_time_constant=BIAS_TIME_CONSTANT):
        self.dco = dco
        self.generator = np.random.default_rng(seed)
        self.drift = drift
        self.update_delay = update_delay
        self.bias_settle = bias_settle
        self.dco_start = dco_start

        # start-up error of the tail bias
        values = {"bias_offset": bias_offset, "bias_pulse": bias_pulse,
                  "bias_time_constant": bias_time_constant}
        self.bias_offset, self.bias_pulse, self.bias_time_constant = (
            _number(values, name) for name in values)
        if self.bias_pulse < 0 or not self.bias_time_constant > 0:
            raise ValueError(f"bias_pulse {bias_pulse} s must not be negative and "
                             f"bias_time_constant {bias_time_constant} s must be positive")
        self.enable_time = None
        self.first_cycles = (REFERENCE - update_delay + dco.balance + start_error) * TARGET
        if not 0 < self.first_cycles < 2 * DIVIDE:
            raise ValueError(f"start_error {start_error} s puts the first edge outside two "
                             "periods")

        self.codes = Codes(32, MIDDLE_FINE, 1, False, False, False)
        self.bias_time = None
        self.run_time = None
        self.changes = []
        self.reference_shift = 0.0
        self.sequence_errors = 0

        # divider, with every div_out level from its time on
        self.toggle = None
        self.toggle_time = None
        self.toggle_cycles = None
        self.horizon = -math.inf
        self.d8 = 0
        self.div_out = 1
        self.level_times = [-math.inf]
        self.levels = [1]
        self.rises = []

    @property
    def running(self):
        return self.run_time is not None

    def frequency_at(self, time):
        """Frequency in force at time, 0 where the DCO does not run."""
        if not self.changes or time < self.changes[0][0]:
            return 0.0
        index = bisect.bisect_right(self.changes, (time, math.inf)) - 1
        return self.changes[index][1]

    def apply(self, time, codes):
        """Codes and enables that the register beside the banks puts out from time on."""
        if time < self.horizon:
            raise RuntimeError(f"codes at {time} s would change edges already generated up to "
                               f"{self.horizon} s")
        previous = self.codes
        self.codes = codes

        # bias and start
        if codes.bias_en and not previous.bias_en:
            self.bias_time = time
        if not codes.bias_en:
            self.bias_time = None
        if codes.dco_en and not previous.dco_en:
            self.enable_time = time
        if not codes.dco_en:
            self.enable_time = None
        if codes.dco_en and not previous.dco_en and self.bias_time is None:
            self.sequence_errors += 1
        if not (codes.dco_en and codes.bias_en):
            self.stop(time)
        elif not self.running:
            self.run_time = max(time, self.bias_time + self.bias_settle) + self.dco_start

        # tank frequency, taken at the start while the amplitude still grows
        if self.running:
            if time < self.run_time:
                self.changes = [(self.run_time, self.tank(codes, self.run_time))]
            else:
                self.changes.append((time, self.tank(codes, time)))

        # divider reset
        if not codes.divider_run:
            self.hold(time)
        elif self.toggle is None and self.running:
            self.release(max(time, self.run_time))

    def tank(self, codes, time):
        return (self.dco.frequency(codes.band, codes.fine, codes.units) + self.drift * time
                + bias_error(self.bias_offset, self.bias_pulse, self.bias_time_constant,
                             time - self.enable_time))

    def stop(self, time):
        self.run_time = None
        self.changes = []
        self.hold(time)

    def hold(self, time):
        self.toggle = self.toggle_time = None
        self.d8 = 0
        self.set_div_out(time, 1)

    def set_div_out(self, time, level):
        if level != self.div_out:
            self.level_times.append(time)
            self.levels.append(level)
            if level:
                self.rises.append(time)
        self.div_out = level

    def release(self, time):
        # toggle k of the divider comes first_cycles + 4 k DCO cycles after the release
        self.toggle = -int(self.first_cycles // D8_HALF)
        if self.first_cycles + D8_HALF * self.toggle <= 0:
            self.toggle += 1
        self.toggle_time = time
        self.toggle_cycles = self.first_cycles + D8_HALF * self.toggle

    def edges(self, until):
        """Divider edges up to until, in time order, each with the new d8 and div_out levels."""
        found = []
        while self.toggle is not None and self.running:
            start = self.toggle_time
            index = bisect.bisect_right(self.changes, (start, math.inf)) - 1
            if index < 0:
                raise RuntimeError("a divider edge before the DCO started")
            time = after_cycles(start, self.changes[index][1], self.changes[index + 1:],
                                self.toggle_cycles)
            if time >= until:
                break
            self.toggle_time, self.toggle_cycles = time, D8_HALF
            self.d8 = int(self.toggle % 2 == 0)
            level = None
            if self.toggle % 4 == 0 and int(self.toggle % 8 == 0) != self.div_out:
                level = 1 - self.div_out
                self.set_div_out(time, level)
            found.append(Edge(time, self.d8, level))
            self.toggle += 1
        self.horizon = max(self.horizon, until)
        return found

    def shift_reference(self, seconds):
        """Moves the reference edges that the detector sees from now on."""
        self.reference_shift += seconds

    def decide(self, time):
        """Detector decision on the reference edge at time: 1 when div_out is already high.

        The edges must have been generated past time + balance.
        """
        noise = self.generator.normal(0.0, self.dco.sigma) if self.dco.sigma > 0 else 0.0
        instant = time + self.reference_shift + self.dco.balance + noise
        if self.toggle is not None and self.running and instant >= self.horizon:
            raise RuntimeError(f"edges at {instant} s are not generated yet")
        return self.levels[bisect.bisect_right(self.level_times, instant) - 1]

    def edge_error(self, time):
        """Last div_out rise against the reference edge at time, within half a period."""
        moved = time + self.reference_shift
        index = bisect.bisect_left(self.rises, moved - REFERENCE / 2)
        if index == len(self.rises) or self.rises[index] >= moved + REFERENCE / 2:
            return math.nan
        return self.rises[index] - moved

    def frequency_error(self, time):
        """DCO frequency in force at time less the target, nan where it does not run."""
        frequency = self.frequency_at(time)
        return frequency - TARGET if frequency > 0 else math.nan
