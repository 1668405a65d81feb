import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import mark_resistors  # noqa: E402


def resistor(layout, name, with_psd=True):
    """A resistor body as Magic writes it: PolyRes and SalBlock over a 2 um x 10 um poly bar."""
    cell = layout.create_cell(name)
    for key, box in (
        (mark_resistors.POLYRES, db.Box(0, 0, 2000, 10000)),
        (mark_resistors.SALBLOCK, db.Box(-200, 0, 2200, 10000)),
        (mark_resistors.GATPOLY, db.Box(0, -1000, 2000, 11000)),
    ):
        cell.shapes(layout.layer(*key)).insert(box)
    if with_psd:
        cell.shapes(layout.layer(*mark_resistors.PSD)).insert(db.Box(-500, -1500, 2500, 11500))
    return cell


def shapes(layout, cell, key):
    return db.Region(cell.shapes(layout.layer(*key))).merged()


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def test_rppd_gets_extblock_around_its_poly(layout):
    cell = resistor(layout, "rppd_ABC")
    assert mark_resistors.mark(layout) == 1
    block = shapes(layout, cell, mark_resistors.EXTBLOCK)
    assert block.bbox() == db.Box(-180, -1180, 2180, 11180)
    assert shapes(layout, cell, mark_resistors.NSD).is_empty()


def test_rhigh_gets_extblock_and_nsd(layout):
    cell = resistor(layout, "rhigh_XYZ")
    assert mark_resistors.mark(layout) == 1
    assert shapes(layout, cell, mark_resistors.EXTBLOCK).bbox() == db.Box(-180, -1180, 2180, 11180)
    assert shapes(layout, cell, mark_resistors.NSD).bbox() == db.Box(-180, -1180, 2180, 11180)


def test_second_run_adds_nothing(layout):
    resistor(layout, "rppd_ABC")
    resistor(layout, "rhigh_XYZ")
    assert mark_resistors.mark(layout) == 2
    assert mark_resistors.mark(layout) == 0


def test_poly_without_salblock_is_no_resistor(layout):
    cell = layout.create_cell("sg13_lv_nmos_A")
    cell.shapes(layout.layer(*mark_resistors.GATPOLY)).insert(db.Box(0, 0, 130, 1000))
    assert mark_resistors.mark(layout) == 0
    assert shapes(layout, cell, mark_resistors.EXTBLOCK).is_empty()


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "mark_resistors.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode != 0
    assert result.stderr.strip()


def test_command_writes_the_marked_copy(tmp_path, layout):
    resistor(layout, "rppd_ABC")
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    layout.write(str(source))
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    marked = db.Layout()
    marked.read(str(target))
    cell = marked.cell("rppd_ABC")
    assert not db.Region(cell.shapes(marked.layer(*mark_resistors.EXTBLOCK))).is_empty()
