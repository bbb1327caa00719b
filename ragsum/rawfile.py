"""ngspice binary raw files of one real plot, and node excursions read from them."""

from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """Vectors of the first plot of a binary raw file, by name, with their types.

    Returns {name: (type, values)}. Only real plots are read; a complex plot,
    a header line that does not parse or a data block of the wrong length
    raises RawError.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary data block")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields, names, types = {}, [], []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: variable line {line!r} does not parse")
            names.append(parts[1])
            types.append(parts[2])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif key:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise RawError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} counted")
    block = data[marker + len(b"Binary:\n"):]
    if len(block) < 8 * count * points:
        raise RawError(f"{path}: {len(block)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(block[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: values that are not finite")
    return {name: (kind, values[:, index].copy()) for index, (name, kind) in enumerate(zip(names, types))}


def node_excursions(vectors, supply, ground=0.0):
    """Excursion of every node voltage above supply or below ground, by node.

    A value is negative when the node stays inside the rails by that much.
    supply is a level or the name of a vector, which is left out itself.
    """
    rail = supply if isinstance(supply, str) else None
    if rail is not None:
        if rail not in vectors:
            raise RawError(f"no vector {rail}")
        supply = vectors[rail][1]
    beyond = {name: float(np.max(np.maximum(values - supply, ground - values)))
              for name, (kind, values) in vectors.items() if kind == "voltage" and name != rail}
    if not beyond:
        raise RawError("no node voltage")
    return beyond


def between(vectors, start, stop):
    """The vectors over start <= time <= stop, with their time vector."""
    times = [values for kind, values in vectors.values() if kind == "time"]
    if len(times) != 1:
        raise RawError("no time vector, or more than one")
    keep = (times[0] >= start) & (times[0] <= stop)
    if not np.any(keep):
        raise RawError(f"no point from {start:.4g} to {stop:.4g} s")
    return {name: (kind, values[keep]) for name, (kind, values) in vectors.items()}


def excursion(vectors, supply, ground=0.0):
    """Largest excursion of any node voltage above supply or below ground, as (volts, node)."""
    beyond = node_excursions(vectors, supply, ground)
    node = max(beyond, key=beyond.get)
    return beyond[node], node
