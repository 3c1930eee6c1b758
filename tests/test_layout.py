"""EXTBlock over the pump's rppd bodies, run in the kit's Python with KLayout."""

import os
import subprocess
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Draw a test GDS: a resistor body with its implant, and an implant with no body
WRITE = textwrap.dedent("""
    import sys
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cp")
    with_body = sys.argv[2] == "1"
    if with_body:
        top.shapes(layout.layer(128, 0)).insert(db.DBox(0, 0, 0.5, 10))
        top.shapes(layout.layer(14, 0)).insert(db.DBox(-0.18, -0.5, 0.68, 10.5))
    top.shapes(layout.layer(14, 0)).insert(db.DBox(20, 20, 21, 21))
    layout.write(sys.argv[1])
""")

READ = textwrap.dedent("""
    import sys
    import klayout.db as db
    layout = db.Layout()
    layout.read(sys.argv[1])
    top = layout.top_cell()
    for shape in db.Region(top.begin_shapes_rec(layout.layer(111, 0))).merged().each():
        box = shape.bbox().to_dtype(layout.dbu)
        print(box.left, box.bottom, box.right, box.top)
""")


def python(*arguments):
    return subprocess.run([os.environ["PYTHON_EXE"], *arguments], capture_output=True, text=True)


def extblock(gds):
    return python(str(ROOT / "layout" / "extblock.py"), str(gds))


def test_extblock_covers_the_body_and_its_heads_only(tmp_path):
    gds = tmp_path / "cp.gds"
    assert python("-c", WRITE, str(gds), "1").returncode == 0
    result = extblock(gds)
    assert result.returncode == 0, result.stderr
    read = python("-c", READ, str(gds))
    boxes = [tuple(float(v) for v in line.split()) for line in read.stdout.split("\n") if line]
    assert boxes == [pytest.approx((-0.18, -0.5, 0.68, 10.5), abs=1e-6)]


def test_extblock_refuses_a_layout_without_rppd(tmp_path):
    gds = tmp_path / "cp.gds"
    assert python("-c", WRITE, str(gds), "0").returncode == 0
    result = extblock(gds)
    assert result.returncode != 0
    assert "no rppd body" in result.stderr


def test_extblock_refuses_a_garbled_file(tmp_path):
    gds = tmp_path / "cp.gds"
    gds.write_bytes(b"not a layout\n")
    assert extblock(gds).returncode != 0
