import os
import shutil
import subprocess
from pathlib import Path

import pytest

from model.filter import thermometer, track_beta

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
    assert (before[5], before[7]) == (1, 0), rows[0]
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
    """MANUAL's codes with one unit, and the units of the bank's centre at a whole integral."""
    for line in (CASES / name).read_text().splitlines():
        words = line.split()
        if words[:1] == ["setup"]:
            word, gear = int(words[4], 16), int(words[2], 16)
            beta = track_beta(gear >> 4 & 7, gear >> 7 & 15)
            return [word & 63, word >> 6 & 255, 0x01], thermometer(beta)
    raise ValueError(f"{name} has no setup line")


def test_warm_start_begins_at_manual_codes(case):
    name, rows, _, _ = case
    manual, centre = manual_codes(FILES[name][0])
    before, first = normalise(rows[0]), normalise(rows[1])
    assert before[2:5] == manual and before[5] == 1
    assert first[2:4] == manual[:2] and first[4] == centre and first[5] == 3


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


# sequencer cases: a cold start, the band search, band moves, the failures and loss of lock

SEQUENCES = ("sequence_cold", "sequence_search", "sequence_timeout", "sequence_bottom",
             "sequence_occupancy", "sequence_track", "sequence_clear", "sequence_relock",
             "sequence_warm_off", "sequence_track_move", "sequence_slip")
EVENT_WORDS = 10

# swapped signs and windows one cycle off, each applied to a copy of the logic
MUTATIONS = {
    "search_sign": ("search_fast   = d8_count > 13'", "search_fast   = d8_count < 13'"),
    "search_window_long": ("SEARCH_WINDOW = 512;", "SEARCH_WINDOW = 513;"),
    "search_window_short": ("SEARCH_WINDOW = 512;", "SEARCH_WINDOW = 511;"),
    "search_drain_short": ("SEARCH_DRAIN  = 4;", "SEARCH_DRAIN  = 3;"),
    "nearer_sign": ("search_error < first_error", "search_error > first_error"),
    "seventh_sign": ("!search_fast ? search_code - 6'd1", "!search_fast ? search_code + 6'd1"),
    "handover_kept": ("divider_run = !handover;", "divider_run = 1'b1;"),
    "start_long": ("START_CYCLES  = 200;", "START_CYCLES  = 201;"),
    "bias_short": ("BIAS_CYCLES   = 100;", "BIAS_CYCLES   = 99;"),
    "move_sign": ("coarse_q != 6'd63) ? coarse_q + 6'd1", "coarse_q != 6'd63) ? coarse_q - 6'd1"),
    "move_window_short": ("move_done       = move_window == 6'd63", "move_done       = move_window == 6'd62"),
    "move_limit": ("MOVE_LIMIT     = 2;", "MOVE_LIMIT     = 3;"),
    "moves_kept_at_lock": ("              moves_next       = 2'd0;", ""),
    "occupancy_low": ("MOVE_OCCUPANCY = 48;", "MOVE_OCCUPANCY = 47;"),
    "occupancy_high": ("MOVE_OCCUPANCY = 48;", "MOVE_OCCUPANCY = 49;"),
    "acquire_limit_long": ("ACQUIRE_LIMIT  = 2000;", "ACQUIRE_LIMIT  = 2001;"),
    "track_window_long": ("TRACK_WINDOW    = 256;", "TRACK_WINDOW    = 257;"),
    "gear_wait_short": ("GEAR_WAIT       = 64;", "GEAR_WAIT       = 63;"),
    "track_threshold_low": ("TRACK_THRESHOLD = 96;", "TRACK_THRESHOLD = 95;"),
    "track_run_short": ("TRACK_RUN_LIMIT = 64;", "TRACK_RUN_LIMIT = 63;"),
    "track_run_long": ("TRACK_RUN_LIMIT = 64;", "TRACK_RUN_LIMIT = 65;"),
    "loss_sign": ("if (detector_count && window_done && !window_passed) begin",
                  "if (detector_count && window_done && window_passed) begin"),
    "relock_search_lost": ("if (loss_timer != 17'd0) begin", "if (1'b0) begin"),
    "relock_long": ("RELOCK_CYCLES  = 100000;", "RELOCK_CYCLES  = 100001;"),
    "relock_endless": ("loss_timer != 17'(RELOCK_CYCLES))", "1'b1)"),
    "count_ignored": ("!run_too_long_next && count_passed", "!run_too_long_next"),
    "first_window_full": ("window_last + {15'd0, !first_window}", "window_last + 16'd1"),
    "count_one_sided": ("div_error == 16'hffff", "div_error == 16'h0002"),
    "reach_wide": ("REACH_COUNTS = 8;", "REACH_COUNTS = 9;"),
    "reach_sign": ("reach_band = reach_fast ? ((coarse_q == 6'd63)",
                   "reach_band = !reach_fast ? ((coarse_q == 6'd63)"),
    "move_count_short": ("timer == 11'(SEARCH_READ)) begin\n              count_next    = d8_count;",
                         "timer == 11'(SEARCH_READ - 1)) begin\n              count_next    = d8_count;"),
    "warm_from_off": ("if (ctrl_warm && state_q == STATE_MANUAL) begin", "if (ctrl_warm) begin"),
    "warm_start_skipped": ("if (timer == 11'(START_CYCLES - 1) && ctrl_warm) begin", "if (1'b0) begin"),
    "track_occupancy": ("TRACK_OCCUPANCY = 16;", "TRACK_OCCUPANCY = 48;"),
    "track_no_move": ("assign occupancy       = tracking ? 7'(TRACK_OCCUPANCY)",
                      "assign occupancy       = tracking ? 7'd127"),
    "count_sum_ignored": ("&& (tracking || count_held);", ";"),
    "slip_stage_kept": ("if (detector_count && window_done && !count_held) stage_next = 2'd0;", ""),
    "track_loss_first": ("end else if (detector_count && window_done && !window_passed) begin",
                         "end else if (1'b0) begin"),
}


