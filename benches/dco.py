import argparse
import os
import re
import resource
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import spice  # noqa: E402
from model.loop import units_per_lsb  # noqa: E402
from model.tuning import FINE_BITS, FINE_CODES, band_overlap, carry_codes, pair_steps  # noqa: E402

COARSE_BITS = 6
BANDS = 1 << COARSE_BITS
PROP_UNITS = 8
PROP_MID = 4
WEIGHT_BANDS = (BANDS - 1, BANDS // 2, 0)
PLOT = HERE.parent / "doc" / "img" / "dco_tuning.png"

# 50 steps a cycle at 3.2 GHz, held fixed so that trap's frequency warping can be undone
STEP = 6.25e-12
EDGE = 50e-12

# a tank whose period comes near a whole number of steps is pulled onto the time grid (at ff_cold
# codes 56 and 60 of band 0 ran at exactly 46 steps a cycle). Carry codes are kept 0.1 steps
# away, and band ends, which need less precision, 0.05.
GRID_GUARD = 0.1
ENDS_GUARD = 0.05

MIN_SWING = 0.2
MIN_CYCLES = 8
AGREEMENT_HZ = 5e3

# presets of the first operating point of a pass, the common mode as a share of vdd
FIRST_COMMON = 0.61
FIRST_TAIL = 0.45
FIRST_PRESET = 0.05
TAIL_NODE = "xdco.xcore.tail"
WARM_UP = 60e-9

# ngspice shortens the steps that lead up to a change of code or the stop time
GAP = 0.1e-9

# the fine bank's gate bias relaxes with about this time constant after a kick from the code lines
FINE_TAU = 6e-9


class MeasurementError(ValueError):
    pass


class Window(NamedTuple):
    settle: float
    length: float
    start: float


# settle after a small change of fine code, fitted length, settle after an operating point
PRECISE = Window(8e-9, 8e-9, 40e-9)
ENDS = Window(8e-9, 3e-9, 16e-9)
QUICK = Window(6e-9, 3e-9, 12e-9)


class Code(NamedTuple):
    coarse: int
    fine: int
    prop: int = PROP_MID

    def bits(self):
        values = {f"c{k}": (self.coarse >> k) & 1 for k in range(COARSE_BITS)}
        values.update({f"f{k}": (self.fine >> k) & 1 for k in range(FINE_BITS)})
        values.update({f"p{k}": int(k < self.prop) for k in range(PROP_UNITS)})
        return values


BIT_NAMES = list(Code(0, 0).bits())


class Slot(NamedTuple):
    code: Code
    change: float
    begin: float
    end: float


class Reading(NamedTuple):
    frequency: float
    halves: float
    residual: float
    steps_per_cycle: float


READINGS = {}
CPU_SECONDS = {}
PRESETS = {}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# trap at a fixed step

def unwarp(frequency, step=STEP):
    """Frequency of the tank itself, undoing trap's warping of a sine at a fixed step."""
    return np.tan(np.pi * frequency * step) / (np.pi * step)


def steps_per_cycle(frequency, step=STEP):
    """Time steps in one simulated cycle of a tank whose own frequency is given."""
    return np.pi / np.arctan(np.pi * np.asarray(frequency, dtype=float) * step)


def grid_distance(frequency, step=STEP):
    count = steps_per_cycle(frequency, step)
    return np.abs(count - np.round(count))


def centred_step(frequencies, step=STEP):
    """Step nearest to step that puts the given frequencies midway between two whole numbers of
    steps a cycle."""
    values = np.asarray(frequencies, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("no frequencies to centre the time step on")
    middle = 2.0 / (1.0 / values.min() + 1.0 / values.max())
    target = np.floor(steps_per_cycle(middle, step)) + 0.5
    candidates = [target - 1, target, target + 1]
    steps = [np.tan(np.pi / count) / (np.pi * middle) for count in candidates]
    return float(min(steps, key=lambda value: abs(value - step)))


# crossings and period

def read_wave(path):
    """Time and v(outp) - v(outn) from a wrdata file with one time column and two vectors."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 4:
        raise MeasurementError(f"{path}: expected time, v(outp) and v(outn), found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return time, data[:, 1] - data[:, 2]


def zero_crossings(time, value):
    """Every zero crossing, from the cubic through the two samples on each side, and its sign
    (+1 rising)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 4:
        raise MeasurementError("time and value must be equal arrays of four or more samples")
    change = np.nonzero(np.signbit(value[:-1]) != np.signbit(value[1:]))[0]
    change = change[(change >= 1) & (change + 2 < value.size)]
    if change.size == 0:
        return np.empty(0), np.empty(0)

    # newton steps on the lagrange cubic, from the straight-line crossing
    rows = change[:, None] + np.arange(-1, 3)
    t = time[rows] - time[change][:, None]
    v = value[rows]
    left, right = v[:, 1], v[:, 2]
    x = t[:, 2] * left / (left - right)
    for _ in range(4):
        total = np.zeros_like(x)
        slope = np.zeros_like(x)
        for j in range(4):
            others = [m for m in range(4) if m != j]
            denominator = np.prod([t[:, j] - t[:, m] for m in others], axis=0)
            factors = [x - t[:, m] for m in others]
            total += v[:, j] * np.prod(factors, axis=0) / denominator
            slope += v[:, j] * (factors[0] * factors[1] + factors[0] * factors[2]
                                + factors[1] * factors[2]) / denominator
        x = np.clip(x - total / slope, 0.0, t[:, 2])
    direction = np.where(right > left, 1.0, -1.0)
    return time[change] + x, direction


def fit_period(crossings, direction, minimum=2 * MIN_CYCLES):
    """Period from a least-squares line through every zero crossing, half a period apart.

    A term of opposite sign on rising and falling crossings takes up a differential offset and
    its drift, which would otherwise move one kind of crossing against the other.
    """
    crossings = np.asarray(crossings, dtype=float)
    direction = np.asarray(direction, dtype=float)
    if crossings.size < minimum:
        raise MeasurementError(f"{crossings.size} zero crossings, {minimum} needed")
    if np.any(direction[1:] == direction[:-1]):
        raise MeasurementError("two zero crossings in a row have the same direction")
    gaps = np.diff(crossings)
    typical = np.median(gaps)
    if np.any(gaps < 0.7 * typical) or np.any(gaps > 1.3 * typical):
        raise MeasurementError("uneven zero crossings: a cycle is missing or doubled")
    count = np.arange(crossings.size, dtype=float)
    centred = (count - count.mean()) / crossings.size
    matrix = np.column_stack([np.ones_like(count), count / 2, direction, direction * centred])
    solution, *_ = np.linalg.lstsq(matrix, crossings - crossings[0], rcond=None)
    residual = crossings - crossings[0] - matrix @ solution
    return float(solution[1]), float(np.sqrt(np.mean(residual ** 2)))


def window_reading(time, value, begin, end, step=STEP):
    """Tank frequency from every zero crossing between begin and end, and the difference of the
    two halves of the window."""
    if time[-1] < end - step or time[0] > begin + step:
        raise MeasurementError(f"the record ends at {time[-1] * 1e9:.3f} ns, before its window "
                               f"{begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    inside = (time >= begin) & (time <= end)
    span, wave = time[inside], value[inside]
    if np.any(np.abs(np.diff(span) - step) > 1e-6 * step):
        raise MeasurementError(f"the time step left {step * 1e12:.4g} ps between "
                               f"{begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    if np.ptp(wave) < MIN_SWING:
        raise MeasurementError(f"differential swing {np.ptp(wave):.3f} V, the tank is not running")
    crossings, direction = zero_crossings(span, wave)
    period, residual = fit_period(crossings, direction)
    half = crossings.size // 2
    early, _ = fit_period(crossings[:half], direction[:half], MIN_CYCLES)
    late, _ = fit_period(crossings[half:], direction[half:], MIN_CYCLES)
    return Reading(float(unwarp(1 / period, step)),
                   float(unwarp(1 / early, step) - unwarp(1 / late, step)),
                   residual, period / step)


# runs

def schedule(codes, window, settle_bands=False, known=()):
    """Codes in runs of one coarse band each, with the time each code is applied and its window.

    A change of band starts a new transient from an operating point, because the coarse switch
    nodes charge through tens of kilohms and would take over 100 ns to follow inside one run.
    The first run warms up for longer unless presets are known for its first code.
    """
    runs = []
    for code in codes:
        if runs and runs[-1][-1].code.coarse == code.coarse:
            previous = runs[-1][-1]
            jump = abs(code.fine - previous.code.fine) + abs(code.prop - previous.code.prop)
            change = previous.end + GAP
            begin = change + window.settle + FINE_TAU * np.log1p(jump)
            runs[-1].append(Slot(code, change, begin, begin + window.length))
        else:
            cold = (not runs and code not in known) or settle_bands
            settle = WARM_UP if cold else window.start
            runs.append([Slot(code, 0.0, settle, settle + window.length)])
    return runs


DECK = """dco tuning sweep
.include header.spice
.include cells.spice
.include cells/dco.spice

{params}
.param common={{{common}*vdd}} tail={tail} preset={preset}

vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}

* code lines through about 3 kohm of kit poly, as from a kit buffer
{drivers}

xdco outp outn {ports} en vdd vss dco

* Inputs of div_buf and clk_buf, about 2 fF and 9 fF a side at the bias point. Their cells
* stay out because rail-to-rail edges at a fixed step and these tolerances stop the run at ss_hot.
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* the operating point holds the preset difference as a current in the coil, which starts the
* tank near its swing. The common mode and the tail come from the end of the run before, or from
* an earlier run of the same band and fine code.
.ic v(outp)={{common+preset}} v(outn)={{common-preset}} v({tail_node})={{tail}}

* tight newton tolerance against step noise, large trtol to keep the step fixed
.options method=trap reltol=1e-5 vntol=1e-8 abstol=1e-13 trtol=1e4 itl4=50 noinit

.control
save {saves}
set wr_singlescale
set wr_vecnames
set numdgt = 15
set preset = {preset}
{runs}
.endc
.end
"""

# A reset drops the save list, after which every node and no device current would be kept, so
# each run names its vectors again. The next preset scales the coil current by the ratio of the
# settled swing to the first cycle's
RUN = """{alter}reset
save {saves}
tran {step} {stop} 0 {step}
let vd = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let common = 0
let tailavg = 0
let first = 0
let last = 0
meas tran common avg vcm from={late} to={stop}
meas tran tailavg avg v({tail_node}) from={late} to={stop}
meas tran first pp vd from=0 to={cycle}
meas tran last pp vd from={late} to={stop}
wrdata {file} v(outp) v(outn)
echo "presets {index} $&common $&tailavg $&first $&last $preset"
if common > 0.3 and tailavg > 0.05 and first > 0.05 and last > {swing}
  let ratio = last / first
  if ratio > 2
    let ratio = 2
  end
  if ratio < 0.5
    let ratio = 0.5
  end
  let scaled = $preset * ratio
  set preset = "$&scaled"
  alterparam common = $&common
  alterparam tail = $&tailavg
  alterparam preset = $preset
end
destroy all
"""


def pwl(name, run, slots):
    """Source of one code line over a run, padded to the same number of corners in every run."""
    if slots == 1:
        return f"{{vdd*v_{name}_0}}"
    points = [f"0 {{vdd*v_{name}_0}}"]
    for index in range(1, slots):
        points.append(f"{{t_{index}}} {{vdd*v_{name}_{index - 1}}} "
                      f"{{t_{index}+{EDGE:.6g}}} {{vdd*v_{name}_{index}}}")
    return "pwl(" + " ".join(points) + ")"


def run_parameters(run, slots):
    """Parameter values of one run: the level of every line in every slot and the change times.
    Slots the run does not use repeat its last code and change after the run has stopped."""
    stop = run[-1].end + GAP
    values = {}
    for index in range(slots):
        slot = run[min(index, len(run) - 1)]
        for name, level in slot.code.bits().items():
            values[f"v_{name}_{index}"] = level
        if index >= 1:
            values[f"t_{index}"] = run[index].change if index < len(run) else stop + index * 1e-9
    return values


def preset_lines(values):
    common, tail, preset = values
    return (f"alterparam common={common:.6g}\nalterparam tail={tail:.6g}\n"
            f"alterparam preset={preset:.6g}\nset preset = {preset:.6g}\n")


def known_presets(code):
    """Presets left by an earlier run of this code, or of the same band and fine code."""
    if code in PRESETS:
        return PRESETS[code]
    for other, values in PRESETS.items():
        if other.coarse == code.coarse and other.fine == code.fine:
            return values
    return None


def read_presets(log, runs):
    """Common mode, tail and coil preset that each run leaves for a later start at its last code."""
    for line in log.splitlines():
        words = line.split()
        if len(words) != 7 or words[0] != "presets":
            continue
        try:
            index = int(words[1])
            common, tail, first, last, preset = (float(word) for word in words[2:])
        except ValueError:
            continue
        if 0 <= index < len(runs) and common > 0.3 and tail > 0.05 and first > 0.05 and last > MIN_SWING:
            PRESETS[runs[index][-1].code] = (common, tail, preset * min(max(last / first, 0.5), 2.0))


def alterations(runs, slots):
    """alterparam lines that take each run from the codes of the run before to its own, with the
    presets known for its first code."""
    previous = run_parameters(runs[0], slots)
    found = []
    for index, run in enumerate(runs):
        values = run_parameters(run, slots)
        alter = "".join(f"alterparam {key}={value:.9g}\n" for key, value in values.items()
                        if index and value != previous[key])
        previous = values
        presets = known_presets(run[0].code)
        if presets:
            alter += preset_lines(presets)
        found.append(alter)
    return found


def frame(runs, bodies, saves):
    slots = max(len(run) for run in runs)
    first = run_parameters(runs[0], slots)
    lines = {}
    for key, value in first.items():
        lines.setdefault(key.rsplit("_", 1)[0], []).append(f"{key}={value:.9g}")
    params = "\n".join(".param " + " ".join(group) for group in lines.values())
    drivers = "\n".join(
        f"v{line} {line}_drive 0 {pwl(line, runs[0], slots)}\n"
        f"xr{line} {line}_drive {line} vss sky130_fd_pr__res_high_po w=0.69 l=1"
        for line in BIT_NAMES)
    return DECK.format(params=params, common=FIRST_COMMON, tail=FIRST_TAIL, preset=FIRST_PRESET,
                       tail_node=TAIL_NODE, drivers=drivers, ports=" ".join(BIT_NAMES),
                       saves=saves, runs="".join(bodies))


def deck(name, runs, step=STEP):
    saves = f"v(outp) v(outn) v({TAIL_NODE})"
    bodies = []
    for index, (run, alter) in enumerate(zip(runs, alterations(runs, max(map(len, runs))))):
        stop = run[-1].end + GAP
        bodies.append(RUN.format(alter=alter, index=index, step=f"{step:.6g}", stop=f"{stop:.9g}",
                                 late=f"{stop - 2e-9:.9g}", cycle="0.4n", tail_node=TAIL_NODE,
                                 swing=MIN_SWING, file=f"{name}_{index}.txt", saves=saves))
    return frame(runs, bodies, saves)


def frequencies(folder, name, codes, window, step=STEP, settle_bands=False):
    """Tank frequency (Hz) of every code, one ngspice process for the lot.

    Codes of one band follow each other inside one transient in the order given, so the bias of
    the fine bank is carried from code to code. With settle_bands every band starts with the full
    warm-up instead of the shorter start after the previous band's presets.
    """
    unique = list(dict.fromkeys(codes))
    runs = schedule(unique, window, settle_bands, {code for code in unique if known_presets(code)})
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck(name, runs, step))
    start = child_cpu()
    log = spice.run(path, folder, timeout=7200)
    read_presets(log, runs)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + child_cpu() - start

    readings = {}
    for index, run in enumerate(runs):
        time, value = read_wave(folder / f"{name}_{index}.txt")
        for slot in run:
            try:
                readings[slot.code] = window_reading(time, value, slot.begin, slot.end, step)
            except MeasurementError as error:
                raise MeasurementError(f"{name}: {slot.code}: {error}") from None
    READINGS[name] = readings
    return {code: reading.frequency for code, reading in readings.items()}


# passes

def overlap_groups():
    """Codes that must share a step: each overlap pair, and the two ends that are in no pair."""
    groups = [(Code(0, 0),)]
    groups += [(Code(band + 1, 0), Code(band, FINE_CODES - 1)) for band in range(BANDS - 1)]
    return groups + [(Code(BANDS - 1, FINE_CODES - 1),)]


def off_grid(found, groups, step=STEP, guard=GRID_GUARD):
    """Groups with a code whose period lies within guard steps of a whole number of steps."""
    return [group for group in groups
            if any(grid_distance(found[code], step) < guard for code in group)]


def shifted_step(values, step=STEP, guard=GRID_GUARD):
    """A step, about half a step a cycle from step, at which every frequency clears the guard."""
    values = np.asarray(values, dtype=float)
    for count in (50.5, 49.5, 50.25, 49.75):
        candidate = step * 50 / count
        if np.all(grid_distance(values, candidate) >= guard):
            return candidate
    raise MeasurementError("no time step keeps every remeasured band end off the time grid")


def band_codes(band):
    """Carry pairs of a band, led by the code of its range end or proportional unit.

    The bottom band runs downwards from its lowest code, so every code in a pair follows a
    change of fine code rather than the start of the run.
    """
    codes = [Code(band, code + offset) for code in carry_codes() for offset in (0, 1)]
    if band == BANDS - 1:
        codes = [Code(band, FINE_CODES - 1, PROP_UNITS)] + codes[::-1]
    if band == 0:
        codes.insert(0, Code(band, 0, 0))
    if band == BANDS // 2:
        # every proportional unit at code 0, the one of the carry pair last, next to its pair
        codes[0:0] = [Code(band, 0, units) for units in range(PROP_UNITS + 1) if units != PROP_MID]
    return list(dict.fromkeys(codes))


def band_step(top, bottom, step=STEP, margin=0.3e6, guard=GRID_GUARD):
    """STEP where a band's whole range clears the time grid, else the step centring it."""
    span = np.linspace(bottom - margin, top + margin, 64)
    if np.all(grid_distance(span, step) >= guard):
        return step
    return centred_step([bottom - margin, top + margin], step)


def measure(folder, step=STEP):
    # each band end starts from an operating point with the presets of its neighbour at the same
    # fine code, so the remains of the start are alike in every band and cancel in the overlaps.
    notes = []
    bands = frequencies(folder, "bands_low", [Code(band, 0) for band in range(BANDS)], ENDS, step)
    bands.update(frequencies(folder, "bands_high", [Code(band, FINE_CODES - 1) for band in range(BANDS)],
                             ENDS, step))
    redo = off_grid(bands, overlap_groups(), step, ENDS_GUARD)
    if redo:
        codes = [code for group in redo for code in group]
        other = shifted_step([bands[code] for code in codes], step)
        bands.update(frequencies(folder, "bands_shifted", codes, ENDS, other))
        notes.append(f"{len(codes)} band ends near the time grid at {step * 1e12:.4g} ps, "
                     f"run again at {other * 1e12:.4f} ps: "
                     + " ".join(f"{code.coarse}/{code.fine}" for code in codes))

    direct = {}
    for band in WEIGHT_BANDS:
        chosen = band_step(bands[Code(band, 0)], bands[Code(band, FINE_CODES - 1)], step)
        found = frequencies(folder, f"carries_{band}", band_codes(band), PRECISE, chosen)
        close = [code for code, value in found.items() if grid_distance(value, chosen) < GRID_GUARD]
        if close:
            raise MeasurementError(f"band {band}: {close} ran within {GRID_GUARD} steps of the "
                                   f"time grid at {chosen * 1e12:.4f} ps")
        direct.update(found)
        notes.append(f"band {band} carries at {chosen * 1e12:.4f} ps")
    return bands, direct, notes


def agreement(readings):
    """Largest difference between the two halves of a window, either sign."""
    halves = [abs(reading.halves) for reading in readings]
    if not halves:
        raise MeasurementError("no readings to compare")
    return max(halves)


def readings_of(prefix):
    return [reading for name, found in READINGS.items() if name.startswith(prefix)
            for reading in found.values()]


def figures(bands, direct):
    fmax_by_band = np.array([bands[Code(band, 0)] for band in range(BANDS)])
    fmin_by_band = np.array([bands[Code(band, FINE_CODES - 1)] for band in range(BANDS)])
    overlap = band_overlap(fmax_by_band, fmin_by_band)
    middles = (fmax_by_band + fmin_by_band) / 2

    largest, smallest, notes, curves = -np.inf, np.inf, [], {}
    for band in WEIGHT_BANDS:
        curve = {code.fine: value for code, value in direct.items()
                 if code.coarse == band and code.prop == PROP_MID}
        curves[band] = curve
        found = pair_steps(curve)
        largest = max(largest, found.largest)
        smallest = min(smallest, found.smallest)
        notes.append(f"band {band}: largest step {found.largest / 1e3:.2f} kHz at "
                     f"{found.largest_code}, smallest {found.smallest / 1e3:.2f} kHz at "
                     f"{found.smallest_code}")
        notes.append(f"band {band} steps kHz: " + " ".join(
            f"{code}:{(curve[code] - curve[code + 1]) / 1e3:.1f}" for code in carry_codes()))

    middle = BANDS // 2
    values = {
        "fmin_ghz": direct[Code(BANDS - 1, FINE_CODES - 1, PROP_UNITS)] / 1e9,
        "fmax_ghz": direct[Code(0, 0, 0)] / 1e9,
        "band_overlap_pct": overlap.percent,
        "fine_step_khz": largest / 1e3,
        "fine_min_step_khz": smallest / 1e3,
        "band_step_mhz": (middles[0] - middles[-1]) / (BANDS - 1) / 1e6,
        "fine_lsb_khz": (curves[middle][0] - curves[middle][FINE_CODES - 1]) / (FINE_CODES - 1) / 1e3,
        "prop_unit_khz": (direct[Code(middle, 0, 0)] - direct[Code(middle, 0, PROP_UNITS)])
                         / PROP_UNITS / 1e3,
    }
    # the ratio within one band, because the unit and the step both go as the cube of f
    units = unit_steps(direct, middle)
    least = pair_steps(curves[middle]).smallest
    values["prop_unit_min_khz"] = float(units.min()) / 1e3
    values["prop_unit_max_khz"] = float(units.max()) / 1e3
    values["units_per_lsb_ratio"] = least / float(units.max())
    values["units_per_lsb"] = units_per_lsb(least, float(units.max()))
    notes.append(f"band {middle} unit steps kHz at fine 0: "
                 + " ".join(f"{k}:{step / 1e3:.2f}" for k, step in enumerate(units)))
    notes.append(f"smallest overlap between bands {overlap.band} and {overlap.band + 1}")
    return values, notes, curves


def unit_steps(direct, band, fine=0):
    """Drop of each proportional unit, from k to k + 1 units, at one band and fine code."""
    missing = [units for units in range(PROP_UNITS + 1) if Code(band, fine, units) not in direct]
    if missing:
        raise MeasurementError(f"band {band}, fine {fine}: units {missing} were not measured")
    found = np.array([direct[Code(band, fine, units)] - direct[Code(band, fine, units + 1)]
                      for units in range(PROP_UNITS)])
    # Four units are read last, beside their carry pair, so the tank's drift since the third
    # reading falls on the two steps either side of them. Each is taken as their mean.
    found[PROP_MID - 1:PROP_MID + 1] = found[PROP_MID - 1:PROP_MID + 1].mean()
    if not np.all(found > 0):
        raise MeasurementError(f"band {band}, fine {fine}: a proportional unit does not lower the "
                               "frequency")
    return found


# device voltage and drift

PARENT = HERE.parent / "cells" / "dco.spice"
INSTANCE = "xdco"
RATED = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?", re.IGNORECASE)
TERMINALS = "dgsb"
PAIRS = ("gs", "gd", "ds", "gb", "db", "sb")
GROUND = ("0", "gnd")

# every corner of the code space that moves the swing or the bias behind the plates
STRESS_CODES = tuple(Code(band, fine, prop) for band in (0, BANDS - 1)
                     for fine in (0, FINE_CODES - 1) for prop in (0, PROP_UNITS))

# the switch nodes and the varactor gates settle through resistors with time constants of up to
# 12 ns, so the record starts three of them after the operating point and holds three cycles
STRESS_SETTLE = 40e-9
STRESS_WINDOW = 1e-9

DRIFT_CODE = Code(BANDS // 2, FINE_CODES // 2)
TEMPERATURES = (-40, 27, 125)
DRIFT = Window(0.0, 8e-9, WARM_UP)


class Device(NamedTuple):
    name: str
    model: str
    nodes: tuple


class Stress(NamedTuple):
    volts: float
    device: str
    pair: str


def netlist_lines(text):
    """Statements of a netlist with continuation lines joined and comments left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and element statements (lower-case words) of every subcircuit in a netlist."""
    found, current = {}, None
    for line in netlist_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {current} has no .ends")
            if len(words) < 2:
                raise MeasurementError("a .subckt line without a name")
            current = words[1]
            if current in found:
                raise MeasurementError(f"the netlist defines {current} twice")
            found[current] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends without a .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            found[current][1].append(words)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return found


def element(words):
    """Name, nodes and model (or subcircuit) of an instance statement."""
    head = []
    for word in words:
        if "=" in word:
            break
        head.append(word)
    if len(head) < 3:
        raise MeasurementError(f"cannot read the instance {' '.join(words)}")
    return head[0], head[1:-1], head[-1]


def rated_devices(netlist, parent, top=INSTANCE, cell="dco"):
    """Every 1.8 V transistor below the parent cell, with the vector of each of its terminals
    (drain, gate, source, bulk) in a deck that instantiates the parent as top on nets named as
    its ports."""
    cells = subcircuits(netlist)
    outer = subcircuits(parent)
    if cell not in outer:
        raise MeasurementError(f"the parent netlist has no subcircuit {cell}")
    ports, elements = outer[cell]
    found = []

    def walk(path, elements, node_of, top_level=False):
        for words in elements:
            if words[0][0] not in "xm":
                continue
            name, nodes, model = element(words)
            if top_level and model not in cells:
                raise MeasurementError(f"{path}.{name}: the netlist has no subcircuit {model}")
            if model in cells:
                inner_ports, inner_elements = cells[model]
                if len(inner_ports) != len(nodes):
                    raise MeasurementError(f"{path}.{name} has {len(nodes)} nodes, {model} has "
                                           f"{len(inner_ports)} ports")
                mapping = dict(zip(inner_ports, (node_of(node) for node in nodes)))
                walk(f"{path}.{name}", inner_elements,
                     lambda node, mapping=mapping, here=f"{path}.{name}":
                     "0" if node in GROUND else mapping.get(node, f"{here}.{node}"))
            elif RATED.fullmatch(model):
                if len(nodes) != 4:
                    raise MeasurementError(f"{path}.{name}: a transistor with {len(nodes)} nodes")
                found.append(Device(f"{path}.{name}", model, tuple(node_of(node) for node in nodes)))
            elif name[0] == "x" and "fet" in model:
                raise MeasurementError(f"{path}.{name}: unknown transistor model {model}")

    walk(top, elements, lambda node: "0" if node in GROUND else (node if node in ports else f"{top}.{node}"),
         top_level=True)
    if not found:
        raise MeasurementError("no 1.8 V transistor found below the DCO")
    return found


def read_table(path):
    """Columns of a wrdata file written with one scale and the vector names, keyed by node."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{path}: a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "time":
        raise MeasurementError(f"{path}: {len(names)} names over rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def terminal_waves(table, device):
    waves = {}
    for terminal, node in zip(TERMINALS, device.nodes):
        if node == "0":
            waves[terminal] = np.zeros_like(table["time"])
        elif node in table:
            waves[terminal] = table[node]
        else:
            raise MeasurementError(f"{device.name}: its {terminal} node {node} is not in the record")
    return waves


def device_stress(table, devices):
    """Largest voltage across any two terminals of any device, with the device and the pair."""
    worst = None
    for device in devices:
        waves = terminal_waves(table, device)
        for pair in PAIRS:
            volts = float(np.max(np.abs(waves[pair[0]] - waves[pair[1]])))
            if worst is None or volts > worst.volts:
                worst = Stress(volts, device.name, pair)
    if worst is None:
        raise MeasurementError("no devices to check")
    return worst


def junction_bias(table, devices):
    """Largest forward voltage of a drain or source junction to the bulk (negative when every
    junction stays reverse-biased)."""
    worst = None
    for device in devices:
        waves = terminal_waves(table, device)
        sign = 1.0 if "pfet" in device.model else -1.0
        for terminal in "ds":
            volts = float(np.max(sign * (waves[terminal] - waves["b"])))
            if worst is None or volts > worst.volts:
                worst = Stress(volts, device.name, terminal + "b")
    if worst is None:
        raise MeasurementError("no devices to check")
    return worst


def tail_devices(netlist, cell="dco_core", node="tail", gate="nbias"):
    """Transistors of the core whose gate is nbias and whose channel ends on the tail node, named as
    ngspice flattens them. Their drain currents sum to the tail current, degenerated or not."""
    ports, elements = subcircuits(netlist).get(cell, (None, None))
    if elements is None:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    found = []
    for words in elements:
        if words[0][0] not in "xm":
            continue
        name, nodes, model = element(words)
        if RATED.fullmatch(model) and len(nodes) == 4 and nodes[1] == gate and node in (nodes[0], nodes[2]):
            inner = f".m{model}" if name[0] == "x" else ""
            found.append(f"@m.{INSTANCE}.xcore.{name}{inner}[id]")
    if not found:
        raise MeasurementError(f"no transistor of {cell} with its gate on {gate} ends on {node}")
    return found


STRESS_RUN = """{alter}reset
save {saves}
tran {step} {stop} {start} {step}
wrdata {file} {vectors}
destroy all
"""

DRIFT_RUN = """{alter}reset
option temp={temp}
save {saves}
tran {step} {stop} {start} {step}
let tailsum = {current}
let tailcur = 0
let supply = 0
meas tran tailcur avg tailsum from={begin} to={stop}
meas tran supply avg i(vdd) from={begin} to={stop}
echo "drift {index} $&tailcur $&supply"
wrdata {file} v(outp) v(outn)
destroy all
"""


def extremes_deck(name, devices, tail, step=STEP, codes=STRESS_CODES, temperatures=TEMPERATURES):
    """Runs of the stress codes that record every terminal of every device, then the drift code
    at each temperature."""
    if not codes and not temperatures:
        raise MeasurementError("neither stress codes nor drift temperatures to run")
    nodes = sorted({node for device in devices for node in device.nodes if node != "0"} | {"outp", "outn"})
    vectors = " ".join(f"v({node})" for node in nodes) if codes else "v(outp) v(outn)"
    current = " + ".join(tail)
    saves = f"{vectors} {' '.join(tail)} i(vdd)"
    runs, bodies = [], []
    for code in codes:
        settle = STRESS_SETTLE if known_presets(code) else WARM_UP
        runs.append([Slot(code, 0.0, settle, settle + STRESS_WINDOW)])
    for _ in temperatures:
        runs.append([Slot(DRIFT_CODE, 0.0, DRIFT.start, DRIFT.start + DRIFT.length)])
    alter = alterations(runs, 1)
    for index, run in enumerate(runs):
        slot = run[0]
        stop = slot.end + GAP
        if index < len(codes):
            bodies.append(STRESS_RUN.format(alter=alter[index], step=f"{step:.6g}", stop=f"{stop:.9g}",
                                            start=f"{slot.begin:.9g}", file=f"{name}_{index}.txt",
                                            vectors=vectors, saves=saves))
        else:
            temp = temperatures[index - len(codes)]
            bodies.append(DRIFT_RUN.format(alter=alter[index], temp=temp, step=f"{step:.6g}",
                                           stop=f"{stop:.9g}", start=f"{slot.begin - 1e-9:.9g}",
                                           begin=f"{slot.begin:.9g}", current=current, index=index,
                                           file=f"{name}_{index}.txt", saves=saves))
    bodies.append(f"option temp={os.environ.get('SIGNOFF_TEMP', 27)}\n")
    return frame(runs, bodies, saves), runs


def read_drift(log, first, count):
    """Tail current of each drift run, which must lie between zero and the DCO's supply current
    (a measure that fails keeps the zero it was given)."""
    currents = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["drift"]:
            try:
                index, tail, supply = int(words[1]), float(words[2]), -float(words[3])
            except (ValueError, IndexError):
                raise MeasurementError(f"unreadable drift line: {line}") from None
            if not 0 < tail < supply:
                raise MeasurementError(f"drift run {index}: tail {tail * 1e3:.4g} mA against a supply "
                                       f"of {supply * 1e3:.4g} mA")
            currents[index] = tail
    missing = [index for index in range(first, first + count) if index not in currents]
    if missing:
        raise MeasurementError(f"no tail current printed for runs {missing}")
    return [currents[index] for index in range(first, first + count)]


def extremes(folder, netlist, step=STEP, name="extremes", stress=True, drift=True):
    """Worst device voltage and forward junction bias over the stress codes, and the tail current
    and frequency of the drift code at each temperature."""
    devices = rated_devices(netlist, PARENT.read_text())
    tail = tail_devices(netlist)
    codes = STRESS_CODES if stress else ()
    temperatures = TEMPERATURES if drift else ()
    text, runs = extremes_deck(name, devices, tail, step, codes, temperatures)
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    start = child_cpu()
    log = spice.run(path, folder, timeout=7200)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + child_cpu() - start

    stresses, junctions, by_cell = [], [], {}
    for index, code in enumerate(codes):
        table = read_table(folder / f"{name}_{index}.txt")
        inside = table["time"] >= runs[index][0].begin - 0.5 * step
        if table["time"][-1] < runs[index][0].end - step or np.count_nonzero(inside) < 16:
            raise MeasurementError(f"{name}_{index}.txt does not hold its window")
        window = {node: wave[inside] for node, wave in table.items()}
        swing = np.ptp(window["outp"] - window["outn"])
        if swing < MIN_SWING:
            raise MeasurementError(f"{code}: differential swing {swing:.3f} V, the tank is not running")
        label = f"{code.coarse}/{code.fine}/{code.prop}"
        stresses.append((device_stress(window, devices), label))
        junctions.append((junction_bias(window, devices), label))
        for cell, group in cells_of(devices).items():
            found = device_stress(window, group)
            if cell not in by_cell or found.volts > by_cell[cell][0].volts:
                by_cell[cell] = (found, label)

    drift = {}
    first = len(codes)
    currents = read_drift(log, first, len(temperatures)) if temperatures else []
    for offset, (temp, current) in enumerate(zip(temperatures, currents)):
        slot = runs[first + offset][0]
        time, value = read_wave(folder / f"{name}_{first + offset}.txt")
        reading = window_reading(time, value, slot.begin, slot.end, step)
        drift[temp] = (current, reading.frequency)
    return devices, stresses, junctions, drift, by_cell


def cells_of(devices):
    """Devices grouped by the instance of the parent that holds them."""
    groups = {}
    for device in devices:
        groups.setdefault(device.name.split(".")[1], []).append(device)
    return groups


def extremes_figures(devices, stresses, junctions, drift, by_cell=None):
    values, notes = {}, []
    if stresses:
        worst, label = max(stresses, key=lambda item: item[0].volts)
        forward, where = max(junctions, key=lambda item: item[0].volts)
        values["max_device_v"] = worst.volts
        notes += [f"largest device voltage {worst.volts:.3f} V across {worst.pair} of {worst.device} "
                  f"at code {label} (coarse/fine/units), over {len(devices)} devices",
                  f"largest forward junction bias {forward.volts:+.3f} V at {forward.pair} of "
                  f"{forward.device}, code {where}"]
        notes += [f"code {label}: {stress.volts:.3f} V across {stress.pair} of {stress.device}"
                  for stress, label in stresses]
        notes += [f"worst in {cell}: {stress.volts:.3f} V across {stress.pair} of {stress.device} at code {label}"
                  for cell, (stress, label) in sorted((by_cell or {}).items())]
    for temp, (current, frequency) in drift.items():
        tag = f"m{-temp}" if temp < 0 else f"{temp}"
        values[f"tail_ma_{tag}"] = current * 1e3
        values[f"f_ghz_{tag}"] = frequency / 1e9
    if drift:
        notes.append(f"drift at band {DRIFT_CODE.coarse}, fine {DRIFT_CODE.fine}, {DRIFT_CODE.prop} units")
    if not values:
        raise MeasurementError("no device voltage and no drift to report")
    return values, notes


def plot(bands, curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.array([0, FINE_CODES - 1])
    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=90)
    for band in range(BANDS):
        axes.plot(codes, [bands[Code(band, code)] / 1e9 for code in codes],
                  color="tab:blue", linewidth=0.6)
    for band in WEIGHT_BANDS:
        codes_measured = sorted(curves[band])
        axes.plot(codes_measured, [curves[band][code] / 1e9 for code in codes_measured],
                  ".", color="tab:red", markersize=3)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO bands, {os.environ.get('SIGNOFF_CORNER', '')} schematic, dco bench")
    axes.set_xlim(0, FINE_CODES - 1)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="DCO tuning figures at one corner")
    parser.add_argument("--plot", action="store_true", help=f"also write {PLOT.relative_to(HERE.parent)}")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12)
    parser.add_argument("--only", choices=("tuning", "stress"),
                        help="the tuning passes with the temperature drift (dco bench), or the device "
                             "voltage at the stress codes (stress bench); both when not given")
    args = parser.parse_args()
    step = args.step_ps * 1e-12

    try:
        header, netlist, folder = spice.signoff_paths()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 2

    values, notes, step_notes = {}, [], []
    try:
        # the drawn core is simulated from its extraction, never from its schematic (review R3)
        spice.require_extracted(Path(netlist).read_text(), "dco_core")
        spice.run_folder(folder, header=header, netlist=netlist)
        if args.only != "stress":
            bands, direct, step_notes = measure(folder, step)
            values, notes, curves = figures(bands, direct)
            values["window_agreement_khz"] = agreement(readings_of("carries")) / 1e3
        stress, drift = args.only != "tuning", args.only != "stress"
        name = {(True, False): "stress", (False, True): "drift"}.get((stress, drift), "extremes")
        extra, extra_notes = extremes_figures(*extremes(folder, Path(netlist).read_text(), step, name,
                                                        stress, drift))
        values.update(extra)
        notes += extra_notes
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    unsettled = [f"{code.coarse}/{code.fine}/{code.prop} {reading.halves / 1e3:+.1f}"
                 for name, found in READINGS.items() if name.startswith("carries")
                 for code, reading in found.items() if abs(reading.halves) > AGREEMENT_HZ]
    if unsettled:
        notes.append(f"windows whose halves differ by over {AGREEMENT_HZ / 1e3:.0f} kHz: "
                     + ", ".join(unsettled))
    for note in step_notes + notes:
        print(f"# {note}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    passes = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in CPU_SECONDS.items())
    print(f"# ngspice cpu {child_cpu():.0f} s ({passes})")

    if args.plot and args.only != "stress":
        plot(bands, curves, PLOT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
