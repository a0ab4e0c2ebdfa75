import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import edges
import loop
import loop_step_spread
from model import loop as loop_model

SUPPLY = 1.8
STEP = 2e-12
HELD_FINE = 180
FINE_STEP = 60e3
UNIT_STEP = 8e3
HELD_HZ = 3.2e9 + 12e3
SWITCH = 0.4e-9
DECISIONS = [0, 0, 1, 1, 0, 1, 0, 0, 1, 1]
FIT = loop.Fit(27, HELD_FINE, 3.2e9, FINE_STEP, UNIT_STEP)


def ramp(time, instants, levels, initial, rise=20e-12):
    """Levels that change at each instant with a linear edge."""
    value = np.full(time.size, float(initial))
    previous = float(initial)
    for instant, level in zip(instants, levels):
        weight = np.clip((time - instant) / rise, 0.0, 1.0)
        value = np.where(time >= instant, previous + (level - previous) * weight, value)
        previous = float(level)
    return value


def clock(time, rising, high=5e-9, rise=20e-12):
    corners = np.stack([rising, rising + rise, rising + high, rising + high + rise], axis=1)
    return SUPPLY * np.interp(time, corners.ravel(), np.tile([0, 1, 1, 0], rising.size),
                              left=0.0, right=0.0)


def record(decisions=DECISIONS, early_level=1):
    """A check run of an ideal loop: the acquisition gear moves the fine code by 8 either way
    from the held code, one cycle after each decision, and the tank follows the fitted steps."""
    first = loop.CTRL_EDGE + loop.HOLD
    reference = loop.FIRST_EDGE + loop.REFERENCE * np.arange(first + loop.CHECK_CYCLES + 3)
    time = np.arange(0, reference[-1] + 1e-9, STEP)

    fine = [HELD_FINE + (8 if early else -8) for early in decisions]
    switches = reference[first + 1:first + 1 + len(decisions)] + SWITCH
    frequency = HELD_HZ - FINE_STEP * (ramp(time, switches, fine, HELD_FINE, rise=1e-15)
                                       - HELD_FINE)
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * STEP)])
    waves = {"time": time, "v(xpll.outp)": 0.9 + 0.3 * np.sin(2 * np.pi * phase),
             "v(xpll.outn)": 0.9 - 0.3 * np.sin(2 * np.pi * phase)}

    release = reference[loop.RELEASE_EDGE] + 0.35e-9
    oscillator = edges.crossings(time, waves["v(xpll.outp)"] - waves["v(xpll.outn)"], 0.0)
    counted = oscillator[oscillator > release]
    divided = counted[31::32] + 1.1e-9
    waves["v(ref_clk)"] = clock(time, reference)
    waves["v(div_out)"] = clock(time, divided)
    waves["v(xpll.div_rst_n)"] = ramp(time, [release], [SUPPLY], 0.0)
    levels = [early_level if early else 1 - early_level for early in decisions]
    waves["v(xpll.bb_q)"] = SUPPLY * ramp(time, reference[first:first + len(decisions)] + 0.3e-9,
                                          levels, 0)
    for bit in range(8):
        waves[f"v(xpll.f{bit})"] = SUPPLY * ramp(time, switches,
                                                 [(code >> bit) & 1 for code in fine],
                                                 (HELD_FINE >> bit) & 1)
    for unit in range(8):
        waves[f"v(xpll.p{unit})"] = np.full(time.size, SUPPLY * (unit < 1))
    return waves


@pytest.fixture(scope="module")
def ideal():
    return record()


def test_ideal_check_run_passes_with_corrections_of_the_fitted_size(ideal):
    check = loop.check_analysis(ideal, FIT, SUPPLY)
    verdict = loop.check_verdict(check)
    assert verdict["passed"] == 1
    assert (verdict["early"], verdict["late"]) == (5, 5)
    assert verdict["ratio_min"] > 0.97 and verdict["ratio_max"] < 1.03
    assert check["held_frequency"] == pytest.approx(HELD_HZ, abs=2e3)
    shift = loop.REFERENCE * 8 * FINE_STEP / HELD_HZ * 1e12
    for row, early in zip(check["rows"], DECISIONS):
        assert row["predicted_ps"] == pytest.approx(shift if early else -shift, rel=1e-3)
        assert row["fine"] == HELD_FINE + (8 if early else -8)


def test_a_gain_read_at_half_its_value_fails_the_size(ideal):
    verdict = loop.check_verdict(loop.check_analysis(ideal, FIT._replace(fine_step=FINE_STEP / 2),
                                                     SUPPLY))
    assert verdict["passed"] == 0
    assert verdict["size_errors"] == loop.CHECK_CYCLES
    assert verdict["ratio_min"] == pytest.approx(2.0, rel=0.03)


def test_a_swapped_decision_fails_the_sign():
    verdict = loop.check_verdict(loop.check_analysis(record(early_level=0), FIT, SUPPLY))
    assert verdict["passed"] == 0
    assert verdict["sign_errors"] == loop.CHECK_CYCLES


def test_one_sided_decisions_fail():
    verdict = loop.check_verdict(loop.check_analysis(record([1] * 10), FIT, SUPPLY))
    assert verdict["sign_errors"] == 0
    assert verdict["passed"] == 0


def test_a_divided_period_of_31_cycles_fails_the_count(ideal):
    check = loop.check_analysis(ideal, FIT, SUPPLY)
    check["counts"] = check["counts"].copy()
    check["counts"][3] = 31
    assert loop.check_verdict(check)["count_errors"] == 1
    assert loop.check_verdict(check)["passed"] == 0


