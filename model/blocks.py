"""Jitter, reference spur and tracking bandwidth of one corner, from the blocks bench."""

import argparse
import json
import math
import resource
import sys
from dataclasses import dataclass, replace
from typing import NamedTuple

import numpy as np

from model.loop import (PROP_UNITS, REFERENCE, TARGET, LinearLoop, centre_steps, measured_kicks,
                        parameters, phase_grid, repeat_of, simulate, units_per_lsb,
                        weights_dco)
from model.noise import (FrequencyNoise, combined, dco_phase_noise, pulled_noise,
                         reference_sigma)
from model.spectrum import folded_grid, integrated_jitter, three_db, transfer
from model.tuning import FINE_BITS, compressed_curve, steps

BANDS = 64

# the loop bench's gears, with the tracking gear that the logic sets
GEARS = {"alpha_acq": 1, "beta_acq": 16, "alpha_trk": 5, "beta_trk": 1, "window": 4,
         "threshold": 6}
START_ERROR = 20e-12

# GEAR_TRK.units_per_lsb from the command line, in place of the parameter file's own ratio
SETTINGS = {"units_per_lsb": None}
ACQUISITION_CYCLES = 20000

JITTER_BAND = (10e3, 50e6)
JITTER_CYCLES = 1 << 17
SETTLE_CYCLES = 1024
SPUR_CYCLES = 1 << 13
GRID_POINTS = 64

JTF_FREQUENCIES = np.array([0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 16, 20]) * 1e6
JTF_CYCLES = 1 << 14
JTF_SEEDS = 4
JTF_SHARE = 0.5

# codes either side of the start code whose smallest fine step sets units_per_lsb, the reach of
# the handover's error with a margin
RATIO_SPAN = 8

# the specification's tracking bandwidth, which picks the worse reference
TRACKING_WINDOW = (2e6, 8e6)

# noisiest reference accepted, a flat phase-noise floor, which is also the crystal quoted
REFERENCE_FLOOR_DBC = -150.0

PHASE_NOISE_OFFSET = 1e6

# jitter that the datasheet's supply noise density may add through the pushing
SUPPLY_JITTER = 0.1e-12

PULLING = ("tail_sensitivity_hz_a", "tail_noise_white_a2_hz", "tail_noise_flicker_a2",
           "vcm_sensitivity_hz_v", "vcm_noise_white_v2_hz", "vcm_noise_flicker_v2", "pushing_hz_v")
SCALARS = ("fine_zero_hz", "fine_middle_hz", "fine_top_hz", "unit_step_hz", "balance_s", "sigma_s",
           "path_sigma_s", "path_flicker_s2", "dco_frequency_hz", "q_max_c",
           "update_delay_s") + PULLING
POSITIVE = ("fine_zero_hz", "fine_middle_hz", "fine_top_hz", "unit_step_hz", "dco_frequency_hz", "q_max_c")
NOT_NEGATIVE = ("sigma_s", "path_sigma_s", "path_flicker_s2", "update_delay_s", "tail_noise_white_a2_hz",
                "tail_noise_flicker_a2", "vcm_noise_white_v2_hz", "vcm_noise_flicker_v2")
PHASE_ARRAYS = ("isf_phase_rad", "isf", "noise_white_a2_hz", "noise_flicker_a2")
KICK_ARRAYS = ("kick_time_s", "kick_phase_s")
CLEAR_ARRAYS = ("kick_clear_time_s", "kick_clear_phase_s")
REPEAT_ARRAYS = ("kick_repeat_phase", "kick_repeat_shape_s")
FIXED_ARRAYS = {"band_frequency_hz": BANDS, "fine_weights_hz": FINE_BITS,
                "kick_fine_s": FINE_BITS, "kick_fine_clear_s": FINE_BITS,
                "unit_steps_hz": PROP_UNITS}
TEXTS = ("corner", "source")


