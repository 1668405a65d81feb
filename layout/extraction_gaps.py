#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "aw_core.spice"
# Magic's own .ext and netlist, which signoff extract leaves in its work folder.
# The finished netlist no longer says which body belongs to which resistor.
MAGIC_RUN = ROOT / "build" / "signoff" / "aw_core.extract" / "cells" / "aw_core"
GDS = ROOT / "build" / "layout" / "aw_core.gds"
OUT = ROOT / "build" / "extraction_gaps"
DOCUMENT = ROOT / "doc" / "layout_cost.md"
HEADING = "## Extraction gaps"
DRAWN_HEADING = "## Drawn core"
PIECES = ["aw_core_stage1", "aw_core_stage2", "aw_core_cmfb"]
PAIRS = [  # label, the two nets of the extracted netlist
    ("Outputs", "outp", "outn"),
    ("CMFB sense inputs", "senp", "senn"),
    ("CMFB pair gates", "xcmfb_sense", "xcmfb_refd"),
    ("Integrating pair gates", "xcmfb_gs", "xcmfb_gr"),
    ("Integrating pair drains", "xcmfb_im", "xcmfb_islow"),
    ("Virtual grounds", "vgp", "vgn"),
    ("Folding nodes", "xota_fa", "xota_fb"),
    ("First-stage outputs", "xota_n1a", "xota_n1b"),
    ("Load cascode sources", "xota_ta", "xota_tb"),
    ("Wide Miller zero", "xota_zwa", "xota_zwb"),
    ("Narrow Miller zero", "xota_zna", "xota_znb"),
    ("Narrow Miller switch", "xota_kna", "xota_knb"),
    ("Second-stage switches", "xota_swa", "xota_swb"),
]

CORNERS = ["tt", "ss_1p08V_m40C", "ff_1p32V_85C"]
FIGURES = [("pm_wide_deg", "Phase margin, wide"), ("pm_narrow_deg", "Phase margin, narrow"),
           ("cmfb_pm_wide_deg", "CM loop phase margin, wide"), ("cmfb_pm_narrow_deg", "CM loop phase margin, narrow")]

# N-well to substrate at zero bias, from the kit's ngspice diode library: the
# doutcaparea_mod model of the isolation box's outer junction (ddnwpsub), taken
# at xd = 0. The kit has no model of a plain n-well, so this is an estimate.
WELL_AREA_F_PER_UM2 = 70.13e-18
WELL_EDGE_F_PER_UM = 471.3e-18

NWELL = (31, 0)
RESISTORS = ("rppd", "rhigh", "rsil")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class GapError(Exception):
    pass


# NETLISTS

def read_devices(path, name_map=None):
    """Device lines of a flat netlist: {name: (terminals, model)}, and the wire capacitors."""
    if not path.exists():
        raise GapError(f"{path} is missing, run signoff extract first")
    devices, capacitors, ports = {}, [], []
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise GapError(f"{path}: cannot read '{line}'")
            devices[words[0]] = (plain[:-1], plain[-1])
        elif words[0][0] in "Cc":
            if len(words) != 4:
                raise GapError(f"{path}: cannot read '{line}'")
            capacitors.append((words[1], words[2], spice_value(words[3], path)))
    if not devices:
        raise GapError(f"{path} holds no device")
    return devices, capacitors, ports


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def spice_value(word, path):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", word.lower())
    try:
        return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise GapError(f"{path}: '{word}' is no capacitance") from None


def magic_names(netlist_devices, spice_path):
    """Magic's own node names against the netlist's, device by device."""
    magic_devices, _, _ = read_devices(spice_path)
    if set(magic_devices) != set(netlist_devices):
        raise GapError(f"{spice_path} and the extracted netlist list different devices")
    names = {}
    for device, (terminals, model) in magic_devices.items():
        others, other_model = netlist_devices[device]
        if other_model != model or len(others) != len(terminals):
            raise GapError(f"{device} differs between {spice_path} and the extracted netlist")
        for magic, name in zip(terminals, others):
            if names.setdefault(magic, name) != name:
                raise GapError(f"Magic's node {magic} is both {names[magic]} and {name}")
    return names