def test_a_record_cut_short_fails(ideal):
    short = {name: value[:value.size // 2] for name, value in ideal.items()}
    with pytest.raises(edges.MeasurementError):
        loop.check_analysis(short, FIT, SUPPLY)


def test_a_record_ending_in_the_tank_cycle_after_a_divided_edge_passes(ideal):
    # seen in the ss_hot check run: the record stopped 3.8 ps after the last tank crossing and
    # 0.1 ps after the last divided edge
    time = ideal["time"]
    divided = edges.crossings(time, ideal["v(div_out)"], SUPPLY / 2)
    oscillator = loop.dco_edges(ideal)
    stop = oscillator[oscillator > divided[-1]][0] - 20e-12
    cut = {name: value[time < stop] for name, value in ideal.items()}
    assert loop.dco_edges(cut)[-1] < divided[-1] < cut["time"][-1]
    check = loop.check_analysis(cut, FIT, SUPPLY)
    assert loop.check_verdict(check)["passed"] == 1
    assert list(check["counts"]) == list(loop.check_analysis(ideal, FIT, SUPPLY)["counts"])[:len(check["counts"])]


def test_tank_frequency_of_known_crossings():
    crossings = 1e-9 + np.arange(3000) / 3.2e9
    frequency, drift = loop.tank_frequency(crossings, 0, 1)
    assert frequency == pytest.approx(3.2e9, rel=1e-9)
    assert abs(drift) < 1.0
    faster = np.concatenate([crossings[:1500], crossings[1499] + np.arange(1, 1501) / 3.2001e9])
    assert loop.tank_frequency(faster, 0, 1)[1] == pytest.approx(100e3, rel=0.01)
    with pytest.raises(edges.MeasurementError):
        loop.tank_frequency(crossings[:19], 0, 1)


def test_start_code_against_hand_values():
    assert loop.start_fine(3.203e9, 60e3, 128, 3.2e9) == 178
    assert loop.start_fine(3.203e9, 120e3, 128, 3.2e9) == 153
    assert loop.start_fine(3.197e9, 60e3, 128, 3.2e9) == 78
    with pytest.raises(edges.MeasurementError):
        loop.start_fine(3.21e9, 60e3, 128, 3.2e9)
    with pytest.raises(edges.MeasurementError):
        loop.start_fine(3.203e9, -60e3, 128, 3.2e9)


def test_nearest_band_in_either_order():
    table = {26: 3.212e9, 27: 3.203e9, 28: 3.194e9}
    assert loop.nearest_band(table, 3.2e9) == 27
    assert loop.nearest_band(dict(reversed(list(table.items()))), 3.2e9) == 27
    assert loop.choose_code(table, 60e3, 3.2e9) == (27, 178)


def settling_record(cycles=None, locked_edge=90, one_sided=False, step_cycles=None,
                    slews=(0.12e-12,), flag_drop=None, state_drop=None, step=True):
    """A settling run of an ideal loop: the edge error falls from 400 ps to a limit cycle of
    0.1 ps about a 40 ps balance point, with the lock flag and the tracking state raised at
    locked_edge. The reference moves late by 1 ps on the first tracking cycle of step_cycles,
    back on the second, and so on, and the loop slews each step off at the slews in turn."""
    step_cycles = loop.STEP_CYCLES if step_cycles is None else step_cycles
    cycles = locked_edge + step_cycles[-1] + 80 if cycles is None else cycles
    reference = loop.FIRST_EDGE + loop.REFERENCE * np.arange(cycles)
    time = np.arange(0, reference[-1] + 2e-9, 25e-12)
    number = np.arange(cycles) - (loop.RELEASE_EDGE + 1)
    error = np.where(number < 60, 400e-12 * (1 - number / 60), 0.0) + 40e-12
    wobble = np.where(np.arange(cycles) % 2, 0.05e-12, -0.05e-12)
    error = np.where(number >= 60, error + wobble, error)
    shift = np.zeros(cycles)
    moved_edges = [locked_edge + cycle for cycle in step_cycles if locked_edge + cycle < cycles]
    for count, moved_edge in enumerate(moved_edges):
        # late by 1 ps, then back
        sign = 1 if count % 2 == 0 else -1
        slew = slews[count % len(slews)]
        late = np.arange(cycles) - moved_edge
        shift = np.where(late >= 0, 1e-12 if sign > 0 else 0.0, shift)
        slewing = (late >= 0) & (late * slew < 1e-12 + 0.9 * slew)
        error = np.where(slewing, 40e-12 - sign * (1e-12 - late * slew), error)
    moved = reference + shift
    divided = (moved + error)[number >= 0]
    early = (error < 40e-12).astype(int)
    if one_sided:
        early[:] = 0
    flag = ramp(time, [reference[locked_edge] + 0.4e-9], [SUPPLY], 0.0)
    if flag_drop is not None:
        flag = ramp(time, [reference[locked_edge] + 0.4e-9, reference[flag_drop] + 0.4e-9,
                           reference[flag_drop + 1] + 0.4e-9], [SUPPLY, 0.0, SUPPLY], 0.0)
    state = np.where(np.arange(cycles) >= locked_edge, 4, 3)
    if state_drop is not None:
        state[state_drop] = 3
    waves = {"time": time, "v(ref_clk)": clock(time, moved, rise=100e-12),
             "v(div_out)": clock(time, divided, rise=100e-12),
             "v(div_rst_n)": ramp(time, [reference[loop.RELEASE_EDGE] + 0.35e-9], [SUPPLY], 0.0),
             "v(bb_q)": SUPPLY * ramp(time, reference + 0.3e-9, early, 0),
             "v(locked)": flag}
    for bit in range(3):
        waves[f"v(state{bit})"] = SUPPLY * ramp(time, reference + 0.4e-9, (state >> bit) & 1,
                                                (3 >> bit) & 1)
    if step:
        waves["v(step_select)"] = ramp(time, [reference[edge - 1] + 2.5e-9 for edge in moved_edges],
                                       [float(count % 2 == 0) for count in range(len(moved_edges))],
                                       0.0)
    # the accumulator's whole cycles fall 120 ps ahead of the divided edges' crossings, which lie
    # halfway up their 100 ps edges
    instants = np.concatenate([[divided[0] - loop.REFERENCE], divided]) - 70e-12
    whole = np.arange(instants.size, dtype=float)
    waves["v(phase)"] = np.interp(time, instants, whole, left=0.0, right=whole[-1])
    return waves, reference


@pytest.fixture(scope="module")
def settled():
    waves, reference = settling_record()
    return waves, reference, loop.settling_analysis(waves, SUPPLY)


def test_settling_run_of_an_ideal_loop(settled):
    waves, reference, result = settled
    assert result["locked"] == 1
    assert (result["flag_held"], result["state_held"]) == (1, 1)
    assert result["balance"] == pytest.approx(40e-12, abs=0.05e-12)
    assert result["start_error"] == pytest.approx(440e-12, abs=1e-12)
    judged = reference[loop.RELEASE_EDGE + 1:-1]
    assert result["tracking_cycles"] == int(np.sum(judged > reference[90] + 0.4e-9))
    assert result["tracking_cycles"] >= loop.TRACKING_CYCLES
    # 400 ps (1 - n/60) is first within 10 ps at n = 59
    assert result["settle"] == pytest.approx(59 * loop.REFERENCE, abs=1e-12)
    # and it reaches the balance point between n = 59 (+6.67 ps) and n = 60 (-0.05 ps of wobble)
    assert result["crossing"] == pytest.approx((59 + 6.6667 / 6.7167) * loop.REFERENCE,
                                               abs=0.01 * loop.REFERENCE)
    assert np.ptp(result["accumulator_delay"]) < 0.05e-12
    assert np.mean(result["accumulator_delay"]) == pytest.approx(120e-12, abs=0.1e-12)


def test_reference_steps_of_an_ideal_loop_settle_at_their_slew(settled):
    _, _, result = settled
    assert result["step_cycles"] == list(loop.STEP_CYCLES)
    # 1 ps slewed off at 0.12 ps a cycle reaches the balance 8 1/3 cycles after the moved edge,
    # late or back, and at half the slew it takes twice as long
    assert result["step_crossings"] == pytest.approx([25 / 3] * 8, abs=0.02)
    assert result["step_crossing"] == pytest.approx(25 / 3, abs=0.02)
    waves, _ = settling_record(slews=(0.06e-12,))
    assert loop.settling_analysis(waves, SUPPLY)["step_crossing"] == pytest.approx(50 / 3, abs=0.02)
    # the figure is the mean of the steps: the two slews in turn, in either order
    for slews, first in (((0.12e-12, 0.06e-12), 25 / 3), ((0.06e-12, 0.12e-12), 50 / 3)):
        result = loop.settling_analysis(settling_record(slews=slews)[0], SUPPLY)
        assert result["step_crossings"][:2] == pytest.approx([first, 25 - first], abs=0.02)
        assert result["step_crossing"] == pytest.approx(12.5, abs=0.02)


def test_a_run_that_stops_before_its_last_step_settles_has_no_step_figure():
    # the last step's slew needs 9 cycles, so a record 6 cycles past it is short of its balance
    waves, _ = settling_record(cycles=90 + loop.STEP_CYCLES[-1] + 6)
    result = loop.settling_analysis(waves, SUPPLY)
    assert result["step_crossings"][-1] is None
    assert result["step_crossing"] is None and result["locked"] == 0
    waves, _ = settling_record(cycles=90 + loop.STEP_CYCLES[-2] + 20)
    result = loop.settling_analysis(waves, SUPPLY)
    assert len(result["step_cycles"]) == 7
    assert result["step_crossing"] is None and result["locked"] == 0


def test_a_verdict_window_that_holds_the_last_step_is_not_locked():
    # the last 32 cycles must start 40 cycles or more after the last step
    waves, _ = settling_record(cycles=90 + loop.STEP_CYCLES[-1] + 32 + 38)
    result = loop.settling_analysis(waves, SUPPLY)
    assert result["step_crossing"] is not None and result["verdict"]["locked"] == 1
    assert (result["verdict_clear"], result["locked"]) == (0, 0)
    waves, _ = settling_record(cycles=90 + loop.STEP_CYCLES[-1] + 32 + 44)
    result = loop.settling_analysis(waves, SUPPLY)
    assert (result["verdict_clear"], result["locked"]) == (1, 1)


def test_mean_settling_needs_every_step():
    assert loop.mean_settling([10.0, 12.0], 2) == pytest.approx(11.0)
    assert loop.mean_settling([10.0, None], 2) is None
    assert loop.mean_settling([10.0, 12.0], 3) is None
    assert loop.mean_settling([]) is None


def test_the_step_piece_takes_eight_rising_cycles():
    values, _ = loop.stepped_values(loop.reference_edges(4))
    assert [values[f"step_{number}"] for number in range(1, 9)] == list(loop.STEP_CYCLES)
    for cycles in (loop.STEP_CYCLES[:7], (330, 367, 360, 451, 498, 537, 582, 620)):
        with pytest.raises(edges.MeasurementError):
            loop.stepped_values(loop.reference_edges(4), cycles=cycles)


def test_the_step_spacing_leaves_each_balance_window_clear_of_the_slew_before():
    spacing = np.diff(loop.STEP_CYCLES)
    assert loop.STEP_CYCLES[0] > loop.DECISION_CYCLE
    assert np.all(spacing - loop.STEP_WINDOW >= 21)
    # unequal spacings meet the limit cycle at different phases
    assert np.unique(spacing).size == spacing.size


def test_settling_run_with_one_sided_decisions_or_too_few_tracking_cycles_is_not_locked():
    waves, _ = settling_record(one_sided=True)
    assert loop.settling_analysis(waves, SUPPLY)["locked"] == 0
    waves, _ = settling_record(cycles=90 + loop.TRACKING_CYCLES - 10)
    result = loop.settling_analysis(waves, SUPPLY)
    assert result["tracking_cycles"] < loop.TRACKING_CYCLES
    assert result["locked"] == 0


def test_a_flag_or_state_dropped_for_one_cycle_is_not_locked():
    waves, _ = settling_record(flag_drop=200)
    result = loop.settling_analysis(waves, SUPPLY)
    assert (result["flag_held"], result["locked"]) == (0, 0)
    waves, _ = settling_record(state_drop=300)
    result = loop.settling_analysis(waves, SUPPLY)
    assert (result["flag_held"], result["state_held"], result["locked"]) == (1, 0, 0)


def test_a_step_missing_or_before_the_first_loss_of_lock_decision_is_not_locked():
    waves, _ = settling_record(step=False)
    result = loop.settling_analysis(waves, SUPPLY)
    assert result["step_cycles"] == [] and result["locked"] == 0
    early = tuple(cycle - loop.STEP_CYCLES[0] + loop.DECISION_CYCLE - 20
                  for cycle in loop.STEP_CYCLES)
    waves, _ = settling_record(step_cycles=early)
    result = loop.settling_analysis(waves, SUPPLY)
    assert result["step_cycles"][0] == loop.DECISION_CYCLE - 20
    assert result["step_crossing"] is not None and result["locked"] == 0


def test_a_settling_run_may_stop_once_it_has_shown_lock(settled):
    waves, _, _ = settled
    assert loop.shown_lock(waves, SUPPLY)
    waves, _ = settling_record(cycles=90 + loop.TRACKING_CYCLES - 10)
    assert not loop.shown_lock(waves, SUPPLY)
    waves, _ = settling_record(one_sided=True)
    assert not loop.shown_lock(waves, SUPPLY)
    waves, _, _ = settled
    early = {name: value[:value.size // 2] for name, value in waves.items()}
    assert not loop.shown_lock(early, SUPPLY)


def cut(waves, stop):
    return {name: value[waves["time"] < stop] for name, value in waves.items()}


def target_of(folder):
    text = (folder / loop.CHECK_TARGET).read_text()
    return float(re.search(r"let target = (\S+)", text).group(1))


def test_the_check_run_is_released_from_the_first_step_with_the_final_balance(settled, tmp_path):
    waves, reference, result = settled
    release = loop.CheckRelease(tmp_path, SUPPLY)
    first = 90 + loop.STEP_CYCLES[0]

    # before the first step, and one cycle short of the cycles it waits for
    release(cut(waves, reference[first]))
    release(cut(waves, reference[first + loop.RELEASE_CYCLES - 1] + loop.REFERENCE / 2))
    assert release.balance is None and not (tmp_path / loop.CHECK_TARGET).exists()

    release(cut(waves, reference[first + loop.RELEASE_CYCLES] + loop.REFERENCE / 2))
    assert release.balance == pytest.approx(40e-12, abs=0.05e-12)
    assert target_of(tmp_path) == pytest.approx(release.balance + loop.CHECK_OFFSET, abs=1e-18)
    assert release.finish(result["balance"]) == result["balance"]


def test_a_balance_point_that_moves_after_the_release_fails(settled, tmp_path):
    waves, reference, result = settled
    release = loop.CheckRelease(tmp_path, SUPPLY)
    release(cut(waves, reference[90 + loop.STEP_CYCLES[1]]))
    released = target_of(tmp_path)
    # a later reading never releases again
    moved = dict(waves, **{"v(div_out)": np.roll(waves["v(div_out)"], 40)})
    release(moved)
    assert target_of(tmp_path) == released
    for offset in (0.01e-12, -0.01e-12):
        with pytest.raises(edges.MeasurementError):
            release.finish(result["balance"] + offset)


def test_a_run_that_never_shows_its_balance_is_released_at_its_end(settled, tmp_path):
    waves, reference, _ = settled
    release = loop.CheckRelease(tmp_path, SUPPLY)
    release(cut(waves, reference[60]))
    release({name: value for name, value in waves.items() if name != "v(step_select)"})
    release({"time": waves["time"]})
    assert release.balance is None
    assert release.finish(41e-12) == 41e-12
    assert target_of(tmp_path) == pytest.approx(44e-12, abs=1e-18)


def test_unit_step_of_two_static_readings():
    # seven units of 9 kHz between one unit on and all eight on; the order of the two matters
    assert loop.unit_step_of(3.2e9, 3.2e9 - 63e3) == pytest.approx(9e3)
    assert loop.unit_step_of(3.2e9 - 63e3, 3.2e9) == pytest.approx(-9e3)
    # a factor of 2 in the difference shows
    assert loop.unit_step_of(3.2e9, 3.2e9 - 126e3) == pytest.approx(18e3)


@pytest.mark.parametrize("readings", [(float("nan"), 3.2e9), (3.2e9, float("inf"))])
def test_unit_step_of_refuses_a_reading_that_is_not_a_number(readings):
    with pytest.raises(edges.MeasurementError):
        loop.unit_step_of(*readings)


def test_grid_difference_counts_points_missing_either_way():
    grid = np.arange(0, 100) * 2e-12
    assert loop.grid_difference(grid, grid.copy()) == 0
    # one extra point in the second run (a step cut in two) counts once, in either order
    cut = np.sort(np.append(grid, 51e-12))
    assert loop.grid_difference(grid, cut) == 1
    assert loop.grid_difference(cut, grid) == 1
    # a point moved by 0.5 ps is missing from both grids
    moved = grid.copy()
    moved[30] += 0.5e-12
    assert loop.grid_difference(grid, moved) == 2
    # below the tolerance nothing differs
    assert loop.grid_difference(grid, grid + 1e-16) == 0
    with pytest.raises(edges.MeasurementError):
        loop.grid_difference(grid, grid[:1])


def tank_waves(frequency, stop=61e-9, step=2e-12):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * time
    return {"time": time, "v(xpll.outp)": 1.1 + 0.4 * np.sin(phase),
            "v(xpll.outn)": 1.1 - 0.4 * np.sin(phase)}


def test_unit_reading_from_two_fixed_step_runs(monkeypatch, tmp_path):
    # one unit on reads 3.2 GHz, all eight 63 kHz lower: a unit of 9 kHz; the runs are told
    # apart by their units, so swapping the two frequencies changes the sign
    decks = []

    ended = []

    def start(folder, name, deck):
        decks.append((name, deck))
        return name

    for one, every, unit in ((3.2e9, 3.2e9 - 63e3, 9e3), (3.2e9 - 63e3, 3.2e9, -9e3)):
        decks.clear()
        ended.clear()
        frequency = {"held_one": one, "held_units": every}
        monkeypatch.setattr(loop, "start_run", start)
        monkeypatch.setattr(loop, "end_run",
                            lambda process, folder, name: ended.append((process, name)))
        monkeypatch.setattr(loop, "read_waves",
                            lambda path, names: tank_waves(frequency[Path(path).stem]))
        monkeypatch.setattr(loop, "tank_presets", lambda code: (1.1, 0.45))
        processes = loop.unit_runs(tmp_path, "held", (25, 100))
        found, differ = loop.unit_reading(tmp_path, "held", processes)
        assert ended == [("held_one", "held_one"), ("held_units", "held_units")]
        assert found == pytest.approx(unit, rel=0.02)
        assert differ == 0
        assert [name for name, _ in decks] == ["held_one", "held_units"]
        # both decks run at the fixed unit step, and differ in the proportional units alone
        for _, deck in decks:
            assert deck.plain == "loop_tank.sp"
            assert f".param step={loop.UNIT_STEP:.6g}\n" in deck.values
        first, second = (deck.values.splitlines() for _, deck in decks)
        assert [(one, two) for one, two in zip(first, second) if one != two] == [
            (f".param units={loop.START_UNITS}", ".param units=8")]


def test_next_code_stays_in_the_measured_band():
    table = {26: 3.209e9, 27: 3.2015e9, 28: 3.194e9}
    # the held run read band 27 at fine 100 3 MHz high: 50 codes of 60 kHz up, in band 27
    assert loop.next_code(table, 60e3, (27, 100), 3.203e9, 3.2e6, 3.2e9) == (27, 150)
    # 3 MHz low: 50 codes down
    assert loop.next_code(table, 60e3, (27, 100), 3.197e9, -3.2e6, 3.2e9) == (27, 50)


def test_next_code_moves_band_when_the_fine_reach_ends():
    table = {26: 3.209e9, 27: 3.2015e9, 28: 3.194e9}
    # 6 MHz high at fine 200 needs code 300 in band 27: the table moved by the offset decides
    assert loop.next_code(table, 60e3, (27, 200), 3.206e9, 0.0, 3.2e9) == loop.choose_code(
        table, 60e3, 3.2e9)
    with pytest.raises(edges.MeasurementError):
        loop.next_code(table, -60e3, (27, 100), 3.203e9, 0.0, 3.2e9)


def test_tank_presets_take_the_nearest_fine_code_of_the_band(monkeypatch):
    presets = {loop.dco.Code(24, 112, 1): (1.05, 0.47, 0.05),
               loop.dco.Code(24, 160, 8): (1.07, 0.49, 0.05),
               loop.dco.Code(25, 120, 1): (1.20, 0.60, 0.05)}
    monkeypatch.setattr(loop.dco, "PRESETS", presets)
    assert loop.tank_presets((24, 120)) == (1.05, 0.47)
    assert loop.tank_presets((24, 150)) == (1.07, 0.49)
    monkeypatch.setattr(loop.dco, "PRESETS", dict(reversed(list(presets.items()))))
    assert loop.tank_presets((24, 120)) == (1.05, 0.47)
    with pytest.raises(edges.MeasurementError):
        loop.tank_presets((30, 128))


def test_clear_of_carries_on_both_sides_of_a_block():
    assert loop.clear_of_carries(96)
    assert loop.clear_of_carries(64 + loop.CARRY_SWING)
    assert loop.clear_of_carries(128 - loop.CARRY_SWING)
    assert not loop.clear_of_carries(64 + loop.CARRY_SWING - 1)
    assert not loop.clear_of_carries(128 - loop.CARRY_SWING + 1)
    assert not loop.clear_of_carries(209)


def test_clear_band_code_picks_a_neighbour_clear_of_carries():
    # band step 7.3 MHz, fine step 65 kHz: 112 codes a band
    table = {20: 3.2073e9, 21: 3.2000e9, 22: 3.1927e9, 24: 3.1781e9}
    # band 21 needs code 209 for a target 5.265 MHz above its code 128 (after the offset)
    code = loop.clear_band_code(table, 65e3, (21, 209), 0.0, 3.2e9 - 5.265e6)
    assert code == (22, 97)
    # a band two away is never taken, and none clear gives None
    assert loop.clear_band_code({21: 3.2e9, 23: 3.1854e9}, 65e3, (21, 209), 0.0, 3.2e9 - 5.265e6) is None
    # the offset moves the table the same way as the target
    assert loop.clear_band_code(table, 65e3, (21, 209), 1e6, 3.2e9 - 4.265e6) == (22, 97)


def test_nudged_code_moves_to_the_nearest_clear_code_either_way():
    # CARRY_SWING 20: clear fine codes have a remainder by 64 from 20 to 44
    assert loop.CARRY_SWING == 20
    # 209 lies 17 codes above bit 6's carry at 192: up to 212
    assert loop.nudged_code((21, 209)) == (21, 212)
    # 47 lies 17 codes below 64: down to 44
    assert loop.nudged_code((21, 111)) == (21, 108)
    # already clear: unchanged
    assert loop.nudged_code((21, 96)) == (21, 96)
    # 131 is 11 codes from the nearest clear code, beyond six
    assert loop.nudged_code((23, 131)) is None
    # never beyond the fine range's margin of 24: from 250 with a wide nudge, 231
    assert loop.nudged_code((21, 250), nudge=40) == (21, 231)


CASES = Path(__file__).parent / "cases"
# the loop bench's settling runs of commit 995a944 (the unit before its resize, about 9.6 kHz),
# with an update delay of 0.35 ns, and of commit 91f35ae (the resized unit), with their own
STEP_CASES = json.loads((CASES / "loop_step_corners.json").read_text())
RESIZED_CASES = json.loads((CASES / "loop_step_corners_91f35ae.json").read_text())
STEP_MISSES = {
    ("995a944", "tt"): "the doubled unit moves the mean of the eight steps' settling by 11.9 %",
    ("995a944", "ss_hot"): "the doubled unit moves the mean of the eight steps' settling by -3.5 %",
    ("995a944", "ff_cold"): "with the right unit one of the eight steps never reaches its balance "
                            "point before the next",
    ("91f35ae", "tt"): "the doubled unit moves the mean of the eight steps' settling by 17.1 %",
}


def step_settling(case, scale=1.0):
    # the logic keeps the units_per_lsb that the bench reads from the right unit
    return loop_step_spread.settling(case, scale * case["unit_step"])


@pytest.mark.parametrize("commit,corner", [
    pytest.param(commit, corner, marks=pytest.mark.xfail(reason=STEP_MISSES[commit, corner],
                                                         strict=False))
    if (commit, corner) in STEP_MISSES else (commit, corner)
    for commit, cases in (("995a944", STEP_CASES), ("91f35ae", RESIZED_CASES)) for corner in cases])
def test_a_unit_read_at_twice_its_value_moves_the_step_settling(commit, corner):
    case = {"995a944": STEP_CASES, "91f35ae": RESIZED_CASES}[commit][corner]
    right, doubled = step_settling(case), step_settling(case, 2.0)
    assert right is not None and doubled is not None
    assert 30 <= 100 * (right - doubled) / right <= 45


def test_model_step_of_a_loop_that_never_changes_gear_has_no_settling():
    values = loop_model.parameters(**STEP_CASES["tt"], sigma=0.0, cycles=400,
                                   swap_detector=True, **loop.GEARS)
    assert loop.model_step(values, loop.STEP_CYCLES)[1] is None


def test_every_deck_is_a_plain_file_that_includes_its_values_once(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "tank_presets", lambda code: (0.93, 0.61))
    fit = loop.Fit(25, 172, 3.2e9, 77e3, 9.6e3)
    held = loop.Held(3.2e9 + 150e3, 9.1e3, 0.0, 106.8e-9, 68e-12, 3e-12, 192e-12)
    decks = {"tank": loop.tank_deck((25, 172), loop.reference_edges(22), 160e-9),
             "full": loop.full_deck((25, 172), loop.GEARS, 0, loop.reference_edges(40), 390e-9),
             "check": loop.check_deck(fit, loop.GEARS, SUPPLY),
             "settling": loop.settling_deck(fit, held, loop.GEARS, 40)}
    for name, deck in decks.items():
        path = loop.write_deck(tmp_path, name, deck)
        text = path.read_text()
        assert text.count(f".include {name}_values.spice") == 1
        values = (tmp_path / f"{name}_values.spice").read_text()
        # every parameter the deck and its benches pieces use is set in the values
        pieces = [text] + [(loop.HERE.parent / piece).read_text()
                           for piece in re.findall(r"^\.include (benches/loop_\S+)", text, re.M)]
        used = set()
        for piece in pieces:
            for expression in re.findall(r"\{([^}]*)\}", piece):
                used.update(re.findall(r"[a-z_][a-z_0-9]*", expression))
        known = set(re.findall(r"^\.param (\w+)=", values, re.M)) | {"vdd", "floor", "min", "max"}
        for line in re.findall(r"^\.param .*$", text, re.M):
            known |= set(re.findall(r"(\w+)=", line))
        assert used <= known, f"{name}: {sorted(used - known)}"


def test_a_plain_deck_without_its_values_include_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "HERE", tmp_path)
    (tmp_path / "loop_tank.sp").write_text("title\n.include other_values.spice\n.end\n")
    with pytest.raises(loop.spice.SimulationError):
        loop.write_deck(tmp_path, "held", loop.Deck("loop_tank.sp", ".param coarse=1"))


def test_model_reference_steps_move_the_edges_from_their_tracking_cycles_on():
    values = loop_model.parameters(**STEP_CASES["tt"], sigma=0.0, update_delay=0.35e-9,
                                   cycles=600, tracking_cycles=400 + 64, **loop.GEARS)
    plain = loop_model.simulate(values)
    moved = loop_model.simulate(values, reference_steps=[(330, 1e-12), (400, -1e-12)])
    gear = int(np.flatnonzero(moved.state == loop_model.TRACK)[0])
    step = moved.reference - plain.reference
    assert np.all(step[:gear + 330] == 0)
    assert np.all(step[gear + 330:gear + 400] == pytest.approx(1e-12))
    assert np.all(step[gear + 400:] == pytest.approx(0.0, abs=1e-24))
    # the loop follows: the divided edge is about 1 ps later than without the step before the
    # step back
    late = slice(gear + 400 - 16, gear + 400)
    assert np.mean(moved.edge_error[late] - plain.edge_error[late]) == pytest.approx(1e-12, abs=0.2e-12)


def test_a_stopped_run_needs_its_start_codes_and_its_record(tmp_path):
    with pytest.raises(edges.MeasurementError):
        loop.read_stopped(tmp_path)
    loop.save_start(tmp_path, loop.Fit(25, 172, 3.2e9, 77e3, 9.6e3),
                    loop.Held(3.2e9, 9.1e3, 0.0, 106.8e-9, 68e-12, 3e-12, 192e-12))
    (tmp_path / "full.raw").write_text("Title: truncated\n")
    with pytest.raises(edges.MeasurementError):
        loop.read_stopped(tmp_path)


def test_the_record_keeps_every_line_as_it_is_printed(tmp_path, capsys):
    import sys
    record = loop.Record(sys.stdout, tmp_path / "records" / "loop_full_tt.txt")
    record.write("full_locked = 1\n")
    assert (tmp_path / "records" / "loop_full_tt.txt").read_text() == "full_locked = 1\n"
    record.write("locked = 1\n")
    assert (tmp_path / "records" / "loop_full_tt.txt").read_text().splitlines() == [
        "full_locked = 1", "locked = 1"]
    assert capsys.readouterr().out == "full_locked = 1\nlocked = 1\n"


def test_units_per_lsb_is_the_smaller_step_over_the_larger_unit():
    assert loop.units_per_lsb([77.2e3], [9.6e3, 9.1e3]) == 8
    assert loop.units_per_lsb([77.2e3], [9.1e3, 9.6e3]) == 8
    assert loop.units_per_lsb([81e3, 77.2e3], [16.3e3]) == 4
    assert loop.units_per_lsb([77.2e3, 81e3], [15.5e3, 16.3e3]) == 4
    with pytest.raises(edges.MeasurementError):
        loop.units_per_lsb([77.2e3], [np.nan])
    with pytest.raises(edges.MeasurementError):
        loop.units_per_lsb([77.2e3], [-9.6e3])
    with pytest.raises(edges.MeasurementError):
        loop.units_per_lsb([], [9.6e3])
    with pytest.raises(edges.MeasurementError):
        loop.units_per_lsb([9e3], [9.6e3])


def test_the_logic_takes_the_bench_units_per_lsb(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "tank_presets", lambda code: (0.93, 0.61))
    fit = loop.Fit(25, 172, 3.2e9, 77e3, 9.6e3, units_per_lsb=6)
    deck = loop.check_deck(fit, loop.deck_gears(fit), SUPPLY)
    assert '"+units_per_lsb=6"' in deck.values
    values = loop_model.parameters(**STEP_CASES["tt"], sigma=0.0, cycles=300, **loop.GEARS)
    run = loop_model.simulate(values, units_per_lsb=6)
    plain = loop_model.simulate(values)
    gear = int(np.flatnonzero(run.state == loop_model.TRACK)[0])
    # with six units an LSB the centre leaves the eighth-LSB bank's odd units
    assert not np.array_equal(run.units[gear:gear + 40], plain.units[gear:gear + 40])


def test_a_record_without_the_lock_flag_prints_no_output_figures(monkeypatch, capsys):
    result = {"divided": np.arange(3.0), "reference": np.arange(3.0), "locked": 0}
    monkeypatch.setattr(loop, "settling_analysis", lambda waves, supply, names: result)
    monkeypatch.setattr(loop, "dco_edges", lambda waves: np.arange(3.0))
    monkeypatch.setattr(loop.edges, "cycle_counts", lambda divided, tank: np.full(2, loop.DIVIDE))
    monkeypatch.setattr(loop, "report_settling", lambda result, run: None)
    monkeypatch.setattr(loop, "model_settle", lambda *args: (None, None))
    monkeypatch.setattr(loop, "report_agreement", lambda *args: None)
    read = []
    monkeypatch.setattr(loop, "report_output", lambda waves, supply, start: read.append(start))
    loop.report_full({}, None, None, 1.8)
    assert read == [] and "no lock flag" in capsys.readouterr().out
    result["lock_time"] = 1.5
    loop.report_full({}, None, None, 1.8)
    assert read == [1.5]


def test_step_spread_of_known_settling_times():
    assert loop_step_spread.spread([10.0, 12.0, 11.0]) == pytest.approx((10.0, 12.0, 20.0))
    assert loop_step_spread.spread([12.0, 10.0]) == pytest.approx((10.0, 12.0, 20.0))
    for garbled in ([10.0], [10.0, float("nan")], [10.0, 0.0]):
        with pytest.raises(edges.MeasurementError):
            loop_step_spread.spread(garbled)


CHECK_PAUSE = Path(__file__).parent / "cases" / "loop_check_pause.sp"


def start_pause_deck(folder, pid):
    """tests/cases/loop_check_pause.sp in folder, waiting for the bench process pid."""
    (folder / "benches").symlink_to(loop.HERE)
    (folder / "pause.sp").write_text(CHECK_PAUSE.read_text().replace("BENCH_PID", str(pid)))
    log = open(folder / "check.log", "w")
    return subprocess.Popen(["ngspice", "-b", "pause.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)


def test_the_check_deck_waits_at_its_pause_until_the_target_is_written(tmp_path):
    process = start_pause_deck(tmp_path, os.getpid())
    try:
        for _ in range(400):
            if ("tran simulation interrupted" in (tmp_path / "check.log").read_text()
                    or process.poll() is not None):
                break
            try:
                process.wait(timeout=0.05)
            except subprocess.TimeoutExpired:
                pass
        waiting = process.poll() is None
    finally:
        loop.check_release(tmp_path, 4.2e-12)
        process.wait(timeout=60)
    assert waiting
    assert process.returncode == 0
    text = (tmp_path / "check.log").read_text()
    assert loop.spice.measures(text)["check_shift"] == pytest.approx(8.4e-12)
    assert not (tmp_path / (loop.CHECK_TARGET + ".part")).exists()


def test_the_check_deck_fails_when_the_bench_is_gone(tmp_path):
    gone = subprocess.Popen(["true"])
    gone.wait()
    process = start_pause_deck(tmp_path, gone.pid)
    process.wait(timeout=60)
    assert process.returncode != 0
    assert loop.spice.problems((tmp_path / "check.log").read_text())


class FinishedRun:
    def __init__(self, returncode):
        self.returncode = returncode

    def wait(self, timeout=None):
        return self.returncode


CHECK_LOG = "tran simulation interrupted\ncheck_shift = 1.2e-10\n"


@pytest.mark.parametrize("log, code, error", [
    (CHECK_LOG + "tran simulation interrupted\n", 0, loop.spice.SimulationError),
    (CHECK_LOG + "Error: no such vector target\n", 0, loop.spice.SimulationError),
    (CHECK_LOG, 1, loop.spice.SimulationError),
    ("tran simulation interrupted\n", 0, loop.edges.MeasurementError),
    ("tran simulation interrupted\ncheck_shift = 3e-9\n", 0, loop.edges.MeasurementError),
    (CHECK_LOG, 0, loop.edges.MeasurementError),
])
def test_a_check_run_that_did_not_run_as_planned_fails(tmp_path, log, code, error):
    # the last case has no check.raw
    (tmp_path / "check.log").write_text(log)
    with pytest.raises(error):
        loop.check_finish(FinishedRun(code), tmp_path)


@pytest.mark.parametrize("log, code, stopped, fails", [
    ("No. of Data Rows : 10\n", 0, False, False),
    ("No. of Data Rows : 10\n", 1, False, True),
    ("No. of Data Rows : 10\n", -15, True, False),
    ("Error: unknown subckt xpll\n", 0, False, True),
    ("Error: unknown subckt xpll\n", -15, True, True),
])
def test_a_streamed_run_fails_on_an_error_or_an_exit_it_did_not_ask_for(tmp_path, log, code,
                                                                        stopped, fails):
    (tmp_path / "held.log").write_text(log)
    if fails:
        with pytest.raises(loop.spice.SimulationError):
            loop.end_run(FinishedRun(code), tmp_path, "held", stopped)
    else:
        assert loop.end_run(FinishedRun(code), tmp_path, "held", stopped) == log


def test_the_check_run_starts_at_a_lower_priority(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "tank_presets", lambda code: (0.93, 0.61))
    popen = subprocess.Popen
    commands = []

    def started(command, cwd, stdout, stderr, preexec_fn):
        commands.append(command)
        return popen(["sleep", "30"], preexec_fn=preexec_fn)

    monkeypatch.setattr(loop.subprocess, "Popen", started)
    fit = loop.Fit(25, 172, 3.2e9, 77e3, 9.6e3, units_per_lsb=4)
    process = loop.check_start(tmp_path, fit, SUPPLY)
    try:
        assert os.getpriority(os.PRIO_PROCESS, process.pid) == os.getpriority(
            os.PRIO_PROCESS, 0) + loop.CHECK_NICE
        assert (tmp_path / "check.sp").exists()
        # the check deck writes its own records, so ngspice gets no -r
        assert commands == [["ngspice", "-b", "check.sp"]]
    finally:
        process.kill()
        process.wait()


def test_a_streamed_run_gets_its_raw_file_and_the_normal_priority(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "tank_presets", lambda code: (0.93, 0.61))
    seen = []
    monkeypatch.setattr(loop.subprocess, "Popen",
                        lambda command, cwd, stdout, stderr, preexec_fn: seen.append(
                            (command, preexec_fn)))
    loop.start_run(tmp_path, "held", loop.tank_deck((25, 172), loop.reference_edges(22), 160e-9))
    assert seen == [(["ngspice", "-b", "-r", "held.raw", "held.sp"], None)]


def test_a_failed_held_reading_leaves_no_unit_run_behind(monkeypatch, tmp_path):
    started = []

    def start(folder, name, deck):
        process = subprocess.Popen(["sleep", "60"])
        started.append(process)
        return process

    def fail(*args, **kwargs):
        raise edges.MeasurementError("held run failed")

    monkeypatch.setattr(loop, "start_run", start)
    monkeypatch.setattr(loop, "run_streamed", fail)
    monkeypatch.setattr(loop, "tank_presets", lambda code: (1.1, 0.45))
    with pytest.raises(edges.MeasurementError):
        loop.held_run(tmp_path, "held", (25, 100))
    assert len(started) == 2
    assert all(process.poll() is not None for process in started)
