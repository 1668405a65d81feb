#!/usr/bin/env python3
import argparse
import math
import os
import sys

# One BLAS thread: numpy only does small integer work here, and its default pool
# starts a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db  # noqa: E402
import numpy as np  # noqa: E402

# LAYERS (SG13G2 layer map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULES (um)
TIE_REACH = 20.0  # LU.b

WIDE_SPACE_RULES = [  # name, layer, width above, space, run above
    ("m1_e", METAL1, 0.30, 0.22, 1.0),
    ("m1_f", METAL1, 10.0, 0.60, 10.0),
    ("m2_e", METAL2, 0.39, 0.24, 1.0),
    ("m2_f", METAL2, 10.0, 0.60, 10.0),
    ("m3_e", METAL3, 0.39, 0.24, 1.0),
    ("m3_f", METAL3, 10.0, 0.60, 10.0),
    ("m4_e", METAL4, 0.39, 0.24, 1.0),
    ("m4_f", METAL4, 10.0, 0.60, 10.0),
    ("m5_e", METAL5, 0.39, 0.24, 1.0),
    ("m5_f", METAL5, 10.0, 0.60, 10.0),
    ("tm2_br", TOPMETAL2, 5.0, 5.0, 50.0),
]

DISK_SIDES = 256


class RuleError(Exception):
    pass


# LAYOUT ACCESS

def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path} needs --cell, its top cells are: {names}")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise RuleError(f"{value} um is not a whole number of database units ({layout.dbu} um)")
    return int(round(units))


# LATCH-UP REACH

def n_plus_areas(layout, cell):
    # Activ without pSD is N+ whether or not nSD is drawn, as the kit's DRC derives it
    well = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    active = shapes(layout, cell, ACTIV)
    implant = shapes(layout, cell, PSD) + shapes(layout, cell, NSD_BLOCK)
    return (active - implant - well).merged()


def substrate_ties(layout, cell):
    well = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    p_plus = shapes(layout, cell, ACTIV) & shapes(layout, cell, PSD)
    return (p_plus - well).merged().interacting(shapes(layout, cell, CONT))


def disk(radius, outside):
    step = 2 * math.pi / DISK_SIDES
    points = []
    for k in range(DISK_SIDES):
        x = radius * math.cos(k * step)
        y = radius * math.sin(k * step)
        if outside:
            x, y = x / math.cos(step / 2), y / math.cos(step / 2)
            points.append(db.Point(round(x), round(y)))
        else:
            points.append(db.Point(int(x), int(y)))
    return db.Polygon(points)


def tie_reach_violations(layout, cell, reach=TIE_REACH):
    n_plus = n_plus_areas(layout, cell)
    ties = substrate_ties(layout, cell)
    if ties.is_empty():
        return n_plus.count()
    limit = to_dbu(layout, reach)

    # The inner sum stays within the reach and the outer one beyond it by about a
    # database unit, even after the booleans have snapped new vertices to the grid.
    # N+ left between the two is settled point by point on the grid.
    covered = ties.minkowski_sum(disk(limit - 2, outside=False)).merged()
    reachable = ties.minkowski_sum(disk(limit + 3, outside=True)).merged()
    beyond = n_plus - reachable
    band = (n_plus - covered).sized(2)

    count = 0
    for area in n_plus.interacting(band).each():
        piece = db.Region(area)
        if (piece & beyond).area() > 0:
            count += 1
        elif not (piece & band).is_empty():
            if farthest_exceeds(area, piece & band, ties, limit):
                count += 1
    return count


def farthest_exceeds(area, search, ties, limit):
    # grid points of the search band that belong to the N+ area
    points = []
    for polygon in search.sized(1).each():
        for trapezoid in polygon.decompose_trapezoids():
            points.extend(trapezoid_points(trapezoid))
    if not points:
        return False
    points = np.unique(np.array(points, dtype=np.int64), axis=0)
    points = points[inside(points, area)]
    if len(points) == 0:
        return False

    low, high = points.min(axis=0).tolist(), points.max(axis=0).tolist()
    window = db.Box(low[0], low[1], high[0], high[1]).enlarged(limit + 8, limit + 8)
    edges = ties.edges().interacting(db.Region(window))
    far = np.ones(len(points), dtype=bool)
    for edge in edges.each():
        far &= edge_farther(points, edge, limit)
        if not far.any():
            return False
    return True


def trapezoid_points(trapezoid):
    box = trapezoid.bbox()
    edges = [edge for edge in trapezoid.each_edge() if edge.dy() != 0]
    points = []
    for y in range(box.bottom, box.top + 1):
        crossings = [edge.p1.x + (y - edge.p1.y) * edge.dx() / edge.dy() for edge in edges]
        if not crossings:
            continue
        # one extra column each side covers the rounding of the decomposition
        for x in range(math.floor(min(crossings)) - 1, math.ceil(max(crossings)) + 2):
            points.append((x, y))
    return points


