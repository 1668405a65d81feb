import random
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from layout import rules

SCRIPT = ROOT / "layout" / "rules.py"

# SG13G2 layers, typed out here so that a wrong number in the script shows up
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}
LOWER_METALS = ["m2", "m3", "m4", "m5"]

NAMES = ["lu_b_violations", "ring_violations"] + [
    f"{metal}_{rule}_violations" for metal in ["m1", "m2", "m3", "m4", "m5"] for rule in "ef"
] + ["tm2_br_violations"]


class Sketch:
    """Small test layout in micrometres, optionally mirrored about x = 0."""

    def __init__(self, mirrored=False, name="aw_core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.mirrored = mirrored

    def box(self, layer, left, bottom, right, top):
        if self.mirrored:
            left, right = -right, -left
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, size=1.0, contact=True):
        self.box(ACTIV, left, bottom, left + size, bottom + size)
        self.box(PSD, left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2)
        if contact:
            middle = size / 2
            self.box(CONT, left + middle - 0.08, bottom + middle - 0.08,
                     left + middle + 0.08, bottom + middle + 0.08)

    def n_plus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def device(self, left, bottom):
        # 2 x 1 um of diffusion with one gate across it
        self.box(ACTIV, left, bottom, left + 2, bottom + 1)
        self.box(GATPOLY, left + 0.9, bottom - 0.2, left + 1.1, bottom + 1.2)

    def ring(self, kind, left, bottom, right, top, sides="nsew", gap=None):
        # 0.6 um tap bars centred on the rectangle's edges, each with its own contact
        bars = {
            "s": (left - 0.3, bottom - 0.3, right + 0.3, bottom + 0.3),
            "n": (left - 0.3, top - 0.3, right + 0.3, top + 0.3),
            "w": (left - 0.3, bottom - 0.3, left + 0.3, top + 0.3),
            "e": (right - 0.3, bottom - 0.3, right + 0.3, top + 0.3),
        }
        for side in sides:
            pieces = [bars[side]]
            if side == gap:
                x1, y1, x2, y2 = bars[side]
                if side in "ns":
                    middle = (x1 + x2) / 2
                    pieces = [(x1, y1, middle - 0.15, y2), (middle + 0.15, y1, x2, y2)]
                else:
                    middle = (y1 + y2) / 2
                    pieces = [(x1, y1, x2, middle - 0.15), (x1, middle + 0.15, x2, y2)]
            for x1, y1, x2, y2 in pieces:
                self.box(ACTIV, x1, y1, x2, y2)
                self.box(CONT, x1 + 0.22, y1 + 0.22, x1 + 0.38, y1 + 0.38)
                if kind == "p":
                    self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if kind == "n":
            self.box(NWELL, left - 1, bottom - 1, right + 1, top + 1)

    def rings(self):
        return rules.open_ring_violations(self.layout, self.cell)

    def line(self, metal, left, bottom, right, top):
        self.box(METALS[metal], left, bottom, right, top)

    def counts(self):
        return rules.measure(self.layout, self.cell)

    def reach(self):
        return rules.tie_reach_violations(self.layout, self.cell)

    def spacing(self, name):
        return self.counts()[f"{name}_violations"]


def only(name, value):
    expected = dict.fromkeys(NAMES, 0)
    expected[f"{name}_violations"] = value
    return expected


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# LATCH-UP REACH

@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("gap, expected", [(19.9, 0), (20.0, 0), (20.001, 1), (20.1, 1)])
def test_reach_straight(mirrored, gap, expected):
    sketch = Sketch(mirrored)
    sketch.tie(0, 0)
    sketch.n_plus(1.5, 0, 1 + gap, 1)
    assert sketch.reach() == expected


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("dx, dy, expected", [
    (12.0, 16.0, 0),      # exactly 20
    (12.001, 16.0, 1),    # 20.0006
    (12.1, 16.1, 1),      # 20.14
    (14.2, 14.2, 1),      # 20.08, inside a square-cornered sizing
    (18.385, 7.615, 0),   # 19.90 at 22.5 degrees
    (18.570, 7.692, 1),   # 20.10 at 22.5 degrees, inside an octagon
])
def test_reach_diagonal(mirrored, dx, dy, expected):
    sketch = Sketch(mirrored)
    sketch.tie(0, 0)
    sketch.n_plus(1 + dx - 0.5, 1 + dy - 0.5, 1 + dx, 1 + dy)
    assert sketch.reach() == expected


