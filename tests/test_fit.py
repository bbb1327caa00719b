import math

import numpy as np
import pytest

from ragsum import fit


def tanh_amplifier(gain, swing):
    vid = np.linspace(-0.01, 0.01, 2001)
    return vid, swing * np.tanh(gain * vid / swing)


def test_gain_curve_of_a_soft_limiter():
    vid, vod = tanh_amplifier(3000, 2.3)
    result = fit.gain_curve(vid, vod)
    assert result["gain"] == pytest.approx(3000, rel=0.01)
    # d/dx tanh = 1 - tanh^2, so the gain at 0.8 V is 1 - (0.8/2.3)^2 of A0,
    # and it falls to a tenth of A0 at sqrt(0.9) of the limit
    assert result["curve"] == pytest.approx(1 / 2.3 ** 2, rel=0.02)
    assert result["swing"] == pytest.approx(2.3 * math.sqrt(0.9), rel=0.01)
    assert result["range"] == 0.8


def test_linear_range_is_the_nearer_side():
    vid = np.linspace(-0.01, 0.01, 4001)
    for upper, lower in ((1.2, 2.0), (2.0, 1.2)):
        vod = np.where(vid > 0, upper * np.tanh(3000 * vid / upper), lower * np.tanh(3000 * vid / lower))
        assert fit.gain_curve(vid, vod)["swing"] == pytest.approx(1.2 * math.sqrt(0.9), rel=0.01)


def test_linear_range_inside_the_fitted_range_fails():
    # the gain falls from 3000 to 100 at 0.5 V, inside the 0.8 V of the fit
    vid = np.linspace(-0.01, 0.01, 4001)
    knee = 0.5 / 3000
    vod = np.where(np.abs(vid) < knee, 3000 * vid, np.sign(vid) * (0.5 + 100 * (np.abs(vid) - knee)))
    with pytest.raises(fit.FitError):
        fit.gain_curve(vid, vod)


def test_gain_curve_offset_sweep_keeps_the_gain():
    vid, vod = tanh_amplifier(1000, 2.0)
    shifted = 2.0 * np.tanh(1000 * (vid - 0.002) / 2.0)
    assert fit.gain_curve(vid, shifted)["gain"] == pytest.approx(1000, rel=0.01)


def test_gain_curve_refuses_a_short_or_falling_sweep():
    vid, vod = tanh_amplifier(3000, 2.3)
    with pytest.raises(fit.FitError):
        fit.gain_curve(vid[::-1], vod[::-1])
    with pytest.raises(fit.FitError):
        fit.gain_curve(vid, 0.5 * np.tanh(vid * 100))


def test_noise_of_a_white_spectrum():
    frequency = np.geomspace(10, 1e7, 121)
    density = np.full(frequency.size, 10e-9)
    result = fit.noise_terms(frequency, density)
    assert result["in_band"] == pytest.approx(10e-9 * math.sqrt(39e3 - 100), rel=0.005)
    assert result["white"] == pytest.approx(10e-9, rel=1e-6)


def test_noise_of_a_flicker_spectrum():
    frequency = np.geomspace(10, 1e7, 121)
    density = np.sqrt(1e-12 / frequency + 1e-16)
    result = fit.noise_terms(frequency, density)
    expected = math.sqrt(1e-12 * math.log(39e3 / 100) + 1e-16 * (39e3 - 100))
    assert result["in_band"] == pytest.approx(expected, rel=0.01)
    assert result["white"] == pytest.approx(math.sqrt(1e-18 + 1e-16), rel=0.01)


