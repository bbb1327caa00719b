"""Bitstream files: one decision per line, 1 or 0."""

from pathlib import Path

import numpy as np


class BitstreamError(ValueError):
    pass


def parse_bits(text):
    """Return the decisions of a bitstream text as +1 and -1."""
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        word = line.strip()
        if not word or word.startswith("#"):
            continue
        if word not in ("0", "1"):
            raise BitstreamError(f"line {number}: {word!r} is not a bit")
        values.append(1 if word == "1" else -1)
    if not values:
        raise BitstreamError("no bits")
    return np.array(values, dtype=int)


def read_bits(path):
    return parse_bits(Path(path).read_text())


def write_bits(path, bits):
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all(np.isin(bits, (-1, 1))):
        raise BitstreamError("bits must be +1 or -1")
    Path(path).write_text("".join("1\n" if b > 0 else "0\n" for b in bits))
