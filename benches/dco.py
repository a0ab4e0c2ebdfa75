import argparse
import os
import resource
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import spice  # noqa: E402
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

* Inputs of div_buf and clk_buf, about 2 fF and 4 fF a side at the bias point. Their cells
* stay out because rail-to-rail edges at a fixed step and these tolerances stop the run at ss_hot.
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* the operating point holds the preset difference as a current in the coil, which starts the
* tank near its swing. The common mode and the tail come from the end of the run before, or from
* an earlier run of the same band and fine code.
.ic v(outp)={{common+preset}} v(outn)={{common-preset}} v({tail_node})={{tail}}

* tight newton tolerance against step noise, large trtol to keep the step fixed
.options method=trap reltol=1e-5 vntol=1e-8 abstol=1e-13 trtol=1e4 itl4=50 noinit

.control
save v(outp) v(outn) v({tail_node})
set wr_singlescale
set wr_vecnames
set numdgt = 15
set preset = {preset}
{runs}
.endc
.end
"""

# the next preset scales the coil current by the ratio of the settled swing to the first cycle's
RUN = """{alter}reset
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


def deck(name, runs, step=STEP):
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
    text = []
    previous = first
    for index, run in enumerate(runs):
        values = run_parameters(run, slots)
        alter = "".join(f"alterparam {key}={value:.9g}\n" for key, value in values.items()
                        if index and value != previous[key])
        previous = values
        stop = run[-1].end + GAP
        presets = known_presets(run[0].code)
        if presets:
            alter += preset_lines(presets)
        text.append(RUN.format(alter=alter, index=index, step=f"{step:.6g}", stop=f"{stop:.9g}",
                               late=f"{stop - 2e-9:.9g}", cycle="0.4n", tail_node=TAIL_NODE,
                               swing=MIN_SWING, file=f"{name}_{index}.txt"))
    return DECK.format(params=params, common=FIRST_COMMON, tail=FIRST_TAIL, preset=FIRST_PRESET,
                       tail_node=TAIL_NODE, drivers=drivers, ports=" ".join(BIT_NAMES),
                       runs="".join(text))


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
        codes[0:0] = [Code(band, 0, 0), Code(band, 0, PROP_UNITS)]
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
    notes.append(f"smallest overlap between bands {overlap.band} and {overlap.band + 1}")
    return values, notes, curves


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
    args = parser.parse_args()

    try:
        header, netlist, folder = spice.signoff_paths()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        # the drawn core is simulated from its extraction, never from its schematic (review R3)
        spice.require_extracted(Path(netlist).read_text(), "dco_core")
        spice.run_folder(folder, header=header, netlist=netlist)
        bands, direct, step_notes = measure(folder, args.step_ps * 1e-12)
        values, notes, curves = figures(bands, direct)
        values["window_agreement_khz"] = agreement(readings_of("carries")) / 1e3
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

    if args.plot:
        plot(bands, curves, PLOT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
