import argparse
import contextlib
import dataclasses
import json
import os
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import dco  # noqa: E402
import duty  # noqa: E402
import edges  # noqa: E402
import raw  # noqa: E402
import spice  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model.filter import GEAR_WAIT, TRACK, TRACK_WINDOW  # noqa: E402

REFERENCE = 10e-9
DIVIDE = 32
TARGET_HZ = 3.2e9
# A step of exactly 6.25 ps, a 50th of the 3.2 GHz period, pulls the simulated tank toward the
# time grid by tens of kHz, more than a proportional unit, so the loop decks keep off it.
STEP = 6.195e-12
FIRST_EDGE = 2e-9
SUPPLIES = ("dco", "div", "clk", "ref", "reg")
CODE_LINES = [f"c{k}" for k in range(6)] + [f"f{k}" for k in range(8)] + [f"p{k}" for k in range(8)]

# The register master of benches/loop_ctrl.sv writes CTRL on reference edge 8 after a reset
# released between edges 1 and 2, so the bank register releases the divider on edge 9 and the
# decision of edge 8 + hold is the first that the filter acts on.
RESET_RELEASE = 1.5
CTRL_EDGE = 8
RELEASE_EDGE = CTRL_EDGE + 1

GEARS = {"alpha_acq": 1, "beta_acq": 16, "alpha_trk": 5, "beta_trk": 1, "window": 4,
         "threshold": 6}
START_UNITS = 1
TANK_PRESET = 0.04
HOLD = 5
# The unit is read from two tank runs at fixed codes, one with one unit on and one with all eight,
# over the same span from UNIT_FROM to UNIT_TO, at a fixed step of UNIT_STEP. Switching the units
# inside one run read 0.80 to 1.23 of the fitted unit over the corners, and two runs at the
# deck's 6.195 ps, whose error control cut their steps differently, scattered by ±2 kHz a 40 ns
# window and read 0.76 of it at ff_cold; at 2 ps both runs kept one time grid and every 20 ns
# window read the same unit (doc/failures/loop_unit_reading.md).
UNIT_STEP = 2e-12
UNIT_FROM = 30e-9
UNIT_TO = 60e-9
# The first acquisition stage swings the fine code by about 17 codes either way of its start. At
# ff_cold, with 10.7 kohm gate resistors in the fine bank, a swing from 191 to 224 across bit 6's
# carry kicked the varactor gates, and the tank took about 10 ns to follow: that cycle's correction
# read 0.66 of its fitted size (doc/failures/loop_fine_carry_kick.md). The resistors are 2.4 kohm
# now; the start is still kept clear of those carries.
CARRY_SWING = 20
# A start within NUDGE codes of the target's code may take the nearest code clear of those carries:
# six codes are about 0.4 MHz, inside the offsets that the settling runs have locked from.
NUDGE = 6
# A tank started from its preset settles for about 60 ns, so the spur's fold starts after it.
SETTLED = 60e-9
CHECK_CYCLES = 10
CHECK_OFFSET = 3e-12
CHECK_TOLERANCE = 0.2
SETTLE_BAND = 10e-12
# The tracking gear's own loss-of-lock test first decides GEAR_WAIT + TRACK_WINDOW cycles after
# the gear change. After that decision the reference moves by REFERENCE_STEP on each tracking
# cycle of STEP_CYCLES, late and back in turn, and the run goes on to TRACKING_CYCLES at least.
# A 20 ps step would slew one-sided past the tracking run limit and fall back to acquisition,
# while about 1 ps slews off in 7 to 16 cycles. One such step settles in a time that follows
# where the limit cycle stands when it lands, by about a cycle either way in the model
# (doc/failures/loop_step_agreement_registered_logic.md), so the figure is the mean over eight
# steps. Their spacings of 37 to 47 cycles differ, so that they meet the limit cycle at
# different phases, and each leaves at least 21 cycles for the one before it to settle ahead of
# its STEP_WINDOW-cycle balance window.
DECISION_CYCLE = GEAR_WAIT + TRACK_WINDOW
STEP_CYCLES = (330, 367, 410, 451, 498, 537, 582, 620)
STEP_WINDOW = 16
# The lock verdict judges the last VERDICT_CYCLES cycles, which must start VERDICT_GAP cycles or
# more after the last step, so that they hold the limit cycle and not that step's one-sided slew.
VERDICT_CYCLES = 32
VERDICT_GAP = 40
REFERENCE_STEP = 1e-12
TRACKING_CYCLES = 400
SETTLING_CYCLES = 1100
POLL_SECONDS = 20

PLOT = HERE.parent / "doc" / "img" / "lock_transient.png"


class Fit(NamedTuple):
    coarse: int
    fine: int
    frequency: float
    fine_step: float
    unit_step: float
    units_per_lsb: int = 0


class Held(NamedTuple):
    frequency: float
    unit_step: float
    drift: float
    first_edge: float
    first_error: float
    decision_error: float
    out_delay: float


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def reference_edges(count, shift=0.0, shift_from=None):
    """Rising reference edges, moved by shift from edge shift_from on."""
    times = FIRST_EDGE + REFERENCE * np.arange(count)
    if shift_from is not None:
        times[shift_from:] += shift
    return times


def reference_pwl(rising, edge=100e-12):
    """PWL of a 50 % clock with linear edges on the given rising edges."""
    points = ["0 0"]
    for time in rising:
        fall = time + REFERENCE / 2
        points.append(f"{time - edge / 2:.6e} 0 {time + edge / 2:.6e} {{vdd}}")
        points.append(f"{fall - edge / 2:.6e} {{vdd}} {fall + edge / 2:.6e} 0")
    return "pwl(" + " ".join(points) + ")"


def units_per_lsb(fine_steps, unit_steps):
    """GEAR_TRK.units_per_lsb: the smallest fine step measured over the largest unit, rounded
    down, so that the tracking centre never steps past an LSB at a carry."""
    fine_steps, unit_steps = (np.asarray(values, dtype=float) for values in (fine_steps, unit_steps))
    if (fine_steps.size == 0 or unit_steps.size == 0 or not np.all(np.isfinite(fine_steps))
            or not np.all(np.isfinite(unit_steps)) or np.any(fine_steps <= 0)
            or np.any(unit_steps <= 0)):
        raise edges.MeasurementError("units_per_lsb needs positive fine steps and units")
    ratio = int(np.floor(fine_steps.min() / unit_steps.max()))
    if not 1 <= ratio <= 15:
        raise edges.MeasurementError(f"{ratio} units an LSB does not fit GEAR_TRK.units_per_lsb")
    return ratio


def deck_gears(fit):
    return {**GEARS, "units_per_lsb": fit.units_per_lsb}


def plusargs(start, gears, hold):
    values = {"coarse": start[0], "fine": start[1], **gears, "hold": hold}
    return " ".join(f'"+{key}={value}"' for key, value in values.items())