@pytest.mark.parametrize("gap, expected", [(40.0, 0), (40.2, 1)])
def test_reach_between_two_ties(gap, expected):
    # the farthest point is the middle of the bar, not one of its corners
    sketch = Sketch()
    sketch.tie(-1, 0)
    sketch.tie(gap, 0)
    sketch.n_plus(1, 0, gap - 1, 1)
    assert sketch.reach() == expected


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("distances", [(19.9, 20.1), (20.1, 19.9)])
def test_reach_counts_each_area(mirrored, distances):
    sketch = Sketch(mirrored)
    sketch.tie(0, 0, size=8)
    sketch.n_plus(9, 0, 8 + distances[0], 1)
    sketch.n_plus(9, 3, 8 + distances[1], 4)
    assert sketch.reach() == 1
    sketch.n_plus(9, 6, 8 + 25, 7)
    assert sketch.reach() == 2


def test_reach_without_ties():
    sketch = Sketch()
    sketch.n_plus(0, 0, 1, 1)
    sketch.n_plus(5, 0, 6, 1)
    assert sketch.reach() == 2


def test_reach_ignores_n_plus_in_nwell():
    sketch = Sketch()
    sketch.tie(0, 0)
    sketch.n_plus(30, 0, 31, 1)
    assert sketch.reach() == 1
    sketch.box(NWELL, 29, -1, 32, 2)
    assert sketch.reach() == 0


def test_reach_ignores_n_plus_under_pwell_block():
    sketch = Sketch()
    sketch.tie(0, 0)
    sketch.n_plus(30, 0, 31, 1)
    sketch.box(PWELL_BLOCK, 29, -1, 32, 2)
    assert sketch.reach() == 0


