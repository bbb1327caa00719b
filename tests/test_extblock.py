import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "extblock.py"

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


def block(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    region = db.Region(top.begin_shapes_rec(layout.layer(*EXTBLOCK))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def test_block_covers_the_resistor_implant_only(tmp_path):
    path = draw(tmp_path / "case.gds", [
        (POLYRES, (0, 0, 0.5, 10)),
        (PSD, (-0.2, -0.6, 0.7, 10.6)),
        (PSD, (5, 0, 8, 3)),
    ])
    assert run(path).returncode == 0
    assert block(path) == [db.DBox(-0.2, -0.6, 0.7, 10.6)]


def test_two_resistors_give_two_blocks(tmp_path):
    path = draw(tmp_path / "case.gds", [
        (POLYRES, (0, 0, 0.5, 10)), (PSD, (-0.2, -0.6, 0.7, 10.6)),
        (POLYRES, (20, 0, 21, 4)), (PSD, (19.8, -0.6, 21.2, 4.6)),
    ])
    assert run(path).returncode == 0
    assert sorted(box.left for box in block(path)) == [-0.2, 19.8]


def test_layout_without_resistor_fails(tmp_path):
    path = draw(tmp_path / "case.gds", [(PSD, (0, 0, 1, 1))])
    result = run(path)
    assert result.returncode != 0
    assert "no resistor" in result.stderr


def test_missing_layout_fails(tmp_path):
    assert run(tmp_path / "missing.gds").returncode != 0


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    assert run(path).returncode != 0