def compile_logic(folder):
    """The logic and its register master, compiled where d_cosim looks for them."""
    try:
        subprocess.run(["iverilog", "-g2012", "-o", "loop_ctrl", "benches/loop_ctrl.sv",
                        "rtl/pll_ctrl.sv"], cwd=folder, check=True, capture_output=True,
                       text=True, timeout=300)
    except (OSError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        raise spice.SimulationError(f"the logic did not compile: {error}") from None


FULL_SAVES = (["v(ref_clk)", "v(div_out)", "v(xpll.bb_q)", "v(early)", "v(locked)", "v(clk_out)",
               "v(state0)", "v(state1)", "v(state2)", "v(xpll.outp)", "v(xpll.outn)",
               "v(xpll.div_rst_n)"]
              + [f"v(xpll.{line})" for line in CODE_LINES[6:]]
              + [f"i(vi_{name})" for name in SUPPLIES])
FULL_STEP_SAVES = FULL_SAVES + ["v(step_select)"]
TANK_SAVES = ["v(ref_clk)", "v(div_out)", "v(xpll.div_rst_n)", "v(xpll.outp)", "v(xpll.outn)",
              "v(xpll.xdiv.q5)"]


class Deck(NamedTuple):
    plain: str
    values: str


def parameter_lines(values):
    return "\n".join(f".param {name}={value}" for name, value in values.items())


def logic_model(start, gears, hold):
    return ('.model loop_ctrl_cosim d_cosim simulation="ivlng" delay=100p\n'
            f'+ sim_args=["loop_ctrl" {plusargs(start, gears, hold)}]')


def pll_values(start):
    """Reset, tank preset and tail of the shared part of the transistor decks."""
    common, tail = tank_presets(start)
    reset = FIRST_EDGE + RESET_RELEASE * REFERENCE
    return {"reset": f"{reset:.6e}", "reset_end": f"{reset + 100e-12:.6e}",
            "tank_plus": f"{common + TANK_PRESET:.6g}", "tank_minus": f"{common - TANK_PRESET:.6g}",
            "tail": f"{tail:.6g}"}


def stepped_values(reference, step=REFERENCE_STEP, cycles=STEP_CYCLES):
    """Held and moved reference sources of benches/loop_reference_step.spice, the moved one late
    by step, taken in turn from each tracking cycle of cycles on."""
    if len(cycles) != 8 or any(later <= earlier for earlier, later in zip(cycles, cycles[1:])):
        raise edges.MeasurementError(f"the reference step piece takes eight rising cycles, "
                                     f"not {list(cycles)}")
    values = {"period": f"{REFERENCE:.6e}"}
    values.update({f"step_{index + 1}": cycle for index, cycle in enumerate(cycles)})
    sources = (f"vref_held ref_held 0 {reference_pwl(reference)}\n"
               f"vref_moved ref_moved 0 {reference_pwl(np.asarray(reference) + step)}")
    return values, sources


def full_deck(start, gears, hold, reference, stop):
    """The whole transistor loop with the logic in d_cosim, from benches/loop_full.sp."""
    values, sources = stepped_values(reference)
    values.update(pll_values(start), step=f"{STEP:.6g}", stop=f"{stop:.6e}")
    return Deck("loop_full.sp", "\n".join([parameter_lines(values), sources,
                                           logic_model(start, gears, hold)]))


def tank_deck(start, reference, stop, units=START_UNITS, step=None):
    """benches/loop_tank.sp at fixed codes, with units proportional units on, the divider
    released on edge RELEASE_EDGE, and no logic; step is the time step, STEP unless given."""
    release = reference[RELEASE_EDGE] - REFERENCE / 2
    values = {"coarse": start[0], "fine": start[1], "units": units, **pll_values(start),
              "release": f"{release:.6e}", "release_end": f"{release + 100e-12:.6e}",
              "step": f"{STEP if step is None else step:.6g}", "stop": f"{stop:.6e}"}
    return Deck("loop_tank.sp", parameter_lines(values)
                + f"\nvref ref_source 0 {reference_pwl(reference)}")


def check_deck(fit, gears, supply, edge=100e-12):
    """benches/loop_check.sp, held at its start codes. Two cycles before the filter is released
    the control block waits for the target that check_release writes, measures the held divided
    edges, predicts the divided edge of the first acting reference edge and moves the reference
    so that the edge error there is the target, then the run goes on for CHECK_CYCLES cycles of
    the acquisition gear."""
    first = CTRL_EDGE + HOLD
    source = reference_edges(first + CHECK_CYCLES + 3)
    times = {"step": f"{STEP:.6g}", "pause": f"{source[first - 2] + 2.5e-9:.6e}",
             "stop_time": f"{source[first + CHECK_CYCLES + 1] + 1e-9:.6e}",
             "threshold": f"{supply / 2:.4g}", "first_from": f"{source[first - 3] - 3e-9:.6e}",
             "second_from": f"{source[first - 2] - 3e-9:.6e}",
             "reference_from": f"{source[first - 2] - 1e-9:.6e}", "period": f"{REFERENCE:.6e}"}
    control = "\n".join([".control"] + [f"let {name} = {value}" for name, value in times.items()]
                         + [f"set bench_pid = {os.getpid()}", ".endc"])
    offset = FIRST_EDGE - edge / 2
    wrapped = (f"((time - v(shift) - {offset:.6e}) - {REFERENCE:.6e}*floor((time - v(shift) - "
               f"{offset:.6e})/{REFERENCE:.6e}))")
    reference = (f"bref ref_source 0 v={{vdd}}*min(1, max(0, min({wrapped}/{edge:.6e},\n"
                 f"+ ({REFERENCE / 2:.6e} + {edge:.6e} - {wrapped})/{edge:.6e})))")
    return Deck("loop_check.sp", "\n".join([parameter_lines(pll_values((fit.coarse, fit.fine))),
                                            reference,
                                            logic_model((fit.coarse, fit.fine), gears, HOLD),
                                            control]))


def tank_presets(code):
    """Tank common mode and tail in oscillation that the dco deck left at the band of code,
    from its run nearest in fine code."""
    band, fine = code
    found = [(abs(other.fine - fine), other.fine, values) for other, values in dco.PRESETS.items()
             if other.coarse == band]
    if not found:
        raise edges.MeasurementError(f"the dco deck left no common mode or tail for band {band}")
    common, tail, _ = min(found, key=lambda item: item[:2])[2]
    return common, tail


@contextlib.contextmanager
def timed(name):
    """Print the CPU of the runs inside, as a comment line."""
    before = child_cpu()
    yield
    print(f"# {name}: {child_cpu() - before:.0f} s of CPU")


def write_deck(folder, name, deck):
    """Write deck as name.sp, its plain text from benches/ with the values include renamed to
    name_values.spice, and those values beside it."""
    folder = Path(folder)
    text = (HERE / deck.plain).read_text()
    include = f".include {Path(deck.plain).stem}_values.spice"
    if text.count(include) != 1:
        raise spice.SimulationError(f"benches/{deck.plain} does not include its values once")
    (folder / f"{name}_values.spice").write_text(deck.values + "\n")
    path = folder / f"{name}.sp"
    path.write_text(text.replace(include, f".include {name}_values.spice"))
    return path


def start_run(folder, name, deck, raw=True, nice=0):
    """Start a deck, its log streaming into name.log; with raw, its record streams into
    name.raw, so a stopped run can still be read; with nice, at that lower priority."""
    folder = Path(folder)
    path = write_deck(folder, name, deck)
    command = ["ngspice", "-b"] + (["-r", f"{name}.raw"] if raw else []) + [path.name]
    with open(folder / f"{name}.log", "w") as output:
        return subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                preexec_fn=(lambda: os.nice(nice)) if nice else None)


