import tomllib
from pathlib import Path

import numpy as np
import pytest

from ragsum import estimate, model, spectrum

CASES = Path(__file__).parent / "cases"

# an ideal loop: the plan's coefficients, no resonator, noise or offsets
IDEAL = {"a1": 0.37, "b1": 0.37, "g": 0.0, "a2": 0.40, "b2": 0.30, "offset1": 0.0, "offset2": 0.0,
         "vref": 1.0, "trim1": 0.0, "gain1": 1e9, "curve1": 0.0, "tau1": 1e-9, "slew1": 1e12, "swing1": 10.0, "range1": 0.8,
         "gain2": 1e9, "curve2": 0.0, "tau2": 1e-9, "slew2": 1e12, "swing2": 10.0, "range2": 0.8, "chop_offset1": 0.0,
         "chop_ripple1": 0.0, "chop_trim1": 0.0, "reversal1": 0.0, "noise1": 0.0, "noise1_chop": 0.0, "noise2": 0.0,
         "comparator_offset": 0.0, "integration_time": 92e-9}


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


def test_comparator_decides_against_its_threshold(executable, tmp_path):
    # from rest, v2 = 0 lies below a +10 mV threshold and above a -10 mV one
    bits, _, _ = model.run(executable, dict(IDEAL, comparator_offset=0.01), tmp_path, "high", 1)
    assert bits[0] == -1
    bits, _, _ = model.run(executable, dict(IDEAL, comparator_offset=-0.01), tmp_path, "low", 1)
    assert bits[0] == 1


def test_trim_moves_the_reading_only_unchopped(executable, tmp_path):
    # 1 mV of step per code is 1 / 0.37 mV at the input
    trimmed = dict(IDEAL, trim1=1e-3, chop_trim1=-1.5e-3)
    readings = {}
    for chop in (False, True):
        for code in (0, 10):
            bits, v1, _ = model.run(executable, trimmed, tmp_path, "trim", 300, level=0.25, code=code, chop=chop)
            readings[chop, code] = estimate.state_corrected_mean(bits[44:300], v1[44:301], 0.37, 1.0)
    assert readings[False, 10] - readings[False, 0] == pytest.approx(10e-3 / 0.37, rel=1e-6)
    # chopped, the offset alternates and the mean over an even count of cycles cancels it
    assert readings[True, 10] - readings[True, 0] == pytest.approx(0.0, abs=1e-9)


def test_chopped_offset_leaves_a_ripple_at_half_the_clock_rate(executable, tmp_path):
    rippled = dict(IDEAL, chop_ripple1=1e-3)
    plain_bits, plain, _ = model.run(executable, IDEAL, tmp_path, "plain", 20, level=0.25, chop=True)
    bits, chopped, _ = model.run(executable, rippled, tmp_path, "rippled", 20, level=0.25, chop=True)
    assert np.array_equal(bits, plain_bits)
    # while the decisions agree, the steps alternate +1 mV and -1 mV about the plain run
    difference = chopped - plain
    assert np.allclose(np.abs(np.diff(difference[1:])), 1e-3, rtol=1e-6)
    assert np.allclose(difference[1::2], difference[1], atol=1e-12)
    bits, v1, _ = model.run(executable, dict(IDEAL, chop_offset1=1e-3), tmp_path, "constant", 300, level=0.25,
                            chop=True)
    assert estimate.state_corrected_mean(bits[44:300], v1[44:301], 0.37, 1.0) == pytest.approx(
        0.25 + 1e-3 / 0.37, rel=1e-6)


def test_reversal_costs_settling_time_at_each_chopper_change(executable, tmp_path):
    # with 92 ns - 92 ns ln 2 / ln 4 ... a reversal of half the phase leaves exp(-46/20) of every step
    slow = dict(IDEAL, tau1=20e-9, reversal1=46e-9)
    _, steady, _ = model.run(executable, slow, tmp_path, "steady", 1, level=0.0)
    _, chopped, _ = model.run(executable, slow, tmp_path, "chopped", 1, level=0.0, chop=True)
    assert steady[1] == pytest.approx(-0.37 * (1 - np.exp(-92 / 20)), rel=1e-9)
    assert chopped[1] == pytest.approx(-0.37 * (1 - np.exp(-46 / 20)), rel=1e-9)


def test_mode_change_keeps_the_loop_converting(executable, tmp_path):
    bits, v1, _ = model.run(executable, dict(IDEAL, chop_ripple1=2e-3), tmp_path, "toggle", 600, level=0.25,
                            toggle=300)
    assert estimate.recovery_cycles(bits, v1, 0.37, 1.0, 0.25, 300, 1.0) == 0


def test_power_down_holds_the_states_and_dout_low(executable, tmp_path):
    bits, v1, v2 = model.run(executable, IDEAL, tmp_path, "pd", 600, level=0.25, power_down=(300, 50))
    # record entry n + 1 is the state after cycle n
    assert np.all(bits[300:350] == -1)
    assert np.all(v1[301:351] == v1[300]) and np.all(v2[301:351] == v2[300])
    assert not np.all(bits[250:300] == -1)
    mean = estimate.state_corrected_mean(bits[350:600], v1[350:601], 0.37, 1.0)
    assert mean == pytest.approx(0.25, abs=0.005)