def compile_sequence(folder, source=SOURCE):
    binary = folder / "sequence_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(source),
                    str(CASES / "sequence_tb.sv")], check=True, capture_output=True, text=True,
                   timeout=120)
    return binary


def simulate_sequence(folder, case, binary=None):
    binary = binary or compile_sequence(folder)
    return subprocess.run([tool("vvp"), "-n", str(binary), f"+case={case}"],
                          capture_output=True, text=True, timeout=300)


def parse_events(text):
    events = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["event"]:
            if len(words) != EVENT_WORDS + 1:
                raise ValueError(f"unparsed event: {line!r}")
            events.append([int(word) for word in words[1:]])
    return events


def expected_events(name):
    events = []
    for line in (CASES / f"{name}_events.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            words = line.split()
            assert len(words) == EVENT_WORDS, f"bad line in {name}: {line!r}"
            events.append([int(word) for word in words])
    return events


def sequence_events(folder, name, binary=None):
    result = simulate_sequence(folder, CASES / f"{name}.txt", binary)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return parse_events(result.stdout)


@pytest.mark.parametrize("name", SEQUENCES)
def test_sequence_follows_hand_worked_events(name, tmp_path):
    assert sequence_events(tmp_path, name) == expected_events(name)


def mutated_source(folder, mutations, name):
    """A copy of the logic with one mutation applied, in folder."""
    old, new = mutations[name]
    text = SOURCE.read_text()
    assert text.count(old) == 1, f"{name}: {old!r} is not found once"
    source = folder / "pll_ctrl.sv"
    source.write_text(text.replace(old, new))
    return source


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
def test_sequence_cases_catch_mutation(mutation, tmp_path):
    source = mutated_source(tmp_path, MUTATIONS, mutation)
    binary = compile_sequence(tmp_path, source)
    assert any(sequence_events(tmp_path, name, binary) != expected_events(name)
               for name in SEQUENCES), f"{mutation} passes every sequence case"


def test_sequence_missing_case_fails(tmp_path):
    result = simulate_sequence(tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0


@pytest.mark.parametrize("text, message", [
    ("dco 2048 0\nrun 10\n", "no setup line"),
    ("setup 0102 0015 0085 2014 0007\nrun 10\n", "no dco line"),
    ("setup 0102 0015 0085 2014 0007\ndco 2048 0\n", "no run line"),
    ("setup 0102 0015 0085 2014 0007\ndco 2048 0\nrun 10\nat 3 early maybe\n",
     "unreadable event"),
    ("setup 0102 0015 0085 2o14 0007\ndco 2048 0\nrun 10\n", "bad hex word"),
    ("setup 0102 0015 0085 2014 0007\ndco 2048 0\nrun 1x\n", "bad number"),
])
def test_sequence_garbled_case_fails(tmp_path, text, message):
    case = tmp_path / "case.txt"
    case.write_text(text)
    result = simulate_sequence(tmp_path, case)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_garbled_event_is_not_parsed():
    with pytest.raises(ValueError):
        parse_events("event 3 1 21 0 0 0 0 1 1\n")