@dataclass(frozen=True)
class BlockParameters:
    corner: str
    source: str
    band: int
    band_frequency_hz: np.ndarray
    units_measured: int
    fine_zero_hz: float
    fine_middle_hz: float
    fine_top_hz: float
    fine_weights_hz: np.ndarray
    unit_step_hz: float
    unit_steps_hz: np.ndarray
    balance_s: float
    sigma_s: float
    path_sigma_s: float
    path_flicker_s2: float
    dco_frequency_hz: float
    isf_phase_rad: np.ndarray
    isf: np.ndarray
    q_max_c: float
    noise_white_a2_hz: np.ndarray
    noise_flicker_a2: np.ndarray
    update_delay_s: float
    kick_time_s: np.ndarray
    kick_phase_s: np.ndarray
    kick_fine_s: np.ndarray
    kick_clear_time_s: np.ndarray
    kick_clear_phase_s: np.ndarray
    kick_fine_clear_s: np.ndarray
    kick_repeat_phase: np.ndarray
    kick_repeat_shape_s: np.ndarray
    kick_repeat_step_s: float
    tail_sensitivity_hz_a: float
    tail_noise_white_a2_hz: float
    tail_noise_flicker_a2: float
    vcm_sensitivity_hz_v: float
    vcm_noise_white_v2_hz: float
    vcm_noise_flicker_v2: float
    pushing_hz_v: float


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return float(value)


def _array(name, value, length=None):
    if not isinstance(value, list):
        raise ValueError(f"{name} must be a list of numbers, got {type(value).__name__}")
    array = np.array([_number(f"{name}[{k}]", item) for k, item in enumerate(value)])
    if length is not None and array.size != length:
        raise ValueError(f"{name} needs {length} values, got {array.size}")
    return array


def read_parameters(path):
    """Checked parameters of the blocks bench's JSON file. Keys it does not name are ignored."""
    try:
        with open(path) as handle:
            values = json.load(handle)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise ValueError(f"{path}: expected an object of parameter names")
    names = (TEXTS + ("band", "units_measured", "kick_repeat_step_s") + SCALARS + PHASE_ARRAYS
             + KICK_ARRAYS + CLEAR_ARRAYS + REPEAT_ARRAYS + tuple(FIXED_ARRAYS))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")

    try:
        checked = {}
        for name in TEXTS:
            if not isinstance(values[name], str) or not values[name]:
                raise ValueError(f"{name} must be a non-empty string, got {values[name]!r}")
            checked[name] = values[name]
        band = values["band"]
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
            raise ValueError(f"band must be an integer from 0 to {BANDS - 1}, got {band!r}")
        checked["band"] = band
        units = values["units_measured"]
        if isinstance(units, bool) or not isinstance(units, int) or not 0 <= units <= 8:
            raise ValueError(f"units_measured must be an integer from 0 to 8, got {units!r}")
        checked["units_measured"] = units
        for name in SCALARS:
            checked[name] = _number(name, values[name])
        for name, length in FIXED_ARRAYS.items():
            checked[name] = _array(name, values[name], length)
        phases = len(values["isf_phase_rad"]) if isinstance(values["isf_phase_rad"], list) else 0
        for name in PHASE_ARRAYS:
            checked[name] = _array(name, values[name], phases)
        kicks = len(values["kick_time_s"]) if isinstance(values["kick_time_s"], list) else 0
        for name in KICK_ARRAYS:
            checked[name] = _array(name, values[name], kicks)
        for group in (CLEAR_ARRAYS, REPEAT_ARRAYS):
            size = len(values[group[0]]) if isinstance(values[group[0]], list) else 0
            for name in group:
                checked[name] = _array(name, values[name], size)
        checked["kick_repeat_step_s"] = _number("kick_repeat_step_s",
                                                values["kick_repeat_step_s"])

        # ranges
        for name in POSITIVE:
            if not checked[name] > 0:
                raise ValueError(f"{name} must be positive, got {checked[name]}")
        for name in NOT_NEGATIVE:
            if checked[name] < 0:
                raise ValueError(f"{name} must not be negative, got {checked[name]}")
        if np.any(checked["band_frequency_hz"] <= 0):
            raise ValueError("band_frequency_hz holds a frequency that is not positive")
        if np.any(checked["unit_steps_hz"] <= 0):
            raise ValueError("unit_steps_hz holds a unit that does not lower the frequency")
        for name in ("noise_white_a2_hz", "noise_flicker_a2"):
            if np.any(checked[name] < 0):
                raise ValueError(f"{name} holds a negative density")
        curve_of(checked)
        result = BlockParameters(**checked)
        phase_noise(result)
        kicks_of(result)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return result


