import argparse
import json
import os
import resource
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import dco  # noqa: E402
import edges  # noqa: E402
import loop  # noqa: E402
import raw  # noqa: E402
import spice  # noqa: E402
from model import blocks as loop_figures  # noqa: E402
from model import coldstart  # noqa: E402
from model.spectrum import cycle_coefficients, cycle_line  # noqa: E402
from model.tuning import FINE_BITS, compressed_curve, fine_curve, steps  # noqa: E402

BANDS = dco.BANDS
COARSE_BITS = dco.COARSE_BITS
FINE_MID = 128
PROP_MID = dco.PROP_MID
PROP_UNITS = dco.PROP_UNITS
TARGET_HZ = loop.TARGET_HZ
STEP = loop.STEP

# the gm/ID maps' 1 MHz phase noise of the picked design (model/gmid.py at 1.5 nH, tt;
# doc/blocks/dco.rst), an estimate like the one it is compared with
MAP_PHASE_NOISE_DBC = -117.3
MODEL_SEED = 1

# expected fine reach on either side of code 128, for the choice of time step
FINE_REACH_HZ = 10e6

# A unit is a fifth of a fine step, so its reading gets three times the fitted length of a fine
# step and twice the settling, for the bias nodes behind the banks.
UNIT_WINDOW = dco.Window(16e-9, 24e-9, 40e-9)

KEYS = ("corner", "source", "band", "band_frequency_hz", "fine_zero_hz", "fine_weights_hz",
        "units_measured", "fine_middle_hz", "fine_top_hz", "carry_check_hz", "unit_step_hz", "unit_steps_hz", "balance_s", "sigma_s", "path_sigma_s",
        "path_flicker_s2",
        "dco_frequency_hz", "isf_phase_rad", "isf", "q_max_c", "noise_white_a2_hz",
        "noise_flicker_a2", "update_delay_s", "kick_time_s", "kick_phase_s", "kick_fine_s",
        "kick_clear_time_s", "kick_clear_phase_s", "kick_fine_clear_s", "kick_repeat_phase",
        "kick_repeat_shape_s", "kick_repeat_step_s",
        "tail_sensitivity_hz_a", "tail_noise_white_a2_hz", "tail_noise_flicker_a2",
        "vcm_sensitivity_hz_v", "vcm_noise_white_v2_hz", "vcm_noise_flicker_v2", "pushing_hz_v")


class MeasurementError(ValueError):
    pass


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def band_list(frequencies):
    """The 64 band frequencies in band order from {band: Hz}, every band present."""
    missing = [band for band in range(BANDS) if band not in frequencies]
    if missing:
        raise MeasurementError(f"bands {missing} were not measured")
    table = np.array([frequencies[band] for band in range(BANDS)], dtype=float)
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasurementError("a band frequency is not a positive number")
    return table


def nearest_band(table, target=TARGET_HZ):
    return loop.nearest_band(dict(enumerate(table)), target)


# fine bits

def fine_weights(frequencies):
    """Drop of each fine bit set alone from code 0, from {fine code: Hz}."""
    codes = [0] + [1 << bit for bit in range(FINE_BITS)]
    missing = [code for code in codes if code not in frequencies]
    if missing:
        raise MeasurementError(f"fine codes {missing} were not measured")
    zero = frequencies[0]
    return np.array([zero - frequencies[1 << bit] for bit in range(FINE_BITS)])


def worst_carry(zero, weights):
    """First code of the largest step between adjacent codes that the weights give, and that step."""
    found = steps(fine_curve(zero, weights))
    return found.largest_code, found.largest


def lead_in(band):
    """A code whose band and fine code the bands run has preset, read first and left unused, so
    the codes that count follow a settled tank rather than the start of the run."""
    return dco.Code(band, FINE_MID, PROP_MID + 1)


def weight_codes(band):
    """Code 0, each bit alone, and the two codes below the top carry and at the top, which check
    the weights' sum."""
    codes = [lead_in(band), dco.Code(band, 0)] + [dco.Code(band, 1 << bit)
                                                   for bit in range(FINE_BITS)]
    return codes + [dco.Code(band, FINE_MID - 1), dco.Code(band, 2 * FINE_MID - 1)]


def unit_codes(band, fine):
    """0 to 8 proportional units at one fine code, each a unit from the one before."""
    return [dco.Code(band, fine, units) for units in range(PROP_UNITS + 1)]


def units_lead_in(band, start):
    """The lead-in of the unit runs, moved one code down where the start code would repeat it."""
    code = lead_in(band)
    return dco.Code(band, FINE_MID - 1, code.prop) if start == FINE_MID else code


def unit_steps(found, band, fine, falling=True):
    """Drop from k to k + 1 units at one fine code, for k = 0 to 7, which must fall unless
    falling is false (one run of a pair whose drift may outweigh the unit)."""
    codes = unit_codes(band, fine)
    missing = [code for code in codes if code not in found]
    if missing:
        raise MeasurementError(f"unit codes {missing} were not measured")
    values = np.array([found[codes[k]] - found[codes[k + 1]] for k in range(PROP_UNITS)])
    if falling and not np.all(values > 0):
        raise MeasurementError(f"band {band}, fine {fine}: a proportional unit does not lower "
                               f"the frequency ({', '.join(f'{v / 1e3:.2f}' for v in values)} kHz)")
    return values


def checked_frequencies(folder, name, codes, window, step, guard):
    """dco.frequencies, then again at a step half a step a cycle away for every code that
    ran within guard steps of the time grid."""
    found = dco.frequencies(folder, name, codes, window, step)
    near = [code for code in codes if dco.grid_distance(found[code], step) < guard]
    if near:
        other = dco.shifted_step([found[code] for code in near], step, guard)
        found.update(dco.frequencies(folder, f"{name}_shifted", near, window, other))
        print(f"# {name}: {len(near)} codes near the time grid at {step * 1e12:.4g} ps, run again "
              f"at {other * 1e12:.4f} ps")
    return found


def measure_tuning(folder, _):
    values = {}
    bands = [dco.Code(band, FINE_MID) for band in range(BANDS)]
    found = checked_frequencies(folder, "bands", bands, dco.QUICK, STEP, dco.ENDS_GUARD)
    table = band_list({code.coarse: value for code, value in found.items()})
    band = nearest_band(table)

    # fine weights and the proportional unit in that band, at a step that keeps its reach off
    # the time grid
    step = dco.band_step(table[band] + FINE_REACH_HZ, table[band] - FINE_REACH_HZ, STEP)
    found = dco.frequencies(folder, "weights", weight_codes(band), dco.PRECISE, step)
    close = [code for code, value in found.items() if dco.grid_distance(value, step) < dco.GRID_GUARD]
    if close:
        raise MeasurementError(f"band {band}: {close} ran within {dco.GRID_GUARD} steps of the "
                               f"time grid at {step * 1e12:.4f} ps")
    curve = {code.fine: value for code, value in found.items() if code.prop == PROP_MID}
    weights = fine_weights(curve)
    carry, predicted = worst_carry(curve[0], weights)
    pair = [dco.Code(band, carry), dco.Code(band, carry + 1)]
    direct = dco.frequencies(folder, "carry", [lead_in(band)] + pair, dco.PRECISE, step)

    # Each unit at the start code, read over a longer window than a fine step needs, rising from
    # 0 to 8 units and then falling in a second run. The tank still drifts by about a third of a
    # unit a reading after the jump from the lead-in (ff_cold), and the mean of the two runs
    # cancels a drift that is the same in both.
    start = int(np.argmin(np.abs(compressed_curve(curve[0], weights, curve[2 * FINE_MID - 1])
                                 - TARGET_HZ)))
    first = units_lead_in(band, start)
    rising = dco.frequencies(folder, "units", [first] + unit_codes(band, start), UNIT_WINDOW,
                             step)
    falling = dco.frequencies(folder, "units_down", [first] + unit_codes(band, start)[::-1],
                              UNIT_WINDOW, step)
    close = [code for found_run in (rising, falling) for code, value in found_run.items()
             if dco.grid_distance(value, step) < dco.GRID_GUARD]
    if close:
        raise MeasurementError(f"band {band}: {close} ran within {dco.GRID_GUARD} steps of the "
                               f"time grid at {step * 1e12:.4f} ps")
    up = unit_steps(rising, band, start, falling=False)
    down = unit_steps(falling, band, start, falling=False)
    unit_drops = (up + down) / 2
    if not np.all(unit_drops > 0):
        raise MeasurementError(f"band {band}, fine {start}: a proportional unit does not lower "
                               f"the frequency in the mean of both runs ("
                               + ", ".join(f"{value / 1e3:.2f}" for value in unit_drops) + " kHz)")
    unit = float(np.mean(unit_drops))
    halves = max(abs(dco.READINGS[name][code].halves) for name in ("units", "units_down")
                 for code in unit_codes(band, start))
    print(f"unit_start_code = {start}")
    print(f"unit_window_halves_hz = {halves:.4g}")
    print(f"unit_drift_hz = {float(np.mean(up - down)) / 2:.4g}")

    quick = table[band]
    table[band] = curve[FINE_MID]
    for code in (FINE_MID - 1, 2 * FINE_MID - 1):
        error = curve[code] - fine_curve(curve[0], weights)[code]
        print(f"fine_{code}_error_hz = {error:.6g}")
    print(f"band_quick_error_hz = {quick - table[band]:.6g}")
    values.update(band=int(band), band_frequency_hz=[float(value) for value in table],
                  fine_zero_hz=float(curve[0]), fine_weights_hz=[float(w) for w in weights],
                  units_measured=PROP_MID, fine_middle_hz=float(curve[FINE_MID - 1]),
                  fine_top_hz=float(curve[2 * FINE_MID - 1]),
                  carry_check_hz=float(direct[pair[0]] - direct[pair[1]]),
                  unit_step_hz=unit, unit_steps_hz=[float(value) for value in unit_drops])
    print(f"# band {band}, time step {step * 1e12:.4f} ps; worst carry {carry} to {carry + 1}, "
          f"{predicted / 1e3:.2f} kHz from the weights")
    print(f"# unit steps kHz at fine {start}: "
          + " ".join(f"{k}:{drop / 1e3:.3f}" for k, drop in enumerate(unit_drops)))
    ratio = loop_figures.unit_ratio(loop_figures.curve_of(values), unit_drops, start)
    print(f"fine_lsb_min_hz = {ratio.lsb_min_hz:.6g}")
    print(f"unit_max_hz = {ratio.unit_max_hz:.6g}")
    print(f"units_per_lsb_ratio = {ratio.ratio:.4g}")
    print(f"units_per_lsb = {ratio.units_per_lsb}")
    return values


