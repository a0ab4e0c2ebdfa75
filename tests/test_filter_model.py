import os
import random
import shutil
import subprocess
from pathlib import Path

import pytest

from model.filter import (ACQUIRE, ACQUIRE_LIMIT, BIAS_CYCLES, COUNT, CTRL, FAIL, GEAR_ACQ,
                          GEAR_TRK, HANDOVER, LOCK_CFG, MANUAL, MANUAL_CODES, OFF, ONE, SEARCH,
                          SEARCH_READ, START, START_CYCLES, TRACK, BANK_UNITS, LoopFilter,
                          centre, thermometer, track_beta)
from model.loop import longest_run
from test_filter import (FILES, SEQUENCES, expected_events, expected_rows, mutated_source,
                         normalise)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCE = Path(os.environ.get("PLL_CTRL_SOURCE", ROOT / "rtl" / "pll_ctrl.sv"))

SEED = 5
MANUAL_MODE = 0x0001
WARM = 0x0004
CYCLES = 10_000
ROW_WORDS = 12
NAMES = ("cycle", "coarse", "fine", "prop", "div_rst_n", "state", "locked", "lol", "cal_fail",
         "bias_en", "dco_en", "count")

# register writes by cycle: address, data
WRITES = {
    2: (1, 0x0102),     # GEAR_ACQ alpha 2 beta 16, stages 16, 4 and 1
    3: (2, 0x03c5),     # GEAR_TRK alpha 5 beta 4 units_per_lsb 7, beta used 1
    4: (3, 0x0085),     # LOCK_CFG window 32 threshold 8
    5: (4, 120 << 6 | 30),
    6: (0, 0x0001),     # manual
    12: (0, 0x0007),    # warm start from manual
    100: (0, 0x0001),   # back to manual from stage 2
    104: (0, 0x0007),
    3000: (0, 0x000f),
    3150: (0, 0x0007),
    4000: (0, 0x0001),  # back to manual from tracking
    4004: (0, 0x0007),
    4020: (0, 0x0001),  # and from the middle of a lock window
    4024: (0, 0x0007),
    4062: (0, 0x000f),  # hold in stage 1
    4070: (0, 0x0007),
    5000: (0, 0x0000),
    5002: (3, 0x0288),  # window 256 threshold 40
    5003: (1, 0x0093),  # alpha 3 beta 9, stages 9 and 2
    5004: (2, 0x0296),  # alpha 6 beta 1 units_per_lsb 5
    5005: (4, 148 << 6 | 12),
    5006: (0, 0x0003),  # start, which holds the manual codes
    5010: (0, 0x0001),
    5014: (0, 0x000f),  # warm start with hold
    5060: (0, 0x0007),
    8000: (0, 0x000f),
    8100: (0, 0x0007),
    9500: (0, 0x000f),
    9600: (0, 0x0007),
}
HOLDS = ((3000, 3150), (4062, 4070), (5014, 5060), (8000, 8100), (9500, 9600))
# frequency wanted by the loop, in fine LSB, from each cycle on
TARGETS = {0: 117.3, 5000: 146.6}
NOISE = 0.4


def stimulus():
    """Decisions of a sampled loop around the model, and the writes, one tuple a cycle.

    The phase moves each cycle by the distance of the applied code (fine plus an eighth of an
    LSB a unit) from the target, plus white noise, and the detector reads its sign.
    """
    generator = random.Random(SEED)
    model = LoopFilter()
    lines, target, phase, detector, applied = [], TARGETS[0], 0.0, 0, None
    for cycle in range(CYCLES):
        target = TARGETS.get(cycle, target)
        write = WRITES.get(cycle)
        divided = int(applied is not None and applied.div_rst_n)
        lines.append((detector, write, 0, divided))
        codes = model.step(detector, 0, divided)
        if write:
            model.write(*write)

        # the divider is held in reset while div_rst_n is low, so the detector reads late
        if applied is None or not applied.div_rst_n:
            phase, decision = -0.5, 0
        else:
            phase += target - (applied.fine + applied.prop_units / 8) + generator.gauss(0, NOISE)
            decision = int(phase > 0)
        applied, detector = codes, decision
    return lines