def curve_of(values):
    """Fine curve of the measured band, its compression fitted to the code-255 reading."""
    get = values.get if isinstance(values, dict) else lambda name: getattr(values, name)
    return compressed_curve(get("fine_zero_hz"), get("fine_weights_hz"), get("fine_top_hz"))


def middle_error(block):
    """Code 127 of the fitted curve less its reading, which checks the compression fit."""
    return float(curve_of(block)[127] - block.fine_middle_hz)


def phase_noise(block):
    return dco_phase_noise(block.isf_phase_rad, block.isf, block.q_max_c,
                           block.noise_white_a2_hz, block.noise_flicker_a2)


def dco_sources(block):
    """Frequency noise of the DCO by source: the tank's differential noise through the ISF, and
    the tail current and vcm, which the differential ISF cannot see, through their measured
    pulling."""
    return {"tank": phase_noise(block).frequency_noise,
            "tail": pulled_noise(block.tail_sensitivity_hz_a, block.tail_noise_white_a2_hz,
                                 block.tail_noise_flicker_a2),
            "vcm": pulled_noise(block.vcm_sensitivity_hz_v, block.vcm_noise_white_v2_hz,
                                block.vcm_noise_flicker_v2)}


def kicks_of(block):
    repeat = repeat_of(block.kick_repeat_phase, block.kick_repeat_shape_s,
                       block.kick_repeat_step_s)
    return measured_kicks(block.kick_time_s, block.kick_phase_s, block.kick_fine_s,
                          block.unit_step_hz, block.dco_frequency_hz,
                          clear=(block.kick_clear_time_s, block.kick_clear_phase_s),
                          fine_clear=block.kick_fine_clear_s, repeat=repeat)


def start_code(curve, clamp):
    """Fine code nearest the target, which must lie inside the integral's clamp."""
    code = int(np.argmin(np.abs(curve - TARGET)))
    if not (clamp <= code <= 255 - clamp and curve[-1] <= TARGET <= curve[0]):
        raise ValueError(f"the band reaches 3.2 GHz only at fine code {code}, outside "
                         f"{clamp} to {255 - clamp}")
    return code


class Model(NamedTuple):
    values: dict
    dco: object
    kicks: object
    noise: FrequencyNoise
    mean_step: float


def model_of(block, seed):
    noise = combined(*dco_sources(block).values())
    dco = weights_dco(block.fine_zero_hz, block.fine_weights_hz, block.unit_step_hz,
                      block.units_measured, block.fine_top_hz, block.unit_steps_hz)
    curve = np.array([dco(code, block.units_measured) for code in range(256)])
    mean_step = float((curve[0] - curve[-1]) / 255)
    ratio = unit_ratio(curve, block.unit_steps_hz, start_code(curve, GEARS["beta_acq"]))
    count = ratio.units_per_lsb if SETTINGS["units_per_lsb"] is None else SETTINGS["units_per_lsb"]
    values = dict(fine_step=mean_step, unit_step=block.unit_step_hz, balance=block.balance_s,
                  sigma=block.sigma_s, start_error=START_ERROR,
                  update_delay=block.update_delay_s, manual_fine=start_code(curve,
                                                                            GEARS["beta_acq"]),
                  dco_white=noise.white, dco_flicker=noise.flicker,
                  path_sigma=block.path_sigma_s, path_flicker=block.path_flicker_s2, seed=seed,
                  units_per_lsb=count, **GEARS)
    return Model(values, dco, kicks_of(block), noise, mean_step)


