import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

ENCLOSURE_UM = 0.18  # Rppd.d, Rhi.c and Rhi.e


def mark(layout):
    """Mark every resistor body in its own cell, and return the number of cells changed."""
    layer = {key: layout.layer(*key) for key in (GATPOLY, NSD, PSD, SALBLOCK, EXTBLOCK, POLYRES)}
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        def region(key):
            return db.Region(cell.shapes(layer[key])).merged()

        # Magic writes rppd and rhigh bodies with the same layers, so only the
        # generator's cell name tells an rhigh apart.
        high = cell.name.lower().startswith("rhigh")
        bodies = region(POLYRES).interacting(region(SALBLOCK))
        if bodies.is_empty():
            continue
        poly = (bodies + region(GATPOLY).interacting(bodies)).merged()
        cover = poly.sized(grow)

        changed = False
        if not (cover - region(EXTBLOCK)).is_empty():
            cell.shapes(layer[EXTBLOCK]).insert(cover)
            changed = True
        if high:
            implant = cover & region(PSD)
            if not (implant - region(NSD)).is_empty():
                cell.shapes(layer[NSD]).insert(implant)
                changed = True
        marked += changed
    return marked


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: mark_resistors.py IN.gds [OUT.gds]", file=sys.stderr)
        return 2
    source = argv[1]
    target = argv[2] if len(argv) == 3 else source
    layout = db.Layout()
    try:
        with open(source, "rb"):
            pass
        layout.read(source)
    except (OSError, RuntimeError) as error:
        print(f"mark_resistors.py: cannot read {source}: {error}", file=sys.stderr)
        return 1
    count = mark(layout)
    try:
        layout.write(target)
    except (OSError, RuntimeError) as error:
        print(f"mark_resistors.py: cannot write {target}: {error}", file=sys.stderr)
        return 1
    print(f"{target}: resistor markers added in {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
