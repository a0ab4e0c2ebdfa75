"""A plain block testbench run as a sign-off command bench."""

import argparse
import re
import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spice  # noqa: E402

INCLUDE = re.compile(r"^\s*\.include\s+cells/(\w+)\.spice\s*$", re.IGNORECASE | re.MULTILINE)


def defined_cells(netlist):
    return {match.group(1).lower() for match in
            re.finditer(r"^\s*\.subckt\s+(\S+)", netlist, re.IGNORECASE | re.MULTILINE)}


def signoff_deck(deck, netlist):
    """The deck with each include of a cell that the netlist defines replaced by the netlist,
    included once. A deck that includes none of them fails, since it would simulate the project's
    copy and not the netlist under sign-off."""
    cells = defined_cells(netlist)
    replaced = []

    def swap(match):
        if match.group(1).lower() not in cells:
            return match.group(0)
        replaced.append(match.group(1))
        return ".include cells.spice" if len(replaced) == 1 else f"* {match.group(1)} is in cells.spice"

    text = INCLUDE.sub(swap, deck)
    if not replaced:
        raise spice.SimulationError("the deck includes no cell of the netlist it is given")
    return text


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="a plain block testbench under the sign-off command")
    parser.add_argument("deck")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = spice.signoff_paths()
        deck = Path(args.deck)
        if not deck.is_absolute():
            deck = spice.ROOT / deck
        spice.run_folder(folder, header=header, netlist=netlist)
        target = Path(folder) / deck.name
        target.write_text(signoff_deck(deck.read_text(), Path(netlist).read_text()))
        log = spice.run(target, folder)
    except (spice.SimulationError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    figures = spice.measures(log)
    if not figures:
        print(f"{deck.name} printed no figure", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"# ngspice cpu {child_cpu():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
