import shutil
from pathlib import Path

import pytest

import logic

CASES = Path(__file__).parent / "cases"


def test_results_with_a_failure():
    outcomes = logic.read_results(CASES / "logic_results_failure.xml")
    assert outcomes["warm_start_tt"] is None and outcomes["no_lock_far_off"] is None
    assert outcomes["registers"].startswith("failure: CaseFailure: STATUS")
    failures, cases = logic.tally(outcomes, ["warm_start_tt", "registers", "no_lock_far_off"])
    assert (failures, cases) == (1, 3)


def test_listed_miss_that_ran_is_not_a_failure():
    outcomes = logic.read_results(CASES / "logic_results_failure.xml")
    names = ["warm_start_tt", "registers", "no_lock_far_off"]
    assert logic.tally(outcomes, names, {"registers": "note"}) == (0, 3)
    assert logic.listed_misses(outcomes, {"registers": "note"}) == ["registers"]
    # a listed case that passed or never ran is no miss, and an absent one still fails
    assert logic.listed_misses(outcomes, {"warm_start_tt": "note", "drift_up": "note"}) == []
    assert logic.tally(outcomes, names + ["drift_up"], {"drift_up": "note"}) == (2, 3)
    assert logic.tally(outcomes, names, {"warm_start_tt": "note"}) == (1, 3)


def test_listed_misses_are_cases_of_the_bench():
    names = logic.case_names()
    assert set(logic.LISTED_MISSES) <= set(names)
    for note in logic.LISTED_MISSES.values():
        assert (Path(logic.ROOT) / "doc" / "failures" / note).is_file()


def test_absent_case_counts_as_a_failure():
    outcomes = logic.read_results(CASES / "logic_results_failure.xml")
    failures, cases = logic.tally(outcomes, ["warm_start_tt", "registers", "no_lock_far_off",
                                             "drift_up"])
    assert (failures, cases) == (2, 3)
    with pytest.raises(logic.BenchError):
        logic.tally(outcomes, ["warm_start_tt", "registers"])


def test_garbled_missing_and_empty_results_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(CASES / "logic_results_garbled.xml")
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "results.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite name='logic_cases' tests='0'/></testsuites>")
    with pytest.raises(logic.BenchError):
        logic.read_results(empty)


def test_reset_output_parsing():
    assert logic.parse_reset("samples = 17\nreset_unknown_bits = 3\n") == 3
    with pytest.raises(logic.BenchError):
        logic.parse_reset("samples = 17\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_unknown_bits = 0\n", returncode=1)
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_unknown_bits = 0\nreset_unknown_bits = 0\n")


def test_case_names_of_the_bench():
    names = logic.case_names()
    assert len(names) == len(set(names)) >= 6
    assert {"cold_start_tt", "calibration_failure", "registers"} <= set(names)


def test_reset_bench_counts_unknown_bits(tmp_path, monkeypatch):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")

    # lol undriven and fine[7:6] from a register that reset leaves alone
    monkeypatch.setattr(logic, "SOURCE", CASES / "logic_reset_probe.sv")
    assert logic.reset_test(tmp_path) == 3


def test_reset_bench_fails_on_a_missing_port(tmp_path, monkeypatch):
    source = tmp_path / "pll_ctrl.sv"
    text = (CASES / "logic_reset_probe.sv").read_text()
    source.write_text(text.replace("    output logic        dco_en\n", "    output logic x\n")
                      .replace("  assign dco_en    = d8 | 1'b1;\n", ""))
    monkeypatch.setattr(logic, "SOURCE", source)
    with pytest.raises(logic.BenchError):
        logic.reset_test(tmp_path / "run")


def test_stopped_simulation_counts_with_the_cases_it_left(tmp_path, monkeypatch, capsys):
    def stopped(folder):
        folder.mkdir(parents=True)
        shutil.copy(CASES / "logic_results_failure.xml", folder / "results.xml")
        raise SystemExit(3)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "reset_test", lambda folder: 0)
    monkeypatch.setattr(logic, "cocotb_cases", stopped)
    monkeypatch.setattr(logic, "case_names", lambda: ["warm_start_tt", "registers",
                                                      "no_lock_far_off", "drift_up"])
    assert logic.main() == 1
    lines = capsys.readouterr().out.splitlines()

    # the stop, the failed case and the absent one
    assert "failures = 3" in lines and "cases = 3" in lines
    assert "reset_unknown_bits = 0" in lines


def test_missing_results_fail_every_case(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "reset_test", lambda folder: 0)
    monkeypatch.setattr(logic, "cocotb_cases", lambda folder: None)
    monkeypatch.setattr(logic, "case_names", lambda: ["registers", "drift_up"])
    assert logic.main() == 1
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 2" in lines and "cases = 0" in lines