def end_run(process, folder, name, stopped=False, allow=()):
    """Wait for a run of start_run, fail on any error in its log (less the lines that hold a
    word of allow) or on an exit it did not ask for, and return the log's text."""
    process.wait()
    log = Path(folder) / f"{name}.log"
    text = log.read_text(errors="replace")
    bad = spice.problems(text, allow)
    if bad or (process.returncode != 0 and not stopped):
        raise spice.SimulationError(f"{name} failed (exit {process.returncode}): "
                                    + "; ".join(bad[:5]) + f"; see {log}")
    return text


def run_streamed(folder, name, deck, enough=None, names=None, seen=None):
    """Run a deck that writes its raw file as it goes, so a stopped run can still be read.

    With enough, the record is read every few seconds while the run goes on, and the run is
    ended as soon as enough(waves) holds, which stops a closed loop once it has shown lock.
    seen(waves) is called on every such reading before enough."""
    raw_path = Path(folder) / f"{name}.raw"
    stopped = False
    with timed(name):
        process = start_run(folder, name, deck)
        while process.poll() is None:
            try:
                process.wait(timeout=POLL_SECONDS)
            except subprocess.TimeoutExpired:
                pass
            if enough is None or process.poll() is not None or not raw_path.exists():
                continue
            try:
                waves = raw.read(raw_path, names)
            except raw.RawError:
                continue
            if seen is not None:
                seen(waves)
            if enough(waves):
                process.terminate()
                process.wait()
                stopped = True
        end_run(process, folder, name, stopped)
    return raw_path


def releases(time, line, supply):
    """Rising edges of the divider's reset line after the logic leaves reset; a start from zero
    volts can pulse the line at the very start of a run."""
    rising = edges.crossings(time, line, supply / 2)
    return rising[rising > FIRST_EDGE + RESET_RELEASE * REFERENCE]


def dco_edges(waves):
    """Rising zero crossings of the differential tank voltage."""
    return edges.crossings(waves["time"], waves["v(xpll.outp)"] - waves["v(xpll.outn)"], 0.0)


def tank_frequency(oscillator_edges, start, stop):
    """Frequency fitted to the tank's zero crossings between start and stop, and the
    difference between the second and the first half of that span."""
    inside = oscillator_edges[(oscillator_edges >= start) & (oscillator_edges <= stop)]
    middle = inside.size // 2
    if middle < 10:
        raise edges.MeasurementError("too few tank cycles to fit a frequency")
    whole, early, late = (1 / edges.fitted_period(part)
                          for part in (inside, inside[:middle], inside[middle:]))
    return whole, late - early


def unit_step_of(one, every):
    """One proportional unit (Hz) from the tank frequency with one unit on and with every unit on."""
    if not (np.isfinite(one) and np.isfinite(every)):
        raise edges.MeasurementError("a unit reading is not a number")
    return (one - every) / (8 - START_UNITS)


UNIT_RUNS = (("_one", START_UNITS), ("_units", 8))


def unit_runs(folder, name, start):
    """Start the two tank runs of unit_reading side by side at the codes of start, one with
    START_UNITS units on and one with all eight, at the fixed step UNIT_STEP."""
    # The span ends before the divider's release, so both runs hold the divider in reset, with
    # div_buf running on the tank and the same load on it as in the loop.
    reference = reference_edges(RELEASE_EDGE + 2)
    return [start_run(folder, name + suffix, tank_deck(start, reference, UNIT_TO + 1e-9,
                                                        units=units, step=UNIT_STEP))
            for suffix, units in UNIT_RUNS]


def unit_reading(folder, name, processes):
    """The proportional unit on transistors from the two runs of unit_runs, read over UNIT_FROM
    to UNIT_TO, and the number of time points in which the two runs' grids differ."""
    names = [name + suffix for suffix, _ in UNIT_RUNS]
    with timed(" and ".join(names)):
        for process, each in zip(processes, names):
            end_run(process, folder, each)
    readings, grids = [], []
    for each in names:
        waves = read_waves(Path(folder) / f"{each}.raw", TANK_SAVES)
        readings.append(tank_frequency(dco_edges(waves), UNIT_FROM, UNIT_TO)[0])
        grids.append(waves["time"])
    return unit_step_of(*readings), grid_difference(*grids)


def grid_difference(first, second, tolerance=1e-15):
    """Time points of either run's grid that the other's lacks (within tolerance), counted both
    ways; two runs on one grid give 0."""
    first, second = (np.sort(np.asarray(grid, dtype=float)) for grid in (first, second))
    if first.size < 2 or second.size < 2:
        raise edges.MeasurementError("a unit run holds fewer than two time points")

    def missing(these, those):
        index = np.clip(np.searchsorted(those, these), 1, those.size - 1)
        near = np.minimum(np.abs(those[index] - these), np.abs(those[index - 1] - these))
        return int(np.sum(near > tolerance))
    return missing(first, second) + missing(second, first)


def spur_check(path, supply):
    """Line at 100 MHz in the tank's phase of a held-code run, folded modulo the reference period
    from the first reference edge after the preset tank has settled to the end of the record."""
    waves = read_waves(path, TANK_SAVES)
    reference = edges.crossings(waves["time"], waves["v(ref_clk)"], supply / 2)
    settled = reference[reference > SETTLED]
    if settled.size == 0:
        raise edges.MeasurementError(f"{path}: no reference edge after {SETTLED:.1e} s")
    return edges.folded_line(dco_edges(waves), REFERENCE, settled[0], waves["time"][-1])


def held_run(folder, name, start, units=True):
    """The deck at fixed codes past the filter's first decision in the check run: the tank's
    frequency after it has settled, the edge errors of the first divided edge and of the
    reference edge whose decision the filter takes first, and with units, the unit measured on
    transistors from two runs of its own (unit_reading)."""
    first = CTRL_EDGE + HOLD
    stop = reference_edges(first + 2)[first + 1] + 1e-9

    # the two unit runs go beside the held run, and none outlives a failed reading
    processes = unit_runs(folder, name, start) if units else []
    try:
        return held_reading(folder, name, start, stop, processes)
    finally:
        for process in processes:
            if process.poll() is None:
                process.kill()
                process.wait()


def held_reading(folder, name, start, stop, processes):
    """held_run's own run and readings, with the unit runs of processes already started."""
    first = CTRL_EDGE + HOLD
    reference = reference_edges(int(stop / REFERENCE) + 2)
    path = run_streamed(folder, name, tank_deck(start, reference, stop))
    waves = read_waves(path, TANK_SAVES)
    supply = vdd()
    measured = edges.crossings(waves["time"], waves["v(ref_clk)"], supply / 2)
    divided = edges.crossings(waves["time"], waves["v(div_out)"], supply / 2)
    release = edges.release_edge(measured, releases(waves["time"], waves["v(xpll.div_rst_n)"],
                                                    supply))
    if release != RELEASE_EDGE:
        raise edges.MeasurementError(f"{name}: the divider was released on reference edge "
                                     f"{release}, expected {RELEASE_EDGE}")
    if measured.size < first + 1:
        raise edges.MeasurementError(f"{name}: {measured.size} reference edges")
    divided = divided[divided > measured[release]]
    pairs = edges.nearest(measured[release + 1:first + 1], divided)
    last_stage = edges.crossings(waves["time"], waves["v(xpll.xdiv.q5)"], supply / 2)
    out_delay = divided - last_stage[np.searchsorted(last_stage, divided) - 1]

    # the divider's own load moves the tank by a few kHz, so every reading has it running
    oscillator = dco_edges(waves)
    frequency, drift = tank_frequency(oscillator, measured[release + 1], measured[first])

    unit_step = None
    if processes:
        unit_step, differ = unit_reading(folder, name, processes)
        print(f"unit_grid_points_differ = {differ}")
    return Held(frequency, unit_step, drift, divided[pairs[0]],
                divided[pairs[0]] - measured[release + 1],
                divided[pairs[-1]] - measured[first], float(np.median(out_delay)))


