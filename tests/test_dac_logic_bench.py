import re
from pathlib import Path

import pytest

from ragsum import ngspice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dac_logic.sp"

SUPPLY = 3.3
EDGE = 0.2e-9

# p2 crosses vdd/2 at these times, 0.25 ns into its 0.5 ns edges
P2_ON = [110.25e-9 + 200e-9 * k for k in range(4)]
P2_OFF = [208.25e-9 + 200e-9 * k for k in range(4)]


def control_block():
    text = BENCH.read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def pulses(periods, on, off, rising):
    """A drive that crosses vdd/2 on and off ns after p2 in the given periods."""
    low, high = (0.0, SUPPLY) if rising else (SUPPLY, 0.0)
    points = [(0.0, low)]
    for k in periods:
        for cross, start, stop in ((P2_ON[k] + on * 1e-9, low, high), (P2_OFF[k] + off * 1e-9, high, low)):
            points += [(cross - EDGE / 2, start), (cross + EDGE / 2, stop)]
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def deck(delays, stuck=None):
    lines = [
        "dac_logic measures on known waveforms",
        f"vdd vdd 0 {SUPPLY}",
        "rload vdd 0 3.3k",
        f"vp2 p2 0 pulse(0 {SUPPLY} 110n 0.5n 0.5n 97.5n 200n)",
        f"vd d 0 pulse(0 {SUPPLY} 15n 1n 1n 199n 400n)",
        f"vdb db 0 pulse({SUPPLY} 0 15n 1n 1n 199n 400n)",
    ]
    for name, periods, rising in (("dp", (0, 2), True), ("dpb", (0, 2), False),
                                  ("dn", (1, 3), True), ("dnb", (1, 3), False)):
        on, off = delays[name]
        wave = f"dc {SUPPLY if not rising else 0}" if name == stuck else pulses(periods, on, off, rising)
        lines.append(f"v{name} {name} 0 {wave}")
    lines += [control_block(), ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, delays, stuck=None):
    log = ngspice.run(deck(delays, stuck), "dac_logic", tmp_path)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def test_skew_at_the_rise_of_dp(tmp_path):
    found = run(tmp_path, {"dp": (0.7, 0.8), "dpb": (1.0, 0.85), "dn": (0.7, 0.8), "dnb": (0.6, 0.78)})
    assert found["skew_ns"] == pytest.approx(0.3, abs=0.01)
    assert found["delay_on_ns"] == pytest.approx(1.0, abs=0.01)
    assert found["delay_off_ns"] == pytest.approx(0.85, abs=0.01)
    assert found["idd_ua"] == pytest.approx(1000, rel=1e-3)


def test_skew_at_the_fall_of_dn_with_its_complement_first(tmp_path):
    found = run(tmp_path, {"dp": (0.7, 0.8), "dpb": (1.0, 0.85), "dn": (0.7, 1.2), "dnb": (0.6, 0.6)})
    assert found["skew_ns"] == pytest.approx(0.6, abs=0.01)
    assert found["delay_on_ns"] == pytest.approx(1.0, abs=0.01)
    assert found["delay_off_ns"] == pytest.approx(1.2, abs=0.01)


def test_skew_of_dpb_before_dp(tmp_path):
    found = run(tmp_path, {"dp": (1.5, 0.8), "dpb": (0.5, 0.8), "dn": (0.7, 0.8), "dnb": (0.7, 0.8)})
    assert found["skew_ns"] == pytest.approx(1.0, abs=0.01)


def test_stuck_complement_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, {"dp": (0.7, 0.8), "dpb": (0.7, 0.8), "dn": (0.7, 0.8), "dnb": (0.7, 0.8)}, stuck="dnb")
