"""Merge the drawn core's parallel fingers in its extracted netlist, for simulation.

    python3 layout/merge_fingers.py build/extracted/dco_core.spice build/layout/dco_core.merged.spice

The core is drawn as 680 transistors (the pair alone is 384 fingers), and ngspice evaluates
every instance at every step, which made the dco bench run past its 40 minutes at ff_cold.
Fingers that share all four nets, the model, the width and the length are one device, so each
such group becomes one instance of one finger's width with m = the number of fingers. The kit's
mult parameter is set to the same count, so that mismatch is drawn for the whole group rather
than for one finger. Source and drain are interchangeable in these models, and a finger drawn the
other way round adds its source area and perimeter to the group's drain and its drain to the
group's source. Resistors, MIM capacitors and every wiring capacitor pass through unchanged. The
output is the netlist that the benches simulate (the `extracted` key of dco_core), and signoff
matches it against the schematic.
"""
import argparse
import sys
from pathlib import Path

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parse_parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"expected name=value, found {word!r}")
        key, value = word.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"{key} is not a number: {value!r}") from None
    return values


def merge(text):
    """Return the netlist text with parallel MOS fingers merged, and the counts before and after."""
    out, groups = [], {}
    seen_subckt = seen_ends = False
    before = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        key = words[0].lower()
        if key.startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's netlist")
        if key == ".subckt":
            seen_subckt = True
            out.append(line)
            continue
        if key == ".ends":
            seen_ends = True
            out.append(None)        # the merged devices go here
            out.append(line)
            continue
        if key.startswith("x") and len(words) >= 6 and words[5] in MOS:
            before += 1
            drain, gate, source, bulk, model = words[1:6]
            params = parse_parameters(words[6:])
            for name in ("w", "l") + AREAS:
                if name not in params:
                    raise NetlistError(f"{words[0]} has no {name}")
            if any(name not in ("w", "l") + AREAS for name in params):
                raise NetlistError(f"{words[0]} has parameters that cannot be merged: {line}")
            ends = tuple(sorted((drain, source)))
            group = (model, gate, bulk, ends, params["w"], params["l"])
            if group not in groups:
                groups[group] = {"count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            total = groups[group]
            total["count"] += 1
            straight = drain == ends[0]
            total["ad"] += params["ad"] if straight else params["as"]
            total["as"] += params["as"] if straight else params["ad"]
            total["pd"] += params["pd"] if straight else params["ps"]
            total["ps"] += params["ps"] if straight else params["pd"]
            continue
        out.append(line)
    if not (seen_subckt and seen_ends):
        raise NetlistError("no complete .subckt block")
    if not groups:
        raise NetlistError("no transistors found")
    merged = []
    for index, group in enumerate(groups):
        model, gate, bulk, (first, second), width, length = group
        total = groups[group]
        n = total["count"]
        sizes = " ".join(f"{name}={total[name] / n:.6g}" for name in AREAS)
        merged.append(f"XM{index} {first} {gate} {second} {bulk} {model} {sizes} "
                      f"w={width:.6g} l={length:.6g} mult={n} m={n}")
    at = out.index(None)
    text_out = "\n".join(out[:at] + merged + out[at + 1:]) + "\n"
    return text_out, before, len(merged)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args()
    try:
        text, before, after = merge(Path(args.extracted).read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(args.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(args.merged).write_text(
        f"* written by layout/merge_fingers.py from {args.extracted}: {before} fingers as {after} devices\n"
        + text)
    print(f"merge_fingers: {before} fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
