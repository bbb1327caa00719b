import re
from pathlib import Path

import pytest

from ragsum import ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"

SUPPLY = 3.0
DIGITAL = 1.2


def control_block(name):
    text = (BENCHES / name).read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def ramps(crossings, swing, edges):
    """Alternate rising and falling ramps, each crossing half the swing at its time."""
    points = [(0.0, 0.0)]
    level = 0.0
    for cross, edge in zip(crossings, edges):
        target = swing - level
        points += [(cross - edge / 2, level), (cross + edge / 2, target)]
        level = target
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def figures(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


# out_buffer: d crosses vdd/2 at 20.5 ns + 200 ns k, rising at even k
D_CROSSINGS = [20.5e-9 + 200e-9 * k for k in range(6)]


def buffer_deck(rise_delay, fall_delay, rise_edge, fall_edge, stuck=False):
    delays = [rise_delay if k % 2 == 0 else fall_delay for k in range(6)]
    edges = [rise_edge if k % 2 == 0 else fall_edge for k in range(6)]
    crossings = [t + d for t, d in zip(D_CROSSINGS, delays)]
    dout = "dc 0" if stuck else ramps(crossings, SUPPLY, edges)
    lines = [
        "out_buffer measures on known waveforms",
        f"vdd vdd 0 {SUPPLY}",
        "rload vdd 0 300k",
        f"vd d 0 pulse(0 {SUPPLY} 20n 1n 1n 199n 400n)",
        f"vdout dout 0 {dout}",
        control_block("out_buffer.sp"),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_buffer(tmp_path, *args, **kwargs):
    return figures(ngspice.run(buffer_deck(*args, **kwargs), "out_buffer", tmp_path))


def test_buffer_fall_is_the_worst(tmp_path):
    # a linear edge spends 80% of its length from 10 to 90%
    found = run_buffer(tmp_path, 2e-9, 3e-9, 4e-9, 2e-9)
    assert found["delay_rise_ns"] == pytest.approx(2.0, abs=0.02)
    assert found["delay_fall_ns"] == pytest.approx(3.0, abs=0.02)
    assert found["delay_ns"] == pytest.approx(3.0, abs=0.02)
    assert found["rise_ns"] == pytest.approx(3.2, abs=0.02)
    assert found["fall_ns"] == pytest.approx(1.6, abs=0.02)
    assert found["edge_ns"] == pytest.approx(3.2, abs=0.02)
    assert found["idd_ua"] == pytest.approx(10.0, rel=1e-3)


def test_buffer_rise_is_the_worst(tmp_path):
    found = run_buffer(tmp_path, 3e-9, 2e-9, 2e-9, 4e-9)
    assert found["delay_ns"] == pytest.approx(3.0, abs=0.02)
    assert found["delay_rise_ns"] == pytest.approx(3.0, abs=0.02)
    assert found["edge_ns"] == pytest.approx(3.2, abs=0.02)
    assert found["fall_ns"] == pytest.approx(3.2, abs=0.02)


def test_buffer_stuck_output_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_buffer(tmp_path, 2e-9, 2e-9, 2e-9, 2e-9, stuck=True)


# level_down_alone: in crosses vdd/2 at 222 ns + 200 ns k, rising at even k
IN_CROSSINGS = [222e-9 + 200e-9 * k for k in range(5)]


def shifter_deck(rise_delay, fall_delay, stuck=False):
    delays = [rise_delay if k % 2 == 0 else fall_delay for k in range(5)]
    crossings = [t + d for t, d in zip(IN_CROSSINGS, delays)]
    out = "dc 0" if stuck else ramps(crossings, DIGITAL, [0.2e-9] * 5)
    lines = [
        "level_down_alone measures on known waveforms",
        f"vvdd vdd 0 {SUPPLY}",
        f"vdvdd dvdd 0 {DIGITAL}",
        f"vin in 0 pulse(0 {SUPPLY} 220n 4n 4n 196n 400n)",
        f"vout out 0 {out}",
        control_block("level_down_alone.sp"),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_shifter(tmp_path, *args, **kwargs):
    return figures(ngspice.run(shifter_deck(*args, **kwargs), "level_down_alone", tmp_path))


def test_shifter_rise_is_the_worst(tmp_path):
    found = run_shifter(tmp_path, 2e-9, 1e-9)
    assert found["delay_rise_ns"] == pytest.approx(2.0, abs=0.02)
    assert found["delay_fall_ns"] == pytest.approx(1.0, abs=0.02)
    assert found["delay_ns"] == pytest.approx(2.0, abs=0.02)


def test_shifter_fall_is_the_worst(tmp_path):
    found = run_shifter(tmp_path, 1e-9, 2e-9)
    assert found["delay_ns"] == pytest.approx(2.0, abs=0.02)
    assert found["delay_rise_ns"] == pytest.approx(1.0, abs=0.02)


def test_shifter_stuck_output_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_shifter(tmp_path, 1e-9, 1e-9, stuck=True)