SETTLING_SAVES = (["v(ref_clk)", "v(div_out)", "v(bb_q)", "v(early)", "v(locked)", "v(state0)",
                   "v(state1)", "v(state2)", "v(div_rst_n)", "v(advance)", "v(phase)",
                   "v(tank_hz)", "v(code)", "v(units)", "v(step_select)"])


def settling_deck(fit, held, gears, cycles):
    """benches/loop_settling.sp at this corner: the tank's frequency in the full deck at the
    start codes, the measured steps, and the first divided edge where the full deck put it,
    less the delay of div_out, which stays on transistors."""
    reference = reference_edges(cycles + 2)
    first_edge = held.first_edge - held.out_delay
    first = int(round(first_edge / REFERENCE))
    drift = held.frequency / TARGET_HZ - 1
    advance_start = ((first * REFERENCE - first_edge) - drift * first_edge) * 1e12
    reset = FIRST_EDGE + RESET_RELEASE * REFERENCE
    values, sources = stepped_values(reference)
    values.update({"fstart": f"{held.frequency:.9e}", "fine_step": f"{fit.fine_step:.6e}",
                   "unit_step": f"{fit.unit_step:.6e}", "fine_start": fit.fine,
                   "units_start": START_UNITS, "first": first, "reset": f"{reset:.6e}",
                   "reset_end": f"{reset + 100e-12:.6e}", "valid": f"{FIRST_EDGE + 1e-9:.6e}",
                   "target": f"{TARGET_HZ:.6e}", "start_rate": f"{drift * 1e12:.9e}",
                   "rate": f"{1 / REFERENCE:.6e}", "advance_start": f"{advance_start:.9e}",
                   "stop": f"{reference[cycles] + 1e-9:.6e}"})
    return Deck("loop_settling.sp", "\n".join([parameter_lines(values), sources,
                                               logic_model((fit.coarse, fit.fine), gears, 0)]))


CHECK_TARGET = "check_target.script"


# The check run's held part has the settling run's length to finish in, so it runs at the other
# benches' lower priority and leaves the settling runs a core each.
CHECK_NICE = 5
# The check run is released once the settling record holds this many cycles from the first
# reference step, since the balance point is the mean of the 32 cycles before that step.
RELEASE_CYCLES = 4


def check_start(folder, fit, supply):
    """Start the check deck beside the settling run, at CHECK_NICE. It runs its held part, then
    waits at its pause for the target that check_release writes. The deck writes its own
    records, check_held.raw and check.raw."""
    (Path(folder) / CHECK_TARGET).unlink(missing_ok=True)
    return start_run(folder, "check", check_deck(fit, deck_gears(fit), supply), raw=False,
                     nice=CHECK_NICE)


def check_release(folder, target):
    """Write the check run's target, the edge error it sets on the first acting reference edge,
    as an ngspice script; the rename makes it appear whole."""
    folder = Path(folder)
    part = folder / (CHECK_TARGET + ".part")
    part.write_text(f"*ng_script\nlet target = {target:.6e}\n")
    part.replace(folder / CHECK_TARGET)


class CheckRelease:
    """Releases the check run from the streamed settling record as soon as that record holds
    its balance point, which the rest of the run leaves as it is, and holds the settling run's
    final balance point to the one released."""

    def __init__(self, folder, supply):
        self.folder, self.supply = folder, supply
        self.balance = None

    def __call__(self, waves):
        if self.balance is not None:
            return
        try:
            result = settling_analysis(waves, self.supply)
        except (edges.MeasurementError, KeyError):
            return
        if result["balance_from_step"]:
            check_release(self.folder, result["balance"] + CHECK_OFFSET)
            self.balance = result["balance"]

    def finish(self, balance):
        """Release with the final balance point where no reading held it; else fail unless the
        final balance point is the one released."""
        if self.balance is None:
            check_release(self.folder, balance + CHECK_OFFSET)
            self.balance = balance
        elif abs(balance - self.balance) > 1e-15:
            raise edges.MeasurementError(
                f"the settling run's balance point moved from {self.balance * 1e12:.4f} ps, "
                f"with which the check run was released, to {balance * 1e12:.4f} ps")
        return self.balance


def check_finish(process, folder, timeout=6 * 3600):
    """Wait for the check run, and return its record and the reference shift it chose."""
    folder = Path(folder)
    try:
        process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise spice.SimulationError(f"the check run timed out after {timeout} s") from None
    # The pause prints a convergence message and an interruption, so those two are let through
    # once, and the record must then reach the deck's own stop time.
    log = end_run(process, folder, "check", allow=("simulation interrupted", "Too many iterations"))
    pauses = sum(line.strip() == "tran simulation interrupted" for line in log.splitlines())
    if pauses != 1:
        raise spice.SimulationError(f"the check run was interrupted {pauses} times, expected "
                                    "once at its pause")
    shift = spice.measures(log).get("check_shift")
    if shift is None or not abs(shift) < 2.4e-9:
        raise edges.MeasurementError(f"the check run moved its reference by {shift}, outside the "
                                     "flat part of the reference's high phase")
    waves = read_waves(folder / "check.raw", FULL_SAVES)
    first = CTRL_EDGE + HOLD
    stop = reference_edges(first + CHECK_CYCLES + 3)[first + CHECK_CYCLES + 1] + 1e-9
    if waves["time"][-1] < stop - 2 * STEP:
        raise spice.SimulationError(f"the check run's record ends at {waves['time'][-1]:.4e} s, "
                                    f"before its stop at {stop:.4e} s")
    return waves, shift


def line_codes(waves, instants, supply):
    """Fine code and proportional units at the bank lines at each instant."""
    fine = sum(edges.levels(waves["time"], waves[f"v(xpll.f{bit})"], instants, supply / 2) << bit
               for bit in range(8))
    units = sum(edges.levels(waves["time"], waves[f"v(xpll.p{unit})"], instants, supply / 2)
                for unit in range(8))
    return fine, units