# detector and path noise

# the reference net as pll_analog loads it: detector, capture flop, code register, wire
# data ports of the code register, named after the lines they drive
DATA_PORTS = " ".join(f"{line[0]}d{line[1:]}" for line in loop.CODE_LINES)

REFERENCE_NET = """xref ref_in ref_clk vdd 0 ref_buf
xcap ref_clk {detector_q} vdd 0 0 vdd vdd early sky130_fd_sc_hd__dfrtn_1
xreg ref_clk {data} 0 {lines} div_rst_n vdd 0 code_reg
xwire_ref ref_clk 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5"""

# last divider stage as a source behind the output resistance of a TSPC stage, into div_out
# and its wires
DIVIDED_NET = """xrq5 q5_source q5 0 sky130_fd_pr__res_high_po w=1.41 l=1.0
xout q5 div_out div_outb vdd 0 div_out
xwire_p div_out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwire_n div_outb 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"""

BALANCE_DECK = """bbpd_saff balance point through ref_buf and div_out
.include header.spice
.include cells.spice
.include cells/code_reg.spice

.param skew=0 pre=0
.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7

vdd vdd 0 {{vdd}}

* reference through 50 ohm with 100 ps edges
vref ref_source 0 {reference}
rref ref_source ref_in 50
{reference_net}

xpd ref_clk div_out div_outb bb_q bb_qb vdd 0 bbpd_saff

* The divided edge at the first reference edge stores the decision pre, and the one at the
* test edge comes skew ps after it.
vq5 q5_source 0 pwl(0 {{pre*vdd}} {clear} {{pre*vdd}} {clear_end} 0 {{{test}+skew*1e-12-20e-12}} 0
+ {{{test}+skew*1e-12+20e-12}} {{vdd}})
{divided_net}

.control
setplot const
foreach start 0 1
  let low = {low}
  let high = {high}
  let count = 0
  alterparam pre = $start
  while count lt {steps}
    let middle = (low + high)/2
    alterparam skew = $&middle
    reset
    tran 10p {stop}
    let half = v(vdd)[0]/2
    let vd = v(div_out) - v(div_outb)
    let level_low = 0.2*half
    let level_high = 1.8*half
    let input_low = -1.6*half
    let input_high = 1.6*half
    meas tran t_ref when v(ref_clk)=$&half rise=2
    meas tran t_div when v(div_out)=$&half rise=1 td={after}
    meas tran t_cross when vd=0 rise=1 td={after}
    meas tran v_cross find v(div_out) at=$&t_cross
    meas tran q_end find v(bb_q) at={read}
    meas tran clock_rise trig v(ref_clk) val=$&level_low rise=2 targ v(ref_clk) val=$&level_high rise=2
    meas tran input_rise trig vd val=$&input_low rise=1 td={after} targ vd val=$&input_high rise=1 td={after}
    meas tran reference_stage trig v(xref.n1) val=$&level_high fall=2 targ v(xref.n1) val=$&level_low fall=2
    meas tran divided_stage trig v(xout.mid) val=$&level_high fall=1 td={after} targ v(xout.mid) val=$&level_low fall=1 td={after}
    let skew_s = t_div - t_ref
    let early = q_end gt half
    echo "bisect $start $&middle $&skew_s $&early"
    echo "edges $&clock_rise $&input_rise $&reference_stage $&divided_stage $&v_cross"
    set early = "$&early"
    destroy $curplot
    setplot const
    if $early
      let low = middle
    else
      let high = middle
    end
    let count = count + 1
  end
end
.endc
.end
"""

NOISE_DECK = """detector, ref_buf and div_out noise at their switching points
.include header.spice
.include cells.spice
.include cells/code_reg.spice

vdd vdd 0 {{vdd}}

* ref_buf into the reference net
vin_ref ref_source 0 dc 0 ac 1
rref ref_source ref_in 50
{reference_net}
xpd_ref ref_clk vss_pd vss_pd ref_q ref_qb vdd 0 bbpd_saff
vss_pd vss_pd 0 0

* div_out into a detector that is precharging
vq5 q5_source 0 dc 0 ac 1
{divided_net}
xpd_div 0 div_out div_outb div_q div_qb vdd 0 bbpd_saff

* Detector in its integration phase: clock high, both inputs at their crossing level behind the
* divider's source resistance, and the sense amplifier's outputs held at their precharged level
* through noiseless sense resistors, because at DC they would otherwise regenerate and leave the
* input pair in triode.
vclock clock_source 0 {{vdd}}
rclock clock_source clock 50
vinp inp_source 0 dc {crossing} ac 1
vinn inn_source 0 dc {crossing}
xrinp inp_source inp 0 sky130_fd_pr__res_high_po w=1.41 l=1.0
xrinn inn_source inn 0 sky130_fd_pr__res_high_po w=1.41 l=1.0
xpd clock inp inn pd_q pd_qb vdd 0 bbpd_saff
vheld_p held_p 0 {{vdd}}
vheld_n held_n 0 {{vdd}}
rheld_p held_p xpd.op 0.1 noisy=0
rheld_n held_n xpd.on 0.1 noisy=0

.control
let half = {half}
dc vin_ref 0 {supply} 10m
meas dc reference_trip when v(xref.n1)=$&half cross=1
set reference_trip = "$&reference_trip"
dc vq5 0 {supply} 10m
meas dc divided_trip when v(xout.mid)=$&half cross=1
set divided_trip = "$&divided_trip"
alter vin_ref dc = $reference_trip
alter vq5 dc = $divided_trip
noise v(xref.n1) vin_ref dec 20 {low} {high}
echo "noise reference $&onoise_total"
setplot previous
wrdata reference_noise.txt onoise_spectrum
noise v(xout.mid) vq5 dec 20 {low} {high}
echo "noise divided $&onoise_total"
setplot previous
wrdata divided_noise.txt onoise_spectrum
noise v(xpd.op, xpd.on) vinp dec 20 {low} {detector_band}
echo "noise detector $&inoise_total"
.endc
.end
"""

BALANCE_RANGE = (60e-12, 240e-12)
BALANCE_STEPS = 12
# two reference cycles of 4 ns, the first to store a decision and the second to test it
FIRST_EDGE = 1e-9
TEST_EDGE = 5e-9
NOISE_LOW_HZ = 10e3
NOISE_HIGH_HZ = 100e9
PATH_FLICKER_BAND = (NOISE_LOW_HZ, 0.5 / loop.REFERENCE)


def bisection_rows(log):
    """(stored decision, skew parameter, skew at the inputs, decision) of every bisection run."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "bisect":
            continue
        if len(words) != 5:
            raise MeasurementError(f"unparsed bisection line {line!r}")
        try:
            start, _, skew, early = (float(word) for word in words[1:])
        except ValueError:
            raise MeasurementError(f"unparsed bisection line {line!r}") from None
        if start not in (0, 1) or early not in (0, 1) or not np.isfinite(skew):
            raise MeasurementError(f"bisection line out of range {line!r}")
        rows.append((int(start), skew, int(early)))
    return rows


def balance_point(rows, steps=BALANCE_STEPS):
    """Skew at the detector's inputs where its decision turns from early to late, from each stored
    decision, and their mean and difference (hysteresis, from stored high less stored low).

    Each side is the middle of the latest early and the earliest late skew, which must not
    overlap."""
    found = {}
    for start in (0, 1):
        side = [(skew, early) for stored, skew, early in rows if stored == start]
        if len(side) != steps:
            raise MeasurementError(f"{len(side)} bisection runs from stored {start}, "
                                   f"expected {steps}")
        early = [skew for skew, decision in side if decision]
        late = [skew for skew, decision in side if not decision]
        if not early or not late:
            raise MeasurementError(f"the bisection from stored {start} never changed decision")
        if max(early) >= min(late):
            raise MeasurementError(f"from stored {start} an early decision came at a later skew "
                                   "than a late one")
        found[start] = (max(early) + min(late)) / 2
    return (found[0] + found[1]) / 2, found[1] - found[0]


def edge_figures(log):
    """Clock rise at the detector, differential input rise, and the falls of the first stages of
    ref_buf and div_out (10 to 90 %), and the crossing level of the detector's inputs, from the
    last bisection run."""
    lines = [line.split() for line in log.splitlines() if line.startswith("edges ")]
    if not lines:
        raise MeasurementError("no edge figures in the balance log")
    try:
        values = [float(word) for word in lines[-1][1:]]
    except ValueError:
        raise MeasurementError(f"unparsed edge line {' '.join(lines[-1])!r}") from None
    if len(values) != 5 or not all(np.isfinite(values)) or min(values[:4]) <= 0:
        raise MeasurementError(f"edge line out of range {' '.join(lines[-1])!r}")
    return dict(zip(("clock_rise", "input_rise", "reference_stage", "divided_stage", "crossing"),
                    values))


def noise_totals(log):
    """rms noise (V) of each part named in the noise log, the detector's referred to its input."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 1 and words[0] == "noise":
            if len(words) != 3:
                raise MeasurementError(f"unparsed noise line {line!r}")
            try:
                value = float(words[2])
            except ValueError:
                raise MeasurementError(f"unparsed noise line {line!r}") from None
            if not np.isfinite(value) or value <= 0:
                raise MeasurementError(f"noise line out of range {line!r}")
            found[words[1]] = value
    for part in ("reference", "divided", "detector"):
        if part not in found:
            raise MeasurementError(f"no {part} noise in the noise log")
    return found


def edge_sigma(noise, swing, rise):
    """rms edge time of an rms noise voltage on an edge that moves 80 % of swing in rise."""
    if not (noise > 0 and swing > 0 and rise > 0):
        raise MeasurementError("noise, swing and rise must be positive")
    return noise / (0.8 * swing / rise)


def noise_band(rise):
    """Noise bandwidth of a decision taken over a clock edge of the given 10 to 90 % rise."""
    return 1.0 / (2.0 * rise)


def clock_pwl(rising, high, edge=100e-12):
    """PWL of a clock with linear edges, high for high after each rising edge."""
    points = ["0 0"]
    for time in rising:
        fall = time + high
        points.append(f"{time - edge / 2:.6e} 0 {time + edge / 2:.6e} {{vdd}}")
        points.append(f"{fall - edge / 2:.6e} {{vdd}} {fall + edge / 2:.6e} 0")
    return "pwl(" + " ".join(points) + ")"


