"""Waveforms written by ngspice's wrdata, and sampling them at clock edges."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors into a dict of arrays.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            if number == 1:
                continue
            raise WaveError(f"{path}:{number}: not numbers") from None
    if not rows:
        raise WaveError(f"{path}: no data")
    widths = {len(r) for r in rows}
    if widths != {2 * len(names)}:
        raise WaveError(f"{path}: expected {2 * len(names)} columns, found {sorted(widths)}")
    data = np.array(rows)
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    if np.any(np.diff(waves["time"]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return waves


def sample(time, values, instants):
    """Linear interpolation of a waveform at the given instants, which must lie inside it."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("sampling instant outside the waveform")
    return np.interp(instants, time, values)


def edges(time, values, threshold, rising=True):
    """Times at which a waveform crosses the threshold in one direction."""
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def mean_over(time, values, start, stop):
    """Time average of a waveform between two instants (trapezoidal)."""
    if stop <= start:
        raise WaveError("empty averaging window")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([sample(time, values, start)], values[inside], [sample(time, values, stop)]))
    return np.trapezoid(v, t) / (stop - start)