def check_analysis(waves, fit, supply):
    """Count, sign and size of each correction of the check run against the fitted steps.

    The tank's frequency in each released cycle is fitted to its zero crossings from 1 ns after
    the reference edge, when the bank lines have switched, to the next reference edge, and it
    is compared with the frequency that the fitted steps give for the codes on the lines."""
    time = waves["time"]
    reference = edges.crossings(time, waves["v(ref_clk)"], supply / 2)
    divided = edges.crossings(time, waves["v(div_out)"], supply / 2)
    release = edges.release_edge(reference, releases(time, waves["v(xpll.div_rst_n)"], supply))
    if release != RELEASE_EDGE:
        raise edges.MeasurementError(f"the divider was released on reference edge {release}, "
                                     f"expected {RELEASE_EDGE}")
    first = CTRL_EDGE + HOLD
    if reference.size < first + CHECK_CYCLES + 2:
        raise edges.MeasurementError(f"the check run holds {reference.size} reference edges")
    oscillator = dco_edges(waves)
    # a divided edge in the record's last tank cycle has no tank crossing after it; the count of
    # the period that it closes is complete, so only such an edge is left out
    divided = divided[(divided > reference[release]) & (divided < oscillator[-1])]
    counts = edges.cycle_counts(divided, oscillator)
    start_error = (divided[edges.nearest(reference[first:first + 1], divided, REFERENCE)[0]]
                   - reference[first])

    held_frequency, _ = tank_frequency(oscillator, reference[release + 1], reference[first])
    held_fine, held_units = line_codes(waves, [reference[first] - 1e-9], supply)
    decisions = edges.levels(time, waves["v(xpll.bb_q)"],
                             reference[first:first + CHECK_CYCLES] + 3e-9, supply / 2)
    rows = []
    for offset, early in enumerate(decisions):
        edge = first + offset
        fine, units = line_codes(waves, [reference[edge + 1] + 2e-9], supply)
        measured, _ = tank_frequency(oscillator, reference[edge + 1] + 1e-9, reference[edge + 2])
        fitted = fit.fine_step * (fine[0] - held_fine[0]) + fit.unit_step * (units[0] - held_units[0])
        rows.append({"edge": edge, "early": int(early), "fine": int(fine[0]),
                     "units": int(units[0]),
                     "measured_ps": REFERENCE * (held_frequency - measured) / held_frequency * 1e12,
                     "predicted_ps": REFERENCE * fitted / held_frequency * 1e12})
    return {"counts": counts, "held_frequency": held_frequency, "rows": rows,
            "start_error": start_error, "reference": reference, "divided": divided}


def check_verdict(check, tolerance=None):
    """Every period 32 oscillator cycles, both decisions present, and each correction of the
    decided sign within tolerance of the fitted size."""
    tolerance = CHECK_TOLERANCE if tolerance is None else tolerance
    count_errors = int(np.sum(check["counts"] != DIVIDE))
    sign_errors, ratios = 0, []
    for row in check["rows"]:
        sign = 1 if row["early"] else -1
        if np.sign(row["measured_ps"]) != sign or np.sign(row["predicted_ps"]) != sign:
            sign_errors += 1
        ratios.append(row["measured_ps"] / row["predicted_ps"])
    ratios = np.array(ratios)
    early = sum(row["early"] for row in check["rows"])
    late = len(check["rows"]) - early
    size_errors = int(np.sum(np.abs(ratios - 1) > tolerance))
    passed = (count_errors == 0 and sign_errors == 0 and size_errors == 0 and early > 0
              and late > 0)
    return {"passed": int(passed), "count_errors": count_errors, "sign_errors": sign_errors,
            "size_errors": size_errors, "ratio_min": float(ratios.min()),
            "ratio_max": float(ratios.max()), "early": early, "late": late}


SETTLING_NAMES = {"bb_q": "v(bb_q)", "div_rst_n": "v(div_rst_n)"}
FULL_NAMES = {"bb_q": "v(xpll.bb_q)", "div_rst_n": "v(xpll.div_rst_n)"}


def settling_analysis(waves, supply, names=SETTLING_NAMES):
    """Edge errors, decisions and the lock verdict of a closed-loop run from the divider's
    release, and for the settling run the accumulator's edges against the divided clock."""
    time = waves["time"]
    reference = edges.crossings(time, waves["v(ref_clk)"], supply / 2)
    divided = edges.crossings(time, waves["v(div_out)"], supply / 2)
    released = releases(time, waves[names["div_rst_n"]], supply)
    release = edges.release_edge(reference, released)
    if release != RELEASE_EDGE:
        raise edges.MeasurementError(f"the divider was released on reference edge {release}, "
                                     f"expected {RELEASE_EDGE}")
    # the last reference edge may have its divided edge beyond the record
    judged = reference[release + 1:]
    judged = judged[judged < time[-1] - REFERENCE / 2]
    divided = divided[divided > reference[release]]
    errors = divided[edges.nearest(judged, divided)] - judged
    decisions = edges.levels(time, waves[names["bb_q"]], judged + 3e-9, supply / 2)

    locked_at, flag_held = edges.held_from_rise(time, waves["v(locked)"], supply / 2)
    result = {"reference": judged, "errors": errors, "decisions": decisions,
              "divided": divided, "start_error": float(errors[0]), "tracking_cycles": 0,
              "locked": 0, "update_delay": float(released[0] - reference[release]),
              "flag_held": int(flag_held), "state_held": 0, "step_cycles": [],
              "step_crossings": [], "step_crossing": None, "verdict_clear": 0,
              "balance_from_step": 0}
    if "v(phase)" in waves:
        phase = waves["v(phase)"]
        whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
        instants = np.interp(whole, phase, time)
        instants = instants[(instants > divided[0] - 1e-9) & (instants < divided[-1] - 1e-9)]
        result["accumulator_delay"] = divided[edges.nearest(instants, divided, REFERENCE)] - instants
    verdict = edges.lock_verdict(decisions, errors, VERDICT_CYCLES)

    # reference steps, and the balance point from the 32 cycles before the first
    balance = float(np.mean(errors[-32:]))
    if locked_at is not None and "v(step_select)" in waves:
        select = waves["v(step_select)"]
        moved = np.sort(np.concatenate([edges.crossings(time, select, 0.5),
                                        edges.crossings(time, select, 0.5, rising=False)]))
        indices = [int(index) for index in np.searchsorted(judged, moved)]
        result["verdict_clear"] = int(bool(indices) and judged.size - VERDICT_CYCLES
                                      >= indices[-1] + VERDICT_GAP)
        if indices and indices[0] < judged.size - 2:
            balance = edges.step_crossing(errors, indices[0])[0]
            result["balance_from_step"] = int(indices[0] + RELEASE_CYCLES <= judged.size)
        result["step_crossings"] = steps_settling(errors, indices)
        result["step_cycles"] = [int(np.sum(judged[:index + 1] > locked_at))
                                 for index in indices[:len(result["step_crossings"])]]
        result["step_crossing"] = mean_settling(result["step_crossings"])

    settled = edges.settling_time(judged, errors - balance, SETTLE_BAND)
    crossed = edges.balance_crossing(judged, errors - balance)
    result.update(verdict=verdict, balance=balance,
                  settle=None if settled is None else settled - judged[0],
                  crossing=None if crossed is None else crossed - judged[0])

    # lock flag and tracking state held from the gear change to the end of the run
    if locked_at is not None:
        tracked = judged[judged > locked_at]
        state = sum(edges.levels(time, waves[f"v(state{bit})"], tracked + 3e-9, supply / 2) << bit
                    for bit in range(3))
        result["lock_time"] = float(locked_at - judged[0])
        result["tracking_cycles"] = int(tracked.size)
        result["state_held"] = int(tracked.size > 0 and np.all(state == TRACK))
        stepped = (result["step_crossing"] is not None
                   and result["step_cycles"][0] > DECISION_CYCLE and result["verdict_clear"])
        result["locked"] = int(verdict["locked"] and flag_held and result["state_held"]
                               and result["tracking_cycles"] >= TRACKING_CYCLES and stepped)
    return result


def model_values(fit, held, settling, gears, cycles):
    """Model parameters on the settling run's start: its steps, balance point, start error and
    code update delay."""
    return loop_model.parameters(
        fine_step=fit.fine_step, unit_step=fit.unit_step, balance=settling["balance"], sigma=0.0,
        start_error=settling["start_error"] - settling["balance"],
        start_frequency_error=held.frequency - TARGET_HZ, update_delay=settling["update_delay"],
        manual_fine=fit.fine, manual_coarse=fit.coarse, cycles=cycles,
        settle_band=SETTLE_BAND, **gears)