def reference_net():
    return REFERENCE_NET.format(detector_q="bb_q", data=" ".join(["0"] * 22),
                                lines=" ".join(loop.CODE_LINES))


def measure_detector(folder, _):
    supply = loop.vdd()
    text = BALANCE_DECK.format(
        reference=clock_pwl([FIRST_EDGE, TEST_EDGE], 2e-9), reference_net=reference_net(),
        divided_net=DIVIDED_NET, test=f"{TEST_EDGE:.6e}", clear=f"{FIRST_EDGE + 1.5e-9:.6e}",
        clear_end=f"{FIRST_EDGE + 1.54e-9:.6e}", low=BALANCE_RANGE[0] * 1e12,
        high=BALANCE_RANGE[1] * 1e12, steps=BALANCE_STEPS, stop=f"{TEST_EDGE + 2e-9:.6e}",
        after=f"{TEST_EDGE - 1e-9:.6e}", read=f"{TEST_EDGE + 1.8e-9:.6e}")
    path = Path(folder) / "balance.sp"
    path.write_text(text)
    log = spice.run(path, folder, timeout=3600)
    balance, hysteresis = balance_point(bisection_rows(log))
    found = edge_figures(log)

    band = noise_band(found["clock_rise"])
    text = NOISE_DECK.format(reference_net=reference_net().replace("bb_q", "0"),
                             divided_net=DIVIDED_NET, half=f"{supply / 2:.6g}",
                             supply=f"{supply:.6g}", low=NOISE_LOW_HZ, high=f"{NOISE_HIGH_HZ:.6g}",
                             crossing=f"{found['crossing']:.6g}", detector_band=f"{band:.6g}")
    path = Path(folder) / "noise.sp"
    path.write_text(text)
    totals = noise_totals(spice.run(path, folder, timeout=3600))

    # each path's flicker below the loop's Nyquist frequency is kept apart from its white part
    white, flicker = [], []
    for part, stage in (("reference", "reference_stage"), ("divided", "divided_stage")):
        frequency, density = read_spectrum(Path(folder) / f"{part}_noise.txt")
        split = path_split(frequency, density ** 2, totals[part] ** 2)
        scale = edge_sigma(1.0, supply, found[stage]) ** 2
        white.append(split.white_v2 * scale)
        flicker.append(split.flicker_v2 * scale)
        print(f"{part}_flicker_share_pct = {100 * split.flicker_share:.4g}")
    reference = edge_sigma(totals["reference"], supply, found["reference_stage"])
    divided = edge_sigma(totals["divided"], supply, found["divided_stage"])
    sigma = edge_sigma(totals["detector"], 2 * supply, found["input_rise"])
    for part in ("reference", "divided"):
        print(f"# {part} noise {totals[part] * 1e6:.2f} uV rms, {NOISE_LOW_HZ / 1e3:g} kHz to "
              f"{NOISE_HIGH_HZ / 1e9:.0f} GHz")
    print(f"# detector noise {totals['detector'] * 1e6:.2f} uV rms at its input, "
          f"{NOISE_LOW_HZ / 1e3:g} kHz to {band / 1e9:.2f} GHz")
    print(f"detector_band_hz = {band:.6g}")
    print(f"hysteresis_s = {hysteresis:.6g}")
    print(f"clock_rise_s = {found['clock_rise']:.6g}")
    print(f"input_rise_s = {found['input_rise']:.6g}")
    print(f"input_crossing_v = {found['crossing']:.6g}")
    print(f"ref_buf_sigma_s = {reference:.6g}")
    print(f"div_out_sigma_s = {divided:.6g}")
    print(f"path_total_sigma_s = {np.hypot(reference, divided):.6g}")
    return {"balance_s": float(balance), "sigma_s": float(sigma),
            "path_sigma_s": float(np.sqrt(sum(white))), "path_flicker_s2": float(sum(flicker))}


class PathSplit(NamedTuple):
    white_v2: float
    flicker_v2: float
    flicker_share: float


def path_split(frequency, density, total, band=PATH_FLICKER_BAND):
    """White variance and flicker coefficient K (S = K/f) of a path's noise voltage.

    K is fitted with a white floor over band, whose top is the Nyquist frequency of the
    once-a-cycle samples. The flicker below it stays flicker, and the rest of total, the variance
    over the whole noise run, is taken as white, because the detector samples it once a cycle
    and folds it flat. flicker_share is the flicker's part of the fitted power inside band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise MeasurementError("the path noise spectrum must be two equal columns")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise MeasurementError("the path noise spectrum holds a value that is not positive")
    if frequency.min() > band[0] * 1.001 or frequency.max() < band[1]:
        raise MeasurementError("the path noise spectrum does not cover "
                               f"{band[0]:.3g} to {band[1]:.3g} Hz")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1])
    part, level = frequency[inside], density[inside]
    design = np.column_stack([np.ones_like(part), 1 / part]) / level[:, None]
    (floor, flicker), _ = nnls(design, np.ones_like(level))
    low_flicker = flicker * np.log(band[1] / band[0])
    in_band = low_flicker + floor * (band[1] - band[0])
    white = total - low_flicker
    if not (total > 0 and white > 0 and in_band > 0):
        raise MeasurementError(f"the path noise's total {total:.4g} V^2 does not hold its flicker "
                               f"{low_flicker:.4g} V^2")
    return PathSplit(float(white), float(flicker), float(min(low_flicker / in_band, 1.0)))


# code update and kicks

KICK_DECK = """dco kicks of code updates through the bank line drivers
.include header.spice
.include cells.spice
.include cells/dco.spice

.param toggle=1
* tight newton tolerance against step noise, large trtol to keep the step fixed
.options method=trap reltol=1e-5 vntol=1e-8 abstol=1e-13 trtol=1e4 itl4=50 noinit

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* Register outputs through about 3 kohm of kit poly into the kit line drivers. With toggle=0
* every line keeps its first level and the run is the still reference, with the same breakpoints.
{data}

xdco outp outn {lines} en vdd 0 dco

* line wires
{wires}

* inputs of div_buf and clk_buf, as in the dco bench
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.ic v(outp)={{{common}*vdd+{preset}}} v(outn)={{{common}*vdd-{preset}}} v({tail_node})={tail}

.control
save {saves}
tran {step} {stop} 0 {step}
write kick_toggle.raw {saves}
alterparam toggle = 0
reset
tran {step} {stop} 0 {step}
write kick_still.raw {saves}
.endc
.end
"""

UPDATE_DECK = """code update through the code register and line drivers
.include header.spice
.include cells.spice
.include cells/code_reg.spice

vdd vdd 0 {{vdd}}

* reference through 50 ohm with 100 ps edges into the reference net
vref ref_source 0 {reference}
rref ref_source ref_in 50
{reference_net}
xpd_load ref_clk 0 0 pd_q pd_qb vdd 0 bbpd_saff

* code data through about 3 kohm of kit poly, changed half a cycle before the register takes it
{data}

* bank lines loaded by the banks' own line inverters, tank nodes and vcm held at the tank's mean
vtank tank 0 {{vdd*0.62}}
xbank tank tank f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 tank vdd 0 dco_fine_bank
{coarse}
{wires}

.control
tran 10p {stop}
let half = v(vdd)[0]/2
meas tran t_reference when v(ref_clk)=$&half rise=2
{measures}
.endc
.end
"""

KICK_START = 40e-9
KICK_SPACING = 20e-9
KICK_SETTLE = 12e-9
KICK_BASELINE = 20e-9
DATA_EDGE = 100e-12


def kick_sequence(band):
    """Start code and the line toggled at each update: one proportional unit, then each fine bit
    from code 0, each set and then cleared again, so that every clear finds the code that its
    set left and the larger bits' slow settling comes after the smaller bits."""
    start = dco.Code(band, 0, PROP_MID)
    lines = [f"p{PROP_MID}"] + [f"f{bit}" for bit in range(FINE_BITS)]
    return start, [line for line in lines for _ in range(2)]


def data_sources(levels, changes):
    """Source of every code line's data through kit poly: constant, or a PWL that toggles at
    each of its change times when the parameter toggle is 1."""
    lines = []
    for line in loop.CODE_LINES:
        level = levels[line]
        port = f"{line[0]}d{line[1:]}"
        if line in changes:
            times = changes[line]
            times = [times] if np.isscalar(times) else sorted(times)
            points = [f"0 {{vdd*{level}}}"]
            for index, change in enumerate(times):
                before = f"{{vdd*({level}+toggle*{1 - 2 * level})}}" if index % 2 else \
                    f"{{vdd*{level}}}"
                after = f"{{vdd*{level}}}" if index % 2 else \
                    f"{{vdd*({level}+toggle*{1 - 2 * level})}}"
                points.append(f"{change:.6e} {before} {change + DATA_EDGE:.6e} {after}")
            source = "pwl(" + " ".join(points) + ")"
        else:
            source = f"{{vdd*{level}}}"
        lines.append(f"v{port} {port}_source 0 {source}\n"
                     f"xr{port} {port}_source {port} 0 sky130_fd_pr__res_high_po w=0.35 l=1")
    return "\n".join(lines)


def line_wires():
    return "\n".join(f"xwire_{line} {line} 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6"
                     for line in loop.CODE_LINES)


def kick_deck(start, toggled, step):
    changes = {}
    for index, line in enumerate(toggled):
        changes.setdefault(line, []).append(KICK_START + KICK_SPACING * index)
    drivers = "\n".join(f"xdrv_{line} {line[0]}d{line[1:]} 0 0 vdd vdd {line} "
                        "sky130_fd_sc_hd__buf_2" for line in loop.CODE_LINES)
    saves = " ".join(["v(outp)", "v(outn)"] + [f"v({line})" for line in dict.fromkeys(toggled)])
    stop = KICK_START + KICK_SPACING * len(toggled)
    text = KICK_DECK.format(data=data_sources(start.bits(), changes) + "\n" + drivers,
                            lines=" ".join(loop.CODE_LINES), wires=line_wires(), common=dco.FIRST_COMMON, preset=dco.FIRST_PRESET, tail=dco.FIRST_TAIL,
                            tail_node=dco.TAIL_NODE, saves=saves, step=f"{step:.6g}",
                            stop=f"{stop:.6e}")
    return text, saves.split()