def carry_case(block):
    """The same block with the target moved to the middle of the band's largest fine step
    inside the integral's clamp."""
    curve = curve_of(block)
    clamp = GEARS["beta_acq"]
    # One code of margin on each side, because the loop's own curve carries the proportional
    # centre and can put the nearest code one step outside a step at the clamp.
    largest = clamp + 1 + steps(curve[clamp + 1:255 - clamp]).largest_code
    shift = TARGET - (curve[largest] + curve[largest + 1]) / 2
    return replace(block, fine_zero_hz=block.fine_zero_hz + shift,
                   fine_middle_hz=block.fine_middle_hz + shift,
                   fine_top_hz=block.fine_top_hz + shift), largest


def tracking_run(model, cycles, **changes):
    """A run that tracks for SETTLE_CYCLES and then cycles more, with the tracking stretch."""
    values = {**model.values, **changes, "tracking_cycles": SETTLE_CYCLES + cycles,
              "cycles": ACQUISITION_CYCLES + SETTLE_CYCLES + cycles}
    try:
        run = simulate(parameters(**values), model.dco, model.kicks)
    except RuntimeError as error:
        raise ValueError(f"the model run with seed {values['seed']} lost its band: {error}") \
            from None
    gear = np.flatnonzero(run.locked)
    if run.slip_cycle is not None or gear.size == 0:
        raise ValueError(f"the model run with seed {values['seed']} did not reach tracking")
    first = int(gear[0]) + SETTLE_CYCLES + 1
    if run.cycles < first + cycles:
        raise ValueError(f"the model run with seed {values['seed']} tracked for "
                         f"{run.cycles - first} cycles, not {cycles}")
    return run, first


def jitter(model, reference=0.0):
    """Integrated jitter of the output over the jitter band from one tracking record."""
    run, first = tracking_run(model, JITTER_CYCLES, reference_sigma=reference)
    record = run.edge_error[first:first + JITTER_CYCLES]
    return integrated_jitter(record, REFERENCE, *JITTER_BAND), run, first


def reference_spur(model, run, first):
    """The 100 MHz line of the synchronous average of the in-cycle phase over SPUR_CYCLES,
    with the floor that the record's noise alone leaves in the same bin."""
    times, values = phase_grid(run, first, first + SPUR_CYCLES, model.kicks, GRID_POINTS)
    return folded_grid(times, values, REFERENCE, TARGET, GRID_POINTS)


def jitter_transfer(model, reference, seeds):
    """|H| at JTF_FREQUENCIES, each the mean over seeds of the complex ratio, the stimulus'
    amplitude and the units on at every cycle of the records."""
    detector = math.sqrt(model.values["sigma"] ** 2 + model.values["path_sigma"] ** 2
                         + reference ** 2)
    amplitude = JTF_SHARE * detector
    magnitudes, units = [], []
    for frequency in JTF_FREQUENCIES:
        ratios = []
        for seed in seeds:
            run, first = tracking_run(model, JTF_CYCLES, seed=seed, reference_sigma=reference,
                                      reference_amplitude=amplitude,
                                      reference_frequency=float(frequency))
            stretch = slice(first, first + JTF_CYCLES)
            stimulus = amplitude * np.sin(2 * math.pi * frequency * REFERENCE
                                          * np.arange(run.cycles))
            ratios.append(transfer(run.edge_error[stretch], stimulus[stretch], frequency,
                                   REFERENCE))
            units.append(run.units[stretch])
        magnitudes.append(abs(np.mean(ratios)))
    return np.array(magnitudes), amplitude, np.concatenate(units)


def worse_bandwidth(first, second, window=TRACKING_WINDOW):
    """The bandwidth with the smaller margin inside window on a log scale, the first of a tie."""
    def margin(value):
        return min(math.log(value / window[0]), math.log(window[1] / value))
    return second if margin(second) < margin(first) else first


