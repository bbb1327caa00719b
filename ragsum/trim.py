"""Production offset trim on the 5-bit signed code.

The trim adds (2c + 1) units of current for code c, from -16 to 15, so the
offset moves in steps of two units and codes 0 and -1 sit one unit either
side of zero current.
"""

from dataclasses import dataclass, field

LOWEST, HIGHEST = -16, 15


# in the shorted loop the decisions alternate in step with the chopper, so
# each kind of chopper change always meets the same V1; a start of the other
# kind that moves the offset by more than this is taken when it is larger
START_SPREAD = 0.05e-3


class TrimError(RuntimeError):
    pass


def chopped_offset(straight, crossed, spread=START_SPREAD):
    """The offset of the straight start, or the crossed one where they differ by more than spread and it is larger."""
    if abs(crossed - straight) > spread and abs(crossed) > abs(straight):
        return crossed
    return straight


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

    Codes 0 and -1 are measured first. Their mean is the untrimmed offset and
    their difference is the step of one code, from which the code that cancels
    the offset is predicted and measured. The step between 0 and -1 is the
    DAC's major carry, where its DNL is largest, so the prediction is made once
    more from the slope between the untrimmed offset and that code. The search
    then walks one code at a time until two adjacent codes hold the offset
    between them, and keeps the measured code with the smallest residual.
    """
    estimates = {}

    def at(code):
        if code not in estimates:
            value = float(measure(code))
            if value != value:
                raise TrimError(f"estimate at code {code} is not a number")
            estimates[code] = value
        return estimates[code]

    def predict(slope):
        # the estimate at code c is about untrimmed + slope * (c + 1/2)
        return min(max(round(-untrimmed / slope - 0.5), LOWEST), HIGHEST)

    zero, minus_one = at(0), at(-1)
    step = zero - minus_one
    if step == 0:
        raise TrimError("codes 0 and -1 give the same estimate; the trim has no effect")
    untrimmed = (zero + minus_one) / 2

    code = predict(step)
    if code not in (0, -1):
        slope = (at(code) - untrimmed) / (code + 0.5)
        if slope * step > 0:
            code = predict(slope)

    # walk toward the crossing: a residual with the sign of the step needs a lower code
    direction = -1 if (at(code) > 0) == (step > 0) else 1
    while LOWEST <= code + direction <= HIGHEST:
        if (at(code + direction) > 0) != (at(code) > 0):
            break
        code += direction

    best = min(estimates, key=lambda code: (abs(estimates[code]), code))
    return TrimResult(best, estimates[best], untrimmed, dict(estimates))