def update_deck(start, toggled):
    """Every toggled line changes at once on the second reference edge."""
    reference = loop.reference_edges(2)
    change = reference[1] - loop.REFERENCE / 2
    net = REFERENCE_NET.format(detector_q="0", data=DATA_PORTS,
                               lines=" ".join(loop.CODE_LINES))
    coarse = "\n".join(f"xcoarse{bit} c{bit} 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1"
                       for bit in range(COARSE_BITS))
    measures = "\n".join(f"meas tran t_{line} when v({line})=$&half cross=1 td={change:.6e}\n"
                         f"let delay = t_{line} - t_reference\n"
                         f"echo \"update {line} $&delay\"" for line in toggled)
    data = ".param toggle=1\n" + data_sources(start.bits(), {line: change for line in toggled})
    return UPDATE_DECK.format(reference=loop.reference_pwl(reference), reference_net=net,
                              data=data, coarse=coarse, wires=line_wires(), measures=measures,
                              stop=f"{reference[1] + 2e-9:.6e}")


def update_delays(log, toggled):
    """Delay from the reference edge to each toggled line's crossing, from the update log."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == "update":
            try:
                name, value = words[1], float(words[2])
            except (IndexError, ValueError):
                raise MeasurementError(f"unparsed update line {line!r}") from None
            if not 0 < value < loop.REFERENCE / 2:
                raise MeasurementError(f"update line out of range {line!r}")
            found[name] = value
    missing = [line for line in toggled if line not in found]
    if missing:
        raise MeasurementError(f"no update delay for lines {missing}")
    return found


def rising_crossings(waves):
    crossings, direction = dco.zero_crossings(waves["time"], waves["v(outp)"] - waves["v(outn)"])
    return crossings[direction > 0]


def edge_shift(toggled, still):
    """Edge time of the toggled run less the still run's, at the still run's edges. The two runs
    hold the same edges until the first update, so edges are paired in order, and a shift that
    starts off zero or jumps by over a quarter period from edge to edge is a slipped edge."""
    toggled = np.asarray(toggled, dtype=float)
    still = np.asarray(still, dtype=float)
    count = min(toggled.size, still.size)
    if count < 16:
        raise MeasurementError(f"{count} tank edges to compare, too few")
    period = float(np.median(np.diff(still)))
    shift = toggled[:count] - still[:count]
    if abs(shift[0]) > period / 4 or np.any(np.abs(np.diff(shift)) > period / 4):
        raise MeasurementError("the toggled run slipped an edge against the still run")
    return still[:count], shift


def fit_line(times, values, begin, end, origin):
    """Least-squares value at origin and slope of values between begin and end."""
    inside = (times >= begin) & (times < end)
    if np.sum(inside) < 8:
        raise MeasurementError(f"{int(np.sum(inside))} edges between {begin:.4e} and {end:.4e} s")
    slope, value = np.polyfit(times[inside] - origin, values[inside], 1)
    return float(value), float(slope)


def kicks(times, shift, updates, settle=KICK_SETTLE, baseline=KICK_BASELINE):
    """Excess edge shift of each update beyond its ideal frequency step, positive when the edges
    come later.

    Each update's own shift is a line fitted from settle after it to the next update, less the
    line of the updates before it. Returns for every update the settled excess (the jump of the
    line at the update), the slope (relative frequency drop) and the excess at each edge up to
    the next update."""
    updates = np.asarray(updates, dtype=float)
    if updates.size == 0 or np.any(np.diff(updates) <= settle):
        raise MeasurementError("updates must rise and lie further apart than the settling time")
    ends = np.append(updates[1:], times[-1] + 1e-15)
    level, slope = fit_line(times, shift, updates[0] - baseline, updates[0], updates[0])
    previous = (updates[0], level, slope)
    found = []
    for update, end in zip(updates, ends):
        if end - update <= settle:
            raise MeasurementError("the record ends before the last update has settled")
        before = previous[1] + previous[2] * (update - previous[0])
        level, slope = fit_line(times, shift, update + settle, end, update)
        inside = (times >= update) & (times < end)
        elapsed = times[inside] - update
        excess = shift[inside] - before - previous[2] * elapsed - (slope - previous[2]) * elapsed
        found.append({"kick": level - before, "slope": slope - previous[2],
                      "time": elapsed, "excess": excess})
        previous = (update, level, slope)
    return found


def update_instants(waves, toggled, supply):
    """Instant of each update in toggled, at which its line crosses vdd/2. A line named n times
    must cross exactly n times, the updates of every line in time order."""
    moves = {}
    for line in dict.fromkeys(toggled):
        value = waves[f"v({line})"]
        found = np.sort(np.concatenate([edges.crossings(waves["time"], value, supply / 2, rising)
                                        for rising in (True, False)]))
        expected = toggled.count(line)
        if found.size != expected:
            raise MeasurementError(f"line {line} switched {found.size} times, expected "
                                   f"{expected}")
        moves[line] = list(found)
    instants = [float(moves[line].pop(0)) for line in toggled]
    if np.any(np.diff(instants) <= 0):
        raise MeasurementError("the lines switched out of the order of the updates")
    return instants


def measure_kicks(folder, values):
    supply = loop.vdd()
    start, toggled = kick_sequence(values["band"])
    lines = list(dict.fromkeys(toggled))

    path = Path(folder) / "update.sp"
    path.write_text(update_deck(start, lines))
    delays = update_delays(spice.run(path, folder, timeout=3600), lines)

    step = dco.band_step(values["fine_zero_hz"] + 1e6,
                         values["fine_zero_hz"] - sum(values["fine_weights_hz"]) - 1e6, STEP)
    text, saves = kick_deck(start, toggled, step)
    path = Path(folder) / "kicks.sp"
    path.write_text(text)
    begin = child_cpu()
    spice.run(path, folder, timeout=7200)
    print(f"kick_cpu_s = {child_cpu() - begin:.0f}")
    try:
        toggle = raw.read(Path(folder) / "kick_toggle.raw", saves)
        still = raw.read(Path(folder) / "kick_still.raw", saves)
    except raw.RawError as error:
        raise MeasurementError(str(error)) from None
    instants = update_instants(toggle, toggled, supply)
    times, shift = edge_shift(rising_crossings(toggle), rising_crossings(still))
    found = kicks(times, shift, instants)
    set_kicks, clear_kicks = found[0::2], found[1::2]

    frequency = values["fine_zero_hz"]
    expected = [values["unit_step_hz"]] + list(values["fine_weights_hz"])
    for line, result, clear, drop in zip(lines, set_kicks, clear_kicks, expected):
        print(f"# {line}: line {delays[line] * 1e12:.1f} ps after the reference edge, set kick "
              f"{result['kick'] * 1e15:+.2f} fs, clear kick {clear['kick'] * 1e15:+.2f} fs, step "
              f"{result['slope'] * frequency / 1e3:.3f} and {-clear['slope'] * frequency / 1e3:.3f} "
              f"kHz against {drop / 1e3:.3f} kHz")
    fine = [delays[f"f{bit}"] for bit in range(FINE_BITS)]
    print(f"fine_line_skew_s = {max(fine) - min(fine):.6g}")
    unit, unit_clear = set_kicks[0], clear_kicks[0]
    print(f"kick_unit_ratio = {unit['slope'] * frequency / values['unit_step_hz']:.4f}")
    print(f"kick_unit_clear_ratio = "
          f"{-unit_clear['slope'] * frequency / values['unit_step_hz']:.4f}")
    found = {"update_delay_s": delays[lines[0]],
             "kick_time_s": [float(value) for value in unit["time"]],
             "kick_phase_s": [float(value) for value in unit["excess"]],
             "kick_fine_s": [float(result["kick"]) for result in set_kicks[1:]],
             "kick_clear_time_s": [float(value) for value in unit_clear["time"]],
             "kick_clear_phase_s": [float(value) for value in unit_clear["excess"]],
             "kick_fine_clear_s": [float(result["kick"]) for result in clear_kicks[1:]]}
    found.update(measure_repeat(folder, values))
    return found


# kicks that repeat every reference cycle

REPEAT_DECK = """dco kicks that repeat every reference cycle: the code register clocking unchanged data
.include header.spice
.include cells.spice
.include cells/code_reg.spice
.include cells/dco.spice

.param clocked=0
* tight newton tolerance against step noise, large trtol to keep the step fixed
.options method=trap reltol=1e-5 vntol=1e-8 abstol=1e-13 trtol=1e4 itl4=50 noinit

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* The operating point leaves the flops' slaves undecided, so one reference edge at 2 ns in both
* runs loads the data. With clocked=0 the reference then stays high on the same breakpoints.
vref ref_source 0 {clock}
rref ref_source ref_in 50
xref ref_in ref_clk vdd 0 ref_buf
xcap ref_clk bb_q vdd 0 0 vdd vdd early sky130_fd_sc_hd__dfrtn_1
xreg ref_clk {ports} vdd {lines} div_rst_n vdd 0 code_reg
xwire_ref ref_clk 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xwire_rst div_rst_n 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xpd ref_clk div_out div_outb bb_q bb_qb vdd 0 bbpd_saff

* unchanged code data through about 3 kohm of kit poly
{data}

xdco outp outn {lines} en vdd 0 dco
{wires}

* inputs of div_buf and clk_buf, as in the dco bench
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* Divided clock from a source behind a TSPC stage's output resistance, rising near the
* detector's balance point in both runs, so that the detector's kickback lands on its edge.
vq5 q5_source 0 {divided}
{divided_net}

.ic v(outp)={{{common}*vdd+{preset}}} v(outn)={{{common}*vdd-{preset}}} v({tail_node})={tail}