def steps_settling(errors, indices):
    """Cycles from each reference step's first moved edge (indices into errors) to its balance
    crossing, each read up to the next step against the STEP_WINDOW cycles before it; a step
    with fewer than two cycles after it ends the list."""
    crossings = []
    for number, index in enumerate(indices):
        end = indices[number + 1] if number + 1 < len(indices) else len(errors)
        if index + 2 > end:
            break
        crossings.append(edges.step_crossing(errors[:end], index, STEP_WINDOW)[1])
    return crossings


def mean_settling(crossings, count=len(STEP_CYCLES)):
    """Mean of the reference steps' settling, in cycles: None unless all count steps were taken
    and each reached its balance point."""
    if len(crossings) != count or any(crossing is None for crossing in crossings):
        return None
    return float(np.mean(crossings))


def model_step(values, cycles, step=REFERENCE_STEP, after=64, units=None):
    """The model with the reference moved by step on each tracking cycle of cycles, late and back
    in turn: its run, and the mean over the steps of the cycles from each step's edge to its
    balance crossing (None where the model never changes gear, slips, or leaves a step short of
    its balance point)."""
    values = dataclasses.replace(values, tracking_cycles=cycles[-1] + after,
                                 cycles=max(values.cycles, 4000))
    steps = [(cycle, step if number % 2 == 0 else -step) for number, cycle in enumerate(cycles)]
    run = loop_model.simulate(values, reference_steps=steps, units_per_lsb=units)
    gear = np.flatnonzero(run.state == TRACK)
    if gear.size == 0 or int(gear[0]) + cycles[-1] + 2 > run.cycles or run.slip_cycle is not None:
        return run, None
    errors = run.edge_error - run.reference
    crossings = steps_settling(errors, [int(gear[0]) + cycle for cycle in cycles])
    return run, mean_settling(crossings, len(cycles))


def model_settle(fit, held, settling, gears):
    """The model run on the settling run's start: cycles from the first divided edge to the
    balance crossing and to the last entry into the settling band, and cycles from the
    reference step's edge to its balance crossing with the fitted unit and with twice that
    unit, each None where the run has none."""
    values = model_values(fit, held, settling, gears, settling["errors"].size)
    run = loop_model.simulate(values, units_per_lsb=fit.units_per_lsb)
    summary = loop_model.summarize(run)
    # the model's first divided edge is its index 1
    phase = run.phase_error[1:]
    measured = np.isfinite(phase)
    crossing = edges.balance_crossing(np.arange(phase.size)[measured], phase[measured])
    band = None if summary.settle_cycle is None else summary.settle_cycle - 1
    step = doubled = None
    if settling["step_crossing"] is not None:
        step = model_step(values, settling["step_cycles"], units=fit.units_per_lsb)[1]
        doubled = model_step(dataclasses.replace(values, unit_step=2 * fit.unit_step),
                             settling["step_cycles"], units=fit.units_per_lsb)[1]
    return crossing, band, step, doubled


def shown_lock(waves, supply, names=SETTLING_NAMES):
    """True once a closed-loop record is locked (its flag and state held through the first
    loss-of-lock decision, TRACKING_CYCLES + 2 tracking cycles, every reference step settled,
    and the last 32 cycles, clear of the last step, passing), so the run can end there."""
    try:
        result = settling_analysis(waves, supply, names)
    except edges.MeasurementError:
        return False
    return (result["locked"] == 1 and result["tracking_cycles"] >= TRACKING_CYCLES + 2
            and result["step_crossing"] is not None)


def band_table(folder):
    """Frequency of the bands around the target at fine code 128, from the dco bench's deck."""
    scan = [dco.Code(band, 128, START_UNITS) for band in range(0, 64, 8)]
    with timed("fit_scan"):
        found = dco.frequencies(folder, "fit_scan", scan, dco.QUICK, STEP)
    guess = nearest_band({code.coarse: value for code, value in found.items()}, TARGET_HZ)
    near = [dco.Code(band, 128, START_UNITS)
            for band in range(max(guess - 3, 0), min(guess + 4, 64))]
    with timed("fit_bands"):
        found = dco.frequencies(folder, "fit_bands", near, dco.PRECISE, STEP)
    return {code.coarse: value for code, value in found.items()}


def steps_at(folder, name, band, fine):
    """Fine step around a code and the proportional unit there, from the dco bench's deck."""
    codes = [dco.Code(band, fine - 16, START_UNITS), dco.Code(band, fine + 16, START_UNITS),
             dco.Code(band, fine, 0), dco.Code(band, fine, 8)]
    with timed(name):
        found = dco.frequencies(folder, name, codes, dco.PRECISE, STEP)
    return ((found[codes[0]] - found[codes[1]]) / 32, (found[codes[2]] - found[codes[3]]) / 8)


def choose_code(table, fine_step, target):
    """Band whose code 128 lies nearest the target, and the fine code for the target there."""
    band = nearest_band(table, target)
    return band, start_fine(table[band], fine_step, 128, target)


def next_code(table, fine_step, code, frequency, offset, target):
    """Codes for the target after a held run at code read frequency: the fine code in the same
    band where it reaches the target, since the held run measured that band on the whole deck;
    else the band table moved by the deck's offset. The first band of a table's pass starts
    without a neighbour's presets and read 2.2 MHz low at ff_cold, so an offset measured on one
    band and applied to its neighbour put the start 2.47 MHz off (commit 0121ef6's deck)."""
    try:
        return code[0], start_fine(frequency, fine_step, code[1], target)
    except edges.MeasurementError:
        return choose_code(table, fine_step, target - offset)


def clear_of_carries(fine, swing=CARRY_SWING):
    """Whether the first acquisition stage's swing about fine stays inside one block of 64 codes,
    away from the carries of bits 6 and 7."""
    return swing <= fine % 64 <= 64 - swing


def nudged_code(code, nudge=NUDGE, margin=24):
    """The code of the same band nearest code whose fine code is clear of the carries of bits 6
    and 7, within nudge fine codes, or None; the lower of two equally near."""
    band, fine = code
    for step in range(nudge + 1):
        for candidate in (fine - step, fine + step):
            if margin <= candidate <= 255 - margin and clear_of_carries(candidate):
                return band, candidate
    return None


def clear_band_code(table, fine_step, code, offset, target, margin=24):
    """A neighbouring band whose fine code for the target, from the band table moved by the
    deck's offset, is clear of the carries of bits 6 and 7, or None."""
    band = code[0]
    for other in sorted(table, key=lambda neighbour: (abs(neighbour - band), neighbour)):
        if other == band or abs(other - band) > 1:
            continue
        fine = int(round(128 + (table[other] - (target - offset)) / fine_step))
        if margin <= fine <= 255 - margin and clear_of_carries(fine):
            return other, fine
    return None


def nearest_band(frequencies, target):
    """Band whose frequency lies nearest the target."""
    if not frequencies:
        raise spice.SimulationError("no band was measured")
    return min(frequencies, key=lambda band: (abs(frequencies[band] - target), band))