def test_reach_flattens_instances():
    sketch = Sketch()
    sketch.tie(0, 0)
    child = sketch.layout.create_cell("finger")
    child.shapes(sketch.layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    for x in (5, 25):
        sketch.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    assert sketch.reach() == 1


def test_reach_counts_only_the_part_outside_nwell():
    sketch = Sketch()
    sketch.tie(0, 0)
    sketch.n_plus(1.5, 0, 30, 1)
    sketch.box(NWELL, 21.1, -1, 32, 2)
    assert sketch.reach() == 1
    sketch.box(NWELL, 20.9, -1, 32, 2)
    assert sketch.reach() == 0


def test_reach_implant():
    # Activ without pSD is N+ with or without nSD, Activ with pSD is not
    sketch = Sketch()
    sketch.tie(0, 0)
    sketch.n_plus(30, 0, 31, 1)
    sketch.box(NSD, 29.8, -0.2, 31.2, 1.2)
    assert sketch.reach() == 1
    sketch.n_plus(30, 3, 31, 4)
    assert sketch.reach() == 2
    sketch.box(PSD, 29.8, 2.8, 31.2, 4.2)
    assert sketch.reach() == 1


def test_reach_needs_a_contacted_tie_outside_nwell():
    sketch = Sketch()
    sketch.tie(0, 0, contact=False)
    sketch.n_plus(1.5, 0, 5, 1)
    assert sketch.reach() == 1

    sketch = Sketch()
    sketch.tie(0, 0)
    sketch.box(NWELL, -1, -1, 2, 2)
    sketch.n_plus(3, 0, 5, 1)
    assert sketch.reach() == 1


# RING CLOSURE

@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_closed(mirrored, kind):
    sketch = Sketch(mirrored)
    sketch.ring(kind, 0, 0, 6, 4)
    sketch.device(2, 1.5)
    assert sketch.rings() == 0
    assert sketch.counts() == dict.fromkeys(NAMES, 0)


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("side", "nsew")
def test_ring_with_a_side_left_out(mirrored, kind, side):
    sketch = Sketch(mirrored)
    sketch.ring(kind, 0, 0, 6, 4, sides="nsew".replace(side, ""))
    sketch.device(2, 1.5)
    assert sketch.rings() == 1


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("side", "nsew")
def test_ring_with_a_gap(mirrored, side):
    sketch = Sketch(mirrored)
    sketch.ring("p", 0, 0, 6, 4, gap=side)
    sketch.device(2, 1.5)
    assert sketch.rings() == 1


def test_ring_of_the_wrong_tap():
    # a PMOS in a p-tap ring, then in an n-tap ring inside it
    sketch = Sketch()
    sketch.ring("p", -3, -3, 9, 7)
    sketch.box(NWELL, -1, -1, 7, 5)
    sketch.device(2, 1.5)
    assert sketch.rings() == 1
    sketch.ring("n", 0, 0, 6, 4)
    assert sketch.rings() == 0

    # an NMOS in an n-tap ring lies in the well, so it is a PMOS there
    sketch = Sketch()
    sketch.ring("n", 0, 0, 6, 4)
    sketch.box(ACTIV, 2, 1.5, 4, 2.5)
    sketch.box(GATPOLY, 2.9, 1.3, 3.1, 2.7)
    assert sketch.rings() == 0


def test_ring_needs_contacts():
    sketch = Sketch()
    sketch.ring("p", 0, 0, 6, 4)
    sketch.device(2, 1.5)
    sketch.cell.shapes(sketch.layout.layer(*CONT)).clear()
    assert sketch.rings() == 1


@pytest.mark.parametrize("ringed", [(True, False), (False, True)])
def test_ring_counts_each_device(ringed):
    sketch = Sketch()
    for index, closed in enumerate(ringed):
        x = 10 * index
        sketch.ring("p", x, 0, x + 6, 4, sides="nsew" if closed else "nsw")
        sketch.device(x + 2, 1.5)
    assert sketch.rings() == 1
    sketch.device(30, 1.5)
    assert sketch.rings() == 2


def test_ring_counts_a_device_partly_outside():
    sketch = Sketch()
    sketch.ring("p", 0, 0, 6, 4)
    sketch.device(2, 1.5)
    sketch.box(ACTIV, 4, 1.5, 8, 2.5)
    sketch.box(GATPOLY, 6.9, 1.3, 7.1, 2.7)
    assert sketch.rings() == 1


def test_ring_nested_groups():
    # two n-wells in one p-ring, one of them with its own ring
    sketch = Sketch()
    sketch.ring("p", -3, -3, 30, 7)
    sketch.ring("n", 0, 0, 6, 4)
    sketch.device(2, 1.5)
    sketch.box(NWELL, 14, -1, 22, 5)
    sketch.device(16, 1.5)
    assert sketch.rings() == 1
    sketch.ring("n", 15, 0, 21, 4)
    assert sketch.rings() == 0


def test_ring_reads_instances():
    sketch = Sketch()
    child = sketch.layout.create_cell("finger")
    child.shapes(sketch.layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, 1))
    child.shapes(sketch.layout.layer(*GATPOLY)).insert(db.DBox(0.9, -0.2, 1.1, 1.2))
    for x in (2, 12):
        sketch.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 1.5))))
    sketch.ring("p", 0, 0, 6, 4)
    assert sketch.rings() == 1


# WIDE-LINE SPACING