def read_ext(path):
    """Resistor bodies and well nodes in Magic's .ext: (bodies, wells, lambda in um)."""
    if not path.exists():
        raise GapError(f"{path} is missing, run signoff extract first")
    scale = None
    bodies, wells = [], set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "scale":
            scale = float(words[3]) / 100.0  # centimicrons
        elif words[0] == "device" and words[1] == "rsubckt" and words[2] in RESISTORS:
            # substrate, then the body with no length, then the two ends
            quoted = re.findall(r'"([^"]+)"\s+(\d+)', line)
            body = [node for node, length in quoted if length == "0"]
            ends = [node for node, length in quoted if length != "0"]
            if len(body) != 1 or len(ends) != 2:
                raise GapError(f"{path}: cannot read '{line}'")
            bodies.append((body[0], ends))
        elif words[0] == "node" and words[1].startswith('"w_'):
            wells.add(words[1].strip('"'))
    if scale is None:
        raise GapError(f"{path} has no scale line")
    return bodies, wells, scale


def point_name(magic, scale):
    """The netlist's name of an unlabelled node, a_X_Y#, from its point."""
    match = re.fullmatch(r"[aw]_(-?\d+)_(-?\d+)#", magic)
    if match is None:
        raise GapError(f"{magic} is not a point name")

    def number(value):
        return f"{int(value) * scale:.4f}".rstrip("0").rstrip(".").replace(".", "_").replace("-", "n")
    return "net_" + "_".join(number(value) for value in match.groups())


# FOLDING

def fold(capacitors, bodies):
    """Move each body's capacitance half to each end of its resistor."""
    total = defaultdict(float)
    for a, b, value in capacitors:
        total[tuple(sorted((a, b)))] += value
    moved = 0.0
    for body, ends in bodies.items():
        for key in [key for key in total if body in key]:
            value = total.pop(key)
            other = key[1] if key[0] == body else key[0]
            moved += value
            for end in ends:
                if end != other:
                    total[tuple(sorted((end, other)))] += value / 2
    return total, moved


def well_estimates(layout_path, wells, scale, names):
    """Zero-bias junction capacitance of each n-well, by the net that Magic gives it."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(layout_path))
    except RuntimeError as error:
        raise GapError(f"cannot read {layout_path}: {error}") from None
    top = layout.top_cells()
    if len(top) != 1:
        raise GapError(f"{layout_path} has {len(top)} top cells")
    index = layout.find_layer(db.LayerInfo(*NWELL))
    if index is None:
        raise GapError(f"{layout_path} has no n-well")
    region = db.Region(top[0].begin_shapes_rec(index)).merged()

    estimates = {}
    for magic in sorted(wells):
        if magic not in names:
            continue
        x, y = (int(value) * scale for value in re.fullmatch(r"w_(-?\d+)_(-?\d+)#", magic).groups())
        probe = db.Region(db.Box(db.DBox(x, y, x + 0.01, y + 0.01).to_itype(layout.dbu)))
        found = region.interacting(probe)
        if found.count() != 1:
            raise GapError(f"well node {magic} ({x:.3f}, {y:.3f}) is on {found.count()} n-well shapes")
        area = found.area() * layout.dbu ** 2
        edge = found.perimeter() * layout.dbu
        net = names[magic]
        previous = estimates.get(net, (0.0, 0.0, 0.0))
        estimates[net] = (previous[0] + area, previous[1] + edge,
                          previous[2] + area * WELL_AREA_F_PER_UM2 + edge * WELL_EDGE_F_PER_UM)
    return estimates


def floorplan(layout_path):
    """Box of the top cell and the part of it that no piece covers."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(layout_path))
    except RuntimeError as error:
        raise GapError(f"cannot read {layout_path}: {error}") from None
    top = layout.top_cells()[0]
    pieces = 0.0
    for instance in top.each_inst():
        if instance.cell.name in PIECES:
            pieces += instance.dbbox().area()
    box = top.dbbox()
    if pieces == 0:
        raise GapError(f"{layout_path} places none of {', '.join(PIECES)}")
    return box.width(), box.height(), 1 - pieces / box.area()


def pair_capacitance(capacitors):
    """Wiring capacitance of each pair's nets, couplings included."""
    total = defaultdict(float)
    for a, b, value in capacitors:
        total[a] += value
        total[b] += value
    rows = []
    for label, first, second in PAIRS:
        if first not in total or second not in total:
            raise GapError(f"the extracted netlist has no wiring on {first} or {second}")
        rows.append((label, first, second, total[first], total[second]))
    return rows