def test_replay_of_the_model_itself_has_no_error(tmp_path):
    executable = model.build(tmp_path)
    replay = model.build_replay(tmp_path)
    parameters = dict(IDEAL, g=0.002, gain1=3000.0, gain2=1000.0, curve1=0.2, tau1=8e-9, chop_ripple1=5e-4)
    bits, v1, v2 = model.run(executable, parameters, tmp_path, "run", 80, level=0.25, chop=True)
    chopper = np.where(np.arange(80) % 2 == 0, -1.0, 1.0)
    error1, error2 = model.replay(replay, parameters, tmp_path, "self", np.full(80, 0.25), bits, chopper, v1, v2)
    assert np.max(np.abs(error1)) < 1e-9 and np.max(np.abs(error2)) < 1e-9
    # the same run replayed unchopped shows the ripple it lost
    error1, _ = model.replay(replay, parameters, tmp_path, "unchopped", np.full(80, 0.25), bits, np.zeros(80), v1, v2)
    assert np.max(np.abs(error1)) > 4e-4


def test_replay_refuses_a_short_or_broken_trajectory(tmp_path):
    with pytest.raises(model.ModelError):
        model.write_trajectory(tmp_path / "t.txt", [0.25, 0.25], [1, -1], [0, 0], [0.0, 0.1], [0.0, 0.1, 0.2])
    with pytest.raises(model.ModelError):
        model.write_trajectory(tmp_path / "t.txt", [0.25], [2], [0], [0.0, 0.1], [0.0, 0.1])
    with pytest.raises(model.ModelError):
        model.step_errors([1e-6], [1e-6, 2e-6])


def test_chopped_trim_takes_its_own_coefficient(executable, tmp_path):
    _, by_code, _ = model.run(executable, dict(IDEAL, trim1=5e-3, chop_trim1=1e-3), tmp_path, "code", 20,
                              level=0.25, chop=True, code=2)
    _, by_ripple, _ = model.run(executable, dict(IDEAL, chop_ripple1=2e-3), tmp_path, "ripple", 20, level=0.25,
                                chop=True)
    assert np.allclose(by_code, by_ripple, atol=1e-12)


def step_limits():
    """The trajectory rows' limits, in uV, from the sign-off configuration."""
    config = tomllib.loads((CASES.parent.parent / "signoff" / "ragsum.toml").read_text())
    limits = {row["figure"].split(".")[1]: row["max"] for row in config["spec"]
              if row["name"].startswith("model_step_") and not row["name"].endswith("_chop")}
    assert len(limits) == 4
    return limits


def read_trajectory(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    data = np.array(rows, dtype=float)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replay")
    vin, decisions, chopper, v1, v2 = read_trajectory(CASES / "modulator_trajectory_tt.txt")
    parameters = model.read_parameters(CASES / "model_parameters_tt.txt")
    return model.build_replay(folder), folder, parameters, (vin, decisions, chopper, v1, v2)


def replayed_figures(recorded, name, **changes):
    replay, folder, parameters, (vin, decisions, chopper, v1, v2) = recorded
    # the file holds the states before each cycle; the last cycle's end state is its final row
    error1, error2 = model.replay(replay, dict(parameters, **changes), folder, name, vin[:-1], decisions[:-1],
                                  chopper[:-1], v1, v2)
    return {f"step_{key}_uv": value * 1e6 for key, value in model.step_errors(error1, error2).items()}


def test_recorded_trajectory_meets_the_step_limits(recorded):
    limits = step_limits()
    figures = replayed_figures(recorded, "fitted")
    assert all(figures[name] <= limit for name, limit in limits.items()), figures


@pytest.mark.parametrize("change, integrator", [
    ({"tau1": "x4"}, "v1"),
    ({"a2": "half"}, "v2"),
    ({"gain2": 10 ** (30 / 20)}, "v2"),
])
def test_each_changed_model_misses_its_step_limits(recorded, change, integrator):
    parameters = recorded[2]
    name, value = next(iter(change.items()))
    value = {"x4": 4 * parameters[name], "half": parameters[name] / 2}.get(value, value)
    limits = step_limits()
    figures = replayed_figures(recorded, f"changed_{name}", **{name: value})
    for statistic in ("rms", "peak"):
        key = f"step_{integrator}_{statistic}_uv"
        assert figures[key] > limits[key], (name, figures)


def test_overload_pins_the_first_integrator_at_its_swing(executable, tmp_path):
    # the extracted ota1 at slow: 72.4 dB at zero, curve 0.588 per V^2 fitted
    # at 0.8 V, whose gain would reach its floor at 1.30 V
    parameters = dict(IDEAL, gain1=4200.0, curve1=0.588, range1=0.8, swing1=1.2, gain2=2500.0, curve2=0.5,
                      range2=0.8, swing2=1.4)
    _, v1, _ = model.run(executable, parameters, tmp_path, "overload", 200, level=1.5)
    held = np.abs(v1[100:])
    assert held.max() == pytest.approx(1.2, abs=1e-9)
    assert np.mean(held > 1.19) > 0.9
    # with the swing at the rails the held gain still reaches it, where the
    # curve alone folds back near 1.3 V
    rails = dict(parameters, swing1=2.3)
    _, v1, _ = model.run(executable, rails, tmp_path, "rails", 200, level=1.5)
    assert np.abs(v1[100:]).max() == pytest.approx(2.3, abs=1e-9)
    _, v1, _ = model.run(executable, dict(rails, range1=10.0), tmp_path, "folded", 200, level=1.5)
    assert np.abs(v1[100:]).max() < 1.6
