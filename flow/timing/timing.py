"""Synthesis of pll_ctrl onto sky130_fd_sc_hd with yosys and its timing with OpenSTA."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
FLOW = ROOT / "flow" / "timing"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"ss": "sky130_fd_sc_hd__ss_100C_1v60.lib", "ff": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
GROUPS = ("reference", "half_cycle", "d8", "divided", "recovery")
CLOCKS = ("clk", "d8", "div_out")
TIMEOUT = 1800


class FlowError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH")
    return path


def run(command, log, environment):
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {TIMEOUT} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"{' '.join(command)} ended with {done.returncode}, see {log}")
    return done.stdout


def parse_path(text, group):
    """Start, end, launch time, arrival and slack of the one path reported for a group."""
    start = re.search(r"^Startpoint: (\S+)", text, re.MULTILINE)
    end = re.search(r"^Endpoint: (\S+)", text, re.MULTILINE)
    launch = re.search(r"^\s+\S+\s+(-?[\d.]+)\s+clock \S+ \((?:rise|fall) edge\)", text,
                       re.MULTILINE)
    arrival = re.search(r"^\s+(-?[\d.]+)\s+data arrival time", text, re.MULTILINE)
    slack = re.search(r"^\s+(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", text, re.MULTILINE)
    if not all((start, end, launch, arrival, slack)):
        raise FlowError(f"no path parsed for group {group}")
    return {"start": start.group(1), "end": end.group(1),
            "path": float(arrival.group(1)) - float(launch.group(1)),
            "slack": float(slack.group(1))}


def parse_endpoints(text):
    """Endpoints and failing endpoints of each setup path group."""
    counts = {}
    for block in re.split(r"^max_delay/setup group ", text, flags=re.MULTILINE)[1:]:
        name = block.split()[0]
        slacks = re.findall(r"^\S.*?\s+-?[\d.]+\s+-?[\d.]+\s+(-?[\d.]+) \((?:MET|VIOLATED)\)$",
                            block, re.MULTILINE)
        if not slacks:
            raise FlowError(f"no endpoint parsed in group {name}")
        counts[name] = (len(slacks), sum(float(value) < 0 for value in slacks))
    missing = [name for name in CLOCKS if name not in counts]
    if missing:
        raise FlowError(f"no endpoint table for {', '.join(missing)}")
    return counts


def parse_report(text):
    sections = dict(re.findall(r"^group (\w+)\n(.*?)(?=^group \w+$)", text,
                               re.MULTILINE | re.DOTALL))
    missing = [name for name in GROUPS + ("endpoints",) if name not in sections]
    if missing or "group end" not in text:
        raise FlowError(f"the OpenSTA report lacks {', '.join(missing) or 'its end'}")
    paths = {name: parse_path(sections[name], name) for name in GROUPS}
    return paths, parse_endpoints(sections["endpoints"])


def levels_from_early(netlist):
    """Largest number of generic gates from the early port to each flop, by register name."""
    module = netlist["modules"]["pll_ctrl"]
    sources = set(module["ports"]["early"]["bits"])
    drivers, flops = {}, []
    for name, cell in module["cells"].items():
        kind, pins = cell["type"], cell["connections"]
        directions = cell.get("port_directions", {})
        if "DFF" in kind or "DLATCH" in kind:
            flops.append((name, [bit for pin in ("D", "E") for bit in pins.get(pin, [])]))
            continue
        inputs = [bit for pin, bits in pins.items() if directions.get(pin) == "input"
                  for bit in bits]
        for pin, bits in pins.items():
            if directions.get(pin) == "output":
                for bit in bits:
                    drivers[bit] = inputs

    depth = {}

    def level(bit):
        if bit in sources:
            return 0
        if bit not in drivers:
            return None
        if bit in depth:
            return depth[bit]
        depth[bit] = None
        found = [value for value in (level(item) for item in drivers[bit]) if value is not None]
        depth[bit] = max(found) + 1 if found else None
        return depth[bit]

    sys.setrecursionlimit(100000)
    names = {bit: name for name, net in module["netnames"].items() if not name.startswith("$")
             for bit in net["bits"]}
    result = {}
    for name, bits in flops:
        found = [value for value in (level(bit) for bit in bits) if value is not None]
        if found:
            cell = module["cells"][name]
            register = names.get(cell["connections"]["Q"][0], name)
            result[register] = max(max(found), result.get(register, 0))
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            found = [value for value in (level(bit) for bit in port["bits"]) if value is not None]
            if found:
                result[f"output {name}"] = max(found)
    if not result:
        raise FlowError("early reaches no flop in the generic netlist")
    return result


def main():
    out = ROOT / "build" / "timing"
    out.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp", TERM="dumb", OUT=str(out))
    yosys, sta = tool("yosys"), tool("sta")
    libraries = {corner: LIBRARY / name for corner, name in CORNERS.items()}
    for path in libraries.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # one netlist, mapped against the slow cells and timed at both corners
    environment["SLOW_LIB"] = str(libraries["ss"])
    run([yosys, "-q", "-c", str(FLOW / "synth.tcl")], out / "yosys.log", environment)
    netlist = out / "pll_ctrl_timing.v"
    stat = (out / "synth_stat.txt").read_text() if (out / "synth_stat.txt").exists() else ""
    cells = re.search(r"^\s+(\d+)\s+\S+\s+cells$", stat, re.MULTILINE)
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\S+\s+sky130_fd_sc_hd__df\w+",
                                                   stat, re.MULTILINE))
    if not netlist.is_file() or not cells:
        raise FlowError("yosys wrote no netlist or cell count")
    print("# front end read_slang, abc -D 5000 on the ss cells, no buffering or placement")
    print(f"cells = {cells.group(1)}")
    print(f"flops = {flops}")

    for corner, library in libraries.items():
        environment["LIB"] = str(library)
        report = run([sta, "-no_init", "-exit", str(FLOW / "sta.tcl")],
                     out / f"sta_{corner}.log", environment)
        paths, endpoints = parse_report(report)
        print(f"# corner {corner}: {library.name}")
        for group, path in paths.items():
            print(f"# {corner} {group}: {path['start']} to {path['end']}")
            print(f"{group}_path_ns_{corner} = {path['path']:.3f}")
            print(f"{group}_slack_ns_{corner} = {path['slack']:.3f}")
        for clock, (total, failing) in endpoints.items():
            if clock in CLOCKS:
                print(f"{clock}_failing_endpoints_{corner} = {failing}")
                print(f"{clock}_endpoints_{corner} = {total}")

    # logic levels from early on the generic gates of synth, before any cell mapping
    run([yosys, "-q", "-c", str(FLOW / "levels.tcl")], out / "levels.log", environment)
    levels = levels_from_early(json.loads((out / "pll_ctrl_generic.json").read_text()))
    for register, count in sorted(levels.items(), key=lambda item: (-item[1], item[0])):
        print(f"# levels from early to {register}: {count}")
    print(f"early_levels_max = {max(levels.values())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError, KeyError) as error:
        print(f"timing: {error}", file=sys.stderr)
        sys.exit(1)