def write_netlist(path, source, total, wells, supply):
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            continue
        if words and words[0].lower() == ".ends":
            for number, ((a, b), value) in enumerate(sorted(total.items())):
                if value > 0:
                    lines.append(f"Cw{number} {a} {b} {value:.6g}")
            for net, (_, _, value) in sorted(wells.items()):
                if net != supply:
                    lines.append(f"Cwell_{net} {net} vss {value:.6g}")
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def prepare(netlist=NETLIST, magic_run=MAGIC_RUN, layout=GDS, out=OUT):
    devices, capacitors, ports = read_devices(netlist)
    names = magic_names(devices, magic_run / "flat.spice")
    ext_bodies, wells, scale = read_ext(magic_run / "flat.ext")

    used = set(ports)
    for terminals, _ in devices.values():
        used.update(terminals)
    floating = {node for a, b, _ in capacitors for node in (a, b)} - used

    bodies = {}
    for body, ends in ext_bodies:
        name = point_name(body, scale)
        if name in used:
            raise GapError(f"resistor body {name} is a device terminal")
        if any(end not in names for end in ends):
            raise GapError(f"an end of the resistor at {name} is in no device line")
        bodies[name] = [names[end] for end in ends]
    missing = floating - set(bodies)
    if missing:
        raise GapError(f"{len(missing)} floating nodes are no resistor body: {', '.join(sorted(missing)[:5])}")

    body_total = sum(value for a, b, value in capacitors if a in bodies or b in bodies)
    wire_total = sum(value for _, _, value in capacitors)
    total, moved = fold(capacitors, bodies)
    estimates = well_estimates(layout, wells, scale, names)
    out.mkdir(parents=True, exist_ok=True)
    write_netlist(out / "aw_core.spice", netlist, total, estimates, "vdd")
    return {"bodies": len(bodies), "body_fF": body_total * 1e15, "wire_fF": wire_total * 1e15,
            "moved_fF": moved * 1e15, "wells": estimates}


def drawn_report(layout=GDS, netlist=NETLIST):
    width, height, empty = floorplan(layout)
    _, capacitors, _ = read_devices(netlist)
    lines = [DRAWN_HEADING, ""]
    lines.append(
        f"The drawn core is {width:.2f} um by {height:.1f} um ({width * height:,.0f} um2), and {100 * empty:.1f}% of "
        f"that box lies outside the three pieces. The table gives the wiring capacitance of each "
        f"differential pair in the netlist that `signoff extract` writes, couplings included and "
        f"resistor bodies left where Magic puts them (`make extraction-gaps`)."
    )
    lines.append("")
    lines.append("| Pair | Nets | First (fF) | Second (fF) | Difference |")
    lines.append("|---|---|---|---|---|")
    for label, first, second, a, b in pair_capacitance(capacitors):
        lines.append(f"| {label} | {first}, {second} | {a * 1e15:.2f} | {b * 1e15:.2f} | "
                     f"{100 * (a - b) / ((a + b) / 2):+.1f}% |")
    lines.append("")
    return "\n".join(lines)


# LOOP RUNS

CONFIG = """include = "signoff/aw_core.limits.toml"

[library]
cells = ["aw_core"]
schematic = "spice/{{cell}}.sp"
layout = "build/layout/aw_core.gds"

[[cell]]
name = "aw_core"
extracted = "{netlist}"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
post = "python3 benches/loop_post.py --loop pm_wide=dm --loop pm_narrow=dm --loop pm_6db_wide=dm --loop pm_6db_narrow=dm --loop pm_0db_wide=dm --loop pm_0db_narrow=dm --loop cmfb_pm_12db_wide=cm --loop cmfb_pm_12db_narrow=cm --loop cmfb_pm_6db_wide=cm --loop cmfb_pm_6db_narrow=cm --loop cmfb_pm_0db_wide=cm --loop cmfb_pm_0db_narrow=cm --worst cmfb_pm_wide=cmfb_pm_12db_wide,cmfb_pm_6db_wide,cmfb_pm_0db_wide --worst cmfb_pm_narrow=cmfb_pm_12db_narrow,cmfb_pm_6db_narrow,cmfb_pm_0db_narrow"
"""