def start_fine(frequency, fine_step, fine, target, margin=24):
    """Fine code that moves a band from frequency at code fine to the target."""
    if not fine_step > 0:
        raise edges.MeasurementError(f"the fine step is {fine_step} Hz, not a positive step")
    code = int(round(fine + (frequency - target) / fine_step))
    if not margin <= code <= 255 - margin:
        raise edges.MeasurementError(f"the target needs fine code {code}, outside "
                                     f"{margin} to {255 - margin}")
    return code


def report_agreement(settling, crossing, band, step, doubled=None):
    """Settling of the two steps, model against the settling run: the acquisition step's balance
    crossing from the first divided edge and the reference step's from its edge. The figure is
    the worse of the two; the last entry into the settling band is printed beside it."""
    if band is not None and settling["settle"] is not None:
        print(f"model_band_settle_cycles = {band}")
        print(f"settling_band_settle_cycles = {settling['settle'] / REFERENCE:.0f}")
    errors = []
    if crossing is not None and settling["crossing"] is not None:
        measured = settling["crossing"] / REFERENCE
        errors.append(100 * abs(crossing - measured) / measured)
        print(f"model_settle_cycles = {crossing:.2f}")
        print(f"settling_settle_cycles = {measured:.2f}")
        print(f"acquisition_error_pct = {errors[-1]:.2f}")
    if step is not None and settling["step_crossing"] is not None:
        measured = settling["step_crossing"]
        errors.append(100 * abs(step - measured) / measured)
        print(f"model_step_settle_cycles = {step:.2f}")
        print(f"settling_step_settle_cycles = {measured:.2f}")
        print(f"step_error_pct = {errors[-1]:.2f}")
    if doubled is not None:
        print(f"model_step_doubled_unit_cycles = {doubled:.2f}")
    if len(errors) < 2:
        print("# settle_error_pct not printed: the model or the settling run never reached "
              "the balance point after one of the two steps")
        return
    print(f"settle_error_pct = {max(errors):.2f}")


def read_waves(path, names):
    try:
        return raw.read(path, names)
    except raw.RawError as error:
        raise edges.MeasurementError(str(error)) from None


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", action="store_true", help=f"write {PLOT.name}")
    parser.add_argument("--settling-cycles", type=int, default=SETTLING_CYCLES)
    parser.add_argument("--full", type=int, metavar="CYCLES",
                        help="run the whole transistor loop from the divider reset instead")
    parser.add_argument("--record", type=Path, metavar="FOLDER",
                        help="copy the printed lines into FOLDER/loop_full_CORNER.txt as they come")
    parser.add_argument("--read", type=Path, metavar="FOLDER",
                        help="print the figures of a stopped whole-loop run from its run folder")
    args = parser.parse_args()
    if args.read:
        read_stopped(args.read)
        return 0
    if args.record:
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        record = args.record if args.record.is_absolute() else HERE.parent / args.record
        sys.stdout = Record(sys.stdout, record / f"loop_full_{corner}.txt")
    supply = vdd()
    # the drawn core is simulated from its extraction, never from its schematic (review R3)
    try:
        header, netlist, folder = spice.signoff_paths()
        spice.require_extracted(Path(netlist).read_text(), "dco_core")
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    folder = spice.run_folder(folder, header=header, netlist=netlist)
    compile_logic(folder)
    cpu = {}

    # Start codes. The full deck runs the tank some MHz off the dco bench's deck, so a held
    # run of the full deck measures that offset, and the codes are chosen again from it.
    table = band_table(folder)
    band = nearest_band(table, TARGET_HZ)
    fine_step, unit_step = steps_at(folder, "fit_steps", band, 128)
    band, fine = choose_code(table, fine_step, TARGET_HZ)
    first = held_run(folder, "held", (band, fine), units=False)
    offset = first.frequency - (table[band] - fine_step * (fine - 128))
    print(f"deck_offset_mhz = {offset / 1e6:.3f}")
    moved = next_code(table, fine_step, (band, fine), first.frequency, offset, TARGET_HZ)
    nudged = None if clear_of_carries(moved[1]) else nudged_code(moved)
    if nudged is not None:
        print(f"start_nudge_codes = {nudged[1] - moved[1]}")
        moved = nudged
    other = None if clear_of_carries(moved[1]) else clear_band_code(table, fine_step, moved, offset,
                                                                     TARGET_HZ)
    print(f"start_band_moved_for_carry = {int(other is not None)}")
    if other is not None:
        # the band table is known to err by some MHz at the first band of its pass, so the other
        # band is measured on the whole deck too and its fine code set from that run
        other_step, _ = steps_at(folder, "fit_other", *other)
        there = held_run(folder, "held_other", other, units=False)
        moved = next_code(table, other_step, other, there.frequency, offset, TARGET_HZ)
        if not clear_of_carries(moved[1]):
            print(f"# start fine code {moved[1]} in band {moved[0]} lies within {CARRY_SWING} codes "
                  "of a carry of bit 6 or 7")
    fine_step, unit_step = steps_at(folder, "fit_start", *moved)
    fit = Fit(moved[0], moved[1], table[moved[0]], fine_step, unit_step)
    held = held_run(folder, "held_start", moved)
    if moved != (band, fine):
        if moved[0] == band and abs(moved[1] - fine) >= 4:
            slope = (first.frequency - held.frequency) / (moved[1] - fine)
            print(f"open_loop_step_khz = {slope / 1e3:.3f}")
            print(f"open_loop_step_ratio = {slope / fine_step:.3f}")
    print(f"start_coarse = {fit.coarse}")
    print(f"start_fine = {fit.fine}")
    print(f"fine_step_khz = {fit.fine_step / 1e3:.3f}")
    print(f"unit_step_khz = {fit.unit_step / 1e3:.3f}")
    unit_ratio = held.unit_step / fit.unit_step
    print(f"transistor_unit_step_khz = {held.unit_step / 1e3:.3f}")
    print(f"unit_step_ratio = {unit_ratio:.3f}")
    fit = fit._replace(units_per_lsb=units_per_lsb([fit.fine_step],
                                                   [fit.unit_step, held.unit_step]))
    print(f"units_per_lsb = {fit.units_per_lsb}")
    print(f"start_offset_khz = {(held.frequency - TARGET_HZ) / 1e3:.1f}")
    print(f"held_drift_khz = {held.drift / 1e3:.1f}")
    print(f"divider_first_error_ps = {held.first_error * 1e12:.1f}")
    print(f"div_out_delay_ps = {held.out_delay * 1e12:.1f}")
    line, floor, _ = spur_check(Path(folder) / "held_start.raw", supply)
    print(f"held_spur_dbc = {line:.1f}")
    print(f"held_spur_floor_dbc = {floor:.1f}")
    cpu["start"] = child_cpu()

    if args.full:
        save_start(folder, fit, held)
        print(f"# run folder {folder}")
        full_run(folder, fit, held, args.full, supply, cpu, args.plot)
        return

    # The check run on transistors goes beside the settling run: its held part needs only the
    # start codes, and it waits at its pause for the settling run's balance point.
    checking = check_start(folder, fit, supply)
    release = CheckRelease(folder, supply)
    try:
        path = run_streamed(folder, "settling", settling_deck(fit, held, deck_gears(fit),
                                                              args.settling_cycles),
                            enough=lambda waves: shown_lock(waves, supply), names=SETTLING_SAVES,
                            seen=release)
        settling = settling_analysis(read_waves(path, SETTLING_SAVES), supply)
        cpu["settling"] = child_cpu() - sum(cpu.values())
        release.finish(settling["balance"])
        report_settling(settling)
        report_agreement(settling, *model_settle(fit, held, settling, GEARS))
        with timed("check"):
            waves, shift = check_finish(checking, folder)
    finally:
        if checking.poll() is None:
            checking.kill()
            checking.wait()
    check = check_analysis(waves, fit, supply)
    verdict = check_verdict(check)
    cpu["check"] = child_cpu() - sum(cpu.values())
    print(f"check_shift_ps = {shift * 1e12:.1f}")
    report_check(check, verdict, settling["balance"])
    report_output(waves, supply, check["reference"][CTRL_EDGE + HOLD])

    unit_passed = abs(unit_ratio - 1) <= CHECK_TOLERANCE
    print(f"locked = {int(settling['locked'] and verdict['passed'] and unit_passed)}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.0f}")
    if args.plot:
        plot(settling, check, PLOT)


