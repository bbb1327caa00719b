"""Start-up time of the modulator from its supply ramp."""

import numpy as np

from ragsum import estimate, waves

CM_WINDOW = 0.05
TOGGLE_CYCLES = 8
PERIOD = 200e-9


def settle_time(time, vdd, cm1, cm2, d, supply, instants):
    """Seconds from VDD at 90% until both common modes stay within the window
    and every later stretch of TOGGLE_CYCLES clock cycles holds both bit values.

    The common modes are judged at the given instants, the ends of the clock
    phases where the next stage samples, and not on the switching edges."""
    start = waves.edges(time, vdd, 0.9 * supply, rising=True)
    if start.size == 0:
        raise waves.WaveError("supply never reaches 90%")
    return settled_after(start[0], time, cm1, cm2, d, supply, instants)


def wake_time(time, pd, cm1, cm2, d, supply, instants):
    """Seconds from the last fall of PD through half the supply to the same
    condition as settle_time."""
    falls = waves.edges(time, pd, supply / 2, rising=False)
    if falls.size == 0:
        raise waves.WaveError("PD never falls")
    return settled_after(falls[-1], time, cm1, cm2, d, supply, instants)


def settled_after(start, time, cm1, cm2, d, supply, instants):
    """Seconds from start until both common modes stay within the window and
    every later stretch of TOGGLE_CYCLES clock cycles holds both bit values."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise waves.WaveError("no sampling instants")
    level1 = waves.sample(time, cm1, instants)
    level2 = waves.sample(time, cm2, instants)
    outside = (np.abs(level1) > CM_WINDOW) | (np.abs(level2) > CM_WINDOW)
    if outside[-1]:
        raise waves.WaveError("a common mode is still outside the window at the end")
    cm_settled = instants[np.nonzero(outside)[0][-1] + 1] if outside.any() else instants[0]
    flips = np.concatenate((waves.edges(time, d, supply / 2, True), waves.edges(time, d, supply / 2, False)))
    flips.sort()
    if flips.size < 2:
        raise waves.WaveError("the bitstream never toggles")
    gaps = np.diff(np.concatenate((flips, [time[-1]])))
    long_gaps = np.nonzero(gaps > TOGGLE_CYCLES * PERIOD)[0]
    if long_gaps.size and long_gaps[-1] + 1 >= flips.size:
        raise waves.WaveError("the bitstream stops toggling before the end")
    toggling = flips[long_gaps[-1] + 1] if long_gaps.size else flips[0]
    return max(cm_settled, toggling, start) - start


MEAN_TOLERANCE_PCT = 1.0
V1_BOUND = 1.0


def conversion(time, v1, d, supply, vin, vref, first_edge, cycles, not_before=None):
    """State-corrected mean and the first integrator's largest state over the
    last `cycles` clock cycles of a start-up run.

    Decisions are read 100 ns after each rising clock edge and V1 at the end
    of each phase 1, 95 ns after the edge, as in the modulator bench. Returns
    the error against vin as a share of full scale (vref) in percent and the
    largest |V1|. Raises WaveError when the mean misses the input by more than
    MEAN_TOLERANCE_PCT or V1 leaves +-V1_BOUND, which a first integrator that
    does not integrate would do, and when the first cycle of the window starts
    before not_before (seconds), the instant from which the loop is taken to
    be converting.
    """
    last = int(np.floor((time[-1] - first_edge - 95e-9) / PERIOD))
    first = last - cycles
    if first < 0:
        raise waves.WaveError(f"the run holds fewer than {cycles + 1} cycles")
    edges = first_edge + PERIOD * np.arange(first, last + 1)
    if not_before is not None and edges[0] < not_before:
        raise waves.WaveError(f"the last {cycles} cycles start at {edges[0] * 1e6:.3f} us, "
                              f"before {not_before * 1e6:.3f} us")
    decisions = np.where(waves.sample(time, d, edges[:-1] + 100e-9) > supply / 2, 1, -1)
    states = waves.sample(time, v1, edges + 95e-9)
    peak = float(np.abs(states).max())
    if peak > V1_BOUND:
        raise waves.WaveError(f"first integrator state reaches {peak:.3f} V, outside +-{V1_BOUND} V")
    try:
        a1 = estimate.fit_a1(decisions, states, vref)
    except estimate.EstimateError as error:
        raise waves.WaveError(f"first integrator does not follow the bitstream: {error}") from None
    mean = estimate.state_corrected_mean(decisions, states, a1, vref)
    error = estimate.error_share(mean, vin, vref, vref)
    if error > MEAN_TOLERANCE_PCT:
        raise waves.WaveError(f"state-corrected mean {mean * vref:.4f} V misses the input {vin} V "
                              f"by {error:.3g} % of full scale")
    return error, peak