def inside(points, polygon):
    x, y = points[:, 0], points[:, 1]
    crossings = np.zeros(len(points), dtype=np.int64)
    boundary = np.zeros(len(points), dtype=bool)
    for edge in polygon.each_edge():
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        cross = (x2 - x1) * (y - y1) - (y2 - y1) * (x - x1)
        within = (np.minimum(x1, x2) <= x) & (x <= np.maximum(x1, x2)) \
            & (np.minimum(y1, y2) <= y) & (y <= np.maximum(y1, y2))
        boundary |= (cross == 0) & within
        upward = (y1 <= y) & (y < y2) & (cross > 0)
        downward = (y2 <= y) & (y < y1) & (cross < 0)
        crossings += upward.astype(np.int64) - downward.astype(np.int64)
    return boundary | (crossings != 0)


def edge_farther(points, edge, limit):
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    x, y = points[:, 0], points[:, 1]
    if x1 == x2 or y1 == y2:
        dx = x - np.clip(x, min(x1, x2), max(x1, x2))
        dy = y - np.clip(y, min(y1, y2), max(y1, y2))
        return dx * dx + dy * dy > limit * limit

    # Sloped edges are settled with Python integers to stay exact at any coordinate.
    result = np.empty(len(points), dtype=bool)
    vx, vy = x2 - x1, y2 - y1
    length2 = vx * vx + vy * vy
    for index, (px, py) in enumerate(points.tolist()):
        wx, wy = px - x1, py - y1
        along = wx * vx + wy * vy
        if along <= 0:
            result[index] = wx * wx + wy * wy > limit * limit
        elif along >= length2:
            ux, uy = px - x2, py - y2
            result[index] = ux * ux + uy * uy > limit * limit
        else:
            across = wx * vy - wy * vx
            result[index] = across * across > limit * limit * length2
    return result


# RING CLOSURE
# A ring is a connected piece of tap diffusion (Activ with contacts and no gate
# on it) that closes around a hole: p+ outside any n-well, or n+ inside one.
# Every MOS device of the core is drawn inside a ring of its own body's tap, so
# each device whose gates do not all lie inside the hole of such a ring counts
# once. A ring with a side left out, or with a gap, has no hole any more.

def tap_rings(layout, cell):
    well = shapes(layout, cell, NWELL)
    active = shapes(layout, cell, ACTIV)
    taps = (active - active.interacting(shapes(layout, cell, GATPOLY))).interacting(shapes(layout, cell, CONT))
    p_plus = shapes(layout, cell, PSD)
    return {"n": holes(((taps & well) - p_plus).merged()), "p": holes(((taps & p_plus) - well).merged())}


def holes(region):
    inside = db.Region()
    for polygon in region.each():
        for index in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return inside.merged()


def open_ring_violations(layout, cell):
    well = shapes(layout, cell, NWELL)
    active = shapes(layout, cell, ACTIV)
    gates = active & shapes(layout, cell, GATPOLY)
    rings = tap_rings(layout, cell)
    count = 0
    for body, gate in (("p", gates - well), ("n", gates & well)):
        outside = gate - rings[body]
        count += active.interacting(gate).interacting(outside).count()
    return count


# WIDE-LINE SPACING

def wide_space_violations(layout, cell, layer, width, space, run):
    metal = shapes(layout, cell, layer)
    half = to_dbu(layout, width / 2)
    space = to_dbu(layout, space)
    run = to_dbu(layout, run)

    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    nearby = metal.interacting(wide.sized(space))
    wide_edges = wide.edges()

    # Both sides come from one layer so that shielding by a line in between works.
    count = 0
    for pair in nearby.space_check(space, True).each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = db.Edges([near]) & wide_edges
            if any(parallel_run(part, far) > run for part in parts.each()):
                count += 1
                break
    return count


def parallel_run(first, second):
    return max(projection(first, second), projection(second, first))


def projection(edge, onto):
    length = onto.length()
    if length == 0:
        return 0.0
    ux, uy = onto.dx() / length, onto.dy() / length
    start = (edge.p1.x - onto.p1.x) * ux + (edge.p1.y - onto.p1.y) * uy
    end = (edge.p2.x - onto.p1.x) * ux + (edge.p2.y - onto.p1.y) * uy
    return max(0.0, min(max(start, end), length) - max(min(start, end), 0.0))


# REPORT

def measure(layout, cell):
    counts = {"lu_b_violations": tie_reach_violations(layout, cell),
              "ring_violations": open_ring_violations(layout, cell)}
    for name, layer, width, space, run in WIDE_SPACE_RULES:
        counts[f"{name}_violations"] = wide_space_violations(layout, cell, layer, width, space, run)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b, the wide-line spacing rules and tap ring closure on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        counts = measure(layout, cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rules: internal error: {error!r}", file=sys.stderr)
        return 2

    for name, count in counts.items():
        print(f"{name} = {count}")
    passed = not any(counts.values())
    print("rules: PASS" if passed else "rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
