"""Decision threshold of a comparator from decisions over a swept input."""

import re

import numpy as np

DECISION = re.compile(r"^decision\s+(\S+)\s+(\S+)\s*$")


class ThresholdError(ValueError):
    pass


def read_decisions(text):
    """Input levels and output levels (share of the supply) from 'decision LEVEL OUTPUT' lines."""
    levels, outputs = [], []
    for line in text.splitlines():
        if not line.startswith("decision"):
            continue
        match = DECISION.match(line.strip())
        if not match:
            raise ThresholdError(f"unreadable decision line: {line!r}")
        try:
            levels.append(float(match.group(1)))
            outputs.append(float(match.group(2)))
        except ValueError:
            raise ThresholdError(f"unreadable decision line: {line!r}") from None
    if not levels:
        raise ThresholdError("no decisions")
    return np.array(levels), np.array(outputs)


def threshold(levels, outputs):
    """Input level at which the decision turns from low to high.

    Outputs are shares of the supply; each must be a clear decision (below
    0.1 or above 0.9). The decisions must rise exactly once with the input,
    and the threshold is the midpoint of the two levels either side.
    """
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or levels.shape != outputs.shape:
        raise ThresholdError("need at least two decisions with their levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(outputs))):
        raise ThresholdError("levels and outputs must be finite")
    unclear = (outputs > 0.1) & (outputs < 0.9)
    if unclear.any():
        raise ThresholdError(f"undecided output {outputs[unclear][0]:.3g} at {levels[unclear][0]:.4g}")
    order = np.argsort(levels)
    levels, high = levels[order], outputs[order] > 0.5
    if np.any(np.diff(levels) == 0):
        raise ThresholdError("repeated input level")
    if high.all() or not high.any():
        raise ThresholdError("the decision never changes over the sweep")
    changes = np.nonzero(np.diff(high.astype(int)))[0]
    if changes.size != 1 or high[0]:
        raise ThresholdError("decisions do not rise exactly once with the input")
    k = changes[0]
    return (levels[k] + levels[k + 1]) / 2
