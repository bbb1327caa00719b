import re
from pathlib import Path

import pytest

from ragsum import ngspice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "level_down.sp"

SUPPLY = 3.0
DIGITAL = 1.2
HIGH = 0.95 * DIGITAL
LOW = 0.05 * DIGITAL
EDGE = 0.2e-9


def control_block():
    text = BENCH.read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def output_wave(rise_delays, fall_delays):
    # in crosses vdd/2 at 222 ns and 422 ns of each 400 ns period
    points = [(0.0, LOW)]
    for k, (rise, fall) in enumerate(zip(rise_delays, fall_delays)):
        for cross, start, stop in ((222e-9 + 400e-9 * k + rise, LOW, HIGH), (422e-9 + 400e-9 * k + fall, HIGH, LOW)):
            points += [(cross - EDGE / 2, start), (cross + EDGE / 2, stop)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def deck(rise_delays, fall_delays, current_high, current_low, stuck=False):
    out = "vout out 0 dc 0" if stuck else f"vout out 0 pwl({output_wave(rise_delays, fall_delays)})"
    lines = [
        "level_down measures on known waveforms",
        f"vdd vdd 0 {SUPPLY}",
        f"vvdd vddl 0 {SUPPLY}",
        f"vdvdd dvdd 0 {DIGITAL}",
        f"vd d 0 pulse(0 {SUPPLY} 220n 2n 2n 198n 400n)",
        f"vin in 0 pulse(0 {SUPPLY} 221n 2n 2n 198n 400n)",
        out,
        f"vfclk fclk 0 pulse(0 {DIGITAL} 99.5n 1n 1n 99n 200n)",
        f"bvdd vddl 0 i = v(out) > {DIGITAL / 2} ? {current_high} : {current_low}",
        "rdvdd dvdd 0 1.2meg",
        control_block(),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def run(tmp_path, *args, **kwargs):
    return figures(ngspice.run(deck(*args, **kwargs), "level_down", tmp_path))


def test_rise_is_the_worst(tmp_path):
    found = run(tmp_path, [2e-9, 4e-9, 3e-9, 1e-9], [1e-9, 1.5e-9, 2.5e-9, 0.5e-9], 3e-9, 1e-9)
    assert found["delay_rise_ns"] == pytest.approx(4.0, abs=0.02)
    assert found["delay_fall_ns"] == pytest.approx(2.5, abs=0.02)
    assert found["delay_ns"] == pytest.approx(4.0, abs=0.02)
    assert found["path_ns"] == pytest.approx(2.0, abs=0.02)
    assert found["margin_ns"] == pytest.approx(77.0, abs=0.02)


def test_fall_is_the_worst(tmp_path):
    found = run(tmp_path, [1e-9, 1.5e-9, 2.5e-9, 0.5e-9], [2e-9, 4e-9, 3e-9, 1e-9], 3e-9, 1e-9)
    assert found["delay_rise_ns"] == pytest.approx(2.5, abs=0.02)
    assert found["delay_fall_ns"] == pytest.approx(4.0, abs=0.02)
    assert found["delay_ns"] == pytest.approx(4.0, abs=0.02)
    assert found["margin_ns"] == pytest.approx(77.0, abs=0.02)


def test_levels_and_currents(tmp_path):
    delays = [1e-9] * 4
    found = run(tmp_path, delays, delays, 3e-9, 1e-9)
    assert found["high_pct"] == pytest.approx(95.0, abs=0.01)
    assert found["low_pct"] == pytest.approx(5.0, abs=0.01)
    assert found["vdd_static_pa"] == pytest.approx(3000, rel=1e-3)
    assert found["dvdd_static_pa"] == pytest.approx(1e6, rel=1e-3)
    assert found["idd_dvdd_ua"] == pytest.approx(1.0, rel=1e-3)
    assert found["idd_vdd_ua"] == pytest.approx(0.002, rel=0.02)


def test_static_current_takes_the_larger_state(tmp_path):
    delays = [1e-9] * 4
    found = run(tmp_path, delays, delays, 1e-9, 3e-9)
    assert found["vdd_static_pa"] == pytest.approx(3000, rel=1e-3)


def test_stuck_output_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, [], [], 3e-9, 1e-9, stuck=True)
