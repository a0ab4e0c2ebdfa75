import math
from pathlib import Path

import numpy as np
import pytest

from model import loop
from model.filter import ACQUIRE, TRACK, LoopFilter
from model.loop import (DIVIDE, REFERENCE, TARGET, Outcome, Summary, bandwidth, divided_edge,
                        first_inside, linear_dco, parameters, simulate, summarize,
                        tracking_gain, worst)

CASES = Path(__file__).parent / "cases"

BASE = dict(fine_step=74e3, unit_step=8.5e3, balance=42e-12, sigma=0.0, start_error=100e-12)


def run(**values):
    return simulate(parameters(**{**BASE, **values}))


# limit cycle of a proportional-only loop

def test_limit_cycle_of_fixed_proportional_step():
    beta = 8
    swing = beta * BASE["fine_step"]

    # Start the tank where the codes 128 +- beta give periods T + delta and T - delta exactly,
    # so the cycle does not drift.
    start = (TARGET + math.sqrt(TARGET ** 2 + 4 * swing ** 2)) / 2
    delta = DIVIDE / (start - swing) - REFERENCE
    assert REFERENCE - DIVIDE / (start + swing) == pytest.approx(delta, rel=1e-9, abs=0)

    # alpha 15 makes the integral step 4096 >> 15 = 0, and a window of 32768 cycles never ends
    result = run(alpha_acq=15, beta_acq=beta, window=15, threshold=0, cycles=400,
                 start_error=10e-12, start_frequency_error=start - TARGET)
    assert np.all(result.state == ACQUIRE)
    assert set(result.fine[2:]) == {128 - beta, 128 + beta}

    # With one cycle of latency the decisions run three early, three late, and each step
    # lasts a whole period except the share rho of the period before the code update. The
    # cycle creeps by about 2 fs a period, because rho depends on the edge error itself.
    tail = result.phase_error[200:]
    rho = (0.4e-9 - BASE["balance"]) / REFERENCE
    assert np.max(np.abs(tail[6:] - tail[:-6])) < 0.01 * delta
    for shift in range(1, 6):
        assert np.max(np.abs(tail[shift:] - tail[:-shift])) > 0.8 * delta
    assert np.ptp(tail[-6:]) == pytest.approx((3 - 2 * rho) * delta, rel=2e-3, abs=0)
    assert np.sum(result.decision[200:260] == 1) == 30


