from pathlib import Path

import numpy as np
import pytest

from ragsum import estimate, model, spectrum

CASES = Path(__file__).parent / "cases"

# an ideal loop: the plan's coefficients, no resonator, noise or offsets
IDEAL = {"a1": 0.37, "b1": 0.37, "g": 0.0, "a2": 0.40, "b2": 0.30, "offset1": 0.0, "offset2": 0.0,
         "vref": 1.0, "gain1": 1e9, "curve1": 0.0, "tau1": 1e-9, "slew1": 1e12, "swing1": 10.0,
         "gain2": 1e9, "curve2": 0.0, "tau2": 1e-9, "slew2": 1e12, "swing2": 10.0, "noise1": 0.0,
         "noise2": 0.0, "comparator_offset": 0.0, "integration_time": 92e-9}


def test_record_states_outnumber_decisions():
    bits, v1, v2 = model.read_record(CASES / "model_record_good.txt")
    assert list(bits) == [1, -1, 1]
    assert list(v1) == [0.0, -0.37, 0.1, -0.2]
    assert v2.size == 4


def test_record_garbled_or_missing_fails():
    with pytest.raises(model.ModelError):
        model.read_record(CASES / "model_record_garbled.txt")
    with pytest.raises(model.ModelError):
        model.read_record(CASES / "no_such_record.txt")


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_ideal_loop_reads_its_dc_input(executable, tmp_path):
    bits, v1, _ = model.run(executable, IDEAL, tmp_path, "dc", 300, level=0.25)
    mean = estimate.state_corrected_mean(bits[44:300], v1[44:301], 0.37, 1.0)
    assert mean == pytest.approx(0.25, abs=1e-9)


def test_unequal_dac_gain_scales_the_reading(executable, tmp_path):
    # with b1 = 0.74 the feedback carries twice the input's charge
    parameters = dict(IDEAL, b1=0.74)
    bits, v1, _ = model.run(executable, parameters, tmp_path, "dc", 300, level=0.25)
    assert np.mean(bits[44:]) == pytest.approx(0.125, abs=0.01)


def test_ideal_loop_sndr_and_a_swapped_second_dac(executable, tmp_path):
    frequency = 125 * 5e6 / 2 ** 15
    bits, _, _ = model.run(executable, IDEAL, tmp_path, "sine", 256 + 2 ** 15, amplitude=0.5, frequency=frequency)
    assert spectrum.sndr(bits[256:], 5e6, 39e3, frequency) > 65
    swapped = dict(IDEAL, b2=-0.30)
    bits, _, _ = model.run(executable, swapped, tmp_path, "swapped", 256 + 2 ** 15, amplitude=0.5,
                           frequency=frequency)
    assert spectrum.sndr(bits[256:], 5e6, 39e3, frequency) < 30


def test_slow_first_integrator_loses_the_step(executable, tmp_path):
    # tau = integration time / ln 2 leaves half of every step behind
    parameters = dict(IDEAL, tau1=92e-9 / np.log(2), g=0.0)
    _, v1, _ = model.run(executable, parameters, tmp_path, "slow", 1, level=0.0)
    assert v1[1] == pytest.approx(-0.37 / 2, rel=1e-6)


def test_noise_repeats_with_its_seed(executable, tmp_path):
    noisy = dict(IDEAL, noise1=1e-3)
    _, first, _ = model.run(executable, noisy, tmp_path, "first", 50, seed=7)
    _, second, _ = model.run(executable, noisy, tmp_path, "second", 50, seed=7)
    _, other, _ = model.run(executable, noisy, tmp_path, "other", 50, seed=8)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


def test_missing_parameter_fails(executable, tmp_path):
    parameters = dict(IDEAL)
    del parameters["tau2"]
    with pytest.raises(model.ModelError):
        model.run(executable, parameters, tmp_path, "broken", 10)