class Figures(NamedTuple):
    """The figures of the tracking records: jitter, the spur and the model's own check."""
    jitter_ps: float
    jitter_crystal_ps: float
    crystal_added_ps: float
    jitter_carry_ps: float
    carry_code: int
    ref_spur_dbc: float
    ref_spur_floor_dbc: float
    ref_spur_quiet_dbc: float
    ref_spur_quiet_floor_dbc: float
    reference_floor_dbc: float
    fine_middle_error_khz: float


class TransferFigures(NamedTuple):
    """The tracking bandwidth from the jitter-transfer runs at the centres of the smallest and
    the largest unit, with both references, beside the linearised loop's over every centre."""
    jtf_bw_mhz: float
    jtf_bw_low_mhz: float
    jtf_bw_high_mhz: float
    jtf_margin_low_pct: float
    jtf_margin_high_pct: float
    jtf_centre_low: int
    jtf_centre_high: int
    jtf_held_low_pct: float
    jtf_held_high_pct: float
    jtf_peaking_db: float
    jtf_bw_linear_low_mhz: float
    jtf_bw_linear_high_mhz: float
    jtf_peaking_linear_db: float
    detector_sigma_low_ps: float
    detector_sigma_high_ps: float
    jtf_amplitude_clean_ps: float
    jtf_amplitude_reference_ps: float


class UnitRatio(NamedTuple):
    lsb_min_hz: float
    unit_max_hz: float
    ratio: float
    units_per_lsb: int


def unit_ratio(curve, unit_steps, start, span=RATIO_SPAN, clamp=GEARS["beta_acq"],
               beta_trk=GEARS["beta_trk"]):
    """Smallest fine step within span codes of the start code, inside the integral's clamp, the
    largest unit, their ratio and the GEAR_TRK.units_per_lsb that it gives."""
    curve = np.asarray(curve, dtype=float)
    unit_steps = np.asarray(unit_steps, dtype=float)
    if curve.shape != (256,) or unit_steps.shape != (PROP_UNITS,):
        raise ValueError("unit_ratio needs a 256-code curve and 8 unit steps")
    first, last = max(start - span, clamp), min(start + span, 255 - clamp)
    if not first < last:
        raise ValueError(f"start code {start} leaves no step inside the clamp")
    drops = curve[first:last] - curve[first + 1:last + 1]
    least, largest = float(drops.min()), float(unit_steps.max())
    if not least > 0:
        raise ValueError(f"the fitted fine curve rises by {-least:.4g} Hz within {span} codes of "
                         f"code {start}")
    return UnitRatio(least, largest, least / largest, units_per_lsb(least, largest, beta_trk))


def margins(low, high, window=TRACKING_WINDOW):
    """How far the lowest and the highest bandwidth may move, each as a share of itself, before
    they leave window (percent)."""
    return 100 * (low / window[0] - 1), 100 * (window[1] / high - 1)


def centred(block, model, units):
    """The block with its fine curve moved so that the start code with units on lies on the
    target, which puts the tracking gear's centre there."""
    shift = TARGET - model.dco(model.values["manual_fine"], units)
    return replace(block, fine_zero_hz=block.fine_zero_hz + shift,
                   fine_middle_hz=block.fine_middle_hz + shift,
                   fine_top_hz=block.fine_top_hz + shift)


class NoiseFigures(NamedTuple):
    jitter_linear_ps: float
    phase_noise_1mhz_dbc: float
    phase_noise_tank_1mhz_dbc: float
    phase_noise_tail_1mhz_dbc: float
    phase_noise_vcm_1mhz_dbc: float
    flicker_corner_khz: float
    output_dco_1mhz_dbc: float
    output_detector_1mhz_dbc: float
    output_reference_1mhz_dbc: float
    supply_noise_for_0p1ps_v_rthz: float