def test_integral_ramp_after_frequency_step():
    # DCO 2 MHz fast, no proportional step: every decision is early and the code climbs
    result = run(alpha_acq=3, beta_acq=0, window=15, threshold=0, cycles=160,
                 start_error=-20e-12, start_frequency_error=2e6)
    cycles = np.arange(1, 161)
    assert np.all(result.decision[1:] == 1)
    assert np.array_equal(result.fine[1:], 128 + (cycles - 1) // 8)
    slope = np.polyfit(cycles, result.fine[1:], 1)[0]
    assert slope == pytest.approx(2 ** -3, rel=0.05)


def test_swapped_detector_runs_away():
    right = run(sigma=0.1e-12, cycles=2500)
    swapped = run(sigma=0.1e-12, cycles=1500, swap_detector=True)

    assert summarize(right).verdict
    assert np.max(np.abs(right.phase_error[-32:])) < 5e-12
    assert swapped.slip_cycle is not None
    assert not summarize(swapped).verdict
    assert abs(swapped.phase_error[-1]) >= REFERENCE / 2
    assert np.all(np.abs(swapped.phase_error[40:swapped.slip_cycle])
                  > BASE["start_error"])


# divided period

def test_divided_period_at_fixed_code():
    assert divided_edge(3e-6, 3.2e9, []) == pytest.approx(3e-6 + 10e-9, abs=1e-21)
    assert divided_edge(0.0, 3.21e9, []) == pytest.approx(32 / 3.21e9, rel=1e-15, abs=0)
    assert divided_edge(0.0, 3.2e9, [(11e-9, 1e9)]) == pytest.approx(10e-9, rel=1e-15, abs=0)


def test_divided_period_across_code_change():
    # 1.28 cycles at 3.2 GHz before the change, then 30.72 cycles at 3.201 GHz
    edge = divided_edge(0.0, 3.2e9, [(0.4e-9, 3.201e9), (10.4e-9, 1e9)])
    assert edge == pytest.approx(9.997000937207123e-9, abs=1e-22)

    with pytest.raises(ValueError):
        divided_edge(1e-9, 3.2e9, [(0.4e-9, 3.201e9)])


def test_model_applies_codes_at_update_delay():
    result = run(sigma=0.1e-12, cycles=300)
    dco = linear_dco(result.parameters)
    checked = 0
    for n in range(2, result.cycles - 1):
        edge = n * REFERENCE + result.edge_error[n]
        update = n * REFERENCE + 0.4e-9
        before = dco(result.fine[n - 1], result.units[n - 1])
        after = dco(result.fine[n], result.units[n])
        if before == after or edge >= update:
            continue
        cycles_before = before * (update - edge)
        expected = update + (DIVIDE - cycles_before) / after
        assert (n + 1) * REFERENCE + result.edge_error[n + 1] == pytest.approx(expected,
                                                                               abs=1e-18)
        checked += 1
    assert checked > 100


def test_first_divided_edges():
    result = run(start_error=150e-12, start_frequency_error=1e6, cycles=10)
    assert np.isnan(result.edge_error[0])
    assert result.edge_error[1] == pytest.approx(192e-12, abs=1e-18)
    assert result.edge_error[2] - result.edge_error[1] == pytest.approx(
        DIVIDE / (TARGET + 1e6) - REFERENCE, abs=1e-18)
    assert result.fine[0] == result.fine[1] == 128
    assert result.decision[1] == 0


def test_decisions_with_divider_held_are_discarded():
    high = run(sigma=0.1e-12, cycles=300, held_decision=1)
    low = run(sigma=0.1e-12, cycles=300, held_decision=0)
    assert np.array_equal(high.edge_error[1:], low.edge_error[1:])
    assert np.array_equal(high.fine, low.fine)
    assert high.fine[1] == 128 and high.units[1] == 1


# lock figures

def test_default_gears_lock_and_change_gear():
    result = run(sigma=0.1e-12, cycles=2500)
    summary = summarize(result)
    assert summary.verdict
    assert summary.lock_flag_cycle is not None
    assert result.state[summary.lock_flag_cycle] == TRACK
    assert summary.lock_cycle is not None
    assert abs(summary.gear_error_lsb) < 1


def synthetic(decisions, errors):
    size = len(decisions)
    p = parameters(**BASE)
    return loop.Run(p, np.asarray(errors, dtype=float), np.asarray(decisions, dtype=np.int8),
                    np.full(size, 128), np.ones(size, dtype=np.int8),
                    np.full(size, TRACK, dtype=np.int8), np.ones(size, dtype=bool),
                    np.zeros(size), np.zeros(size))


@pytest.mark.parametrize("early, pkpk, verdict", [
    (8, 39e-12, True), (24, 39e-12, True), (7, 39e-12, False), (25, 39e-12, False),
    (16, 40e-12, False)])
def test_lock_verdict(early, pkpk, verdict):
    decisions = [1] * early + [0] * (32 - early)
    errors = np.full(32, 42e-12)
    errors[5] += pkpk
    summary = summarize(synthetic([-1] * 10 + decisions, [np.nan] + [42e-12] * 9 + list(errors)))
    assert summary.early_count == early
    assert summary.pkpk == pytest.approx(pkpk, rel=1e-9, abs=0)
    assert summary.verdict is verdict


def test_short_record_has_no_verdict():
    summary = summarize(synthetic([1, 0] * 10, [42e-12] * 20))
    assert summary.pkpk == math.inf
    assert not summary.verdict


def test_first_inside():
    assert first_inside([False, True, False, True, True]) == 3
    assert first_inside([True, True]) == 0
    assert first_inside([True, False]) is None
    with pytest.raises(ValueError):
        first_inside([])


def outcome(total, error):
    summary = Summary(100, error, 50, total, 16, 16, 1e-12, True, 10, None)
    return Outcome(74e3, 8.5e3, total * 1e-12, 0.0, 64, 0.6, summary)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_largest_in_both_orders(order):
    items = [outcome(300, 0.1), outcome(700, -0.4), outcome(500, 0.2)][::order]
    assert worst(items, lambda item: item.total).total == 700
    assert worst(items, lambda item: item.gear_error).summary.gear_error_lsb == -0.4
    with pytest.raises(ValueError):
        worst([], lambda item: item)


# linearised tracking gear

def test_tracking_gain_and_bandwidth():
    gain = tracking_gain(8.5e3, 1, 0.1e-12)
    assert gain == pytest.approx(10e-9 * 8.5e3 / 3.2e9 * math.sqrt(2 / math.pi) / 0.1e-12,
                                 rel=1e-3)
    assert tracking_gain(8.5e3, 4, 0.1e-12) == gain
    assert bandwidth(0.10) == pytest.approx(1.90e6, rel=0.01)
    assert bandwidth(0.18) == pytest.approx(4.18e6, rel=0.01)
    assert bandwidth(0.26) == pytest.approx(7.87e6, rel=0.01)
    with pytest.raises(ValueError):
        tracking_gain(8.5e3, 1, 0.0)
    with pytest.raises(ValueError):
        bandwidth(0.0)


# parameters

@pytest.mark.parametrize("change", [
    dict(fine_step=-74e3), dict(unit_step=0.0), dict(balance=float("nan")),
    dict(sigma=-1e-13), dict(start_error=float("inf")), dict(fine_step="74e3"),
    dict(beta_acq=32), dict(alpha_acq=2.0), dict(swap_detector=1), dict(update_delay=6e-9),
    dict(start_error=5e-9), dict(cycles=1), dict(held_decision=2), dict(sigma=True),
    dict(fine_stepp=74e3)])
def test_bad_parameters_fail(change):
    with pytest.raises(ValueError):
        parameters(**{**BASE, **change})


@pytest.mark.parametrize("name", ["fine_step", "unit_step", "balance", "sigma", "start_error"])
def test_missing_parameters_fail(name):
    values = dict(BASE)
    del values[name]
    with pytest.raises(ValueError):
        parameters(**values)


def arguments(**values):
    line = ["run"]
    for name, value in {**BASE, **values}.items():
        line += ["--" + name.replace("_", "-"), str(value)]
    return line


def test_command_runs_and_writes_record(tmp_path, capsys):
    record = tmp_path / "record.txt"
    assert loop.main(arguments(sigma=0.1e-12, cycles=2500) + ["--record", str(record)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["locked"] == "1"
    rows = record.read_text().splitlines()
    assert rows[0].split()[:2] == ["cycle", "edge_error_ps"]
    assert len(rows) == 2502


@pytest.mark.parametrize("line", [
    arguments(fine_step=-74e3), arguments(balance="nan"),
    ["run", "--fine-step", "74e3", "--unit-step", "8.5e3", "--balance", "42e-12",
     "--sigma", "0"],
    ["run", "--parameters", str(CASES / "loop_model_garbled.json")],
    ["run", "--parameters", str(CASES / "loop_model_unknown.json")],
    ["run", "--parameters", str(CASES / "loop_model_missing.json")],
    ["choose", "--parameters", str(CASES / "loop_model_unknown.json")],
    ["choose", "--sigma", "0.1e-12"]])
def test_command_fails_on_bad_input(line, capsys):
    assert loop.main(line) != 0
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("line", [["run", "--fine-step", "fast"], ["walk"],
                                  ["run", "--cyclez", "5"]])
def test_command_rejects_garbled_options(line):
    with pytest.raises(SystemExit) as raised:
        loop.main(line)
    assert raised.value.code != 0


def test_command_reads_parameter_file(capsys):
    assert loop.main(["run", "--parameters", str(CASES / "loop_model_tt.json")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["locked"] == "1"
    assert printed["lock_flag_cycle"] != "none"


def test_model_defaults_are_the_logic_reset_values():
    reset = LoopFilter()
    defaults = loop.Parameters(fine_step=1.0, unit_step=1.0, balance=0.0, sigma=0.0,
                               start_error=0.0)
    for name in ("alpha_acq", "beta_acq", "alpha_trk", "beta_trk", "window", "threshold"):
        assert getattr(defaults, name) == getattr(reset, name), name