.control
save {saves}
tran {step} {stop} 0 {step}
write repeat_still.raw {saves}
alterparam clocked = 1
reset
tran {step} {stop} 0 {step}
write repeat_clocked.raw {saves}
.endc
.end
"""

REPEAT_FIRST = 2e-9
REPEAT_START = 20e-9
REPEAT_EDGES = 7
REPEAT_SKIP = 1
REPEAT_BINS = 64
REPEAT_GRID = 64
REPEAT_RUNS = ("still", "clocked")
KICKBACK_WINDOW = 1e-9
# q5 source edge less the divided crossing at the detector's inputs, read from the balance
# deck's bisection at tt (151.5 ps of source skew for 48.0 ps at the inputs)
DIVIDED_LEAD = 103.5e-12


def held_clock(rising, parameter, first=REPEAT_FIRST, period=loop.REFERENCE, edge=100e-12):
    """PWL of a clock that starts low, rises at first, and then falls half a period before each
    rising edge, low at vdd * (1 - parameter), so that parameter 0 holds it high after first."""
    low = f"{{vdd*(1-{parameter})}}"
    points = ["0 0", f"{first - edge / 2:.6e} 0 {first + edge / 2:.6e} {{vdd}}"]
    for time in rising:
        fall = time - period / 2
        points.append(f"{fall - edge / 2:.6e} {{vdd}} {fall + edge / 2:.6e} {low}")
        points.append(f"{time - edge / 2:.6e} {low} {time + edge / 2:.6e} {{vdd}}")
    return "pwl(" + " ".join(points) + ")"


def repeat_code(values):
    """The code of the measured band nearest the target, at the bench's proportional centre."""
    curve = fine_curve(values["fine_zero_hz"], values["fine_weights_hz"])
    fine = int(np.argmin(np.abs(curve - TARGET_HZ)))
    return dco.Code(values["band"], fine, PROP_MID), float(curve[fine])


def divided_pwl(rising, lead, period=loop.REFERENCE, edge=40e-12):
    """PWL of the q5 source of a 50 % divided clock that rises lead after each edge in rising."""
    points = ["0 0"]
    for time in rising:
        up = time + lead
        down = up + period / 2
        points.append(f"{up - edge / 2:.6e} 0 {up + edge / 2:.6e} {{vdd}}")
        points.append(f"{down - edge / 2:.6e} {{vdd}} {down + edge / 2:.6e} 0")
    return "pwl(" + " ".join(points) + ")"


def repeat_deck(code, step, balance):
    """The reference clocks the code register, the capture flop and the detector every cycle
    with the data unchanged, against a still run whose reference stays high."""
    rising = REPEAT_START + loop.REFERENCE * np.arange(REPEAT_EDGES)
    saves = (["v(outp)", "v(outn)", "v(ref_clk)", "v(div_out)", "v(div_outb)"]
             + [f"v({line})" for line in loop.CODE_LINES])
    # the reference source leads ref_clk, and the divided clock follows ref_clk by the balance
    divided = divided_pwl(REPEAT_START + loop.REFERENCE * np.arange(-2, REPEAT_EDGES),
                          balance + DIVIDED_LEAD)
    text = REPEAT_DECK.format(
        clock=held_clock(rising, "clocked"), ports=DATA_PORTS,
        lines=" ".join(loop.CODE_LINES), data=data_sources(code.bits(), {}), wires=line_wires(),
        divided=divided, divided_net=DIVIDED_NET, common=dco.FIRST_COMMON,
        preset=dco.FIRST_PRESET, tail=dco.FIRST_TAIL, tail_node=dco.TAIL_NODE,
        saves=" ".join(saves), step=f"{step:.6g}", stop=f"{rising[-1] + 0.2e-9:.6e}")
    return text, saves


def repeat_kick(times, shift, clock, period=loop.REFERENCE, skip=REPEAT_SKIP, bins=REPEAT_BINS):
    """Shift added every cycle, in-cycle shape and line of a kick repeated at each clock edge.

    From clock edge skip on, the shift is fitted as a quadratic in time plus a value in each of
    bins phase slots (fraction of the cycle after the clock edge). The quadratic takes the step
    of every cycle and the slow drift of the bias nodes behind the banks, which the run is too
    short to settle, and the slots give the shape, of zero mean, at each slot's mean phase. The
    step is the quadratic's slope in the middle of the window, and the line and its floor come
    from the coefficients of the cycles once the quadratic is taken out."""
    times = np.asarray(times, dtype=float)
    shift = np.asarray(shift, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if times.shape != shift.shape or not np.all(np.isfinite(shift)):
        raise MeasurementError("the repeating kick's edge shift is garbled")
    if clock.size < skip + 5 or np.any(np.diff(clock) <= 0):
        raise MeasurementError(f"{clock.size} clock edges for the repeating kick, expected at "
                               f"least {skip + 5} rising")
    if np.any(np.abs(np.diff(clock) - period) > 0.01 * period):
        raise MeasurementError("the clock edges of the repeating kick are not a period apart")
    origin, end = clock[skip], clock[-1]
    inside = (times >= origin) & (times < end)
    elapsed = (times[inside] - origin) / period
    cycle = np.floor(elapsed).astype(int)
    counts = np.bincount(cycle)
    if counts.size < 4 or np.any(counts < 8):
        raise MeasurementError("a cycle of the repeating kick holds fewer than 8 tank edges")
    fraction = elapsed - cycle
    slot = np.minimum((fraction * bins).astype(int), bins - 1)
    used = np.unique(slot)
    if used.size < 8:
        raise MeasurementError("the repeating kick's tank edges fill fewer than 8 phases")

    # drift and shape in one least-squares fit, so that neither leaks into the other
    columns = [elapsed, elapsed ** 2] + [(slot == index).astype(float) for index in used]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), shift[inside], rcond=None)
    drift = np.array([solution[1], solution[0], 0.0])
    step = float(np.polyval(np.polyder(drift), (cycle.max() + 1) / 2))
    residual = shift[inside] - np.polyval(drift, elapsed)
    phase = np.array([float(np.mean(fraction[slot == index])) for index in used])
    shape = solution[2:]
    coefficients = cycle_coefficients(times[inside], residual, period, origin)
    line = cycle_line(coefficients, TARGET_HZ, batches=coefficients.size)
    return step, phase, shape - shape.mean(), line


def on_grid(phase, shape, points=REPEAT_GRID):
    grid = np.arange(points) / points
    return grid, np.interp(grid, phase, shape, period=1.0)


def largest_difference(moved, still, names, begin):
    """Largest change of any named vector of moved against still after begin, and its name."""
    found = (0.0, None)
    time = still["time"]
    after = time >= begin
    for name in names:
        change = np.abs(np.interp(time, moved["time"], moved[name]) - still[name])[after]
        if change.size and float(np.max(change)) > found[0]:
            found = (float(np.max(change)), name)
    if found[1] is None:
        raise MeasurementError("no vector to compare after the first clock edge")
    return found


def kickback(detector, still, clock, supply, skip=REPEAT_SKIP, window=KICKBACK_WINDOW):
    """Largest change of div_out - div_outb within window after each clock edge from skip on,
    the mean shift of the divided rising crossings there, and where they lie against the clock
    edges (divided less clock)."""
    time = still["time"]
    moved = (np.interp(time, detector["time"], detector["v(div_out)"])
             - np.interp(time, detector["time"], detector["v(div_outb)"]))
    held = still["v(div_out)"] - still["v(div_outb)"]
    peak = 0.0
    for edge in clock[skip:]:
        near = (time >= edge) & (time <= edge + window)
        if np.any(near):
            peak = max(peak, float(np.max(np.abs(moved - held)[near])))
    begin = clock[skip] - loop.REFERENCE / 2
    kicked = edges.crossings(time, moved, 0.0, True)
    plain = edges.crossings(time, held, 0.0, True)
    kicked, plain = kicked[kicked >= begin], plain[plain >= begin]
    if kicked.size < 3 or kicked.size != plain.size:
        raise MeasurementError(f"{kicked.size} and {plain.size} divided edges in the detector "
                               "and still runs")
    if np.any(np.abs(kicked - plain) > 50e-12):
        raise MeasurementError("the divided edges of the detector run moved by over 50 ps")
    nearest = clock[np.argmin(np.abs(plain[:, None] - clock[None, :]), axis=1)]
    return peak, float(np.mean(kicked - plain)), float(np.mean(plain - nearest))


def measure_repeat(folder, values):
    supply = loop.vdd()
    code, frequency = repeat_code(values)
    step = dco.band_step(frequency + 1e6, frequency - 1e6, STEP)
    text, saves = repeat_deck(code, step, values["balance_s"])
    path = Path(folder) / "repeat.sp"
    path.write_text(text)
    begin = child_cpu()
    spice.run(path, folder, timeout=7200)
    print(f"repeat_cpu_s = {child_cpu() - begin:.0f}")
    try:
        still, clocked = (raw.read(Path(folder) / f"repeat_{name}.raw", saves)
                          for name in REPEAT_RUNS)
    except raw.RawError as error:
        raise MeasurementError(str(error)) from None

    clock = edges.crossings(clocked["time"], clocked["v(ref_clk)"], supply / 2, True)
    clock = clock[clock > REPEAT_START - loop.REFERENCE / 2]
    times, shift = edge_shift(rising_crossings(clocked), rising_crossings(still))
    step, phase, shape, line = repeat_kick(times, shift, clock)
    grid, resampled = on_grid(phase, shape)
    glitch, name = largest_difference(clocked, still,
                                      [f"v({line})" for line in loop.CODE_LINES],
                                      clock[0] - loop.REFERENCE / 2)
    peak, moved, skew = kickback(clocked, still, clock, supply)
    print(f"# repeating kick at code {code.coarse}/{code.fine}/{code.prop}, "
          f"{frequency / 1e9:.6f} GHz from the weights; largest line change "
          f"{glitch * 1e3:.3f} mV on {name}")
    print(f"register_line_glitch_v = {glitch:.6g}")
    print(f"repeat_step_s = {step:.6g}")
    print(f"repeat_pkpk_s = {float(np.ptp(shape)):.6g}")
    print(f"repeat_line_dbc = {line.dbc:.4g}")
    print(f"repeat_line_floor_dbc = {line.floor_dbc:.4g}")
    print(f"kickback_divided_v = {peak:.6g}")
    print(f"kickback_divided_shift_s = {moved:.6g}")
    print(f"kickback_divided_skew_s = {skew:.6g}")
    return {"kick_repeat_phase": [float(value) for value in grid],
            "kick_repeat_shape_s": [float(value) for value in resampled],
            "kick_repeat_step_s": float(step)}


# impulse sensitivity and tank noise

