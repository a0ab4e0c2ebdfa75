import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# a mutated copy of the logic can be checked by pointing this at it
SOURCE = Path(os.environ.get("PLL_CTRL_SOURCE", ROOT / "rtl" / "pll_ctrl.sv"))

# case name: signs file, expected rows
FILES = {
    "main": ("filter_signs.txt", "filter_codes.txt"),
    "quarter0": ("filter_quarter0_signs.txt", "filter_quarter0_codes.txt"),
    "quarter1": ("filter_quarter1_signs.txt", "filter_quarter1_codes.txt"),
    "quarter2": ("filter_quarter2_signs.txt", "filter_quarter2_codes.txt"),
    "quarter3": ("filter_quarter3_signs.txt", "filter_quarter3_codes.txt"),
    "hold": ("filter_hold_signs.txt", "filter_hold_codes.txt"),
    "clamp": ("filter_clamp_signs.txt", "filter_clamp_codes.txt"),
    "restart": ("filter_restart_signs.txt", "filter_restart_codes.txt"),
    "stages16": ("filter_stages16_signs.txt", "filter_stages16_codes.txt"),
    "stages5": ("filter_stages5_signs.txt", "filter_stages5_codes.txt"),
    "stage_restart": ("filter_stage_restart_signs.txt", "filter_stage_restart_codes.txt"),
    "step_floor": ("filter_step_floor_signs.txt", "filter_step_floor_codes.txt"),
    "no_integral": ("filter_no_integral_signs.txt", "filter_no_integral_codes.txt"),
}
ROW_WORDS = 8


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def compile_bench(folder):
    binary = folder / "filter_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(SOURCE),
                    str(CASES / "filter_tb.sv")], check=True, capture_output=True, text=True,
                   timeout=120)
    return binary


def simulate(folder, signs):
    binary = compile_bench(folder)
    return subprocess.run([tool("vvp"), "-n", str(binary), f"+signs={signs}"],
                          capture_output=True, text=True, timeout=120)


def parse(text):
    rows, figures = [], {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["row"]:
            if len(words) != ROW_WORDS + 1:
                raise ValueError(f"unparsed row: {line!r}")
            rows.append(words[1:])
        elif len(words) == 3 and words[1] == "=":
            figures[words[0]] = int(words[2])
    return rows, figures


def expected_rows(name):
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            words = line.split()
            assert len(words) == ROW_WORDS, f"bad line in {name}: {line!r}"
            rows.append(words)
    return rows


def normalise(row):
    cycle, sign, coarse, fine, prop, state, locked, div_rst_n = row
    return [int(cycle), sign, int(coarse), int(fine), int(prop, 16), int(state), int(locked),
            int(div_rst_n)]


@pytest.fixture(scope="module", params=sorted(FILES))
def case(request, tmp_path_factory):
    signs, codes = FILES[request.param]
    folder = tmp_path_factory.mktemp(f"filter_{request.param}")
    result = simulate(folder, CASES / signs)
    assert result.returncode == 0, result.stdout + result.stderr
    rows, figures = parse(result.stdout)
    return request.param, rows, figures, expected_rows(codes)


def test_codes_follow_hand_worked_sequence(case):
    _, rows, _, expected = case
    assert len(rows) == len(expected), f"{len(rows)} rows printed, {len(expected)} expected"
    for got, want in zip(rows, expected):
        assert normalise(got) == normalise(want), f"cycle {want[0]}: got {got}, expected {want}"


def test_bench_checks_pass(case):
    _, _, figures, _ = case
    assert figures.get("failures") == 0, figures


def test_no_unknown_output_after_reset(case):
    _, _, figures, _ = case
    assert figures.get("reset_unknown_bits") == 0, figures


def test_divider_released_on_warm_start_edge(case):
    _, rows, _, _ = case
    before, entry = normalise(rows[0]), normalise(rows[1])
    assert (before[5], before[7]) == (0, 0), rows[0]
    assert (entry[5], entry[7]) == (3, 1), rows[1]
    assert all(normalise(row)[7] == int(normalise(row)[5] in (3, 4)) for row in rows)


def test_first_decision_is_discarded(case):
    _, rows, _, _ = case
    entry, first = normalise(rows[1]), normalise(rows[2])
    assert first[0] == 1 and first[2:5] == entry[2:5], rows[1:3]


def test_prop_is_thermometer(case):
    _, rows, _, _ = case
    for row in rows:
        units = normalise(row)[4]
        assert units & (units + 1) == 0, row


def manual_codes(name):
    for line in (CASES / name).read_text().splitlines():
        words = line.split()
        if words[:1] == ["setup"]:
            word = int(words[4], 16)
            return [word & 63, word >> 6 & 255, 0x01]
    raise ValueError(f"{name} has no setup line")


def test_warm_start_begins_at_manual_codes(case):
    name, rows, _, _ = case
    manual = manual_codes(FILES[name][0])
    before, first = normalise(rows[0]), normalise(rows[1])
    assert before[2:5] == manual and before[5] == 0
    assert first[2:5] == manual and first[5] == 3


def test_missing_signs_file_fails(tmp_path):
    result = simulate(tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0


def test_garbled_signs_file_fails(tmp_path):
    signs = tmp_path / "signs.txt"
    signs.write_text("setup 0082 0023 0023 0315 0007\n0 1 x 1\n")
    result = simulate(tmp_path, signs)
    assert result.returncode != 0
    assert "unreadable token 'x' after cycle 2" in result.stdout + result.stderr


def test_signs_without_setup_fail(tmp_path):
    signs = tmp_path / "signs.txt"
    signs.write_text("0 1 0 1\n")
    result = simulate(tmp_path, signs)
    assert result.returncode != 0
    assert "setup" in result.stdout + result.stderr


def test_garbled_setup_fails(tmp_path):
    signs = tmp_path / "signs.txt"
    signs.write_text("setup 0082 0023 00x3 0315 0007\n0 1\n")
    result = simulate(tmp_path, signs)
    assert result.returncode != 0
    assert "bad setup word" in result.stdout + result.stderr


def test_trailing_control_write_fails(tmp_path):
    signs = tmp_path / "signs.txt"
    signs.write_text("setup 0082 0023 0023 0315 0007\n0 1\nhold\n")
    result = simulate(tmp_path, signs)
    assert result.returncode != 0


def test_garbled_row_is_not_parsed():
    with pytest.raises(ValueError):
        parse("row 3 1 21 9 0f 3 0\n")