def noise_figures(block, seed=1):
    """DCO phase noise at 1 MHz by source, open loop, the output's by source through the
    linearised loop, and the supply budget. They need no tracking run, so they are printed even
    where the loop model loses lock (estimates)."""
    model = model_of(block, seed)
    sources = dco_sources(block)
    output = output_by_source(block, model, PHASE_NOISE_OFFSET)
    return NoiseFigures(
        jitter_linear_ps=linear_loop(block, model).jitter(*JITTER_BAND) * 1e12,
        phase_noise_1mhz_dbc=float(model.noise.phase_noise_dbc(PHASE_NOISE_OFFSET)),
        phase_noise_tank_1mhz_dbc=float(sources["tank"].phase_noise_dbc(PHASE_NOISE_OFFSET)),
        phase_noise_tail_1mhz_dbc=float(sources["tail"].phase_noise_dbc(PHASE_NOISE_OFFSET)),
        phase_noise_vcm_1mhz_dbc=float(sources["vcm"].phase_noise_dbc(PHASE_NOISE_OFFSET)),
        flicker_corner_khz=model.noise.corner / 1e3,
        output_dco_1mhz_dbc=output["dco"],
        output_detector_1mhz_dbc=output["detector"],
        output_reference_1mhz_dbc=output["reference"],
        supply_noise_for_0p1ps_v_rthz=supply_budget(block, model))


def figures(block, seed=1):
    """Jitter with a noiseless reference, with the accepted one and with the target inside the
    band's largest step, and the reference spur of the first record (model; jitter is an
    estimate)."""
    model = model_of(block, seed)

    # jitter with a noiseless reference and with the crystal
    jitter_clean, run, first = jitter(model)
    accepted = reference_sigma(REFERENCE_FLOOR_DBC, 1 / REFERENCE)
    jitter_crystal, _, _ = jitter(model, accepted)
    added = math.sqrt(max(jitter_crystal ** 2 - jitter_clean ** 2, 0.0))

    # jitter with the target inside the band's largest step
    carry_block, carry_code = carry_case(block)
    jitter_carry, _, _ = jitter(model_of(carry_block, seed))

    # the spur of the first record, and of a run with the tank's noise off, whose floor lies far
    # enough down to resolve what the kicks alone leave
    spur = reference_spur(model, run, first)
    quiet = model._replace(values={**model.values, "dco_white": 0.0, "dco_flicker": 0.0})
    quiet_spur = reference_spur(quiet, *tracking_run(quiet, SPUR_CYCLES + 1))
    return Figures(
        jitter_ps=jitter_clean * 1e12,
        jitter_crystal_ps=jitter_crystal * 1e12,
        crystal_added_ps=added * 1e12,
        jitter_carry_ps=jitter_carry * 1e12,
        carry_code=carry_code,
        ref_spur_dbc=spur.dbc,
        ref_spur_floor_dbc=spur.floor_dbc,
        ref_spur_quiet_dbc=quiet_spur.dbc,
        ref_spur_quiet_floor_dbc=quiet_spur.floor_dbc,
        reference_floor_dbc=REFERENCE_FLOOR_DBC,
        fine_middle_error_khz=middle_error(block) / 1e3)


