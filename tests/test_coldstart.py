import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import coldstart
from model.coldstart import ColdRun, cold_start, lock_time_us, worst_cold_start
from model.filter import ACQUIRE, SEARCH, SEARCH_READ, START, START_CYCLES, TRACK
from model.plant import load

CASES = Path(__file__).parent / "cases"

# 3.513 GHz less 10 MHz a band: band 31 at 3.203 GHz and band 32 at 3.193 GHz
LINEAR = CASES / "coldstart_linear.json"


def test_search_path_and_time_base():
    # d8 counts f * 0.64 us within one: 2043.5 in band 32 (slow, bit 5 cleared), 2146 in band
    # 16, 2095 in 24, 2069 in 28, 2056 in 30 and 2050 in 31 (fast, bits kept), then 2043.5 in
    # 32 for the seventh count, at least 4 from 2048 against at most 2, so band 31 is kept
    run = cold_start(load(LINEAR), start_error=0.0, seed=1)
    assert run.bands == [32, 16, 24, 28, 30, 31, 32, 31]

    # start, seven counts of SEARCH_READ + 2 cycles (the read, then the step on the next edge),
    # then acquisition on the handover edge
    changes = np.flatnonzero(np.diff(run.state)) + 1
    states = [int(run.state[cycle]) for cycle in changes]
    assert states == [START, SEARCH, ACQUIRE, TRACK]
    assert changes[1] - run.release == START_CYCLES
    assert changes[2] - changes[1] == 7 * (SEARCH_READ + 2) + 1

    search_us = (START_CYCLES + 7 * (SEARCH_READ + 2)) * 1e-2
    assert search_us < run.lock_time_us < search_us + 8
    assert abs(run.integral_error[-1]) < 1 and abs(run.phase_error[-1]) < 5e-12


def test_bias_error_reaches_the_plant():
    # held 10 MHz fast, one band of the linear set, so the search keeps band 32 in place of 31
    dco = load(LINEAR)
    held = {"bias_pulse": 1.0}
    assert cold_start(dco, 0.0, 1, bias_offset=0.0, **held).bands == [32, 16, 24, 28, 30, 31,
                                                                       32, 31]
    assert cold_start(dco, 0.0, 1, bias_offset=10e6, **held).bands[-1] == 32
    with pytest.raises(ValueError):
        cold_start(dco, 0.0, 1, bias_offset="10e6")


def test_lock_time_of_the_linear_set():
    time = lock_time_us(json.loads(LINEAR.read_text()), start_errors=(0.0, 0.6e-9))
    assert 39.2 < time < coldstart.LIMIT_US
    assert lock_time_us(str(LINEAR), start_errors=(0.0, 0.6e-9)) == time


def test_no_band_reaches_the_target():
    run = worst_cold_start(load(CASES / "logic_plant_high.json"), start_errors=(0.0,))
    assert run.lock_time_us == math.inf
    assert run.bands[:6] == [32, 48, 56, 60, 62, 63]


def stand_in(lock_cycles):
    runs = iter(lock_cycles)

    def run(dco, start_error, seed):
        cycle = next(runs)
        return ColdRun(start_error, 1, [], np.zeros(1), np.zeros(1), np.zeros(1), np.zeros(1),
                       cycle)
    return run


@pytest.mark.parametrize("cycles, worst_error", [((4001, 4501, None), 3e-10),
                                                   ((4501, 4001, 4100), 0.0)])
def test_worst_start_in_both_orders(monkeypatch, cycles, worst_error):
    monkeypatch.setattr(coldstart, "cold_start", stand_in(cycles))
    run = worst_cold_start(load(LINEAR), start_errors=(0.0, 1e-10, 3e-10))
    expected = math.inf if None in cycles else 45.0
    assert run.lock_time_us == pytest.approx(expected)
    assert run.start_error == worst_error


def test_garbled_parameter_set_fails():
    values = json.loads(LINEAR.read_text())
    values["band_frequency_hz"] = values["band_frequency_hz"][::-1]
    with pytest.raises(ValueError):
        lock_time_us(values)
    with pytest.raises(ValueError):
        lock_time_us({"band": 31})
    with pytest.raises(ValueError):
        lock_time_us(json.loads(LINEAR.read_text()), start_errors=())


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert coldstart.main([str(tmp_path / "parameters.json")]) == 1
    assert "error" in capsys.readouterr().err
