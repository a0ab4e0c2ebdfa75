import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import raw  # noqa: E402


def write(path, names, table, flags="real", extra=b""):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode()
    path.write_bytes(blob + np.asarray(table, dtype="<f8").tobytes() + extra)


def test_reads_known_vectors_by_name(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = np.stack([time, 2 * time, -time], axis=1)
    write(tmp_path / "run.raw", ["time", "v(a)", "v(B)"], table)
    found = raw.read(tmp_path / "run.raw", ["v(b)", "v(a)"])
    assert np.allclose(found["time"], time)
    assert np.allclose(found["v(a)"], 2 * time)
    assert np.allclose(found["v(b)"], -time)


def test_a_streamed_file_gives_its_whole_points(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = np.stack([time, time], axis=1)
    write(tmp_path / "run.raw", ["time", "v(a)"], table, extra=b"\x00" * 12)
    assert raw.read(tmp_path / "run.raw")["time"].size == 11


def test_missing_garbled_or_unsuitable_files_fail(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = np.stack([time, time], axis=1)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nVariables:\n")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "text.raw")
    write(tmp_path / "complex.raw", ["time", "v(a)"], table, flags="complex")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "complex.raw")
    write(tmp_path / "run.raw", ["time", "v(a)"], table)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "run.raw", ["v(b)"])
    backwards = table.copy()
    backwards[5, 0] = 0.0
    write(tmp_path / "back.raw", ["time", "v(a)"], backwards)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "back.raw")
    broken = table.copy()
    broken[3, 1] = np.nan
    write(tmp_path / "nan.raw", ["time", "v(a)"], broken)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "nan.raw")