def transfer_figures(block, seed=1):
    """Tracking bandwidth from the jitter-transfer runs with a noiseless and with the accepted
    reference, at the centres of the smallest and the largest unit, beside the linearised loop's
    over every centre (model). Its runs are apart from the jitter's, so a run that loses lock
    here leaves the jitter figures standing."""
    model = model_of(block, seed)
    seeds = [seed + k for k in range(JTF_SEEDS)]
    accepted = reference_sigma(REFERENCE_FLOOR_DBC, 1 / REFERENCE)
    centres, units = centre_steps(block.unit_steps_hz, GEARS["beta_trk"],
                                  model.values["units_per_lsb"])

    # linearised, every centre and both references
    linear, spread = [], []
    for unit in units:
        for reference in (0.0, accepted):
            loop = linear_loop(block, model, reference, unit)
            gain = loop.gain()
            linear.append((loop.bandwidth(), loop.peaking_db(gain)))
            spread.append(math.sqrt(2 / math.pi) / gain)

    # transfer runs at the two outer centres
    chosen = (int(centres[np.argmin(units)]), int(centres[np.argmax(units)]))
    found, peaks, held, amplitudes = {}, [], {}, {}
    for centre in chosen:
        placed = model_of(centred(block, model, centre), seed)
        for label, reference in (("clean", 0.0), ("reference", accepted)):
            magnitudes, amplitudes[label], units_on = jitter_transfer(placed, reference, seeds)
            held[centre, label] = 100 * float(np.mean(np.abs(units_on - centre)
                                                      <= GEARS["beta_trk"]))
            found[centre, label] = three_db(JTF_FREQUENCIES, magnitudes)
            peaks.append(20 * math.log10(float(np.max(magnitudes))))
    low_key = min(found, key=found.get)
    high_key = max(found, key=found.get)
    low, high = found[low_key], found[high_key]
    margin_low, margin_high = margins(low, high)
    return TransferFigures(
        jtf_bw_mhz=worse_bandwidth(low, high) / 1e6,
        jtf_bw_low_mhz=low / 1e6,
        jtf_bw_high_mhz=high / 1e6,
        jtf_margin_low_pct=margin_low,
        jtf_margin_high_pct=margin_high,
        jtf_centre_low=low_key[0],
        jtf_centre_high=high_key[0],
        jtf_held_low_pct=held[low_key],
        jtf_held_high_pct=held[high_key],
        jtf_peaking_db=max(max(peaks), 0.0),
        jtf_bw_linear_low_mhz=min(bw for bw, _ in linear) / 1e6,
        jtf_bw_linear_high_mhz=max(bw for bw, _ in linear) / 1e6,
        jtf_peaking_linear_db=max(peak for _, peak in linear),
        detector_sigma_low_ps=min(spread) * 1e12,
        detector_sigma_high_ps=max(spread) * 1e12,
        jtf_amplitude_clean_ps=amplitudes["clean"] * 1e12,
        jtf_amplitude_reference_ps=amplitudes["reference"] * 1e12)


def linear_loop(block, model, reference=0.0, unit_step=None):
    """The tracking gear linearised, at the mean unit or at the given one."""
    unit = block.unit_step_hz if unit_step is None else unit_step
    return LinearLoop(GEARS["beta_trk"] * unit, model.mean_step, GEARS["alpha_trk"],
                      (block.update_delay_s - block.balance_s) / REFERENCE, block.sigma_s,
                      block.path_sigma_s, reference, model.noise, block.path_flicker_s2)


def to_dbc(density):
    """Output edge-time density (s^2/Hz) as single-sideband phase noise (dBc/Hz) at 3.2 GHz."""
    value = np.asarray(density, dtype=float) * (2 * math.pi * TARGET) ** 2 / 2
    return 10 * np.log10(np.maximum(value, 1e-30))


def output_by_source(block, model, offset):
    """Output phase noise (dBc/Hz) at offset of the DCO, the detector and paths, and the
    accepted reference alone, all through the linearised loop at the noiseless reference's gain."""
    clean = linear_loop(block, model)
    gain = clean.gain()
    parts = clean.contributions(np.array([offset]), gain)
    crystal = replace(clean, reference_sigma=reference_sigma(REFERENCE_FLOOR_DBC, 1 / REFERENCE))
    noisy = crystal.contributions(np.array([offset]), gain)
    return {"dco": float(to_dbc(parts["tank"])[0]), "detector": float(to_dbc(parts["white"])[0]),
            "reference": float(to_dbc(noisy["white"] - parts["white"])[0])}


def supply_budget(block, model, jitter=SUPPLY_JITTER):
    """White vdd_dco noise density (V/rtHz) that adds the given jitter over the jitter band
    through the pushing and the linearised loop."""
    clean = linear_loop(block, model)
    gain = clean.gain()
    unit = replace(clean, noise=FrequencyNoise(block.pushing_hz_v ** 2, 0.0))
    frequency = np.geomspace(*JITTER_BAND, 20001)
    variance = np.trapezoid(unit.contributions(frequency, gain)["tank"], frequency)
    if not variance > 0:
        raise ValueError("no pushing to budget the supply noise against")
    return float(jitter / math.sqrt(variance))


