import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from layout import extraction_gaps as gaps

CASE = CASES / "extraction_gaps"
FEMTO = 1e-15


def well_layout(path, box=(0, 0, 10, 5)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("aw_core")
    cell.shapes(layout.layer(31, 0)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def copy_case(folder):
    for name in ("flat.ext", "flat.spice", "netlist.spice"):
        shutil.copy(CASE / name, folder / name)
    return folder


def capacitors(path):
    _, found, _ = gaps.read_devices(path)
    total = {}
    for a, b, value in found:
        key = tuple(sorted((a, b)))
        total[key] = total.get(key, 0.0) + value / FEMTO
    return total


# FOLDING

def test_fold_known_answer():
    bodies = {"b0": ["in", "mid"], "b1": ["mid", "out"]}
    wires = [("b0", "vss", 2), ("b1", "vss", 4), ("b0", "b1", 1), ("in", "vss", 1)]
    for order in (wires, wires[::-1]):
        for body_order in (bodies, dict(reversed(list(bodies.items())))):
            total, _ = gaps.fold(order, body_order)
            assert dict(total) == pytest.approx({
                ("in", "vss"): 2, ("mid", "vss"): 3, ("out", "vss"): 2,
                ("in", "mid"): 0.25, ("in", "out"): 0.25, ("mid", "out"): 0.25,
            })


def test_fold_drops_the_part_on_its_own_end():
    total, _ = gaps.fold([("b0", "in", 2)], {"b0": ["in", "out"]})
    assert dict(total) == {("in", "out"): 1}


@pytest.mark.parametrize("magic, name", [
    ("a_100_200#", "net_0_5_1"), ("a_20664_25964#", "net_103_32_129_82"),
    ("a_9700_7580#", "net_48_5_37_9"), ("w_-200_3#", "net_n1_0_015"),
])
def test_point_names(magic, name):
    assert gaps.point_name(magic, 0.005) == name


def test_point_name_refuses_a_label():
    with pytest.raises(gaps.GapError):
        gaps.point_name("label1x", 0.005)


# WHOLE CASE

def test_prepare_case(tmp_path):
    folder = copy_case(tmp_path)
    summary = gaps.prepare(folder / "netlist.spice", folder, well_layout(tmp_path / "core.gds"), tmp_path / "out")
    assert summary["bodies"] == 2
    assert summary["body_fF"] == pytest.approx(7)
    assert summary["wire_fF"] == pytest.approx(8)

    # 50 um2 and 30 um of edge
    area, edge, value = summary["wells"]["ptail"]
    assert (area, edge) == pytest.approx((50, 30))
    assert value / FEMTO == pytest.approx(50 * 0.07013 + 30 * 0.4713)

    written = capacitors(tmp_path / "out" / "aw_core.spice")
    assert written == pytest.approx({
        ("in", "vss"): 2, ("mid", "vss"): 3, ("out", "vss"): 2,
        ("in", "mid"): 0.25, ("in", "out"): 0.25, ("mid", "out"): 0.25,
        ("ptail", "vss"): 50 * 0.07013 + 30 * 0.4713,
    })
    text = (tmp_path / "out" / "aw_core.spice").read_text()
    assert "X0 in mid vss rppd" in text and text.rstrip().endswith(".ends aw_core")


def test_well_on_the_supply_gets_nothing(tmp_path):
    folder = copy_case(tmp_path)
    netlist = folder / "netlist.spice"
    netlist.write_text(netlist.read_text().replace(" ptail sg13", " vdd sg13"))
    summary = gaps.prepare(netlist, folder, well_layout(tmp_path / "core.gds"), tmp_path / "out")
    assert "vdd" in summary["wells"]
    assert "Cwell" not in (tmp_path / "out" / "aw_core.spice").read_text()


def test_well_point_outside_any_well(tmp_path):
    folder = copy_case(tmp_path)
    with pytest.raises(gaps.GapError, match="n-well"):
        gaps.prepare(folder / "netlist.spice", folder, well_layout(tmp_path / "core.gds", (1, 1, 10, 5)),
                     tmp_path / "out")


# REFUSED INPUTS

@pytest.mark.parametrize("name, old, new, message", [
    ("netlist.spice", "Cw1 net_1_5_1 vss 4e-15\n", "Cw1 net_1_5_1 vss 4e-15\nCw4 net_7_7 vss 1e-15\n",
     "no resistor body"),
    ("netlist.spice", "Cw3 in vss 1e-15", "Cw3 in vss one", "no capacitance"),
    ("netlist.spice", "X1 mid out vss rhigh", "X3 mid out vss rhigh", "different devices"),
    ("flat.spice", "X1 label1x a_5_5# label9x rhigh", "X1 label1x a_5_5# label9x rppd", "differs"),
    ("flat.ext", "scale 1000 1 0.5\n", "", "scale"),
    ("flat.ext", '"a_300_200#" 0 0', '"a_300_200#" 100 0', "cannot read"),
])
def test_garbled_inputs(tmp_path, name, old, new, message):
    folder = copy_case(tmp_path)
    path = folder / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(gaps.GapError, match=message):
        gaps.prepare(folder / "netlist.spice", folder, well_layout(tmp_path / "core.gds"), tmp_path / "out")


@pytest.mark.parametrize("name", ["flat.ext", "flat.spice", "netlist.spice"])
def test_missing_inputs(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(gaps.GapError, match="missing"):
        gaps.prepare(folder / "netlist.spice", folder, well_layout(tmp_path / "core.gds"), tmp_path / "out")


def test_garbled_layout(tmp_path):
    folder = copy_case(tmp_path)
    layout = tmp_path / "core.gds"
    layout.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(gaps.GapError):
        gaps.prepare(folder / "netlist.spice", folder, layout, tmp_path / "out")


def test_command_fails_without_an_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(gaps, "NETLIST", tmp_path / "absent.spice")
    monkeypatch.setattr(gaps.prepare, "__defaults__", (tmp_path / "absent.spice", tmp_path, tmp_path / "x.gds",
                                                       tmp_path / "out"))
    assert gaps.main(["--no-runs"]) == 2


def test_command_line_help():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "extraction_gaps.py"), "--help"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and "--no-runs" in result.stdout


# DRAWN CORE

def test_pair_capacitance_counts_couplings_once_on_each_net(monkeypatch):
    monkeypatch.setattr(gaps, "PAIRS", [("Outputs", "outp", "outn")])
    wires = [("outp", "vss", 3 * FEMTO), ("outn", "vss", 2 * FEMTO), ("outp", "outn", 1 * FEMTO)]
    (label, first, second, a, b), = gaps.pair_capacitance(wires)
    assert (first, second) == ("outp", "outn")
    assert (a / FEMTO, b / FEMTO) == pytest.approx((4, 3))
    (_, _, _, a, b), = gaps.pair_capacitance([(n2, n1, v) for n1, n2, v in wires[::-1]])
    assert (a / FEMTO, b / FEMTO) == pytest.approx((4, 3))


def test_pair_capacitance_needs_both_nets(monkeypatch):
    monkeypatch.setattr(gaps, "PAIRS", [("Outputs", "outp", "outn")])
    with pytest.raises(gaps.GapError, match="outn"):
        gaps.pair_capacitance([("outp", "vss", FEMTO)])


def test_floorplan(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("aw_core")
    for name, box, x in (("aw_core_stage1", (0, 0, 30, 20), 0), ("aw_core_stage2", (0, 0, 50, 40), 30)):
        piece = layout.create_cell(name)
        piece.shapes(layout.layer(8, 0)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(piece.cell_index(), db.DTrans(db.DVector(x, 0))))
    path = tmp_path / "core.gds"
    layout.write(str(path))

    # 80 x 40 box, 600 + 2000 um2 of pieces
    width, height, empty = gaps.floorplan(path)
    assert (width, height) == pytest.approx((80, 40))
    assert empty == pytest.approx(1 - 2600 / 3200)


def test_floorplan_without_pieces(tmp_path):
    with pytest.raises(gaps.GapError, match="places none"):
        gaps.floorplan(well_layout(tmp_path / "core.gds"))