@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("width, space, expected", [
    (0.31, 0.21, 1), (0.31, 0.22, 0), (0.31, 0.23, 0), (0.30, 0.21, 0),
])
def test_metal1_wide_space(mirrored, width, space, expected):
    sketch = Sketch(mirrored)
    sketch.line("m1", 0, 0, width, 5)
    sketch.line("m1", width + space, 0, width + space + 0.16, 5)
    assert sketch.counts() == only("m1_e", expected)


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("overlap, expected", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal1_parallel_run(mirrored, overlap, expected):
    sketch = Sketch(mirrored)
    sketch.line("m1", 0, 0, 0.31, 5)
    sketch.line("m1", 0.52, 5 - overlap, 0.68, 9)
    assert sketch.spacing("m1_e") == expected


@pytest.mark.parametrize("mirrored", [False, True])
def test_metal1_counts_each_neighbour(mirrored):
    sketch = Sketch(mirrored)
    sketch.line("m1", -0.39, 0, -0.23, 5)   # 0.23 on the left
    sketch.line("m1", 0, 0, 0.5, 5)
    sketch.line("m1", 0.71, 0, 0.87, 5)     # 0.21 on the right
    assert sketch.spacing("m1_e") == 1

    sketch.line("m1", -0.37, 6, -0.21, 11)  # 0.21 on the left
    sketch.line("m1", 0, 6, 0.5, 11)
    sketch.line("m1", 0.73, 6, 0.89, 11)    # 0.23 on the right
    assert sketch.spacing("m1_e") == 2

    sketch.line("m1", -0.37, 12, -0.21, 17)
    sketch.line("m1", 0, 12, 0.5, 17)
    sketch.line("m1", 0.71, 12, 0.87, 17)
    assert sketch.spacing("m1_e") == 4


def test_metal1_two_wide_lines_count_once():
    sketch = Sketch()
    sketch.line("m1", 0, 0, 0.31, 5)
    sketch.line("m1", 0.52, 0, 0.83, 5)
    assert sketch.counts() == only("m1_e", 1)


def test_metal1_short_wide_stub():
    # the wide part is only 0.8 long, the rest of the line is narrow
    sketch = Sketch()
    sketch.line("m1", 0, 0, 0.16, 5)
    sketch.line("m1", 0, 2, 0.4, 2.8)
    sketch.line("m1", 0.61, 0, 0.77, 5)
    assert sketch.spacing("m1_e") == 0
    sketch.line("m1", 0, 2, 0.4, 3.2)
    assert sketch.spacing("m1_e") == 1


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("width, length, space, expected", [
    (10.5, 10.5, 0.55, 1), (10.5, 10.5, 0.65, 0), (9.9, 10.5, 0.55, 0), (10.5, 9.9, 0.55, 0),
])
def test_metal1_huge_space(mirrored, width, length, space, expected):
    sketch = Sketch(mirrored)
    sketch.line("m1", 0, 0, width, length)
    sketch.line("m1", width + space, 0, width + space + 0.3, length)
    assert sketch.counts() == only("m1_f", expected)


def test_metal1_huge_space_is_shielded():
    # the outer line is 0.56 from the wide one, but only through the middle line
    sketch = Sketch()
    sketch.line("m1", 0, 0, 10.5, 10.5)
    sketch.line("m1", 10.7, 0, 10.86, 10.5)
    sketch.line("m1", 11.06, 0, 11.36, 10.5)
    counts = sketch.counts()
    assert counts["m1_f_violations"] == 1
    assert counts["m1_e_violations"] == 1


@pytest.mark.parametrize("metal", LOWER_METALS)
@pytest.mark.parametrize("width, space, expected", [
    (0.40, 0.23, 1), (0.40, 0.24, 0), (0.40, 0.25, 0), (0.39, 0.23, 0),
])
def test_lower_metal_wide_space(metal, width, space, expected):
    sketch = Sketch()
    sketch.line(metal, 0, 0, width, 5)
    sketch.line(metal, width + space, 0, width + space + 0.2, 5)
    assert sketch.counts() == only(f"{metal}_e", expected)


@pytest.mark.parametrize("metal", LOWER_METALS)
@pytest.mark.parametrize("overlap, expected", [(0.9, 0), (1.1, 1)])
def test_lower_metal_parallel_run(metal, overlap, expected):
    sketch = Sketch(mirrored=True)
    sketch.line(metal, 0, 0, 0.4, 5)
    sketch.line(metal, 0.63, 5 - overlap, 0.83, 9)
    assert sketch.counts() == only(f"{metal}_e", expected)


def test_metal1_limits_differ_from_metal2():
    # 0.23 beside 0.40 is legal on Metal1 and not on Metal2
    for metal, expected in (("m1", 0), ("m2", 1)):
        sketch = Sketch()
        sketch.line(metal, 0, 0, 0.40, 5)
        sketch.line(metal, 0.63, 0, 0.83, 5)
        assert sketch.counts() == only(f"{metal}_e", expected)


@pytest.mark.parametrize("metal", LOWER_METALS)
@pytest.mark.parametrize("space, expected", [(0.55, 1), (0.65, 0)])
def test_lower_metal_huge_space(metal, space, expected):
    sketch = Sketch()
    sketch.line(metal, 0, 0, 10.5, 10.5)
    sketch.line(metal, 10.5 + space, 0, 10.5 + space + 0.3, 10.5)
    assert sketch.counts() == only(f"{metal}_f", expected)


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("width, length, space, expected", [
    (5.1, 51, 4.9, 1), (5.1, 51, 5.1, 0), (4.9, 51, 4.9, 0), (5.1, 49, 4.9, 0),
])
def test_topmetal2_wide_space(mirrored, width, length, space, expected):
    sketch = Sketch(mirrored)
    sketch.line("tm2", 0, 0, width, length)
    sketch.line("tm2", width + space, 0, width + space + 2, length)
    assert sketch.counts() == only("tm2_br", expected)


def test_other_layers_are_ignored():
    sketch = Sketch()
    for layer in [(8, 2), (9, 0), (126, 0), (10, 22)]:
        sketch.box(layer, 0, 0, 10.5, 60)
        sketch.box(layer, 10.6, 0, 10.8, 60)
    assert sketch.counts() == dict.fromkeys(NAMES, 0)


# COMMAND LINE

def clean_sketch():
    sketch = Sketch()
    sketch.tie(0, 0)
    sketch.n_plus(2, 0, 10, 1)
    sketch.line("m1", 0, 3, 0.5, 8)
    sketch.line("m1", 0.8, 3, 0.96, 8)
    return sketch


def test_command_passes(tmp_path):
    path = tmp_path / "clean.gds"
    clean_sketch().layout.write(str(path))
    for arguments in ([path, "--cell", "aw_core"], [path]):
        result = run(*arguments)
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""
        assert result.stdout.splitlines() == [f"{name} = 0" for name in NAMES] + ["rules: PASS"]


def test_command_fails_on_violation(tmp_path):
    sketch = clean_sketch()
    sketch.n_plus(30, 0, 31, 1)
    sketch.line("m2", 0, 10, 0.4, 15)
    sketch.line("m2", 0.63, 10, 0.83, 15)
    path = tmp_path / "dirty.gds"
    sketch.layout.write(str(path))
    result = run(path, "--cell", "aw_core")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[-1] == "rules: FAIL"
    assert "lu_b_violations = 1" in lines
    assert "m2_e_violations = 1" in lines


def test_command_fails_on_open_ring(tmp_path):
    sketch = clean_sketch()
    sketch.ring("p", 20, 0, 26, 4, sides="nsw")
    sketch.device(22, 1.5)
    path = tmp_path / "open.gds"
    sketch.layout.write(str(path))
    result = run(path, "--cell", "aw_core")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[-1] == "rules: FAIL"
    assert "ring_violations = 1" in lines
    assert "lu_b_violations = 0" in lines


def refused(result):
    assert result.returncode not in (0, 1)
    assert result.stdout == ""
    assert result.stderr.strip()


def test_command_missing_file(tmp_path):
    refused(run(tmp_path / "absent.gds"))


def test_command_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    refused(run(path))
    path.write_bytes(b"")
    refused(run(path))


def test_command_truncated_file(tmp_path):
    path = tmp_path / "truncated.gds"
    clean_sketch().layout.write(str(path))
    path.write_bytes(path.read_bytes()[:200])
    refused(run(path, "--cell", "aw_core"))


def test_command_missing_cell(tmp_path):
    path = tmp_path / "clean.gds"
    clean_sketch().layout.write(str(path))
    refused(run(path, "--cell", "nokit"))


def test_command_two_top_cells(tmp_path):
    sketch = clean_sketch()
    sketch.layout.create_cell("spare")
    path = tmp_path / "two.gds"
    sketch.layout.write(str(path))
    refused(run(path))
    assert run(path, "--cell", "aw_core").returncode == 0
