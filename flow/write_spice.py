import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
FLOW_PATH = Path("ihp-sg13g2") / "aw_modectl" / "base"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PORTS = ["vdd", "vss", "mode", "gain1", "gain0", "sel_w", "sel_wb", "sel_n", "sel_nb", "sel_a", "sel_b"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

INSTANCE = re.compile(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*;", re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+|[\w\[\]]+)?\s*\)")
COMPONENT = re.compile(r"-\s+(\S+)\s+(\w+)\b")


class NetlistError(Exception):
    pass


def kit_cells(text):
    """Pin order and device count of every subcircuit in the kit's SPICE."""
    cells = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and not keyword.startswith("."):
            cells[name]["devices"] += 1
    return cells


def read_verilog(text):
    """Ports and instances of the one module in a flat gate netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.DOTALL)
    match = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if not match:
        raise NetlistError("no module in the netlist")
    name, _, body = match.groups()
    if re.search(r"\bmodule\b", text[match.end():]):
        raise NetlistError("more than one module in the netlist")
    ports = []
    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output"):
            ports += [word.strip(",") for word in statement.split()[1:]]
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            raise NetlistError(f"an assign has no cell: {statement}")
        else:
            found = INSTANCE.fullmatch(statement + ";")
            if not found:
                raise NetlistError(f"unparsed statement: {statement}")
            cell, instance, connections = found.groups()
            pins = dict(CONNECTION.findall(connections))
            if len(pins) != len(re.findall(r"\.\w+\s*\(", connections)):
                raise NetlistError(f"unparsed connection of {instance}: {connections}")
            instances.append((instance, cell, pins))
    return name, ports, instances


def read_spef(text):
    """Total capacitance of every net in pF."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.MULTILINE)
    if not units:
        raise NetlistError("the SPEF gives no capacitance unit")
    scale = float(units[1]) * {"PF": 1.0, "FF": 1e-3}[units[2].upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text.split("*PORTS")[0], re.MULTILINE))
    capacitances = {}
    for net, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        capacitances[re.sub(r"\\(.)", r"\1", names.get(net, net))] = float(value) * scale
    if not capacitances:
        raise NetlistError("the SPEF has no nets")
    return capacitances


def read_components(text):
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.DOTALL | re.MULTILINE)
    if not section:
        raise NetlistError("the DEF has no COMPONENTS")
    components = dict(COMPONENT.findall(section[2]))
    if len(components) != int(section[1]):
        raise NetlistError(f"the DEF lists {len(components)} of its {section[1]} components")
    return components


def plain(name):
    """A Verilog name without the escape of an escaped identifier."""
    return name[1:] if name.startswith("\\") else name


def spice_name(name):
    return re.sub(r"\W", "_", plain(name))


def femtofarads(value):
    return f"{value * 1e3:.3g}f"


def write(verilog, spef, components, kit, netlist_path):
    """The aw_modectl subcircuit from a routed netlist, its SPEF and its DEF."""
    module, ports, instances = read_verilog(verilog)
    if module != "aw_modectl":
        raise NetlistError(f"the netlist's module is {module}, not aw_modectl")
    if sorted(ports) != sorted(PORTS[2:]):
        raise NetlistError(f"the netlist's ports are {ports}")
    capacitances = read_spef(spef)

    # Every placed cell must be either in the netlist or free of devices.
    named = {instance for instance, _, _ in instances}
    left_out = Counter()
    for instance, cell in components.items():
        if instance in named:
            continue
        if cell not in kit:
            raise NetlistError(f"{instance} is {cell}, which the kit's SPICE lacks")
        if kit[cell]["devices"]:
            raise NetlistError(f"{instance} ({cell}) has devices but is not in the netlist")
        left_out[cell] += 1
    if named - set(components):
        raise NetlistError(f"not placed: {sorted(named - set(components))}")

    lines = [
        f"* Generated by flow/write_spice.py from {netlist_path},",
        "* the routed netlist of make flow, with the wire capacitance of its SPEF.",
        "* Do not edit by hand.",
        "",
        ".subckt aw_modectl " + " ".join(PORTS),
        "",
        "* CELLS",
    ]
    if left_out:
        fill = ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items()))
        lines.append(f"* The physical-only cells ({fill}) hold no devices and are left out.")
    nets = set()
    for instance, cell, pins in instances:
        if cell not in kit:
            raise NetlistError(f"{instance} is {cell}, which the kit's SPICE lacks")
        order = []
        for pin in kit[cell]["pins"]:
            if pin in SUPPLIES:
                order.append(SUPPLIES[pin])
            elif pins.get(pin):
                order.append(spice_name(pins[pin]))
                nets.add(pins[pin])
            else:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected")
        if set(pins) - set(kit[cell]["pins"]):
            raise NetlistError(f"{instance} ({cell}) has pins that the kit's SPICE lacks")
        lines.append(f"X{spice_name(instance)} {' '.join(order)} {cell}")

    lines += ["", "* WIRE CAPACITANCE", "* Coupling between signal nets is taken to vss."]
    for net in sorted(nets):
        if plain(net) not in capacitances:
            raise NetlistError(f"net {plain(net)} has no capacitance in the SPEF")
        capacitance = femtofarads(capacitances[plain(net)])
        lines.append(f"XCW_{spice_name(net)} {spice_name(net)} vss cparasitic c={capacitance}")
    lines += ["", ".ends aw_modectl"]
    return "\n".join(lines) + "\n"


def read(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise NetlistError(f"cannot read {path}") from None


def main():
    parser = argparse.ArgumentParser(description="Writes the aw_modectl subcircuit from the routed netlist.")
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's work folder")
    parser.add_argument("--out", type=Path, default=WORK / "aw_modectl.sp")
    arguments = parser.parse_args()
    results = arguments.work.resolve() / "results" / FLOW_PATH
    netlist = results / "6_final.v"
    shown = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    try:
        text = write(read(netlist), read(results / "6_final.spef"),
                     read_components(read(results / "6_final.def")), kit_cells(read(KIT_SPICE)), shown)
    except NetlistError as error:
        print(f"write_spice: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