def test_noise_refuses_a_short_or_broken_spectrum():
    frequency = np.geomspace(1e3, 1e7, 41)
    with pytest.raises(fit.FitError):
        fit.noise_terms(frequency, np.full(41, 1e-8))
    frequency = np.geomspace(10, 1e7, 41)
    density = np.full(41, 1e-8)
    density[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.noise_terms(frequency, density)


def integrator_steps(a, b, g, offset, cycles=12, seed=3):
    rng = np.random.default_rng(seed)
    vin = rng.uniform(-0.9, 0.9, cycles)
    decisions = rng.choice([-1, 1], cycles)
    v2 = rng.uniform(-0.6, 0.6, cycles)
    steps = a * vin - b * decisions - g * v2 + offset
    return steps, {"a1": vin, "b1": -decisions, "g": -v2}


def test_charge_transfer_recovers_unequal_coefficients():
    steps, columns = integrator_steps(0.37, 0.30, 0.002, 1e-4)
    result = fit.charge_transfer(steps, columns)
    assert result["a1"] == pytest.approx(0.37, abs=1e-9)
    assert result["b1"] == pytest.approx(0.30, abs=1e-9)
    assert result["g"] == pytest.approx(0.002, abs=1e-9)
    assert result["offset"] == pytest.approx(1e-4, abs=1e-9)
    assert result["residual"] < 1e-9


def test_charge_transfer_shows_a_swapped_dac():
    steps, columns = integrator_steps(0.37, -0.30, 0.002, 0.0)
    assert fit.charge_transfer(steps, columns)["b1"] == pytest.approx(-0.30, abs=1e-9)


def test_charge_transfer_refuses_inputs_that_do_not_separate():
    steps, columns = integrator_steps(0.37, 0.30, 0.002, 0.0)
    columns["g"] = columns["a1"] * 2
    with pytest.raises(fit.FitError):
        fit.charge_transfer(steps, columns)
    with pytest.raises(fit.FitError):
        fit.charge_transfer(steps[:4], {k: v[:4] for k, v in columns.items()})


def settling_wave(tau, slew, steps, start_level=0.0):
    """An integrator output that slews then settles single-pole in each 90 ns window."""
    time, values, windows = [], [], []
    level = start_level
    t0 = 0.0
    for step in steps:
        grid = np.arange(0, 100e-9, 0.05e-9)
        size = abs(step)
        direction = math.copysign(1.0, step)
        if size <= slew * tau:
            moved = step * (1 - np.exp(-grid / tau))
        else:
            slewing = size / slew - tau
            moved = np.where(grid < slewing, direction * slew * grid,
                             direction * (size - slew * tau * np.exp(-(grid - slewing) / tau)))
        time.append(t0 + grid)
        values.append(level + moved)
        windows.append((t0, t0 + 90e-9))
        level = level + moved[-1]
        t0 += 100e-9
    return np.concatenate(time), np.concatenate(values), windows


def test_settling_of_linear_steps_reports_no_slewing():
    time, values, windows = settling_wave(6e-9, 1e12, [0.1, -0.2, 0.05, -0.8])
    result = fit.settling(time, values, windows)
    assert result["tau"] == pytest.approx(6e-9, rel=0.02)
    assert result["slew"] is None and result["slewing"] == 0
    # the largest step reached 0.8 V / 6 ns without slewing
    assert result["linear_slope"] == pytest.approx(0.8 / 6e-9, rel=0.02)


def test_settling_of_slewing_steps():
    time, values, windows = settling_wave(5e-9, 50e6, [0.8, -0.7, 0.9, -0.05, 0.1])
    result = fit.settling(time, values, windows)
    assert result["tau"] == pytest.approx(5e-9, rel=0.03)
    assert result["slew"] == pytest.approx(50e6, rel=0.03)
    assert result["slewing"] == 3


def test_settling_tells_when_each_step_is_within_ten_percent():
    time, values, windows = settling_wave(5e-9, 1e12, [0.5, 0.001, -0.5])
    late = fit.settling(time, values, windows)["late"]
    assert late[1] is None
    # a single pole is within 10% after tau ln 10
    assert late[0] == pytest.approx(5e-9 * math.log(10), abs=0.15e-9)
    assert late[2] == pytest.approx(5e-9 * math.log(10), abs=0.15e-9)


def test_slew_bound_of_a_known_load():
    # 125 uA a side, 0.55 mA/V, beta 0.5, tau 5 ns: C = 2.75 pF a side, 2 x 125 uA / 2.75 pF
    assert fit.slew_bound(125e-6, 0.55e-3, 0.5, 5e-9) == pytest.approx(250e-6 / 2.75e-12, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.slew_bound(125e-6, 0.55e-3, 1.5, 5e-9)
    with pytest.raises(fit.FitError):
        fit.slew_bound(0.0, 0.55e-3, 0.5, 5e-9)


def test_output_current_of_a_tanh_pair():
    vid = np.linspace(-0.5, 0.5, 201)
    current = 125e-6 * np.tanh(vid / 0.1)
    result = fit.output_current(vid, current)
    assert result["transconductance"] == pytest.approx(125e-6 / 0.1, rel=0.01)
    assert result["current"] == pytest.approx(125e-6, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.output_current(vid, -current)
    with pytest.raises(fit.FitError):
        fit.output_current(vid, 125e-6 * np.tanh(vid / 1.0))
    with pytest.raises(fit.FitError):
        fit.output_current(vid[::-1], current[::-1])


def test_reversal_is_the_median_delay():
    default = [10e-9, None, 12e-9, 11e-9, 9e-9]
    chopped = [14e-9, 20e-9, 13e-9, 16e-9, 12e-9]
    assert fit.reversal(default, chopped) == pytest.approx(3.5e-9)
    assert fit.reversal(chopped, default) == 0.0
    with pytest.raises(fit.FitError):
        fit.reversal(default, chopped[:4])


def test_settling_refuses_too_few_steps():
    time, values, windows = settling_wave(6e-9, 1e9, [0.001, -0.001, 0.1])
    with pytest.raises(fit.FitError):
        fit.settling(time, values, windows)


def test_threshold_midway_and_refusals():
    levels = np.arange(-5, 6) * 1e-3
    assert fit.threshold(levels, (levels > 1.5e-3).astype(float)) == pytest.approx(1.5e-3)
    assert fit.threshold(levels, (levels > -2.5e-3).astype(float)) == pytest.approx(-2.5e-3)
    with pytest.raises(fit.FitError):
        fit.threshold(levels, np.zeros(levels.size))
    with pytest.raises(fit.FitError):
        fit.threshold(levels, (np.abs(levels) > 2e-3).astype(float))


def test_step_noise_of_the_capacitors_alone():
    # 4 kT (cs + cd) / cs^2 at 27 C with 2 pF each is 128.7 uV rms at the input
    value = fit.step_noise(0.37, 0.37, 2e-12, 2e-12, 27.0, 0.0, 0.0, 5e-9, 0.15)
    assert value == pytest.approx(0.37 * 128.7e-6, rel=0.002)


def test_step_noise_of_a_white_ota():
    # 10 nV/sqrt(Hz) over 1/(4 tau) = 50 MHz is 70.7 uV, times the noise gain 0.74 x 1.15
    value = fit.step_noise(0.37, 0.37, 1.0, 1.0, -273.15, 10e-9 * math.sqrt(39e3 - 100), 10e-9, 5e-9, 0.15)
    assert value == pytest.approx(0.74 * 1.15 * 70.71e-6, rel=0.002)
    with pytest.raises(fit.FitError):
        fit.step_noise(0.37, 0.37, 1.0, 1.0, 27.0, 0.0, 10e-9, 5e-9, -0.1)


def test_chopping_keeps_white_noise():
    frequency = np.geomspace(10, 1e7, 121)
    result = fit.chopped_noise(frequency, np.full(frequency.size, 10e-9))
    assert result["density"] == pytest.approx(10e-9, rel=1e-6)
    assert result["in_band"] == pytest.approx(10e-9 * math.sqrt(39e3 - 100), rel=1e-6)


def test_chopping_folds_flicker_from_the_odd_harmonics():
    # k/f folds to sum over odd n of 8/(pi n)^2 k/(n fc) = 7 zeta(3) k / (pi^2 fc) from every harmonic;
    # the spectrum reaches 10 MHz, harmonics 1 and 3, and the rest take its last density
    frequency = np.geomspace(10, 1e7, 601)
    k = 1e-12
    result = fit.chopped_noise(frequency, np.sqrt(k / frequency))
    fc = 2.5e6
    expected = 8 / math.pi ** 2 * (k / fc + k / (9 * 3 * fc)) + (1 - 8 / math.pi ** 2 * (1 + 1 / 9)) * k / 1e7
    assert result["density"] ** 2 == pytest.approx(expected, rel=1e-3)
    assert result["in_band"] ** 2 == pytest.approx(expected * (39e3 - 100), rel=1e-3)
    # against k ln(390) unchopped
    assert result["in_band"] ** 2 < 0.01 * k * math.log(39e3 / 100)


def test_chopping_needs_the_harmonics():
    frequency = np.geomspace(10, 5e6, 121)
    with pytest.raises(fit.FitError):
        fit.chopped_noise(frequency, np.full(frequency.size, 10e-9))
    frequency = np.geomspace(10, 1e7, 121)
    with pytest.raises(fit.FitError):
        fit.chopped_noise(frequency, np.full(frequency.size, 10e-9), chop_hz=50e3)


def test_network_drops_the_ota_of_the_second_integrator():
    text, ports = fit.network("int2")
    assert text.splitlines()[0].startswith(".subckt int2_switched VDD VSS V1P")
    assert ports[0] == "VDD" and ports[-5:] == ["SUMP", "SUMN", "SUM1P", "SUM1N", "PD"]
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert "xota" not in names and "xnet" in names
    with pytest.raises(fit.FitError):
        fit.network("no_such_integrator")


def test_network_keeps_a_drawn_network_cell():
    text, ports = fit.network("int1")
    assert text.splitlines()[0].startswith(".subckt int1_switched VDD VSS VINP")
    assert "CHS" in ports and ports[-3:] == ["SUMP", "SUMN", "PD"]
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert "xota" not in names and "xnet" in names


def test_network_outputs_follow_their_summing_nodes():
    _, ports = fit.network("int1")
    lines = fit._network_instance("dump", "int1", ports, 2).splitlines()
    nodes = dict(zip(ports, lines[0].split()[1:-1]))
    sources = {line.split()[1]: line.split(None, 3)[3] for line in lines[1:] if line.startswith("v")}
    assert nodes["OUTP"] != nodes["SUMN"] and nodes["OUTN"] != nodes["SUMP"]
    assert sources[nodes["OUTP"]] == sources[nodes["SUMN"]]
    assert sources[nodes["OUTN"]] == sources[nodes["SUMP"]]


def test_trim_pattern_moves_once():
    codes = fit.trim_pattern(12)
    assert list(codes) == [0] * 6 + [fit.FIT_CODE] * 6


def test_loop_pattern_stays_inside_the_swing():
    vin, decisions = fit.loop_pattern(12)
    assert vin.size == decisions.size == 12
    assert set(decisions) <= {-1, 1} and len(set(decisions)) == 2
    assert np.all(np.abs(vin) <= 0.9)


def test_printed_value_of_a_deck():
    log = "step_common_uv = -41.2\ng = 2.04e-03\nv1_end_v = 0.0113\n"
    assert fit.printed(log, "g") == pytest.approx(0.00204, rel=1e-12)
    assert fit.printed(log, "step_common_uv") == pytest.approx(-41.2)


def test_printed_value_missing_garbled_or_twice_fails():
    for log in ("step_common_uv = 1.0\n", "g = \n", "g = 2.04e-03x\n", "g = nan\n", "g = 0.002\ng = 0.002\n"):
        with pytest.raises(fit.FitError):
            fit.printed(log, "g")


def test_resonator_body_keeps_the_bench_without_its_frame(tmp_path):
    body = fit.resonator_body()
    lines = body.splitlines()
    assert not any(line.lower().startswith((".include", "* resonator_g")) for line in lines)
    assert ".end" not in [line.strip().lower() for line in lines]
    assert ".endc" in [line.strip().lower() for line in lines]
    assert any(line.split()[-1:] == ["int2_network"] for line in lines if line.startswith("+"))
    assert 'echo "g = $&g"' in body
    deck = tmp_path / "garbled.sp"
    deck.write_text("* a deck without control\nvdd vdd 0 1\n.end\n")
    with pytest.raises(fit.FitError):
        fit.resonator_body(deck)
    with pytest.raises(fit.FitError):
        fit.resonator_body(tmp_path / "no_such_deck.sp")