# cold start: a DCO of linear bands, the divider and the detector around the model
COLD_CYCLES = 20_000
COLD_SEED = 7
REFERENCE = 10e-9
TOP = 3.41e9
BAND = 10e6
FINE_STEP = 75e3
UNIT_STEP = 9e3
TARGET = 3.2e9
JITTER = 1e-5         # detector noise in divided periods, 0.1 ps
RELEASE_PHASE = -0.98  # first divided edge 0.2 ns after the next reference edge

COLD_WRITES = {
    2: (1, 0x0102),
    3: (2, 0x0415),     # GEAR_TRK alpha 5 beta 1 units_per_lsb 8, used as 7
    4: (3, 0x0085),
    5: (4, 100 << 6 | 40),
    6: (0, 0x0003),     # cold start
    11_500: (0, 0x0001),
    11_502: (0, 0x0007),  # warm start one band too fast: one band move
    13_000: (0, 0x0001),
    13_002: (0, 0x0007),  # oscillator stopped, divider held high: a third move fails
    16_000: (0, 0x0001),
    16_002: (0, 0x0007),  # four bands too fast: the acquisition times out
    18_200: (0, 0x0001),
    18_202: (0, 0x0007),  # band 0 too slow: a move below band 0 fails
    19_700: (0, 0x0000),
}
# MANUAL written two cycles before a warm start, as an offset from the band last tracked
COLD_BANDS = {11_498: -1, 12_998: -1, 15_998: -4, 18_198: None}
# DCO frequency offsets from each cycle on, and the cycles where it has stopped
COLD_OFFSETS = {0: 0.3e6, 5_000: 4e6, 6_500: 8e6, 16_000: 8e6, 18_200: -210.4e6}
STOPPED = (13_000, 16_000)


def cold_stimulus():
    """Decisions, writes and edge counts of a cold start, two losses of lock and the failures.

    The d8 and divided phases advance by the frequency of the codes that the bank register
    holds, the divider's phase restarts at its release, and the detector reads the divided
    clock's level at the reference edge with noise.
    """
    generator = random.Random(COLD_SEED)
    model = LoopFilter()
    lines, offset, applied = [], 0.0, None
    d8_phase, divided_phase, reference, found = 0.0, 0.0, 0, 32
    d8_edges = div_edges = 0
    early = 1
    for cycle in range(COLD_CYCLES):
        offset = COLD_OFFSETS.get(cycle, offset)
        write = COLD_WRITES.get(cycle)
        if cycle in COLD_BANDS:
            band = 0 if COLD_BANDS[cycle] is None else found + COLD_BANDS[cycle]
            write = (MANUAL_CODES, 128 << 6 | band)
        lines.append((early, write, d8_edges, div_edges))
        codes = model.step(early, d8_edges, div_edges)
        if write:
            model.write(*write)
        if codes.state == TRACK:
            found = codes.coarse

        # edges of the cycle after this edge, at the codes just taken
        frequency = TOP + offset - codes.coarse * BAND - codes.fine * FINE_STEP
        frequency -= codes.prop_units * UNIT_STEP
        running = applied is not None and applied.dco_en
        stopped = STOPPED[0] <= cycle < STOPPED[1]
        d8_edges = div_edges = 0
        if running and not stopped:
            start = d8_phase
            d8_phase += frequency * REFERENCE / 8
            d8_edges = int(d8_phase // 1 - start // 1)
        if not codes.div_rst_n or stopped:
            divided_phase, reference = RELEASE_PHASE, 0
            early = 1
        else:
            start = divided_phase
            if running:
                divided_phase += frequency * REFERENCE / 32
            reference += 1
            div_edges = int(divided_phase // 1 - start // 1)
            early = int((divided_phase + generator.gauss(0, JITTER)) % 1 < 0.5)
        applied = codes
    return lines


def write_stimulus(path, lines):
    text = []
    for early, write, d8_edges, div_edges in lines:
        address, data = write if write else (0, 0)
        text.append(f"{early} {int(write is not None)} {address} {data:04x} {d8_edges} "
                    f"{div_edges}")
    path.write_text("\n".join(text) + "\n")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def simulate(folder, stimulus_path, source=SOURCE):
    binary = folder / "filter_model_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(source),
                    str(CASES / "filter_model_tb.sv")], check=True, capture_output=True,
                   text=True, timeout=120)
    return subprocess.run([tool("vvp"), "-n", str(binary), f"+stimulus={stimulus_path}"],
                          capture_output=True, text=True, timeout=600)


