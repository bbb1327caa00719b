"""Input estimates from a bitstream and the first integrator's sampled states.

Cycle n applies D[n] (+1 or -1) in its integration phase, and v1[n] is the
first integrator's differential output at the end of that phase, with v1[0]
taken one cycle before the first decision. The first integrator follows

    v1[n] - v1[n-1] = a1 (vin - vref D[n]) - g v2[n]

so summing over N cycles gives the state-corrected mean

    vin / vref = mean(D) + (v1[N] - v1[0]) / (a1 N vref)

which is exact for a first-order loop with an ideal OTA and leaves (g / a1) mean(v2) / vref
from the resonator in the second-order one.
"""

import numpy as np


class EstimateError(ValueError):
    pass


def _check(bits, v1):
    bits = np.asarray(bits, dtype=float)
    v1 = np.asarray(v1, dtype=float)
    if bits.ndim != 1 or bits.size < 2:
        raise EstimateError("need at least two decisions")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise EstimateError("decisions must be +1 or -1")
    if v1.shape != (bits.size + 1,):
        raise EstimateError(f"need {bits.size + 1} integrator states for {bits.size} decisions, got {v1.size}")
    if not np.all(np.isfinite(v1)):
        raise EstimateError("integrator states are not finite")
    return bits, v1


def fit_a1(bits, v1, vref):
    """First integrator coefficient from the state steps against the decisions.

    The step of each cycle is a1 (vin - vref D) plus the resonator's small
    share, so its slope against D is -a1 vref whatever the input.
    """
    bits, v1 = _check(bits, v1)
    if vref <= 0:
        raise EstimateError("reference must be positive")
    if np.all(bits == bits[0]):
        raise EstimateError("decisions never change, a1 cannot be fitted")
    steps = np.diff(v1)
    slope = np.polyfit(bits, steps, 1)[0]
    a1 = -slope / vref
    if a1 <= 0:
        raise EstimateError(f"fitted a1 = {a1:.4g} is not positive; feedback sign is wrong")
    return a1


def state_corrected_mean(bits, v1, a1, vref):
    """Estimate of vin / vref from the decisions and the first integrator's end states."""
    bits, v1 = _check(bits, v1)
    if a1 <= 0 or vref <= 0:
        raise EstimateError("a1 and vref must be positive")
    return bits.mean() + (v1[-1] - v1[0]) / (a1 * bits.size * vref)


def fit_gain(v1, vx, chopper=None):
    """The OTA's DC gain from output states against summing-node states.

    With vx the OTA's differential input, v1 = A (vx - offset), so the slope
    of vx against v1 is 1 / A. With a chopper around the OTA, its offset
    changes sign with the chopper state (+1 or -1 for each state), and a
    term for it is fitted alongside.
    """
    v1 = np.asarray(v1, dtype=float)
    vx = np.asarray(vx, dtype=float)
    if v1.shape != vx.shape or v1.size < 2:
        raise EstimateError("need matching state series")
    if np.ptp(v1) <= 0:
        raise EstimateError("output never moves, gain cannot be fitted")
    if chopper is None:
        slope = np.polyfit(v1, vx, 1)[0]
    else:
        chopper = np.asarray(chopper, dtype=float)
        if chopper.shape != v1.shape or not np.all(np.isin(chopper, (-1.0, 1.0))):
            raise EstimateError("need a chopper state of +1 or -1 for every state")
        matrix = np.column_stack([v1, chopper, np.ones(v1.size)])
        if v1.size < 4 or np.linalg.matrix_rank(matrix) < 3:
            raise EstimateError("the states do not separate the gain from the chopped offset")
        slope = np.linalg.lstsq(matrix, vx, rcond=None)[0][0]
    if slope <= 0:
        raise EstimateError("summing node moves against the output; polarity is wrong")
    return 1.0 / slope


def gain_correction(v1_mean, gain, cs1, cd1):
    """Term that removes finite gain from an estimate in volts at the input.

    Every cycle leaves (cs1 + cd1) vx of charge on the sampling and DAC
    capacitors, and vx holds v1 / A besides the offset, so the estimate reads
    (cs1 + cd1) / cs1 * mean(v1) / A low.
    """
    if gain <= 0 or cs1 <= 0 or cd1 < 0:
        raise EstimateError("gain and capacitors must be positive")
    return (cs1 + cd1) / cs1 * v1_mean / gain


def error_share(estimate, vin, vref, full_scale):
    """Error of an estimate of vin / vref as a share of full scale, in percent."""
    if full_scale <= 0:
        raise EstimateError("full scale must be positive")
    return abs(estimate * vref - vin) / full_scale * 100.0


def recovery_cycles(bits, v1, a1, vref, vin, start, full_scale, window=32, limit_pct=1.0):
    """Cycles from start until the state-corrected mean over every later window of
    window cycles lies within limit_pct of full scale of vin."""
    bits, v1 = _check(bits, v1)
    if not 0 <= start <= bits.size - window or window < 2:
        raise EstimateError(f"need a window of {window} cycles after cycle {start} of {bits.size}")
    errors = [error_share(state_corrected_mean(bits[j:j + window], v1[j:j + window + 1], a1, vref), vin, vref,
                          full_scale) for j in range(start, bits.size - window + 1)]
    if errors[-1] >= limit_pct:
        raise EstimateError(f"the last window is {errors[-1]:.3g}% off, the loop did not recover")
    bad = [k for k, error in enumerate(errors) if error >= limit_pct]
    return bad[-1] + 1 if bad else 0
