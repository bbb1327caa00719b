"""Start-up time of the modulator from its supply ramp."""

import numpy as np

from ragsum import waves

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
    start = start[0]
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