ISF_DECK = """dco impulse sensitivity from charge kicks across the tank
.include header.spice
.include cells.spice
.include cells/dco.spice

.param kick=1 tail_dc=0 tail_fm=0 vcm_dc=0 push=0
* tight newton tolerance against step noise, large trtol to keep the step fixed
.options method=trap reltol=1e-5 vntol=1e-8 abstol=1e-13 trtol=1e4 itl4=50 noinit

* push moves vdd_dco alone, the code lines keep their levels
vdd vdd 0 {{vdd+push}}
ven en 0 {{vdd}}

* code lines through kit poly at fixed levels
{data}

xdco outp outn {lines} en vdd 0 dco

* inputs of div_buf and clk_buf, as in the dco bench
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* charge kicks from outn into outp, scaled by kick
ikick outn outp {kicks}

* Pulling sources, zero in the kick runs. A positive tail_dc draws current out of the tail node,
* so the pair carries that much more, as a noise current of the tail transistor would.
iinj {tail_node} 0 sin({{tail_dc}} {{tail_fm}} {fm_frequency} {fm_start})
ivcm {vcm_node} 0 dc {{vcm_dc}}

.ic v(outp)={{{common}*vdd+{preset}}} v(outn)={{{common}*vdd-{preset}}} v({tail_node})={tail}

.control
save {saves}
{runs}.endc
.end
"""

ISF_RUN = """alterparam kick = {sign}
reset
tran {step} {stop} 0 {step}
write isf_{name}.raw {saves}
"""

TANK_NOISE_DECK = """dco tank noise at bias points across the cycle
.include header.spice
.include cells.spice

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* code lines through kit poly at fixed levels
{data}

* the dco without its coil
xcore outp outn c0 c1 c2 c3 c4 c5 nbias vcm en vdd 0 dco_core
xfine outp outn f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 p5 p6 p7 vcm vdd 0 dco_fine_bank
xbias nbias vcm en vdd 0 dco_bias

* Tank nodes held at their voltages at each phase through noiseless sense resistors, whose
* voltage is the short-circuit noise current of the tank.
vp held_p 0 dc 0 ac 1
vn held_n 0 dc 0
rsp held_p outp {sense} noisy=0
rsn held_n outn {sense} noisy=0

* Tail drain held at its mean of the still run through a noiseless sense resistor, whose
* voltage is the tail's short-circuit noise current. It stays open for the tank points.
vt held_t 0 dc 0 ac 1
rst held_t {tail_node} 1e12 noisy=0

.control
{points}{pulling}
.endc
.end
"""

# Tank nodes at the tail voltage turn the nfet pair off, so the sense resistor carries the tail
# transistor's current alone.
PULL_NOISE = """alter vp dc = {tail:.6f}
alter vn dc = {tail:.6f}
alter vt dc = {tail:.6f}
alter rst = {sense}
noise v(held_t, {tail_node}) vt dec 10 {low:.6g} {high:.6g}
setplot previous
wrdata tail_noise.txt onoise_spectrum
noise v(vcm) vt dec 10 {low:.6g} {high:.6g}
setplot previous
wrdata vcm_noise.txt onoise_spectrum
"""

TANK_NOISE_POINT = """alter vp dc = {positive:.6f}
alter vn dc = {negative:.6f}
noise v(outp, outn) vp dec 10 {low:.6g} {high:.6g}
setplot previous
wrdata tank_noise_{index}.txt onoise_spectrum
"""

ISF_KICKS = 24
ISF_START = 60e-9
ISF_GAP = 6e-9
ISF_WIDTH = 25e-12
ISF_CHARGE_SHARE = 0.01
ISF_GUARD = 2e-9
ISF_RUNS = {"still": 0, "plus": 1, "minus": -1}
SENSE_OHM = 0.1
TANK_NOISE_RANGE = (10e3, 10e9)


def coil_inductance(path=HERE.parent / "cells" / "dco.spice"):
    """Inductance of the coil of the dco parent."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "lcoil":
            value = words[3].lower().rstrip("h")
            scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}.get(value[-1], 1.0)
            return float(value.rstrip("npu")) * scale
    raise MeasurementError(f"no lcoil in {path}")


def fixed_lines(code):
    return "\n".join(f"v{line} {line}_drive 0 {{vdd*{level}}}\n"
                     f"xr{line} {line}_drive {line} 0 sky130_fd_pr__res_high_po w=0.69 l=1"
                     for line, level in code.bits().items())


def kick_times(still_edges, count=ISF_KICKS):
    """Kick instants from the still run's rising edges. Kick i lies i/count of the local period
    after the first edge from ISF_START + i * ISF_GAP on, so the kicks step evenly across the
    cycle at whatever frequency the tank runs."""
    still_edges = np.asarray(still_edges, dtype=float)
    found = []
    for index in range(count):
        later = np.nonzero(still_edges >= ISF_START + index * ISF_GAP)[0]
        if later.size == 0 or later[0] + 1 >= still_edges.size:
            raise MeasurementError(f"the still run ends before kick {index}")
        edge = later[0]
        period = still_edges[edge + 1] - still_edges[edge]
        found.append(still_edges[edge] + index / count * period)
    return np.array(found)


def isf_deck(code, times, charge, step, stop, runs, extra=""):
    if times.size:
        peak = 2 * charge / ISF_WIDTH
        points = ["0 0"]
        for time in times:
            points.append(f"{time - ISF_WIDTH / 2:.6e} 0 {time:.6e} {{kick*{peak:.6e}}} "
                          f"{time + ISF_WIDTH / 2:.6e} 0")
        kicks = "pwl(" + " ".join(points) + ")"
    else:
        kicks = "dc 0"
    sequence = "".join(ISF_RUN.format(sign=ISF_RUNS[name], name=name, step=f"{step:.6g}",
                                      stop=f"{stop:.6e}", saves=" ".join(PULL_SAVES))
                       for name in runs)
    return ISF_DECK.format(data=fixed_lines(code), lines=" ".join(dco.BIT_NAMES), kicks=kicks,
                           common=dco.FIRST_COMMON, preset=dco.FIRST_PRESET, tail=dco.FIRST_TAIL,
                           tail_node=dco.TAIL_NODE, vcm_node=VCM_NODE, saves=" ".join(PULL_SAVES),
                           fm_frequency=f"{FM_FREQUENCY:.6g}", fm_start=f"{FM_START:.6e}",
                           runs=sequence + extra)


def kick_phases(still_edges, instants):
    """Phase of each instant in the cycle, in rad from the rising zero crossing before it."""
    still_edges = np.asarray(still_edges, dtype=float)
    period = float(np.median(np.diff(still_edges)))
    phases = []
    for index, instant in enumerate(instants):
        previous = still_edges[still_edges <= instant]
        if previous.size == 0:
            raise MeasurementError(f"kick {index} comes before the first edge")
        phases.append(2 * np.pi * ((instant - previous[-1]) / period % 1.0))
    return np.array(phases)


def odd_shift(plus, minus):
    """Half the edge shift of the run with positive kicks against the run with negative ones, at
    the negative run's edges. A drift common to both runs and every even-order term cancel."""
    times, shift = edge_shift(plus, minus)
    return times, shift / 2


