"""Sign-off bench `logic`: the Icarus reset test and the cocotb cases around the plant model."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCE = Path(os.environ.get("PLL_CTRL_SOURCE", ROOT / "rtl" / "pll_ctrl.sv"))
CASE_MODULE = "logic_cases"
RESET_BENCH = BENCHES / "logic_reset_tb.sv"
SEED = 1


# Cases that fail for a cause written down under doc/failures/. Each still runs and is
# printed; only a listed case that ran and failed stays out of `failures`.
LISTED_MISSES = {
    "no_lock_far_off": "logic_warm_start_far_off_ring.md",
    "cold_start_tt": "logic_cold_start_model_decision_flip.md",
    # the start-up error of the bias before its mend at 1.71 V and -40 C
    "cold_start_ss_cold_unmended_bias": "dco_bias_cold_fast_charge.md",
    "cold_start_tt_cold_unmended_bias": "dco_bias_cold_fast_charge.md",
    # every seed locks with the verdict, but the model's flag parts by two or three windows on some
    "cold_start_ss_cold_bias_row": "logic_cold_start_model_decision_flip.md",
    "cold_start_tt_cold_bias_row": "logic_cold_start_model_decision_flip.md",
    "cold_start_ss_cold_mended_bias": "logic_cold_start_model_decision_flip.md",
    "cold_start_tt_cold_mended_bias": "logic_cold_start_model_decision_flip.md",
}


class BenchError(Exception):
    pass


def case_names(path=BENCHES / f"{CASE_MODULE}.py"):
    """Names of the cocotb tests in the case module, in their order."""
    text = path.read_text()
    names = re.findall(r"^@cocotb\.test\([^)]*\)\s*\nasync def (\w+)\(", text, re.MULTILINE)
    if not names:
        raise BenchError(f"{path}: no cocotb test found")
    return names


def read_results(path):
    """Outcome of every test case in a cocotb results file: name to failure text or None."""
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise BenchError(f"{path}: no results file") from None
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: garbled results ({error})") from None

    outcomes = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        if name in outcomes:
            raise BenchError(f"{path}: test case {name} appears twice")
        problems = [item for item in case if item.tag in ("failure", "error", "skipped")]
        if problems:
            item = problems[0]
            outcomes[name] = f"{item.tag}: {item.get('message') or (item.text or '').strip()}"
        else:
            outcomes[name] = None
    if not outcomes:
        raise BenchError(f"{path}: no test case in the results")
    return outcomes


def tally(outcomes, expected, listed=()):
    """Failures and cases run, a case that is expected but absent counting as a failure. A
    listed case that ran and failed is not a failure."""
    unknown = sorted(set(outcomes) - set(expected))
    if unknown:
        raise BenchError(f"results hold cases that the bench does not have: {', '.join(unknown)}")
    failures = sum(outcomes.get(name, "absent") is not None
                   and not (name in listed and name in outcomes) for name in expected)
    return failures, len(outcomes)


def listed_misses(outcomes, listed):
    """Listed cases that ran and failed."""
    return [name for name in listed if outcomes.get(name, None) is not None]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def reset_test(folder):
    """Unknown output bits of pll_ctrl after reset, from the Icarus reset bench."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(SOURCE),
                            str(RESET_BENCH)], capture_output=True, text=True)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode:
        raise BenchError(f"the reset bench does not compile: {built.stderr.strip()[:400]}")
    ran = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    return parse_reset(ran.stdout, ran.returncode)


def parse_reset(text, returncode=0):
    found = re.findall(r"^reset_unknown_bits = (\d+)$", text, re.MULTILINE)
    if returncode or len(found) != 1:
        raise BenchError(f"the reset bench ended with {returncode} and printed "
                         f"{len(found)} counts of unknown bits")
    return int(found[0])


def cocotb_cases(folder):
    """Builds pll_ctrl for cocotb in Icarus and runs every case into folder/results.xml."""
    tool("iverilog")
    tool("vvp")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from None

    # the runner hands its own sys.path to the simulator's Python
    for path in (str(BENCHES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel="pll_ctrl", build_dir=folder,
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    runner.test(test_module=CASE_MODULE, hdl_toplevel="pll_ctrl", build_dir=folder,
                test_dir=folder, results_xml=str(results), seed=SEED,
                log_file=folder / "cases.log")


def case_figures(log):
    """The figure lines that the cases log, one per case."""
    if not log.exists():
        return []
    return re.findall(r"case (\w+): (.*)$", log.read_text(), re.MULTILINE)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    failures, cases, unknown, ran = 0, 0, None, True

    try:
        unknown = reset_test(folder / "reset")
        if unknown:
            failures += 1
    except (BenchError, OSError) as error:
        print(f"# reset test: {error}")
        failures += 1
        ran = False

    # A simulator that stops early can still leave the results of the cases before it.
    expected = case_names()
    results = folder / "cases" / "results.xml"
    try:
        cocotb_cases(folder / "cases")
    except (Exception, SystemExit) as error:
        print(f"# cases: the simulation stopped ({type(error).__name__}: {error})")
        failures += 1
        ran = False
    try:
        outcomes = read_results(results)
        failed, cases = tally(outcomes, expected, LISTED_MISSES)
    except BenchError as error:
        print(f"# cases: {error}")
        outcomes, failed, ran = {}, len(expected), False
    failures += failed

    for name, text in case_figures(folder / "cases" / "cases.log"):
        print(f"# {name}: {text}")
    for name in expected:
        outcome = outcomes.get(name, "absent from the results")
        print(f"# {name}: {'pass' if outcome is None else outcome[:300]}")
    misses = listed_misses(outcomes, LISTED_MISSES)
    for name in misses:
        print(f"# listed miss {name}: doc/failures/{LISTED_MISSES[name]}")
    for name in sorted(set(LISTED_MISSES) - set(misses)):
        if outcomes.get(name, "absent") is None:
            print(f"# {name} is listed as a miss and passed")
    print(f"failures = {failures}")
    print(f"listed_misses = {len(misses)}")
    print(f"cases = {cases}")
    if unknown is not None:
        print(f"reset_unknown_bits = {unknown}")
    return 0 if ran else 1


if __name__ == "__main__":
    sys.exit(main())
