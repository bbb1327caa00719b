import numpy as np
import pytest

from ragsum import bits, simreport, spectrum


def first_order_bits(samples, amplitude, cycles_per_record):
    """First-order modulator of a sine, a bitstream with a known tone."""
    n = np.arange(samples)
    signal = amplitude * np.sin(2 * np.pi * cycles_per_record * n / samples)
    state, out = 0.0, []
    for x in signal:
        d = 1 if state >= 0 else -1
        out.append(d)
        state += x - d
    return np.array(out)


def test_shortest_record_holds_thirteen_bins():
    assert simreport.shortest_record() == 1667
    assert simreport.signal_bin(1024) == 3
    assert simreport.signal_bin(2048) == 9


def test_short_record_says_so_and_lists_the_band():
    decisions = first_order_bits(1024, 0.5, 3)
    lines = simreport.report(decisions, 3 * 5e6 / 1024)
    assert lines[0].startswith("record: 1024 decisions")
    assert len([line for line in lines if line.startswith("  ")]) == 8
    assert "too short" in lines[-1] and "1667" in lines[-1]
    # the tone's bin carries -6 dBFS, spread over the window's main lobe
    level = float(lines[2 + 3].split()[1])
    assert -12 < level < -6.5


def test_long_record_gives_sndr(tmp_path):
    decisions = first_order_bits(8192, 0.5, 9)
    path = tmp_path / "bits.txt"
    bits.write_bits(path, decisions)
    lines = simreport.report(bits.read_bits(path), 9 * 5e6 / 8192)
    value = float(lines[-1].split("=")[1])
    assert value == pytest.approx(spectrum.sndr(decisions, 5e6, 39e3, 9 * 5e6 / 8192), abs=0.01)
    assert 20 < value < 60


def test_missing_bitstream_fails(tmp_path):
    with pytest.raises(OSError):
        simreport.main(["simreport", str(tmp_path / "none.txt")])