def impulse_sensitivity(times, shift, period, instants, charge, maximum, guard=ISF_GUARD):
    """Impulse sensitivity at each kick: the phase step, positive for an advance, scaled by
    maximum over charge.

    A line is fitted to the shift in each interval from guard after a kick to the next kick, and
    the step is the jump between that line and the line of the interval before, both taken at
    the kick. A frequency change that a kick leaves behind, or a drift, bends the lines and does
    not enter the steps."""
    times = np.asarray(times, dtype=float)
    shift = np.asarray(shift, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if not (charge > 0 and maximum > 0 and period > 0):
        raise MeasurementError("the kick charge, q_max and the period must be positive")
    if times.shape != shift.shape or not np.all(np.isfinite(shift)):
        raise MeasurementError("the edge shift record is garbled")
    if instants.size == 0 or np.any(np.diff(instants) <= guard):
        raise MeasurementError("kicks must rise and lie further apart than the guard time")
    first = instants[0]
    previous = (first,) + fit_line(times, shift, first - ISF_GAP + guard, first - ISF_WIDTH,
                                   first)
    ends = np.append(instants[1:], times[-1] + 1e-15)
    found = []
    for instant, end in zip(instants, ends):
        before = previous[1] + previous[2] * (instant - previous[0])
        level, slope = fit_line(times, shift, instant + guard, end - ISF_WIDTH, instant)
        found.append(-2 * np.pi * (level - before) / period * maximum / charge)
        previous = (instant, level, slope)
    return np.array(found)


def white_and_flicker(frequency, density):
    """White level W and flicker coefficient K of a power density S(f) = W + K/f, fitted by least
    squares on the relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 4:
        raise MeasurementError("the noise spectrum needs four or more points")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise MeasurementError("the noise spectrum holds a value that is not positive")
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(density), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasurementError(f"the spectrum fits no white and flicker noise (W {white:.3e}, "
                               f"K {flicker:.3e})")
    return float(white), float(flicker)


def read_spectrum(path):
    """Frequency and onoise density (V/rtHz) of a wrdata file of one noise spectrum."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 4:
        raise MeasurementError(f"{path}: expected two columns and several rows, found {data.shape}")
    return data[:, 0], data[:, 1]


# pulling of the tank by the tail, vcm and the supply

VCM_NODE = "xdco.vcm"
PULL_SAVES = ("v(outp)", "v(outn)", f"v({dco.TAIL_NODE})", f"v({VCM_NODE})", "i(vdd)")

# static steps: tail current drawn through the pair, vcm shift, vdd_dco either side
TAIL_STEP_A = 10e-6
VCM_STEP_V = 10e-3
VCM_PROBE_A = 10e-9
PUSH_STEP_V = 10e-3
PULL_STOP = 160e-9
PULL_WINDOW = (80e-9, 155e-9)

# FM check of the tail sensitivity: a tone into the tail, one whole period read
FM_FREQUENCY = 1e6
FM_AMPLITUDE_A = 4e-6
FM_START = 100e-9
FM_PERIODS = 1
FM_LIMIT_DB = 2.0

# jitter band edge of the supply budget and the jitter it allows
SUPPLY_JITTER_S = 0.1e-12

# .noise of the tail current and of vcm over the jitter band and a decade either side. The fit
# starts at 100 kHz, below which the loop holds the DCO's noise some 30 dB under its open-loop
# level, because the gate filter's 1/f^2 region there would otherwise set the whole fit.
PULL_NOISE_RANGE = (1e3, 500e6)
PULL_FIT_RANGE = (100e3, 50e6)

VCM_SIZING = """alterparam vcm_dc = 0
reset
op
let vcm_open = v({vcm_node})
set vcm_open = "$&vcm_open"
alterparam vcm_dc = {probe:.6g}
reset
op
let vcm_probe = v({vcm_node})
let vcm_step = {target:.6g} * {probe:.6g} / ($vcm_open - vcm_probe)
set vcm_step = "$&vcm_step"
echo "vcm_sizing $vcm_open $&vcm_probe $vcm_step"
"""

PULL_RUN = """alterparam kick = 0
alterparam tail_dc = {tail_dc}
alterparam tail_fm = {tail_fm}
alterparam vcm_dc = {vcm_dc}
alterparam push = {push}
reset
tran {step} {stop} 0 {step}
write pull_{name}.raw {saves}
"""

PULL_RUNS = {"tail": dict(tail_dc=TAIL_STEP_A, tail_fm=0, vcm_dc=0, push=0),
             "vcm": dict(tail_dc=0, tail_fm=0, vcm_dc="$vcm_step", push=0),
             "vdd_high": dict(tail_dc=0, tail_fm=0, vcm_dc=0, push=PUSH_STEP_V),
             "vdd_low": dict(tail_dc=0, tail_fm=0, vcm_dc=0, push=-PUSH_STEP_V),
             "fm": dict(tail_dc=0, tail_fm=FM_AMPLITUDE_A, vcm_dc=0, push=0)}


def pull_stop(name):
    return FM_START + FM_PERIODS / FM_FREQUENCY + 5e-9 if name == "fm" else PULL_STOP


def pull_runs(step):
    """Control lines of the pulling runs, which follow the still run in its own process."""
    text = VCM_SIZING.format(vcm_node=VCM_NODE, probe=VCM_PROBE_A, target=VCM_STEP_V)
    for name, levels in PULL_RUNS.items():
        text += PULL_RUN.format(name=name, step=f"{step:.6g}", stop=f"{pull_stop(name):.6e}",
                                saves=" ".join(PULL_SAVES),
                                **{key: value if isinstance(value, str) else f"{value:.6g}"
                                   for key, value in levels.items()})
    return text


def run_means(waves, step, window=PULL_WINDOW):
    """Tank frequency, tail voltage, vcm and supply current (drawn, positive) over the window."""
    time = waves["time"]
    reading = dco.window_reading(time, waves["v(outp)"] - waves["v(outn)"], *window, step)
    inside = (time >= window[0]) & (time <= window[1])
    return {"frequency": reading.frequency,
            "tail": float(np.mean(waves[f"v({dco.TAIL_NODE})"][inside])),
            "vcm": float(np.mean(waves[f"v({VCM_NODE})"][inside])),
            "supply": float(-np.mean(waves["i(vdd)"][inside]))}


def sensitivity(base, moved, step, name):
    """Frequency change over a step of the named source, which must have moved the tank."""
    if not (np.isfinite(step) and step != 0):
        raise MeasurementError(f"{name}: the step did not move its source ({step:.3g})")
    return (moved["frequency"] - base["frequency"]) / step


def instantaneous_frequency(edges, step):
    """Frequency of each cycle between rising edges, undone from trap's warping, at its middle."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16 or np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{edges.size} rising edges that do not rise, or too few")
    periods = np.diff(edges)
    typical = np.median(periods)
    if np.any(np.abs(periods - typical) > 0.3 * typical):
        raise MeasurementError("a cycle is missing or doubled in the FM record")
    return (edges[1:] + edges[:-1]) / 2, dco.unwarp(1 / periods, step)


def fm_deviation(times, frequency, tone, start):
    """In-phase and quadrature deviation (Hz) of the frequency at the tone, from a least-squares
    line plus sine and cosine, with the tone's phase zero at start."""
    times = np.asarray(times, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if times.shape != frequency.shape or not np.all(np.isfinite(frequency)):
        raise MeasurementError("the instantaneous frequency record is garbled")
    if times.size < 16 or times[-1] - times[0] < 0.9 / tone:
        raise MeasurementError("the FM record holds less than a period of the tone")
    angle = 2 * np.pi * tone * (times - start)
    centre = times - times.mean()
    design = np.column_stack([np.ones_like(times), centre, np.sin(angle), np.cos(angle)])
    solution, *_ = np.linalg.lstsq(design, frequency, rcond=None)
    return float(solution[2]), float(solution[3])


def sideband_dbc(deviation, tone):
    """Level of each first sideband of a narrow-band FM of the given peak deviation."""
    if not (deviation != 0 and np.isfinite(deviation) and tone > 0):
        raise MeasurementError(f"no deviation to turn into a sideband ({deviation:.3g} Hz)")
    return float(20 * np.log10(abs(deviation) / (2 * tone)))


def fm_check(measured, quadrature, predicted, tone, limit=FM_LIMIT_DB):
    """Sidebands of the measured and predicted deviation and their difference (dB). A deviation
    of the other sign from the prediction, or a phase far from it, fails whatever the level."""
    if predicted == 0 or not np.isfinite(predicted):
        raise MeasurementError("the static sensitivity predicts no deviation")
    if measured * predicted <= 0:
        raise MeasurementError(f"the tone moved the frequency by {measured:.4g} Hz against "
                               f"{predicted:.4g} Hz predicted: the sign is swapped")
    if abs(quadrature) > abs(measured):
        raise MeasurementError(f"the tone's FM lags by more than 45 degrees ({quadrature:.4g} Hz "
                               f"in quadrature against {measured:.4g} Hz in phase)")
    found = sideband_dbc(np.hypot(measured, quadrature), tone)
    expected = sideband_dbc(predicted, tone)
    return found, expected, found - expected, abs(found - expected) <= limit


def measure_pulling(folder, still, step):
    """Tail, vcm and supply sensitivities and the FM check, from the pulling runs of the still
    run's process."""
    try:
        runs = {name: raw.read(Path(folder) / f"pull_{name}.raw", PULL_SAVES)
                for name in PULL_RUNS}
    except raw.RawError as error:
        raise MeasurementError(str(error)) from None
    base = run_means(still, step)
    means = {name: run_means(runs[name], step) for name in PULL_RUNS if name != "fm"}

    tail = sensitivity(base, means["tail"], TAIL_STEP_A, "tail")
    vcm = sensitivity(base, means["vcm"], means["vcm"]["vcm"] - base["vcm"], "vcm")
    pushing = sensitivity(means["vdd_low"], means["vdd_high"], 2 * PUSH_STEP_V, "vdd")

    edges = rising_crossings(runs["fm"])
    edges = edges[(edges >= FM_START) & (edges <= FM_START + FM_PERIODS / FM_FREQUENCY)]
    times, frequency = instantaneous_frequency(edges, step)
    measured, quadrature = fm_deviation(times, frequency, FM_FREQUENCY, FM_START)
    found, expected, difference, agrees = fm_check(measured, quadrature, tail * FM_AMPLITUDE_A,
                                                   FM_FREQUENCY)

    print(f"dco_supply_current_a = {base['supply']:.6g}")
    print(f"tail_voltage_v = {base['tail']:.6g}")
    print(f"vcm_v = {base['vcm']:.6g}")
    print(f"tail_step_supply_a = {means['tail']['supply'] - base['supply']:.6g}")
    print(f"tail_sensitivity_hz_per_ua = {tail * 1e-6:.6g}")
    print(f"vcm_step_v = {means['vcm']['vcm'] - base['vcm']:.6g}")
    print(f"vcm_sensitivity_hz_per_mv = {vcm * 1e-3:.6g}")
    print(f"pushing_hz_per_v = {pushing:.6g}")
    print(f"fm_deviation_hz = {measured:.6g}")
    print(f"fm_quadrature_hz = {quadrature:.6g}")
    print(f"fm_predicted_hz = {tail * FM_AMPLITUDE_A:.6g}")
    print(f"fm_sideband_dbc = {found:.4f}")
    print(f"fm_predicted_sideband_dbc = {expected:.4f}")
    print(f"fm_difference_db = {difference:.4f}")
    if not agrees:
        raise MeasurementError(f"the FM check's sidebands differ from K_tail times the tone by "
                               f"{difference:.2f} dB, more than {FM_LIMIT_DB} dB")
    return {"tail_sensitivity_hz_a": tail, "vcm_sensitivity_hz_v": vcm,
            "pushing_hz_v": pushing}, base


def fitted_density(frequency, density, band=PULL_FIT_RANGE):
    """White and flicker of a one-sided power density inside band, raised until the fit lies on
    or above the density everywhere there, with the rise and the largest excess left (dB).

    A source that is neither white nor flicker (a filtered bias, an RC pole on vcm) is then
    overestimated somewhere in the band, never underestimated."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if frequency.size == 0 or frequency.min() > band[0] or frequency.max() < band[1]:
        raise MeasurementError("the noise spectrum does not cover the jitter band")
    part, level = frequency[inside], density[inside]
    if not (np.all(np.isfinite(level)) and np.all(level > 0)):
        raise MeasurementError("the noise spectrum holds a value that is not positive")
    design = np.column_stack([np.ones_like(part), 1 / part]) / level[:, None]
    (white, flicker), _ = nnls(design, np.ones_like(level))
    if white == 0 and flicker == 0:
        raise MeasurementError("the noise spectrum fits no white and flicker noise")
    fitted = white + flicker / frequency[inside]
    rise = max(float(np.max(density[inside] / fitted)), 1.0)
    excess = 10 * np.log10(np.max(rise * fitted / density[inside]))
    return float(rise * white), float(rise * flicker), float(10 * np.log10(rise)), float(excess)


def direct_phase_noise(sensitivity, frequency, density, offset):
    """L (dBc/Hz) at offset of a pulled source read straight from its spectrum, without the fit."""
    level = 10 ** float(np.interp(np.log10(offset), np.log10(frequency), np.log10(density)))
    return float(10 * np.log10(sensitivity ** 2 * level / (2 * offset ** 2)))


def fit_error_db(frequency, density, white, flicker, offset):
    """Fit less density (dB) at offset, read on a log frequency scale."""
    measured = float(np.interp(np.log10(offset), np.log10(frequency), np.log10(density)))
    return float(10 * np.log10(white + flicker / offset) - 10 * measured)


def measure_isf(folder, values):
    supply = loop.vdd()
    band = values["band"]
    code = dco.Code(band, FINE_MID, PROP_MID)
    frequency = values["band_frequency_hz"][band]
    step = dco.band_step(frequency + 1e6, frequency - 1e6, STEP)
    stop = ISF_START + ISF_KICKS * (ISF_GAP + 2 / frequency) + ISF_GAP

    # still run first, for the kick instants and q_max, with the pulling runs behind it
    path = Path(folder) / "isf_still.sp"
    path.write_text(isf_deck(code, np.empty(0), 0.0, step, stop, ["still"], pull_runs(step)))
    start = child_cpu()
    spice.run(path, folder, timeout=3600)
    print(f"# still and pulling runs: ngspice cpu {child_cpu() - start:.0f} s")
    try:
        still = raw.read(Path(folder) / "isf_still.raw", PULL_SAVES)
    except raw.RawError as error:
        raise MeasurementError(str(error)) from None
    pulling, base = measure_pulling(folder, still, step)
    still_edges = rising_crossings(still)
    instants = kick_times(still_edges)
    settled = still_edges[still_edges > ISF_START - ISF_GAP]
    simulated = 1 / float(np.median(np.diff(settled)))
    capacitance = 1 / ((2 * np.pi * simulated) ** 2 * coil_inductance())
    window = (still["time"] > ISF_START - ISF_GAP) & (still["time"] < ISF_START)
    peak = float(np.ptp(still["v(outp)"][window] - still["v(outn)"][window]) / 2)
    maximum = capacitance * peak
    charge = ISF_CHARGE_SHARE * maximum

    # kicks of both signs at the same instants
    path = Path(folder) / "isf.sp"
    path.write_text(isf_deck(code, instants, charge, step, instants[-1] + ISF_GAP,
                             ["plus", "minus"]))
    spice.run(path, folder, timeout=7200)
    try:
        plus = raw.read(Path(folder) / "isf_plus.raw", ["v(outp)", "v(outn)"])
        minus = raw.read(Path(folder) / "isf_minus.raw", ["v(outp)", "v(outn)"])
    except raw.RawError as error:
        raise MeasurementError(str(error)) from None
    times, shift = odd_shift(rising_crossings(plus), rising_crossings(minus))
    phases = kick_phases(settled, instants)
    isf = impulse_sensitivity(times, shift, 1 / simulated, instants, charge, maximum)
    order = np.argsort(phases)
    phases, isf = phases[order], isf[order]

    # bias points at the kick phases, from the still run
    held = [(float(np.interp(instants[index], still["time"], still["v(outp)"])),
             float(np.interp(instants[index], still["time"], still["v(outn)"])))
            for index in order]
    points = "".join(TANK_NOISE_POINT.format(positive=positive, negative=negative,
                                             low=TANK_NOISE_RANGE[0], high=TANK_NOISE_RANGE[1],
                                             index=index)
                     for index, (positive, negative) in enumerate(held))
    core_tail = dco.TAIL_NODE.split(".", 1)[1]
    tail_points = PULL_NOISE.format(tail=base["tail"], sense=SENSE_OHM, tail_node=core_tail,
                                    low=PULL_NOISE_RANGE[0], high=PULL_NOISE_RANGE[1])
    path = Path(folder) / "tank_noise.sp"
    path.write_text(TANK_NOISE_DECK.format(data=fixed_lines(code), sense=SENSE_OHM,
                                           points=points, pulling=tail_points,
                                           tail_node=core_tail))
    spice.run(path, folder, timeout=3600)
    white, flicker = [], []
    for index in range(len(held)):
        spectrum_frequency, density = read_spectrum(Path(folder) / f"tank_noise_{index}.txt")
        current = density ** 2 / (4 * SENSE_OHM ** 2)
        level, coefficient = white_and_flicker(spectrum_frequency, current)
        white.append(level)
        flicker.append(coefficient)

    pulling.update(pull_noise(folder))
    for name, unit, scale in (("tail", "a", SENSE_OHM), ("vcm", "v", 1.0)):
        spectrum_frequency, spectrum = read_spectrum(Path(folder) / f"{name}_noise.txt")
        direct = direct_phase_noise(pulling[f"{name}_sensitivity_hz_{unit}"], spectrum_frequency,
                                    (spectrum / scale) ** 2, 1e6)
        print(f"{name}_spectrum_phase_noise_1mhz_dbc = {direct:.4g}")

    print(f"isf_mean = {float(np.mean(isf)):.4g}")
    print(f"isf_rms = {float(np.sqrt(np.mean(isf ** 2))):.4g}")
    print(f"tank_peak_v = {peak:.4g}")
    return {"dco_frequency_hz": simulated, "isf_phase_rad": [float(value) for value in phases],
            "isf": [float(value) for value in isf], "q_max_c": maximum,
            "noise_white_a2_hz": white, "noise_flicker_a2": flicker, **pulling}


def pull_noise(folder):
    """White and flicker of the tail's drain current noise and of vcm's noise voltage."""
    frequency, density = read_spectrum(Path(folder) / "tail_noise.txt")
    current = (density / SENSE_OHM) ** 2
    tail_white, tail_flicker, tail_rise, tail_excess = fitted_density(frequency, current)
    frequency_vcm, density_vcm = read_spectrum(Path(folder) / "vcm_noise.txt")
    vcm_white, vcm_flicker, vcm_rise, vcm_excess = fitted_density(frequency_vcm, density_vcm ** 2)
    tail_1mhz = float(np.interp(6, np.log10(frequency), np.sqrt(current)))
    vcm_1mhz = float(np.interp(6, np.log10(frequency_vcm), density_vcm))
    print(f"tail_noise_1mhz_a_rthz = {tail_1mhz:.4g}")
    print(f"tail_noise_fit_rise_db = {tail_rise:.3g}")
    print(f"tail_noise_fit_excess_db = {tail_excess:.3g}")
    print(f"tail_noise_fit_error_10khz_db = "
          f"{fit_error_db(frequency, current, tail_white, tail_flicker, 10e3):.3g}")
    print(f"vcm_noise_1mhz_v_rthz = {vcm_1mhz:.4g}")
    print(f"vcm_noise_fit_rise_db = {vcm_rise:.3g}")
    print(f"vcm_noise_fit_excess_db = {vcm_excess:.3g}")
    print(f"vcm_noise_fit_error_10khz_db = "
          f"{fit_error_db(frequency_vcm, density_vcm ** 2, vcm_white, vcm_flicker, 10e3):.3g}")
    return {"tail_noise_white_a2_hz": tail_white, "tail_noise_flicker_a2": tail_flicker,
            "vcm_noise_white_v2_hz": vcm_white, "vcm_noise_flicker_v2": vcm_flicker}


# output

def print_figures(values):
    for key, value in values.items():
        if isinstance(value, str):
            continue
        if isinstance(value, list):
            for index, item in enumerate(value):
                print(f"{key}_{index} = {item:.9g}")
        else:
            print(f"{key} = {value:.9g}")


def missing_keys(values):
    return [key for key in KEYS if key not in values]


STAGES = (measure_tuning, measure_detector, measure_kicks, measure_isf)


def main():
    parser = argparse.ArgumentParser(description="block measurements for the loop model")
    parser.add_argument("--stage", action="append", choices=[stage.__name__ for stage in STAGES],
                        help="run only this stage (repeatable); the bench then fails on the rest")
    args = parser.parse_args()
    chosen = [stage for stage in STAGES if not args.stage or stage.__name__ in args.stage]
    try:
        header, netlist, folder = spice.signoff_paths()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    # the drawn core is simulated from its extraction, never from its schematic (review R3)
    try:
        spice.require_extracted(Path(netlist).read_text(), "dco_core")
    except spice.SimulationError as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        return 1
    spice.run_folder(folder, header=header, netlist=netlist)

    values = {"corner": corner, "source": "schematic, dco_core extracted"}
    failed = None
    for stage in chosen:
        start = child_cpu()
        try:
            values.update(stage(folder, values))
        except (spice.SimulationError, MeasurementError, dco.MeasurementError,
                edges.MeasurementError, ValueError) as error:
            failed = f"{stage.__name__}: {error}"
            break
        print(f"# {stage.__name__}: ngspice cpu {child_cpu() - start:.0f} s")

    print_figures(values)
    print(f"cpu_s = {child_cpu():.0f}")
    with open(Path(folder) / "parameters.json", "w") as handle:
        json.dump(values, handle, indent=1)
    if failed:
        print(f"blocks bench failed: {failed}", file=sys.stderr)
        return 1
    absent = missing_keys(values)
    if absent:
        print(f"blocks bench failed: not measured: {', '.join(absent)}", file=sys.stderr)
        return 1
    return model_rows(Path(folder) / "parameters.json")


def model_rows(path, seed=MODEL_SEED):
    """The loop model's rows from the parameters just measured: the cold start's lock time,
    then jitter, reference spur and tracking bandwidth (model; jitter is an estimate)."""
    status = 0
    start = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    try:
        cold = coldstart.worst_cold_start(str(path), seed=seed)
        print(f"lock_time_us = {cold.lock_time_us:.6g}")
        print(f"lock_time_start_error_ps = {cold.start_error * 1e12:.0f}")
    except (ValueError, OSError) as error:
        print(f"blocks bench failed: cold-start model: {error}", file=sys.stderr)
        status = 1
    try:
        block = loop_figures.read_parameters(path)
        noise = loop_figures.noise_figures(block, seed)
        print("# phase noise by source at 1 MHz, DCO open loop and output through the linearised "
              "loop (model, estimates)")
        for name, value in noise._asdict().items():
            print(f"{name} = {value:.6g}")
        # The maps hold the tank's own noise alone, so they are compared with the tank term.
        print(f"map_phase_noise_1mhz_dbc = {MAP_PHASE_NOISE_DBC:.4g}")
        print(f"map_phase_noise_error_db = "
              f"{noise.phase_noise_tank_1mhz_dbc - MAP_PHASE_NOISE_DBC:.3g}")
    except (ValueError, OSError) as error:
        print(f"blocks bench failed: loop model: {error}", file=sys.stderr)
        print(f"model_cpu_s = {resource.getrusage(resource.RUSAGE_SELF).ru_utime - start:.0f}")
        return 1
    # The jitter records and the jitter-transfer runs are separate runs of the model, so a
    # transfer run that loses lock leaves the jitter and the spur printed, and still fails.
    for label, part in (("jitter records", loop_figures.figures),
                        ("jitter transfer", loop_figures.transfer_figures)):
        try:
            found = part(block, seed)
        except (ValueError, OSError) as error:
            print(f"blocks bench failed: loop model, {label}: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in found._asdict().items():
            print(f"{name} = {value:.6g}")
    print(f"model_cpu_s = {resource.getrusage(resource.RUSAGE_SELF).ru_utime - start:.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
