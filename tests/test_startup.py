import numpy as np
import pytest

from ragsum.startup import settle_time
from ragsum.waves import WaveError

SUPPLY = 3.3


def record(cm_settle_s, toggle_start_s, stop_s=16e-6, toggle_stop_s=None):
    time = np.arange(0, stop_s, 1e-9)
    vdd = np.minimum(time / 2e-6, 1.0) * SUPPLY
    cm = np.where(time < cm_settle_s, 0.3, 0.01)
    cycle = np.floor((time - 50e-9) / 200e-9)
    d = np.where(cycle % 2 == 0, SUPPLY, 0.0)
    d = np.where(time < toggle_start_s, 0.0, d)
    if toggle_stop_s is not None:
        d = np.where(time > toggle_stop_s, 0.0, d)
    return time, vdd, cm, cm * 0.5, d


def phase_ends(stop_s=16e-6):
    return np.arange(45e-9, stop_s - 10e-9, 100e-9)


def test_common_mode_sets_the_time():
    t = record(cm_settle_s=6e-6, toggle_start_s=3e-6)
    assert settle_time(*t, SUPPLY, phase_ends()) == pytest.approx(6.045e-6 - 1.8e-6, abs=5e-9)


def test_toggling_sets_the_time():
    t = record(cm_settle_s=3e-6, toggle_start_s=7e-6)
    assert settle_time(*t, SUPPLY, phase_ends()) == pytest.approx(7.05e-6 - 1.8e-6, abs=0.2e-6)


def test_stuck_bitstream_fails():
    with pytest.raises(WaveError):
        settle_time(*record(3e-6, 20e-6), SUPPLY, phase_ends())
    with pytest.raises(WaveError):
        settle_time(*record(3e-6, 4e-6, toggle_stop_s=10e-6), SUPPLY, phase_ends())


def test_unsettled_common_mode_fails():
    with pytest.raises(WaveError):
        settle_time(*record(20e-6, 3e-6), SUPPLY, phase_ends())


def test_edge_glitches_are_not_judged():
    time, vdd, cm, cm2, d = record(cm_settle_s=4e-6, toggle_start_s=3e-6)
    glitch = (np.abs(((time - 50e-9) % 100e-9)) < 2e-9) & (time > 5e-6)
    cm = np.where(glitch, 0.2, cm)
    assert settle_time(time, vdd, cm, cm2, d, SUPPLY, phase_ends()) == pytest.approx(4.045e-6 - 1.8e-6, abs=5e-9)


def test_missing_instants_fail():
    with pytest.raises(WaveError):
        settle_time(*record(3e-6, 4e-6), SUPPLY, [])
