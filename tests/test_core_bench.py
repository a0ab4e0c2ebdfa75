import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import core  # noqa: E402
import dco  # noqa: E402


def logged(monkeypatch, text):
    monkeypatch.setattr(core.spice, "run", lambda path, folder, timeout=0: text)


def test_current_and_swing_are_read_from_the_log(monkeypatch, tmp_path):
    logged(monkeypatch, "isupply = -4.86e-03\nswing = 1.48\ncurrent_ma = 4.86\nswing = 1.482\n")
    current, swing = core.supply_current(tmp_path)
    assert current == pytest.approx(4.86) and swing == pytest.approx(1.482)


@pytest.mark.parametrize("text, message", [
    ("swing = 1.48\n", "no current_ma"),
    ("current_ma = 4.86\n", "no swing"),
    ("current_ma = 0.21\nswing = 0.01\n", "did not oscillate"),
    ("current_ma = -4.86\nswing = 1.5\n", "did not oscillate"),
])
def test_missing_or_dead_oscillator_fails(monkeypatch, tmp_path, text, message):
    logged(monkeypatch, text)
    with pytest.raises(dco.MeasurementError, match=message):
        core.supply_current(tmp_path)
