import numpy as np
import pytest

from ragsum.startup import conversion, settle_time, wake_time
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


def loop_record(vin, a1=0.37, cycles=80, first_edge=50e-9, dead=False):
    """First-order loop: V1 holds through phase 1 and steps in phase 2, D from the sign of V1."""
    time = np.arange(0, first_edge + cycles * 200e-9, 1e-9)
    v1_states, bits = [0.0], []
    for _ in range(cycles):
        bit = 1 if v1_states[-1] > 0 else -1
        bits.append(bit)
        v1_states.append(v1_states[-1] + a1 * (vin - bit))
    cycle = np.clip(np.floor((time - first_edge - 150e-9) / 200e-9).astype(int) + 1, 0, cycles)
    v1 = np.array(v1_states)[cycle]
    decision = np.clip(np.floor((time - first_edge - 20e-9) / 200e-9).astype(int), 0, cycles - 1)
    d = np.where(np.array(bits)[decision] > 0, SUPPLY, 0.0)
    if dead:
        v1 = np.full_like(time, 0.5)
    return time, v1, d


def test_conversion_of_a_working_loop():
    time, v1, d = loop_record(0.25)
    error, peak = conversion(time, v1, d, SUPPLY, 0.25, 1.0, 50e-9, 64)
    assert error < 0.01
    assert 0.2 < peak < 1.0


def test_dead_first_integrator_fails():
    time, _, d = loop_record(0.25)
    _, v1, _ = loop_record(0.25, dead=True)
    with pytest.raises(WaveError):
        conversion(time, v1, d, SUPPLY, 0.25, 1.0, 50e-9, 64)


def test_wrong_input_fails():
    time, v1, d = loop_record(0.25)
    with pytest.raises(WaveError):
        conversion(time, v1, d, SUPPLY, -0.25, 1.0, 50e-9, 64)
    with pytest.raises(WaveError):
        conversion(time, v1, d, SUPPLY, 0.27, 1.0, 50e-9, 64)
    assert conversion(time, v1, d, SUPPLY, 0.255, 1.0, 50e-9, 64)[0] < 1.0


def test_state_out_of_bounds_fails():
    time, v1, d = loop_record(0.25)
    with pytest.raises(WaveError):
        conversion(time, 3 * v1, d, SUPPLY, 0.25, 1.0, 50e-9, 64)


def test_short_record_fails():
    time, v1, d = loop_record(0.25, cycles=40)
    with pytest.raises(WaveError):
        conversion(time, v1, d, SUPPLY, 0.25, 1.0, 50e-9, 64)


def test_window_before_the_start_fails():
    time, v1, d = loop_record(0.25)
    # 80 cycles from 50 ns: the last 64 start at 3.05 us
    assert conversion(time, v1, d, SUPPLY, 0.25, 1.0, 50e-9, 64, not_before=3.0e-6)[0] < 0.01
    with pytest.raises(WaveError):
        conversion(time, v1, d, SUPPLY, 0.25, 1.0, 50e-9, 64, not_before=3.1e-6)


def wake_record(wake_s, cm_settle_s, toggle_start_s, stop_s=16e-6):
    time, _, cm, cm2, d = record(cm_settle_s, toggle_start_s, stop_s)
    pd = np.where(time < wake_s, SUPPLY, 0.0)
    # the bitstream toggled before power-down, then held low through it
    d = np.where((time > 0.5e-6) & (time < toggle_start_s), 0.0, d)
    return time, pd, cm, cm2, d


def test_wake_time_counts_from_the_fall_of_pd():
    t = wake_record(wake_s=2e-6, cm_settle_s=5e-6, toggle_start_s=3e-6)
    assert wake_time(*t, SUPPLY, phase_ends()) == pytest.approx(5.045e-6 - 2e-6, abs=5e-9)
    t = wake_record(wake_s=2e-6, cm_settle_s=3e-6, toggle_start_s=6e-6)
    assert wake_time(*t, SUPPLY, phase_ends()) == pytest.approx(6.05e-6 - 2e-6, abs=0.2e-6)


def test_settled_before_the_wake_reads_zero():
    t = wake_record(wake_s=4e-6, cm_settle_s=1e-6, toggle_start_s=3e-6)
    assert wake_time(*t, SUPPLY, phase_ends()) == pytest.approx(0.0, abs=0.2e-6)


def test_pd_that_never_falls_fails():
    time, pd, cm, cm2, d = wake_record(wake_s=2e-6, cm_settle_s=3e-6, toggle_start_s=4e-6)
    with pytest.raises(WaveError, match="PD never falls"):
        wake_time(time, np.full_like(pd, SUPPLY), cm, cm2, d, SUPPLY, phase_ends())
