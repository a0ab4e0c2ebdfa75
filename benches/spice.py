"""Run folders, corner headers and ngspice calls shared by the benches."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIMITS = ROOT / "signoff" / "pll.limits.toml"

RESCAP = {"high": "high", "low": "low", None: "typical"}
RES_PARAM = {"high": "high", "low": "low", None: "nom"}


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def tag(value):
    """1.71 as 1v71, -40 as m40."""
    text = f"{value:g}".replace(".", "v")
    return "m" + text[1:] if text.startswith("-") else text


def crossings():
    """Every crossing of the corners' supply and temperature ranges with typical, slow and fast
    transistors, named like ss_1v71_m40_high. Slow and fast transistors each take high and low
    resistors and capacitors, so the passives are also crossed against the transistors."""
    found = corners().values()
    supplies = sorted({min(c["vdd"] for c in found), max(c["vdd"] for c in found)})
    temperatures = sorted({min(c["temp"] for c in found), max(c["temp"] for c in found)})
    table = {}
    for process in ("tt", "ss", "ff"):
        for vdd in supplies:
            for temp in temperatures:
                for passives in ((None,) if process == "tt" else ("high", "low")):
                    name = f"{process}_{tag(vdd)}_{tag(temp)}" + (f"_{passives}" if passives else "")
                    corner = {"name": name, "process": process, "vdd": vdd, "temp": temp}
                    if passives:
                        corner.update(res=passives, cap=passives)
                    table[name] = corner
    return table


def corner_header(name):
    """Model header of a corner or a crossing, laid out as the sign-off command lays it out."""
    try:
        corner = {**crossings(), **corners()}[name]
    except KeyError:
        raise SimulationError(f"unknown corner {name!r}") from None
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{RES_PARAM[res]}.spice",
        f".include {KIT}/continuous/parameters_cap_{RES_PARAM[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    rescap = "res_typical__cap_typical" if res is None else f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def signoff_paths():
    """The model header, the netlist and the run folder that the sign-off command hands a
    command bench, from SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run the bench through signoff")
    return tuple(os.environ[name] for name in names)


def run_folder(folder, header=None, corner="tt", netlist=None):
    """Lay out a run folder: header.spice, cells.spice, links to cells/ and benches/, .spiceinit.

    header and netlist are the files that the sign-off command hands a bench; without them the
    corner's header is written and cells.spice includes nothing, so plain decks include cells/ directly.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if header:
        text = Path(header).read_text()
    else:
        text = corner_header(corner)
    (folder / "header.spice").write_text(text)
    (folder / "cells.spice").write_text(Path(netlist).read_text() if netlist else "* no netlist\n")
    for name in ("cells", "benches", "rtl", "build"):
        link = folder / name
        if not link.exists() and not link.is_symlink():
            link.symlink_to(ROOT / name)
    # one thread a run; hsa keeps nf and W as the kit's models expect
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return folder


ERROR = re.compile(r"^\s*(error|fatal)\b(?!\w*\s*=)|\berror\b.*:|simulation interrupted|timestep too small|"
                   r"could not find a valid modelname|singular matrix|no such vector|"
                   r"unknown subckt|cannot open|too many iterations", re.IGNORECASE | re.MULTILINE)


def run(deck, folder, timeout=3600, allow=()):
    """Run a deck in batch mode inside folder and return its log; any ngspice error raises."""
    folder = Path(folder)
    deck = Path(deck)
    if deck.parent.resolve() != folder.resolve():
        target = folder / deck.name
        target.write_text(deck.read_text())
        deck = target
    log = folder / (deck.stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name} timed out after {timeout} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    bad = problems(text, allow)
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck.name} failed (exit {result.returncode}): "
                              + "; ".join(bad[:5]) + f"; see {log}")
    return text


def problems(text, allow=()):
    """The lines of an ngspice log that report an error, less those holding a word of allow."""
    bad = []
    for match in re.finditer(ERROR, text):
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        if not any(word in line for word in allow):
            bad.append(line.strip())
    return bad


def measures(text):
    """Values printed as 'name = number' by meas or echo, the last one of each name."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


def subcircuit(text, name):
    """Lines of one .subckt block of a netlist, without its .subckt and .ends lines."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if inside or lines:
                raise SimulationError(f"the netlist defines {name} twice")
            inside = True
            continue
        if inside and key == ".ends":
            inside = False
            if not lines:
                raise SimulationError(f"the netlist's {name} is empty")
            continue
        if inside:
            lines.append(line)
    if inside:
        raise SimulationError(f"the netlist's {name} has no .ends")
    if not lines:
        raise SimulationError(f"the netlist has no subcircuit {name}")
    return lines


def require_extracted(text, name):
    """Fail unless the netlist's subcircuit `name` is an extraction: its wiring capacitance is
    there as plain capacitors, which the hand-written schematics never hold (they carry their
    wire estimates in the parent). Returns the number of such capacitors."""
    count = sum(1 for line in subcircuit(text, name) if line[:1] in "cC")
    if count == 0:
        raise SimulationError(f"{name} is simulated from its schematic: the extraction of its "
                              "layout is missing")
    return count


if __name__ == "__main__":
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="run a plain deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    args = parser.parse_args()
    folder = Path(args.dir or ROOT / "build" / "run" / f"{Path(args.deck).stem}_{args.corner}")
    run_folder(folder, corner=args.corner)
    try:
        print(run(ROOT / args.deck, folder))
    except SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)