def loop_figures(config, corner, out):
    words = ["signoff", "sim", config, "loop", "--corner", corner, "-j", "2", "--out", out]
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    figures = {}
    for log in sorted((ROOT / out).glob("spec/loop/*/*.log")):
        figures.update((name, float(value)) for name, value in FIGURE.findall(log.read_text()))
    if result.returncode not in (0, 1) or any(name not in figures for name, _ in FIGURES):
        raise GapError(f"{' '.join(words)} exited {result.returncode}: {(result.stderr or result.stdout).strip()[-400:]}")
    return figures


def number(value):
    return f"{value:.4g}"


def report(summary, results):
    wells = summary["wells"]
    lines = [HEADING, ""]
    lines.append(
        f"Magic's netlist keeps each rppd and rhigh body as a floating node of its own. In the run below "
        f"{summary['body_fF']:,.0f} fF of the {summary['wire_fF']:,.0f} fF of wiring sits on {summary['bodies']} bodies, and no "
        f"n-well has a junction capacitance. `make extraction-gaps` folds each body's capacitance, half to each "
        f"end of its resistor, adds a zero-bias n-well estimate on every well that is not on vdd, and runs "
        f"the loop bench on that netlist (`build/extraction_gaps/aw_core.spice`) against the plain extracted one. "
        f"The well figures are 70.13 aF/um2 and 471.3 aF/um, from the outer junction of the isolation box "
        f"(model doutcaparea_mod of ddnwpsub) in the kit's ngspice diode library, because the kit has no model "
        f"of a plain n-well. They overstate the capacitance at the wells' reverse bias."
    )
    lines.append("")
    lines.append("| Well net | Area (um2) | Edge (um) | Estimate (fF) |")
    lines.append("|---|---|---|---|")
    for net, (area, edge, value) in sorted(wells.items()):
        if net != "vdd":
            lines.append(f"| {net} | {area:.0f} | {edge:.0f} | {value * 1e15:.1f} |")
    lines.append("")
    header = ["Figure"] + [f"{corner} {view}" for corner in CORNERS for view in ("ext.", "folded")]
    lines.append("| " + " | ".join(header) + " | Worst change |")
    lines.append("|" + "---|" * (len(header) + 1))
    for name, label in FIGURES:
        cells, changes = [], []
        for corner in CORNERS:
            plain, folded = results[corner]["extracted"][name], results[corner]["folded"][name]
            cells += [number(plain), number(folded)]
            changes.append(folded - plain)
        worst = min(changes)
        lines.append(f"| {label} (deg) | " + " | ".join(cells) + f" | {worst:+.2f} |")
    lines.append("")
    return "\n".join(lines)


def replace_section(text, heading, body):
    start = text.find(heading + "\n")
    if start < 0:
        return text.rstrip("\n") + "\n\n" + body
    end = text.find("\n## ", start + len(heading))
    rest = "" if end < 0 else "\n" + text[end + 1:]
    return text[:start] + body + rest


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fold resistor-body and n-well capacitance into the extracted aw_core and rerun the loop bench.")
    parser.add_argument("--no-runs", action="store_true", help="write the netlist only")
    arguments = parser.parse_args(argv)
    try:
        summary = prepare()
        drawn = drawn_report()
        print(drawn)
        print(f"bodies = {summary['bodies']}")
        print(f"body_capacitance_fF = {summary['body_fF']:.1f}")
        print(f"wire_capacitance_fF = {summary['wire_fF']:.1f}")
        for net, (area, edge, value) in sorted(summary["wells"].items()):
            print(f"well_{net}_fF = {value * 1e15:.1f}")
        if arguments.no_runs:
            DOCUMENT.write_text(replace_section(DOCUMENT.read_text(), DRAWN_HEADING, drawn))
            return 0

        config = OUT / "aw_core.toml"
        config.write_text(CONFIG.format(netlist=(OUT / "aw_core.spice").relative_to(ROOT)))
        results = {}
        for corner in CORNERS:
            results[corner] = {
                "extracted": loop_figures("signoff/aw_core.toml", corner, f"build/extraction_gaps/runs/extracted_{corner}"),
                "folded": loop_figures(str(config.relative_to(ROOT)), corner, f"build/extraction_gaps/runs/folded_{corner}"),
            }
        body = report(summary, results)
    except GapError as error:
        print(f"extraction-gaps: {error}", file=sys.stderr)
        return 2
    print(body)
    text = replace_section(DOCUMENT.read_text(), DRAWN_HEADING, drawn)
    DOCUMENT.write_text(replace_section(text, HEADING, body))
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
