import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

# layer numbers typed out again from the kit's layer table, so that a wrong
# number in the script shows up here
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
         "metal5": (67, 0), "topmetal2": (134, 0)}

RULES = ["lu_b"] + [f"{name}_wide_space" for name in METAL]

INTERPRETERS = [sys.executable] + [path for path in [os.environ.get("PYTHON_EXE")] if path]

# wide-line threshold (um) and space (um) of the narrower wide class
WIDE = {"metal1": (0.3, 0.22), "metal2": (0.39, 0.24), "metal3": (0.39, 0.24),
        "metal4": (0.39, 0.24), "metal5": (0.39, 0.24)}


def draw(path, shapes, transform=db.DCplxTrans(), child=(), child_at=db.DCplxTrans()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box).transformed(transform))
    if child:
        sub = layout.create_cell("sub")
        for layer, box in child:
            sub.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(sub.cell_index(), child_at))
    layout.write(str(path))
    return str(path)


def counts(tmp_path, shapes, **options):
    places = rules.check(draw(tmp_path / "case.gds", shapes, **options))
    return {rule: len(points) for rule, points in places.items()}


def expect(rule=None, count=0):
    found = dict.fromkeys(RULES, 0)
    if rule:
        found[rule] = count
    return found


def run(interpreter, *args):
    return subprocess.run([interpreter, str(SCRIPT), *args], capture_output=True, text=True, timeout=120)


# latch-up
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def nplus(gap, height=1):
    return (ACTIV, (1 + gap, 0, 2 + gap, height))


# the far edge of the N+ area lies 1 um beyond the gap
@pytest.mark.parametrize("gap, count", [(15, 0), (18.9, 0), (19, 0), (19.1, 1), (25, 1)])
def test_lu_b_distance_to_tie(tmp_path, gap, count):
    assert counts(tmp_path, TIE + [nplus(gap)]) == expect("lu_b", count)


@pytest.mark.parametrize("offset, count", [(13, 0), (16, 1)])
def test_lu_b_is_euclidean(tmp_path, offset, count):
    # far corners 19.8 um and 24.0 um away, both under 20 um along each axis
    diagonal = (ACTIV, (1 + offset, 1 + offset, 2 + offset, 2 + offset))
    assert counts(tmp_path, TIE + [diagonal]) == expect("lu_b", count)


@pytest.mark.parametrize("reach, count", [(19.5, 0), (20.5, 1)])
def test_lu_b_reach_is_round_between_axis_and_diagonal(tmp_path, reach, count):
    x = 1 + reach * math.cos(math.pi / 8)
    y = 1 + reach * math.sin(math.pi / 8)
    speck = (ACTIV, (x - 0.2, y - 0.2, x, y))
    assert counts(tmp_path, TIE + [speck]) == expect("lu_b", count)


def test_lu_b_flags_only_the_far_part(tmp_path):
    strip = (ACTIV, (16, 0, 31, 1))
    places = rules.check(draw(tmp_path / "strip.gds", TIE + [strip]))
    assert len(places["lu_b"]) == 1
    x, y = places["lu_b"][0]
    assert x == pytest.approx(26.0, abs=0.01) and y == pytest.approx(0.5, abs=0.01)


def test_lu_b_tie_on_either_side(tmp_path):
    mirror = db.DCplxTrans(1, 180, True, 0, 0)
    assert counts(tmp_path, TIE + [nplus(25)], transform=mirror) == expect("lu_b", 1)
    assert counts(tmp_path, TIE + [nplus(15)], transform=mirror) == expect("lu_b", 0)


def test_lu_b_without_any_tie(tmp_path):
    assert counts(tmp_path, [nplus(1)]) == expect("lu_b", 1)


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, PSD, NSD_BLOCK])
def test_lu_b_far_active_that_is_not_substrate_nplus(tmp_path, cover):
    shapes = TIE + [nplus(25), (cover, (25, -1, 28, 2))]
    assert counts(tmp_path, shapes) == expect()


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK])
def test_lu_b_tie_inside_a_well_does_not_count(tmp_path, cover):
    shapes = TIE + [nplus(15), (cover, (-1, -1, 2, 2))]
    assert counts(tmp_path, shapes) == expect("lu_b", 1)


@pytest.mark.parametrize("gap, count", [(15, 0), (25, 1)])
def test_lu_b_tie_in_a_placed_subcell(tmp_path, gap, count):
    # the tie lands at x = 10 um, so an unplaced tie would give the opposite answer
    shapes = [(ACTIV, (11 + gap, 0, 12 + gap, 1))]
    moved = db.DCplxTrans(10, 0)
    assert counts(tmp_path, shapes, child=TIE, child_at=moved) == expect("lu_b", count)


# wide-metal spacing
def pair(layer, width, length, gap, run, neighbour):
    bottom = (length - run) / 2
    return [(layer, (0, 0, width, length)),
            (layer, (width + gap, bottom, width + gap + neighbour, bottom + run))]