def plot_noise(block, path, seed=1):
    """Output phase noise by source, linearised, with the model's own record beside it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from scipy.signal import welch

    model = model_of(block, seed)
    sources = dco_sources(block)
    frequency = np.geomspace(*JITTER_BAND, 400)
    dbc = to_dbc

    clean = linear_loop(block, model).contributions(frequency)
    crystal = linear_loop(block, model, reference_sigma(REFERENCE_FLOOR_DBC, 1 / REFERENCE))
    crystal_parts = crystal.contributions(frequency)
    # The model's own record is drawn only where its loop reaches tracking.
    try:
        _, record, first = jitter(model)
    except ValueError as error:
        record, reason = None, str(error)
    if record is not None:
        measured_frequency, measured = welch(record.edge_error[first:first + JITTER_CYCLES],
                                             fs=1 / REFERENCE, nperseg=1 << 13)
        shown = (measured_frequency >= JITTER_BAND[0]) & (measured_frequency <= JITTER_BAND[1])

    figure, axes = plt.subplots(figsize=(8.0, 4.0), dpi=90)
    axes.semilogx(frequency, model.noise.phase_noise_dbc(frequency), "k:", label="DCO, open loop")
    for name, style in (("tank", "-."), ("tail", "-."), ("vcm", "-.")):
        axes.semilogx(frequency, sources[name].phase_noise_dbc(frequency), style, lw=0.8,
                      label=f"DCO {name}, open loop")
    axes.semilogx(frequency, dbc(clean["tank"]), label="DCO in the loop")
    axes.semilogx(frequency, dbc(clean["white"]), label="detector and paths")
    axes.semilogx(frequency, dbc(clean["quantization"]), label="bang-bang decisions")
    axes.semilogx(frequency, dbc(crystal_parts["white"]), "--",
                  label=f"detector, paths and a {REFERENCE_FLOOR_DBC:.0f} dBc/Hz reference")
    axes.semilogx(frequency, dbc(sum(clean.values())), "k", label="total, linearised")
    if record is not None:
        axes.semilogx(measured_frequency[shown], dbc(measured[shown]), color="0.6", lw=0.6,
                      label="model record, noiseless reference")
    else:
        print(f"# no model record in the plot: {reason}")
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    # room for a DCO far above the usual -70 dBc/Hz at 10 kHz
    top = max(-70.0, 10 * math.ceil(float(np.max(model.noise.phase_noise_dbc(frequency))) / 10) + 5)
    axes.set_ylim(top - 110, top)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    axes.set_title(f"Phase noise by source, {block.corner}, {block.source} parameters "
                   "(model, estimate)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.blocks",
                                     description="jitter, spur and tracking bandwidth (model)")
    parser.add_argument("parameters", help="parameters.json of the blocks bench")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", help="PNG of the output phase noise by source")
    parser.add_argument("--units-per-lsb", type=int, choices=range(1, 8),
                        help="GEAR_TRK.units_per_lsb, for example the dco bench's, in place of "
                             "the one from the file's own ratio")
    arguments = parser.parse_args(argv)
    SETTINGS["units_per_lsb"] = arguments.units_per_lsb
    try:
        block = read_parameters(arguments.parameters)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# corner {block.corner}, parameters from {block.source}; jitter and phase noise are "
          "estimates (model)")
    try:
        print(f"units_per_lsb = {model_of(block, arguments.seed).values['units_per_lsb']}")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        for name, value in noise_figures(block, arguments.seed)._asdict().items():
            print(f"{name} = {value:.4g}")
        if arguments.plot:
            plot_noise(block, arguments.plot, arguments.seed)
        for found in (figures, transfer_figures):
            for name, value in found(block, arguments.seed)._asdict().items():
                print(f"{name} = {value:.4g}")
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model_cpu_s = {resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