def full_run(folder, fit, held, cycles, supply, cpu, plot_it):
    """The whole transistor loop from the divider's release through the gear change and the
    reference step."""
    reference = reference_edges(cycles + 2)
    path = run_streamed(folder, "full", full_deck((fit.coarse, fit.fine), deck_gears(fit), 0,
                                                  reference, reference[cycles] + 1e-9),
                        enough=lambda waves: shown_lock(waves, supply, FULL_NAMES),
                        names=FULL_STEP_SAVES)
    cpu["full"] = child_cpu() - sum(cpu.values())
    report_full(read_waves(path, FULL_STEP_SAVES), fit, held, supply, plot_it)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.0f}")


def report_full(waves, fit, held, supply, plot_it=False):
    result = settling_analysis(waves, supply, FULL_NAMES)
    counts = edges.cycle_counts(result["divided"], dco_edges(waves))
    report_settling(result, "full")
    report_agreement(result, *model_settle(fit, held, result, GEARS))
    print(f"full_count_errors = {int(np.sum(counts != DIVIDE))}")
    print(f"locked = {int(result['locked'] and np.all(counts == DIVIDE))}")
    # a stopped record may end before the lock flag, and then has no locked stretch to read
    if "lock_time" in result:
        report_output(waves, supply, result["reference"][0] + result["lock_time"])
    else:
        print("# no lock flag in the record, so no duty cycle or power")
    if plot_it:
        plot(result, None, PLOT, "whole transistor loop")


def save_start(folder, fit, held):
    """The start codes and held run of a whole-loop run, so a stopped run can be read later."""
    text = json.dumps({"fit": fit._asdict(), "held": held._asdict()}, indent=1)
    (Path(folder) / "loop_start.json").write_text(text + "\n")


def read_stopped(folder):
    """Figures of a whole-loop run from what its streamed raw file holds."""
    folder = Path(folder)
    try:
        start = json.loads((folder / "loop_start.json").read_text())
        fit, held = Fit(**start["fit"]), Held(**start["held"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise edges.MeasurementError(f"{folder}: no start codes to read ({error})") from None
    waves = read_waves(folder / "full.raw", FULL_STEP_SAVES)
    print(f"# read from {folder / 'full.raw'}, {waves['time'][-1] * 1e6:.3f} us")
    report_full(waves, fit, held, vdd())


class Record:
    """Standard output copied line by line into a file, so a stopped run leaves its lines."""

    def __init__(self, stream, path):
        self.stream = stream
        path.parent.mkdir(parents=True, exist_ok=True)
        self.file = open(path, "w")

    def write(self, text):
        self.stream.write(text)
        self.file.write(text)
        self.file.flush()

    def flush(self):
        self.stream.flush()
        self.file.flush()


def report_settling(settling, run="settling"):
    verdict = settling["verdict"]
    print(f"{run}_locked = {settling['locked']}")
    print(f"{run}_start_error_ps = {settling['start_error'] * 1e12:.1f}")
    print(f"{run}_balance_ps = {settling['balance'] * 1e12:.2f}")
    print(f"{run}_tracking_cycles = {settling['tracking_cycles']}")
    print(f"{run}_flag_held = {settling['flag_held']}")
    print(f"{run}_verdict_clear = {settling['verdict_clear']}")
    print(f"{run}_state_held = {settling['state_held']}")
    if settling["step_cycles"]:
        print(f"{run}_step_cycle = {settling['step_cycles'][0]}")
        print(f"{run}_step_count = {len(settling['step_cycles'])}")
        print(f"# {run} step settling, cycles: " + " ".join(
            "none" if crossing is None else f"{crossing:.2f}"
            for crossing in settling["step_crossings"]))
    if "lock_time" in settling:
        print(f"{run}_lock_us = {settling['lock_time'] * 1e6:.4g}")
    if settling["settle"] is not None:
        print(f"{run}_settle_ns = {settling['settle'] * 1e9:.4g}")
    if settling["crossing"] is not None:
        print(f"{run}_crossing_cycles = {settling['crossing'] / REFERENCE:.2f}")
    print(f"{run}_early_count = {verdict['early_count']}")
    print(f"{run}_late_count = {verdict['late_count']}")
    print(f"{run}_error_pkpk_ps = {verdict['error_pkpk_ps']:.2f}")
    if "accumulator_delay" in settling:
        print(f"{run}_accumulator_spread_fs = "
              f"{np.ptp(settling['accumulator_delay']) * 1e15:.1f}")


def report_check(check, verdict, balance):
    print(f"check_passed = {verdict['passed']}")
    print(f"check_start_error_ps = {(check['start_error'] - balance) * 1e12:.2f}")
    print(f"check_offset_khz = {(check['held_frequency'] - TARGET_HZ) / 1e3:.1f}")
    for key in ("count_errors", "sign_errors", "size_errors", "early", "late"):
        print(f"check_{key} = {verdict[key]}")
    print(f"check_ratio_min = {verdict['ratio_min']:.3f}")
    print(f"check_ratio_max = {verdict['ratio_max']:.3f}")
    for row in check["rows"]:
        print(f"# check edge {row['edge']}: {'early' if row['early'] else 'late'}, fine "
              f"{row['fine']} units {row['units']}, period {row['measured_ps']:+.3f} ps against "
              f"{row['predicted_ps']:+.3f} ps fitted")


def report_output(waves, supply, start):
    """Duty cycle at the 200 fF load over the last 100 ns, and the analog power from start on."""
    time = waves["time"]
    window = time > time[-1] - 100e-9
    share, _ = duty.duty_cycle(time[window], waves["v(clk_out)"][window], supply / 2)
    print(f"duty_pct = {100 * share:.3f}")
    released = time > start
    span = time[released][-1] - time[released][0]
    total = 0.0
    for name in SUPPLIES:
        power = np.trapezoid(waves[f"i(vi_{name})"][released], time[released]) / span * supply
        total += power
        print(f"power_{name}_mw = {power * 1e3:.3f}")
    print(f"power_analog_mw = {total * 1e3:.3f}")


def plot(settling, check, path, run="settling run, fitted accumulator"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    figure, axis = plt.subplots(figsize=(6, 3), dpi=110)
    axis.plot(settling["reference"] * 1e6, settling["errors"] * 1e12, ".-", markersize=2,
              linewidth=0.6)
    if "lock_time" in settling:
        axis.axvline((settling["reference"][0] + settling["lock_time"]) * 1e6, color="gray",
                     linestyle="--", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("divided - reference edge (ps)")
    axis.set_title(f"{run}, {corner}, schematic")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, edges.MeasurementError, dco.MeasurementError,
            duty.DutyError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
