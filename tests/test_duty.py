import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("name, expected", [("duty_trapezoid_40.txt", 0.40),
                                            ("duty_trapezoid_60.txt", 0.60)])
def test_known_duty(name, expected):
    value, period = duty.measure(CASES / name, vdd=1.8, settle=2e-9)
    assert value == pytest.approx(expected, abs=1e-3)
    assert period == pytest.approx(1e-9, rel=1e-3)


def test_period_doubled():
    value, period = duty.measure(CASES / "duty_trapezoid_40_2ns.txt", vdd=1.8, settle=2e-9)
    assert period == pytest.approx(2e-9, rel=1e-3)
    assert value == pytest.approx(0.40, abs=1e-3)


def test_threshold_moves_crossings():
    # 50 ps edges from 0 to 1.8 V: at 0.45 V both crossings sit 12.5 ps from the corners
    value, _ = duty.measure(CASES / "duty_trapezoid_40.txt", threshold=0.45, settle=2e-9)
    assert value == pytest.approx(0.425, abs=1e-3)


def test_settle_drops_start():
    time = np.linspace(0, 10e-9, 20001)
    square = np.where(np.mod(time, 1e-9) < 0.5e-9, 1.8, 0.0)
    square[time < 4e-9] = np.where(np.mod(time[time < 4e-9], 1e-9) < 0.2e-9, 1.8, 0.0)
    value, _ = duty.duty_cycle(time, square, 0.9, settle=4e-9)
    assert value == pytest.approx(0.5, abs=2e-3)
    early, _ = duty.duty_cycle(time, square, 0.9, settle=0.0)
    assert early < 0.45


@pytest.mark.parametrize("name", ["duty_missing.txt", "duty_empty.txt", "duty_garbled.txt",
                                  "duty_one_column.txt"])
def test_bad_file_raises(name):
    with pytest.raises(duty.DutyError):
        duty.measure(CASES / name)


def test_too_few_cycles_raises():
    with pytest.raises(duty.DutyError):
        duty.measure(CASES / "duty_trapezoid_40.txt", settle=10e-9)


def test_command_line_fails_loudly(capsys):
    assert duty.main([str(CASES / "duty_garbled.txt")]) == 1
    assert capsys.readouterr().err.startswith("error")
    assert duty.main([str(CASES / "duty_trapezoid_60.txt"), "--settle", "2e-9", "--name", "x"]) == 0
    assert "duty_x = 60.0" in capsys.readouterr().out


def test_activity_counts_toggles():
    time, voltage = duty.load(CASES / "duty_trapezoid_40.txt")
    count, mean, lowest, highest = duty.activity(time, voltage, 0.36, 1.44, 2e-9, 5e-9)
    assert count == 6
    assert mean == pytest.approx(0.72, abs=0.01)
    assert (lowest, highest) == pytest.approx((0.0, 1.8), abs=1e-6)
    assert duty.activity(time, voltage, 0.36, 1.44, 2e-9, 4e-9)[0] == 4


def test_activity_still_and_ripple():
    time = np.linspace(0, 20e-9, 40001)
    still = np.zeros_like(time)
    assert duty.activity(time, still, 0.36, 1.44, 5e-9, 20e-9) == (0, 0.0, 0.0, 0.0)
    ripple = 0.9 + 0.4 * np.sin(2 * np.pi * 1e9 * time)
    assert duty.activity(time, ripple, 0.36, 1.44, 5e-9, 20e-9)[0] == 0
    swing = 0.9 + 0.8 * np.sin(2 * np.pi * 1e9 * time)
    # fifteen periods from a zero crossing: fifteen highs and fifteen lows
    assert duty.activity(time, swing, 0.36, 1.44, 5e-9, 20e-9)[0] == 29
    count, mean, _, _ = duty.activity(time, 1.8 - still, 0.36, 1.44, 5e-9, 20e-9)
    assert (count, mean) == (0, pytest.approx(1.8))


@pytest.mark.parametrize("low, high, start, stop", [(1.44, 0.36, 2e-9, 5e-9),
                                                    (0.36, 1.44, 5e-9, 2e-9),
                                                    (0.36, 1.44, 2e-9, 50e-9)])
def test_activity_bad_window_raises(low, high, start, stop):
    time, voltage = duty.load(CASES / "duty_trapezoid_40.txt")
    with pytest.raises(duty.DutyError):
        duty.activity(time, voltage, low, high, start, stop)


def test_activity_command_line(capsys):
    assert duty.main([str(CASES / "duty_missing.txt"), "--activity", "0", "1e-9"]) == 1
    assert capsys.readouterr().err.startswith("error")
    assert duty.main([str(CASES / "duty_garbled.txt"), "--activity", "0", "1e-9"]) == 1
    assert capsys.readouterr().err.startswith("error")
    assert duty.main([str(CASES / "duty_trapezoid_40.txt"), "--activity", "2e-9", "5e-9",
                      "--name", "x"]) == 0
    printed = capsys.readouterr().out
    assert "toggles_x = 6" in printed
    assert "duty_x" not in printed
