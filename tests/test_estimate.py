import numpy as np
import pytest

from ragsum.estimate import (EstimateError, error_share, fit_a1, fit_gain, gain_correction, recovery_cycles,
                             state_corrected_mean)

CS1, CD1, CI1 = 2.0e-12, 2.0e-12, 5.4e-12
A1 = CS1 / CI1


def first_order_loop(vin, cycles, gain=np.inf, offset=0.0, threshold=0.0, v1_start=0.0, vref=1.0):
    """Charge-level first-order loop: OTA of finite gain and input offset, comparator on v1."""
    v1 = [v1_start]
    vx = []
    bits = []
    inverse_gain = 0.0 if np.isinf(gain) else 1.0 / gain
    vx_hold = offset + v1_start * inverse_gain
    for _ in range(cycles):
        d = 1 if v1[-1] > threshold else -1
        # v1 = A (vx - offset) with the charge of every capacitor on the summing node kept
        total = CS1 + CD1 + CI1
        new_v1 = ((CI1 * (vx_hold + v1[-1]) + CS1 * vin - CD1 * vref * d - (CS1 + CD1) * offset
                   - CI1 * offset) / (CI1 + total * inverse_gain))
        vx_hold = offset + new_v1 * inverse_gain
        v1.append(new_v1)
        vx.append(vx_hold)
        bits.append(d)
    return np.array(bits), np.array(v1), np.array(vx)


def test_ideal_loop_recovers_input_exactly():
    bits, v1, _ = first_order_loop(0.2371, 24, v1_start=0.05)
    assert state_corrected_mean(bits, v1, A1, 1.0) == pytest.approx(0.2371, abs=1e-12)


def test_wrong_a1_is_caught():
    bits, v1, _ = first_order_loop(0.2371, 24, v1_start=0.3)
    good = state_corrected_mean(bits, v1, A1, 1.0)
    doubled = state_corrected_mean(bits, v1, 2 * A1, 1.0)
    assert abs(doubled - good) > 1e-3


def test_fit_a1_from_decisions():
    bits, v1, _ = first_order_loop(-0.31, 32)
    assert fit_a1(bits, v1, 1.0) == pytest.approx(A1, rel=1e-9)
    assert fit_a1(bits, v1, 2.0) == pytest.approx(A1 / 2, rel=1e-9)


def test_fit_a1_rejects_inverted_feedback():
    bits, v1, _ = first_order_loop(0.1, 32)
    with pytest.raises(EstimateError):
        fit_a1(-bits, v1, 1.0)


def test_finite_gain_correction_restores_offset():
    # the second review's case: threshold +10 mV, 60 dB, V1 parked between 0 and 0.37 V
    offset = 0.3e-3
    bits, v1, vx = first_order_loop(0.0, 32, gain=1000.0, offset=offset, threshold=0.01)
    raw = state_corrected_mean(bits, v1, A1, 1.0)
    gain = fit_gain(v1[1:], vx)
    assert gain == pytest.approx(1000.0, rel=1e-6)
    corrected = raw + gain_correction(v1[1:].mean(), gain, CS1, CD1)
    true = -(CS1 + CD1) / CS1 * offset
    assert abs(raw - true) > 0.2e-3
    assert corrected == pytest.approx(true, abs=2e-6)


def test_fit_gain_rejects_wrong_polarity():
    v1 = np.array([0.0, 0.37, 0.0, 0.37])
    with pytest.raises(EstimateError):
        fit_gain(v1, -v1 / 1000)


@pytest.mark.parametrize("bits,v1", [
    ([1, -1, 1], [0.0, 0.1]),
    ([1, 0, 1], [0.0, 0.1, 0.2, 0.3]),
    ([1], [0.0, 0.1]),
    ([1, -1], [0.0, float("nan"), 0.1]),
])
def test_garbled_inputs_fail(bits, v1):
    with pytest.raises(EstimateError):
        state_corrected_mean(bits, v1, A1, 1.0)


def test_error_share():
    assert error_share(0.251, 0.25, 1.0, 1.0) == pytest.approx(0.1)
    assert error_share(0.249, 0.25, 1.0, 1.0) == pytest.approx(0.1)
    assert error_share(0.251, 0.25, 1.0, 2.0) == pytest.approx(0.05)


def disturbed_loop(first, last):
    """A clean loop at a quarter of full scale with the decisions of cycles first to last flipped."""
    bits, v1, _ = first_order_loop(0.25, 200)
    bits = bits.copy()
    bits[first:last + 1] *= -1
    return bits, v1


def test_recovery_counts_to_the_last_window_that_holds_the_fault():
    bits, v1 = disturbed_loop(40, 43)
    # windows of 32 starting at 43 or earlier hold a flipped decision; from 30, that is 13 starts
    assert recovery_cycles(bits, v1, A1, 1.0, 0.25, 30, 1.0) == 14
    assert recovery_cycles(bits, v1, A1, 1.0, 0.25, 44, 1.0) == 0
    clean, v1_clean, _ = first_order_loop(0.25, 200)
    assert recovery_cycles(clean, v1_clean, A1, 1.0, 0.25, 30, 1.0) == 0


def test_recovery_fails_when_the_loop_never_settles():
    bits, v1 = disturbed_loop(195, 199)
    with pytest.raises(EstimateError):
        recovery_cycles(bits, v1, A1, 1.0, 0.25, 30, 1.0)
    with pytest.raises(EstimateError):
        recovery_cycles(bits, v1[:-1], A1, 1.0, 0.25, 30, 1.0)
    with pytest.raises(EstimateError):
        recovery_cycles(bits, v1, A1, 1.0, 0.25, 190, 1.0)


def test_fit_gain_with_a_chopped_offset():
    rng = np.random.default_rng(5)
    v1 = rng.uniform(-0.4, 0.4, 12)
    chopper = np.where(np.arange(12) % 2 == 0, 1.0, -1.0)
    # 2 mV of offset that changes sign with the chopper, on a gain of 2000
    vx = v1 / 2000 + 2e-3 * chopper
    assert fit_gain(v1, vx, chopper) == pytest.approx(2000, rel=1e-9)
    with pytest.raises(EstimateError):
        fit_gain(v1, vx, chopper[:-1])
    with pytest.raises(EstimateError):
        fit_gain(v1, vx, np.ones(12))
