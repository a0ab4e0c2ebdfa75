"""Reader of ngspice binary raw files, also while the run that writes them is still going."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path, names=None):
    """Time and the named vectors of a real transient raw file, as {name: array}.

    The header's point count is not trusted, because a streamed file is read before the run ends,
    so the data holds every whole point present. Names are matched without case."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary data section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()

    variables, count, flags = [], None, ""
    for number, line in enumerate(header):
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip()
        elif line.startswith("No. Variables:"):
            count = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            for entry in header[number + 1:number + 1 + (count or 0)]:
                words = entry.split()
                if len(words) < 3:
                    raise RawError(f"{path}: unparsed variable line {entry!r}")
                variables.append(words[1].lower())
            break
    if count is None or len(variables) != count or count < 2:
        raise RawError(f"{path}: variable list does not match its count")
    if flags != "real":
        raise RawError(f"{path}: only real transient data is read, flags are {flags!r}")
    if variables[0] != "time":
        raise RawError(f"{path}: first vector is {variables[0]!r}, not time")

    data = blob[marker + len(b"Binary:\n"):]
    points = len(data) // (8 * count)
    if points < 2:
        raise RawError(f"{path}: fewer than two whole points")
    table = np.frombuffer(data[:points * 8 * count], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: NaN or infinite values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RawError(f"{path}: time is not rising")

    wanted = variables if names is None else ["time"] + [name.lower() for name in names]
    found = {}
    for name in wanted:
        if name not in variables:
            raise RawError(f"{path}: no vector {name!r}")
        found[name] = table[:, variables.index(name)]
    return found
