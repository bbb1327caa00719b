import subprocess
from pathlib import Path

import numpy as np
import pytest

from ragsum import rawfile


def write_raw(path, names, types, rows, flags="real", count=None):
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, types))]
    data = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)
    return path


NAMES = ["time", "v(vdd)", "v(a)", "v(b)", "i(vdd)"]
TYPES = ["time", "voltage", "voltage", "voltage", "current"]
ROWS = [[0.0, 3.3, 1.0, 2.0, -5.0], [1e-9, 3.3, 3.45, 2.0, 5.0], [2e-9, 3.3, 1.0, -0.2, 0.0]]


def test_reads_every_vector_by_name(tmp_path):
    vectors = rawfile.read_raw(write_raw(tmp_path / "a.raw", NAMES, TYPES, ROWS))
    assert list(vectors) == NAMES
    assert vectors["v(a)"][0] == "voltage"
    assert vectors["v(a)"][1].tolist() == [1.0, 3.45, 1.0]
    assert vectors["time"][1][-1] == 2e-9


def test_excursion_finds_the_node_beyond_a_rail(tmp_path):
    vectors = rawfile.read_raw(write_raw(tmp_path / "a.raw", NAMES, TYPES, ROWS))
    volts, node = rawfile.excursion(vectors, "v(vdd)")
    # a goes 0.15 V above the supply, b 0.2 V below ground; currents are no nodes
    assert node == "v(b)"
    assert volts == pytest.approx(0.2)


def test_excursion_picks_the_worst_in_either_order(tmp_path):
    rows = [[0.0, 3.3, 3.5, 1.0, 0.0], [1e-9, 3.3, 1.0, -0.1, 0.0]]
    vectors = rawfile.read_raw(write_raw(tmp_path / "a.raw", NAMES, TYPES, rows))
    assert rawfile.excursion(vectors, 3.3) == (pytest.approx(0.2), "v(a)")
    swapped = [[0.0, 3.3, 1.0, 3.5, 0.0], [1e-9, 3.3, -0.1, 1.0, 0.0]]
    vectors = rawfile.read_raw(write_raw(tmp_path / "b.raw", NAMES, TYPES, swapped))
    assert rawfile.excursion(vectors, 3.3) == (pytest.approx(0.2), "v(b)")


def test_nodes_inside_the_rails_give_a_negative_excursion(tmp_path):
    rows = [[0.0, 3.3, 1.0, 3.0, 0.0], [1e-9, 3.3, 0.5, 2.0, 0.0]]
    vectors = rawfile.read_raw(write_raw(tmp_path / "a.raw", NAMES, TYPES, rows))
    volts, _ = rawfile.excursion(vectors, "v(vdd)")
    assert volts == pytest.approx(-0.3)


def test_missing_truncated_and_garbled_files_fail(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(tmp_path / "none.raw")
    path = write_raw(tmp_path / "short.raw", NAMES, TYPES, ROWS)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(rawfile.RawError, match="bytes of data"):
        rawfile.read_raw(path)
    with pytest.raises(rawfile.RawError, match="only real"):
        rawfile.read_raw(write_raw(tmp_path / "c.raw", NAMES, TYPES, ROWS, flags="complex"))
    with pytest.raises(rawfile.RawError, match="counted"):
        rawfile.read_raw(write_raw(tmp_path / "d.raw", NAMES, TYPES, ROWS, count=6))
    path = tmp_path / "e.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\tzero\ttime\n\nBinary:\n" + bytes(8))
    with pytest.raises(rawfile.RawError, match="does not parse"):
        rawfile.read_raw(path)
    with pytest.raises(rawfile.RawError, match="no vector"):
        rawfile.excursion({"v(a)": ("voltage", np.zeros(2))}, "v(vdd)")
    with pytest.raises(rawfile.RawError, match="no node voltage"):
        rawfile.excursion({"i(v)": ("current", np.zeros(2))}, 3.3)


def test_reads_an_ngspice_file(tmp_path):
    # the deck writes its raw file where it runs, so it runs in a copy
    deck = tmp_path / "rc_pulse.sp"
    deck.write_text((Path(__file__).parent / "cases" / "rc_pulse.sp").read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    vectors = rawfile.read_raw(tmp_path / "rc_pulse.raw")
    assert [name for name in vectors] == ["time", "v(a)", "v(b)", "i(v1)"]
    # a 1 V pulse of 5 ns through 1 kohm into 1 pF: b charges to 1 - exp(-5)
    # or a little more, and a itself sits on the 1 V rail
    assert vectors["v(a)"][1].max() == pytest.approx(1.0)
    assert 0.993 < vectors["v(b)"][1].max() < 0.998
    assert rawfile.excursion(vectors, 1.0) == (pytest.approx(0.0, abs=1e-12), "v(a)")
    assert vectors["time"][1][-1] == pytest.approx(20e-9)


def test_between_keeps_the_window_and_fails_outside_it():
    vectors = {"time": ("time", np.array([0.0, 1.0, 2.0, 3.0])),
               "v(a)": ("voltage", np.array([0.0, 3.5, 0.0, -0.3]))}
    early = rawfile.between(vectors, 0.0, 1.5)
    assert list(early["v(a)"][1]) == [0.0, 3.5]
    assert rawfile.excursion(early, 3.3) == (pytest.approx(0.2), "v(a)")
    late = rawfile.between(vectors, 2.5, 3.0)
    assert rawfile.excursion(late, 3.3) == (pytest.approx(0.3), "v(a)")
    with pytest.raises(rawfile.RawError):
        rawfile.between(vectors, 5.0, 6.0)
    with pytest.raises(rawfile.RawError):
        rawfile.between({"v(a)": ("voltage", np.zeros(2))}, 0.0, 1.0)
