import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from draws import compare, subcircuit, transistors  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

SCHEMATIC = ROOT / "tests" / "cases" / "draws_schematic.spice"
MERGED = ROOT / "tests" / "cases" / "draws_merged.spice"
SCRIPT = ROOT / "layout" / "draws.py"


def read(path):
    return transistors(subcircuit(path.read_text().splitlines(), "mirror"))


def merged_with(old, new):
    lines = MERGED.read_text().replace(old, new).splitlines()
    return transistors(subcircuit(lines, "mirror"))


def test_one_device_each_and_a_dummy():
    schematic = read(SCHEMATIC)
    assert len(schematic) == 4
    # the continuation line carries xout_high's finger count
    assert schematic[3]["name"] == "xout_high"
    assert compare(schematic, read(MERGED)) == ([], 1)


def test_piece_left_apart_fails():
    # the layout keeps two of xref_high's pieces apart, two draws
    split = merged_with("X1 ref_mid IREF IREF VSS sg13_hv_nmos w=32u",
                        "X1 ref_mid IREF IREF VSS sg13_hv_nmos w=16u l=4u ng=4 ad=1p pd=1u as=1p ps=1u\n"
                        "X5 IREF IREF ref_mid VSS sg13_hv_nmos w=16u")
    problems, _ = compare(read(SCHEMATIC), split)
    assert problems == ["xref_high: 2 devices in the layout, not 1"]


def test_half_width_fails():
    half = merged_with("X2 VSS IREF out_mid VSS sg13_hv_nmos w=6u", "X2 VSS IREF out_mid VSS sg13_hv_nmos w=3u")
    problems, _ = compare(read(SCHEMATIC), half)
    assert problems == ["xout_low: w=3u in the layout, w=6u in the schematic"]


def test_swapped_nets_fail():
    # the output copy's lower device on the reference's middle node
    swapped = merged_with("X2 VSS IREF out_mid", "X2 VSS IREF ref_mid")
    problems, _ = compare(read(SCHEMATIC), swapped)
    assert problems == ["xref_low: 2 devices in the layout, not 1", "xout_low: 0 devices in the layout, not 1"]


def test_device_that_is_no_dummy_fails():
    # drain and source shorted, but the gate on another net
    extra = merged_with("X4 VSS VSS VSS VSS", "X4 VSS IREF VSS VSS")
    problems, _ = compare(read(SCHEMATIC), extra)
    assert problems == ["X4: in the layout only"]


def test_garbled_input_fails():
    with pytest.raises(NetlistError):
        transistors(["xa d g s b sg13_hv_nmos w=1u l=1u m=2"])
    with pytest.raises(NetlistError):
        transistors(["xa d g s b sg13_hv_nmos l=1u"])
    with pytest.raises(NetlistError):
        transistors(["xa d g sg13_hv_nmos w=1u l=1u"])
    with pytest.raises(NetlistError):
        subcircuit(SCHEMATIC.read_text().splitlines(), "other")


def test_command_line(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, SCHEMATIC, MERGED, "mirror"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "4 transistors, one device each, and 1 dummy devices" in done.stdout
    half = tmp_path / "half.spice"
    half.write_text(MERGED.read_text().replace("w=32u l=4u ng=4", "w=16u l=4u ng=4"))
    done = subprocess.run([sys.executable, SCRIPT, SCHEMATIC, half, "mirror"], capture_output=True, text=True)
    assert done.returncode == 1 and "xout_high" in done.stderr
    missing = subprocess.run([sys.executable, SCRIPT, SCHEMATIC, tmp_path / "none.spice", "mirror"])
    assert missing.returncode == 2
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt mirror a\n.ends\n")
    assert subprocess.run([sys.executable, SCRIPT, empty, MERGED, "mirror"]).returncode == 2