def wide_cases():
    for name, (threshold, space) in WIDE.items():
        wide = round(threshold * 1.3, 2)
        narrow = threshold - 0.02
        yield name, wide, 5, space - 0.01, 5, 1
        yield name, wide, 5, space + 0.01, 5, 0
        yield name, wide, 5, space - 0.01, 0.9, 0
        yield name, wide, 5, space - 0.01, 1.1, 1
        yield name, narrow, 5, space - 0.01, 5, 0
        yield name, threshold, 5, space - 0.01, 5, 0
        yield name, wide, 5, space - 0.01, 1.0, 0
        yield name, wide, 5, space, 5, 0
        yield name, 11, 12, 0.5, 12, 1
        yield name, 11, 12, 0.7, 12, 0
        yield name, 9.5, 12, 0.5, 12, 0
        yield name, 11, 12, 0.5, 9.5, 0
    yield "topmetal2", 6, 60, 4.5, 60, 1
    yield "topmetal2", 6, 60, 5.5, 60, 0
    yield "topmetal2", 6, 60, 4.5, 48, 0
    yield "topmetal2", 6, 60, 4.5, 52, 1
    yield "topmetal2", 6, 60, 4.5, 50, 0
    yield "topmetal2", 4.8, 60, 4.5, 60, 0


@pytest.mark.parametrize("name, width, length, gap, run, count", list(wide_cases()))
def test_wide_space(tmp_path, name, width, length, gap, run, count):
    neighbour = 2 if name == "topmetal2" else 0.2
    shapes = pair(METAL[name], width, length, gap, run, neighbour)
    assert counts(tmp_path, shapes) == expect(f"{name}_wide_space", count)


@pytest.mark.parametrize("angle, mirror", [(0, False), (90, False), (0, True), (270, True)])
def test_wide_space_place_in_any_orientation(tmp_path, angle, mirror):
    transform = db.DCplxTrans(1, angle, mirror, 0, 0)
    shapes = pair(METAL["metal2"], 0.5, 5, 0.23, 5, 0.2)
    places = rules.check(draw(tmp_path / "turned.gds", shapes, transform=transform))
    assert {rule: len(points) for rule, points in places.items()} == expect("metal2_wide_space", 1)
    x, y = places["metal2_wide_space"][0]
    center = transform * db.DPoint(0.5 + 0.23 / 2, 2.5)
    assert x == pytest.approx(center.x, abs=0.002) and y == pytest.approx(center.y, abs=0.002)


@pytest.mark.parametrize("name", ["metal1", "metal4"])
def test_two_wide_lines_side_by_side(tmp_path, name):
    space = WIDE[name][1]
    shapes = pair(METAL[name], 0.5, 5, space - 0.01, 5, 0.5)
    assert counts(tmp_path, shapes) == expect(f"{name}_wide_space", 1)


def test_notch_beside_a_wide_arm(tmp_path):
    layer = METAL["metal1"]
    arms = [(layer, (0, 0, 0.4, 5)), (layer, (0.61, 0, 0.81, 5)), (layer, (0, 0, 0.81, 0.4))]
    assert counts(tmp_path, arms) == expect("metal1_wide_space", 1)


def test_topmetal2_inside_inductor_is_not_wide(tmp_path):
    shapes = pair(METAL["topmetal2"], 6, 60, 4.5, 60, 2) + [(IND, (-1, -1, 7, 61))]
    assert counts(tmp_path, shapes) == expect()


# command line
@pytest.mark.parametrize("interpreter", INTERPRETERS)
def test_clean_layout_exits_zero(tmp_path, interpreter):
    path = draw(tmp_path / "clean.gds", TIE + [nplus(15)] + pair(METAL["metal1"], 0.4, 5, 0.23, 5, 0.2))
    result = run(interpreter, path, "top")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{rule} = 0" for rule in RULES]


@pytest.mark.parametrize("interpreter", INTERPRETERS)
def test_violation_exits_nonzero_with_place(tmp_path, interpreter):
    result = run(interpreter, draw(tmp_path / "far.gds", TIE + [nplus(25)]))
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[:2] == ["lu_b = 1", "  at 26.500 0.500 um"]
    assert lines[2:] == [f"{rule} = 0" for rule in RULES[1:]]


def test_only_the_first_places_are_listed(tmp_path):
    far = [(ACTIV, (30 + 3 * k, 0, 31 + 3 * k, 1)) for k in range(7)]
    result = run(sys.executable, draw(tmp_path / "many.gds", TIE + far))
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0] == "lu_b = 7"
    assert lines[1] == "  at 30.500 0.500 um"
    assert lines[6] == "  and 2 more"


def test_missing_file_fails(tmp_path):
    result = run(sys.executable, str(tmp_path / "absent.gds"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream" * 20)
    assert run(sys.executable, str(path)).returncode == 2


def test_truncated_file_fails(tmp_path):
    path = Path(draw(tmp_path / "whole.gds", TIE + [nplus(15)]))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    assert run(sys.executable, str(cut)).returncode == 2


def test_missing_top_cell_fails(tmp_path):
    result = run(sys.executable, draw(tmp_path / "named.gds", TIE), "ota1")
    assert result.returncode == 2
    assert "no cell ota1" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert run(sys.executable, path).returncode == 2
    assert run(sys.executable, path, "two").returncode == 1


@pytest.mark.parametrize("shapes", [[], [((235, 4), (0, 0, 10, 10))]])
def test_empty_layout_fails(tmp_path, shapes):
    result = run(sys.executable, draw(tmp_path / "empty.gds", shapes))
    assert result.returncode == 2
    assert "no shapes" in result.stderr