def parse(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["row"]:
            if len(words) != ROW_WORDS + 1:
                raise ValueError(f"unparsed row: {line!r}")
            values = [int(word, 16) if name == "prop" else int(word)
                      for name, word in zip(NAMES, words[1:])]
            rows.append(tuple(values))
    return rows


def model_rows(lines):
    model = LoopFilter()
    rows, stages = [], []
    for cycle, (early, write, d8_edges, div_edges) in enumerate(lines):
        codes = model.step(early, d8_edges, div_edges)
        stages.append(model.stage)
        if write:
            model.write(*write)
        rows.append((cycle, codes.coarse, codes.fine, thermometer(codes.prop_units),
                     int(codes.div_rst_n), codes.state, int(codes.locked), int(codes.lol),
                     int(codes.cal_fail), int(codes.bias_en), int(codes.dco_en),
                     model.read(COUNT)))
    return rows, stages


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("filter_model")
    lines = stimulus()
    path = folder / "stimulus.txt"
    write_stimulus(path, lines)
    result = simulate(folder, path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return (lines, parse(result.stdout), *model_rows(lines))


def test_logic_matches_model_every_cycle(runs):
    _, logic, model, _ = runs
    assert len(logic) == CYCLES, f"{len(logic)} rows from the logic, {CYCLES} expected"
    for got, want in zip(logic, model):
        if got != want:
            differences = {name: (a, b) for name, a, b in zip(NAMES, got, want) if a != b}
            pytest.fail(f"cycle {want[0]}: logic against model {differences}")


def test_sequence_covers_stages_gears_hold_and_signs(runs):
    lines, _, model, stages = runs
    states = [row[5] for row in model]
    changes = [cycle for cycle in range(1, CYCLES)
               if states[cycle - 1] == ACQUIRE and states[cycle] == TRACK]
    assert len(changes) == 5, changes
    assert 104 < changes[0] < 3000 and 3150 < changes[1] < 4000, changes
    assert 4070 < changes[2] < 5000 and 5060 < changes[3] < 8000, changes
    assert 8100 < changes[4] < 9500, changes

    # the phase wanders while a hold freezes the codes, and tracking loses lock after it
    losses = [cycle for cycle in range(1, CYCLES) if model[cycle][7] and not model[cycle - 1][7]]
    assert len(losses) == 2 and 3150 < losses[0] < changes[1] and 8100 < losses[1] < changes[4]
    assert all(states[cycle] == ACQUIRE for cycle in losses), losses

    steps = [(cycle, stages[cycle]) for cycle in range(1, CYCLES)
             if states[cycle] == ACQUIRE and stages[cycle] == stages[cycle - 1] + 1]
    assert {stage for cycle, stage in steps if cycle < 100} == {1, 2}, steps
    assert {stage for cycle, stage in steps if 104 < cycle < 5000} == {1, 2}, steps
    assert {stage for cycle, stage in steps if cycle > 5060} == {1}, steps
    assert stages[100] == 2 and stages[101] == 0 and states[105] == ACQUIRE, stages[98:106]
    assert all(stages[change] == 0 for change in changes)

    held = {(states[cycle], stages[cycle]) for cycle in range(CYCLES)
            if lines[cycle][1] is None and any(start < cycle <= stop for start, stop in HOLDS)}
    assert held == {(ACQUIRE, 0), (ACQUIRE, 1), (TRACK, 0)}, held

    decisions = [line[0] for line in lines]
    tracking = [lines[cycle][0] for cycle in range(CYCLES) if states[cycle - 1] == TRACK]
    assert 0.3 < sum(decisions) / CYCLES < 0.7
    assert 0.3 < sum(tracking) / len(tracking) < 0.7


@pytest.fixture(scope="module")
def cold_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("filter_model_cold")
    lines = cold_stimulus()
    path = folder / "stimulus.txt"
    write_stimulus(path, lines)
    result = simulate(folder, path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return (lines, parse(result.stdout), *model_rows(lines))


def test_logic_matches_model_from_cold_start(cold_runs):
    _, logic, model, _ = cold_runs
    assert len(logic) == COLD_CYCLES, f"{len(logic)} rows from the logic, {COLD_CYCLES} expected"
    for got, want in zip(logic, model):
        if got != want:
            differences = {name: (a, b) for name, a, b in zip(NAMES, got, want) if a != b}
            pytest.fail(f"cycle {want[0]}: logic against model {differences}")


def changes_of(rows, column):
    return [(row[0], row[column]) for before, row in zip(rows, rows[1:])
            if row[column] != before[column]]


def test_cold_sequence_covers_search_losses_moves_and_failures(cold_runs):
    lines, _, model, _ = cold_runs
    states = changes_of(model, 5)
    names = [state for _, state in states]
    assert names == [START, SEARCH, ACQUIRE, TRACK, ACQUIRE, TRACK, SEARCH, ACQUIRE, TRACK,
                     MANUAL, ACQUIRE, TRACK, MANUAL, ACQUIRE, FAIL, MANUAL, ACQUIRE, FAIL, MANUAL,
                     ACQUIRE, FAIL, OFF], states

    # bias first, then the oscillator, then the search 2 us after the start
    start = states[0][0]
    assert changes_of(model, 9)[0] == (start, 1)
    assert changes_of(model, 10)[0] == (start + BIAS_CYCLES, 1)
    assert states[1][0] == start + START_CYCLES

    # seven counts a search, the divider reset for one cycle before acquisition
    for search, entry in ((states[1][0], states[2][0]), (states[6][0], states[7][0])):
        counts = [cycle for cycle, _ in changes_of(model[search:entry], 1)]
        assert entry - search == 7 * (SEARCH_READ + 1) + 1, (search, entry)
        assert [row[4] for row in model[entry - 2:entry + 1]] == [1, 0, 1]
        assert len(counts) >= 5, counts

    # two losses, the second inside 1 ms, which starts the search again
    losses = [cycle for cycle, value in changes_of(model, 7) if value]
    assert losses == [states[4][0], states[6][0]], losses

    # one move and lock, then two moves and a third that fails, a time-out, a move below band 0
    moves = [(cycle, band) for cycle, band in changes_of(model, 1)
             if model[cycle - 1][5] == ACQUIRE and model[cycle][5] in (ACQUIRE, FAIL)]
    assert [band - model[cycle - 1][1] for cycle, band in moves] == [1, 1, 1, 1], moves
    assert states[10][0] < moves[0][0] < states[11][0], moves
    assert states[14][0] == moves[-1][0] and model[states[14][0]][1] == moves[-1][1]
    assert states[17][0] - states[16][0] == ACQUIRE_LIMIT + 1
    assert model[states[20][0]][1] == 0 and states[20][0] - states[19][0] < ACQUIRE_LIMIT

    # each move counts the new band before acquisition starts again
    for cycle, _ in moves[:-1]:
        assert [row[4] for row in model[cycle + SEARCH_READ:cycle + SEARCH_READ + 3]] == [1, 0, 1]
    assert {row[8] for row in model if row[5] == FAIL} == {1}


# changes to the count preset and the count after a move, each applied to a copy of the logic,
# that the model comparison must see because the sequence cases see no fine code
MUTATIONS = {
    "preset_sign": ("20'sd128 + 20'(COUNT_SLOPE)", "20'sd128 - 20'(COUNT_SLOPE)"),
    "preset_slope": ("COUNT_SLOPE = 24;", "COUNT_SLOPE = 25;"),
    "preset_kept_band": ("(counting || search_code != search_band) ? count_q : search_first",
                         "(counting || search_code == search_band) ? count_q : search_first"),
    "count_skipped": ("fine_next      = 8'd128;\n              counting_next  = 1'b1;",
                      "fine_next      = 8'd128;"),
    "count_ungated": ("(state_next == STATE_SEARCH || counting_next)", "state_next == STATE_SEARCH"),
}


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
def test_model_comparison_catches_mutation(mutation, tmp_path):
    source = mutated_source(tmp_path, MUTATIONS, mutation)
    found = []
    for lines in (stimulus(), cold_stimulus()):
        path = tmp_path / "stimulus.txt"
        write_stimulus(path, lines)
        result = simulate(tmp_path, path, source)
        found.append(result.returncode != 0 or parse(result.stdout) != model_rows(lines)[0])
    assert any(found), f"{mutation} matches the model on both stimuli"


def test_prop_units_span_the_bank(runs):
    _, _, model, _ = runs
    units = {row[3] for row in model}
    assert units == {thermometer(count) for count in range(9)}, sorted(units)


# hand-worked cases of test_filter.py

CONTROL_EDITS = {"hold": (0x8, 0x8), "free": (0x8, 0x0), "manual": (0x2, 0x0), "auto": (0x2, 0x2)}


def case_rows(signs):
    words = [word for line in (CASES / signs).read_text().splitlines()
             if not line.startswith("#") for word in line.split()]
    setup = [int(word, 16) for word in words[1:6]]
    model = LoopFilter()
    for address, data in zip((CTRL, GEAR_ACQ, GEAR_TRK, LOCK_CFG, MANUAL_CODES),
                             (MANUAL_MODE, *setup)):
        model.step(0)
        model.write(address, data)

    def row(cycle, sign, codes):
        return [cycle, sign, codes.coarse, codes.fine, thermometer(codes.prop_units),
                codes.state, int(codes.locked), int(codes.div_rst_n)]

    control = setup[4]
    rows = [row(-1, "-", model.step(0))]
    model.write(CTRL, control)
    rows.append(row(0, "-", model.step(0)))
    cycle, pending = 0, False
    for word in words[6:]:
        if word in CONTROL_EDITS:
            mask, value = CONTROL_EDITS[word]
            control, pending = control & ~mask | value, True
            continue
        cycle += 1
        rows.append(row(cycle, word, model.step(int(word))))
        if pending:
            model.write(CTRL, control)
            pending = False
    return rows


@pytest.mark.parametrize("name", sorted(FILES))
def test_model_follows_hand_worked_case(name):
    signs, codes = FILES[name]
    expected = [normalise(row) for row in expected_rows(codes)]
    assert case_rows(signs) == expected


# the search's hand-over with the other band of the last pair kept and counted
@pytest.mark.parametrize("count, state, coarse, integer", [
    (2048, ACQUIRE, 27, 128), (2051, ACQUIRE, 27, 200), (2045, ACQUIRE, 27, 56),
    (2055, ACQUIRE, 27, 239), (2056, ACQUIRE, 27, 239), (2040, ACQUIRE, 27, 16),
    (2057, ACQUIRE, 28, 128), (2039, ACQUIRE, 26, 128)])
def test_model_preset_from_count(count, state, coarse, integer):
    model = LoopFilter(enable=True, auto=True)
    model.state, model.search_step = SEARCH, HANDOVER
    model.search_code, model.search_band, model.coarse = 27, 28, 27
    model.search_first, model.count = 2200, count
    codes = model.step(1, 4, 0)
    assert (codes.state, codes.coarse, model.integral) == (state, coarse, integer * ONE)
    assert model.counting == (coarse != 27)


@pytest.mark.parametrize("coarse, count", [(63, 2057), (0, 2039)])
def test_model_fails_out_of_reach_at_the_end_band(coarse, count):
    model = LoopFilter(enable=True, auto=True)
    model.state, model.search_step = SEARCH, HANDOVER
    model.search_code, model.search_band, model.coarse = coarse, coarse ^ 1, coarse
    model.count = count
    codes = model.step(1, 4, 0)
    assert (codes.state, codes.coarse, codes.cal_fail) == (FAIL, coarse, True)


@pytest.mark.parametrize("alpha, stage, step", [
    (2, 0, ONE >> 2), (2, 1, ONE >> 4), (2, 2, ONE >> 6), (11, 0, 2), (11, 1, 1), (10, 2, 1),
    (12, 0, 1), (13, 0, 0), (13, 2, 0)])
def test_model_integral_step_by_stage(alpha, stage, step):
    model = LoopFilter(alpha_acq=alpha, beta_acq=16, window=15, enable=True, auto=True)
    model.state, model.stage = ACQUIRE, stage
    start = model.integral
    model.step(1)
    assert (model.integral - start, model.stage) == (step, stage)
    model.step(0)
    model.step(0)
    assert (start - model.integral, model.stage) == (step, stage)


def test_missing_stimulus_fails(tmp_path):
    result = simulate(tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0


def test_garbled_stimulus_fails(tmp_path):
    path = tmp_path / "stimulus.txt"
    path.write_text("0 0 0 0000 0 0\n1 0 x 0000 0 0\n")
    result = simulate(tmp_path, path)
    assert result.returncode != 0


def test_short_stimulus_line_fails(tmp_path):
    path = tmp_path / "stimulus.txt"
    path.write_text("0 0 0 0000 0 0\n1 0 0 0000 4\n")
    result = simulate(tmp_path, path)
    assert result.returncode != 0


def test_garbled_row_is_not_parsed():
    with pytest.raises(ValueError):
        parse("row 3 21 9 0f 1 4\n")


def test_model_rejects_a_field_that_does_not_fit():
    with pytest.raises(ValueError):
        LoopFilter(beta_trk=8)
    with pytest.raises(ValueError):
        LoopFilter().step(2)


# hand-worked sequence cases of test_filter.py, with the d8 and div_out edges of sequence_tb.sv

def sequence_inputs(name):
    words = []
    for line in (CASES / f"{name}.txt").read_text().splitlines():
        if not line.startswith("#"):
            words += line.split("#")[0].split()
    setup, law, cycles, events = None, None, None, {}
    index = 0
    while index < len(words):
        word = words[index]
        if word == "setup":
            setup, index = [int(value, 16) for value in words[index + 1:index + 6]], index + 6
        elif word == "dco":
            law, index = (int(words[index + 1]), int(words[index + 2])), index + 3
        elif word == "run":
            cycles, index = int(words[index + 1]), index + 2
        elif word == "at":
            events.setdefault(int(words[index + 1]), []).append(tuple(words[index + 2:index + 4]))
            index += 4
        else:
            raise ValueError(f"unreadable word {word!r} in {name}")
    return setup, law, cycles, events


def sequence_model_events(name):
    setup, (top, fall), cycles, events = sequence_inputs(name)
    model = LoopFilter()
    writes = list(zip((GEAR_ACQ, GEAR_TRK, LOCK_CFG, MANUAL_CODES), setup))
    if setup[4] & WARM:
        writes.append((CTRL, MANUAL_MODE))
    for address, data in writes:
        model.step(0, 0, 0)
        model.write(address, data)

    def line(codes):
        return [codes.state, codes.coarse, int(codes.div_rst_n), int(codes.locked),
                int(codes.lol), int(codes.cal_fail), int(codes.bias_en), int(codes.dco_en),
                model.read(COUNT)]

    codes = model.step(0, 0, 0)
    found, last = [[-1] + line(codes)], line(codes)
    mode, divider_runs, late, released = "0", True, False, False
    for n in range(cycles + 1):
        writes = [] if n else [setup[4]]
        for kind, value in events.get(n, []):
            if kind == "early":
                mode = value
            elif kind == "div":
                divider_runs = value == "1"
            elif kind == "late":
                late = value == "1"
            else:
                writes.append(int(value, 16))
        early = n & 1 if mode == "alternate" else int(mode)
        div_edges = int(codes.div_rst_n and divider_runs and not (late and not released))
        released = codes.div_rst_n
        count = top - fall * codes.coarse
        rest = count % 512
        d8_edges = count // 512 + (n + 1) * rest // 512 - n * rest // 512 if codes.dco_en else 0
        codes = model.step(early, d8_edges, div_edges)
        for data in writes:
            model.write(CTRL, data)
        if line(codes) != last:
            found.append([n] + line(codes))
        last = line(codes)
    return found


@pytest.mark.parametrize("name", SEQUENCES)
def test_model_follows_hand_worked_sequence(name):
    assert sequence_model_events(name) == expected_events(name)


# the tracking centre against the unit, at two ratios and every quarter of an LSB

def applied_units(fine, units, units_per_lsb):
    """Applied code in units of the bank, for a bank of exactly units_per_lsb units an LSB."""
    return fine * units_per_lsb + units


@pytest.mark.parametrize("units_per_lsb", range(16))
@pytest.mark.parametrize("beta_trk", range(8))
def test_centre_rises_with_the_integral_and_stays_in_the_bank(units_per_lsb, beta_trk):
    beta = track_beta(beta_trk, units_per_lsb)
    ratio = 8 if units_per_lsb == 0 else min(units_per_lsb, 7)
    assert beta >= 1 or beta_trk == 0
    last = None
    for integral in range(100 * ONE, 103 * ONE):
        units = centre(integral, units_per_lsb, beta_trk)
        assert 0 <= units - beta and units + beta <= BANK_UNITS, (integral, units, beta)
        value = applied_units(integral >> 12, units, ratio)
        assert last is None or value >= last, f"applied code falls at integral {integral:#x}"
        last = value


def test_centre_falls_back_where_the_ratio_is_below_units_per_lsb():
    # seven units an LSB on a bank of five: the carry takes the code back by one unit
    below = 100 * ONE - 1
    assert (applied_units(below >> 12, centre(below, 7, 1), 5)
            > applied_units(100, centre(100 * ONE, 7, 1), 5))


def test_centre_offset_and_beta_saturation():
    half = 128 * ONE + ONE // 2
    assert [centre(half, units, 1) for units in (1, 2, 5, 6, 7, 8, 15)] == [1, 2, 3, 4, 4, 4, 4]
    assert [track_beta(7, units) for units in range(10)] == [1, 4, 3, 3, 2, 2, 1, 1, 1, 1]
    assert centre(128 * ONE + 3 * ONE // 4, 0, 7) == 7


def test_units_per_lsb_reads_back_as_written():
    model = LoopFilter()
    assert model.read(GEAR_TRK) == 0x02C5
    model.write(GEAR_TRK, 0x07FF)
    assert model.read(GEAR_TRK) == 0x07FF and model.units_per_lsb == 15
    model.write(GEAR_TRK, 0xF845)
    assert model.read(GEAR_TRK) == 0x0045 and model.units_per_lsb == 0


# A sampled loop in units of the bank: the divided edge moves by the applied code's distance
# from the needed code each cycle, with white detector noise, and the detector reads its sign.
TRACK_SEED = 21
TRACK_CYCLES = 6000
# phase moved a cycle by one unit held for a cycle, and the detector's noise, in ps
UNIT_SHIFT = 0.03
TRACK_NOISE = 0.1
RUN_MARGIN = 1.25
# runs are compared from the tracking gear's first lock decision, past the gear change
RUN_START = 320


def tracking_loop(units_per_lsb, ratio, needed, ideal=False, seed=TRACK_SEED):
    """Decisions and (integral, applied code) pairs of the tracking cycles.

    ratio is the bank's units in one LSB. The ideal bank applies the integral itself as its
    centre, ratio units an LSB, with the same unit, noise and decisions of the same seed.
    """
    generator = random.Random(seed)
    model = LoopFilter(alpha_acq=2, beta_acq=8, alpha_trk=5, beta_trk=1,
                       units_per_lsb=units_per_lsb, window=5, threshold=8,
                       manual_coarse=20, manual_fine=int(needed) - 3)
    for address, data in ((CTRL, MANUAL_MODE), (CTRL, MANUAL_MODE | 0x0006)):
        model.step(0)
        model.write(address, data)
    phase, early, decisions, pairs, locked = 0.0, 0, [], [], []
    for _ in range(TRACK_CYCLES):
        codes = model.step(early, 0, 1)
        if ideal and codes.state == TRACK:
            sign = codes.prop_units - model.centre(model.integral)
            code = model.integral / ONE + sign / ratio
        else:
            code = codes.fine + codes.prop_units / ratio
        if codes.state == TRACK:
            pairs.append((model.integral, code - (codes.prop_units - model.centre(model.integral))
                          / ratio))
            decisions.append(early)
        locked.append(codes.locked)
        phase += (needed - code) * ratio * UNIT_SHIFT
        early = int(phase + generator.gauss(0, TRACK_NOISE) > 0)
    return decisions, pairs, locked


RATIOS = {5: 5.3, 7: 7.2}


@pytest.mark.parametrize("units_per_lsb", sorted(RATIOS))
@pytest.mark.parametrize("quarter", range(4))
def test_tracking_holds_at_every_quarter(units_per_lsb, quarter):
    # the code that the bank applies at the integral 150 + quarter / 4, its centre's lower edge
    ratio = RATIOS[units_per_lsb]
    needed = 150 + quarter / 4 + 1 / ratio
    decisions, pairs, locked = tracking_loop(units_per_lsb, ratio, needed)
    assert len(pairs) > TRACK_CYCLES / 2, "the loop did not reach the tracking gear in time"
    start = locked.index(True)
    assert all(locked[start:]), "lock lost in the tracking gear"

    # the centre's applied code rises with the integral, carries included
    ordered = sorted(set(pairs))
    carries = {integral >> 12 for integral, _ in ordered}
    assert len(carries) == 2 or quarter, f"no carry crossed, integer parts {carries}"
    for (low, low_code), (high, high_code) in zip(ordered, ordered[1:]):
        assert high_code >= low_code - 1e-12, f"applied code falls from {low:#x} to {high:#x}"

    ideal, _, _ = tracking_loop(units_per_lsb, units_per_lsb, needed, ideal=True)
    longest, ideal_longest = longest_run(decisions[RUN_START:]), longest_run(ideal[RUN_START:])
    assert longest <= RUN_MARGIN * ideal_longest + 2, (longest, ideal_longest)
