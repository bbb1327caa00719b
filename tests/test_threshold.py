import numpy as np
import pytest

from ragsum.threshold import ThresholdError, read_decisions, threshold


def sweep(offset, step=0.5e-3, span=30e-3):
    levels = np.arange(-span, span + step / 2, step)
    return levels, np.where(levels > offset, 1.0, 0.0)


@pytest.mark.parametrize("offset", [-7.3e-3, -0.2e-3, 0.0, 4.1e-3, 12.6e-3])
def test_known_offset_within_half_step(offset):
    levels, outputs = sweep(offset)
    assert abs(threshold(levels, outputs) - offset) <= 0.25e-3 + 1e-12


def test_order_of_the_sweep_does_not_matter():
    levels, outputs = sweep(3.2e-3)
    assert threshold(levels[::-1], outputs[::-1]) == pytest.approx(threshold(levels, outputs))


def test_unequal_steps():
    levels = np.array([-10e-3, -2e-3, -1e-3, 1e-3, 5e-3])
    outputs = np.array([0.0, 0.0, 0.0, 1.0, 1.0])
    assert threshold(levels, outputs) == pytest.approx(0.0)
    outputs = np.array([0.0, 1.0, 1.0, 1.0, 1.0])
    assert threshold(levels, outputs) == pytest.approx(-6e-3)


def test_falling_decisions_are_refused():
    levels, outputs = sweep(2e-3)
    with pytest.raises(ThresholdError):
        threshold(levels, 1.0 - outputs)


def test_offset_outside_the_sweep_is_refused():
    levels, outputs = sweep(40e-3)
    with pytest.raises(ThresholdError):
        threshold(levels, outputs)


def test_two_crossings_are_refused():
    levels, outputs = sweep(0.0)
    outputs[10] = 1.0
    with pytest.raises(ThresholdError):
        threshold(levels, outputs)


def test_undecided_output_is_refused():
    levels, outputs = sweep(0.0)
    outputs[5] = 0.5
    with pytest.raises(ThresholdError):
        threshold(levels, outputs)


def test_read_decisions_from_a_log():
    text = "Note: something\ndecision -0.001 2.1e-09\ndecision 0.0005 1.0003\nqend = 3.3\n"
    levels, outputs = read_decisions(text)
    assert list(levels) == [-0.001, 0.0005]
    assert outputs[1] == pytest.approx(1.0003)


@pytest.mark.parametrize("text", ["", "no decisions here\n", "decision 0.001\n", "decision abc 1\n",
                                  "decision 0.001 1 extra\n"])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(ThresholdError):
        read_decisions(text)
