"""Production offset trim: successive approximation on the 5-bit signed code.

The trim adds (2c + 1) units of current for code c, from -16 to 15, so the
offset moves in steps of two units and codes 0 and -1 sit one unit either
side of zero current.
"""

from dataclasses import dataclass, field

LOWEST, HIGHEST = -16, 15


class TrimError(RuntimeError):
    pass


def code_bits(code):
    """T0..T4 of a code in two's complement."""
    if not LOWEST <= code <= HIGHEST:
        raise TrimError(f"code {code} outside {LOWEST}..{HIGHEST}")
    word = code & 0x1F
    return [(word >> bit) & 1 for bit in range(5)]


@dataclass
class TrimResult:
    code: int
    residual: float
    untrimmed: float
    estimates: dict = field(default_factory=dict)


def search(measure):
    """Run the search with measure(code) returning the offset estimate at that code.

    Codes 0 and -1 are measured first; their mean is the untrimmed offset and
    their difference gives the direction of the trim. The search then decides
    bits 3 to 0 of the offset-binary code (code + 16) from the sign of each
    estimate, and keeps the measured code with the smallest residual.
    """
    estimates = {}

    def at(code):
        if code not in estimates:
            value = float(measure(code))
            if value != value:
                raise TrimError(f"estimate at code {code} is not a number")
            estimates[code] = value
        return estimates[code]

    zero, minus_one = at(0), at(-1)
    if zero == minus_one:
        raise TrimError("codes 0 and -1 give the same estimate; the trim has no effect")
    rising = zero > minus_one
    untrimmed = (zero + minus_one) / 2

    # sign bit: code 0 (offset-binary 16) stays when the offset at 0 is below zero for a rising trim
    offset_binary = 16 if (zero < 0) == rising else 0
    for bit in (8, 4, 2, 1):
        trial = offset_binary | bit
        value = at(trial - 16)
        if (value < 0) == rising:
            offset_binary = trial
    at(offset_binary - 16)

    best = min(estimates, key=lambda code: (abs(estimates[code]), code))
    return TrimResult(best, estimates[best], untrimmed, dict(estimates))
