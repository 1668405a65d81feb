#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ["signoff/autumn_wren.limits.toml", "signoff/autumn_wren.toml"]
CHANNEL_LIMITS = ["signoff/aw_channel.toml"]
CORNERS = ["tt", "ss_1p08V_m40C", "ff_1p32V_85C"]
BEGIN = "<!-- BEGIN {name}: written by doc/datasheet.py from a sign-off run, do not edit -->"
END = "<!-- END {name} -->"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.IGNORECASE)

EXTRACTED = "transistors, extracted core"
MODEL = "model against transistors"
LOGIC = "RTL in Icarus"
ROUTED = "routed mode control"

BOTH = "both"
PRINTED_UNITS = {"noise": "nV/rtHz"}  # figures that a bench prints outside its rows

# Parameter, conditions, (mode, row) pairs, source
# A pair may name BENCH.FIGURE in place of a row, a figure that the bench prints
# at tt and no row holds. It is shown as Typ only.
CHARACTERISTICS = [
    ("Gain", "from the Thevenin source, 20 kHz", [("wide", "gain_wide"), ("narrow", "gain_narrow")], EXTRACTED),
    ("Gain, 6 dB step", "gain code 01, from the Thevenin source, 20 kHz",
     [("wide", "gain_6db_wide"), ("narrow", "gain_6db_narrow")], EXTRACTED),
    ("Gain, 0 dB step", "gain code 10, from the Thevenin source, 20 kHz",
     [("wide", "gain_0db_wide"), ("narrow", "gain_0db_narrow")], EXTRACTED),
    ("Gain, transient", "200 kHz tone, 0.6 Vppd output", [("wide", "function_corners")], EXTRACTED),
    ("-3 dB corner", "", [("wide", "corner_wide"), ("narrow", "corner_narrow")], EXTRACTED),
    ("-3 dB corner, 6 dB step", "gain code 01", [("wide", "corner_6db_wide"), ("narrow", "corner_6db_narrow")], EXTRACTED),
    ("-3 dB corner, 0 dB step", "gain code 10", [("wide", "corner_0db_wide"), ("narrow", "corner_0db_narrow")], EXTRACTED),
    ("Input-referred noise", "source resistor excluded",
     [("wide", "noise_wide", "2 MHz"), ("narrow", "noise_narrow", "200 kHz")], EXTRACTED),
    ("Input-referred noise, 6 dB step", "gain code 01, source resistor excluded, tt only, not held by a row",
     [("wide", "noise.wide_6db_nv", "2 MHz"), ("narrow", "noise.narrow_6db_nv", "200 kHz")], EXTRACTED),
    ("Input-referred noise, 0 dB step", "gain code 10, source resistor excluded, tt only, not held by a row",
     [("wide", "noise.wide_0db_nv", "2 MHz"), ("narrow", "noise.narrow_0db_nv", "200 kHz")], EXTRACTED),
    ("Stopband rejection", "20 kHz gain less the gain at 10 times the nominal corner",
     [("wide", "rej10_wide", "50 MHz"), ("narrow", "rej10_narrow", "5 MHz")], EXTRACTED),
    ("Stopband rejection", "20 kHz gain less the largest gain from there to 1 GHz",
     [("wide", "rej60_wide", "from 300 MHz"), ("narrow", "rej60_narrow", "from 30 MHz")], EXTRACTED),
    ("HD3", "1 MHz, 0.6 Vppd output", [("wide", "hd3_wide")], EXTRACTED),
    ("HD3", "100 kHz, 0.6 Vppd output", [("narrow", "hd3_narrow")], EXTRACTED),
    ("HD3, 6 dB step", "gain code 01, 1 MHz, 0.6 Vppd output", [("wide", "hd3_6db")], EXTRACTED),
    ("HD3, 0 dB step", "gain code 10, 1 MHz, 0.6 Vppd output", [("wide", "hd3_0db")], EXTRACTED),
    ("Overload recovery", "to 1%, after a 0.4 V differential step held for 5 us",
     [("wide", "overload_wide"), ("narrow", "overload_narrow")], EXTRACTED),
    ("Loop phase margin", "differential, in the filter", [("wide", "pm_wide"), ("narrow", "pm_narrow")], EXTRACTED),
    ("Loop phase margin, 6 dB step", "gain code 01, differential, in the filter",
     [("wide", "pm_6db_wide"), ("narrow", "pm_6db_narrow")], EXTRACTED),
    ("Loop phase margin, 0 dB step", "gain code 10, differential, in the filter",
     [("wide", "pm_0db_wide"), ("narrow", "pm_0db_narrow")], EXTRACTED),
    ("CM loop phase margin", "", [("wide", "cmfb_pm_wide"), ("narrow", "cmfb_pm_narrow")], EXTRACTED),
    ("Output CM error", "20 us after a 10 us supply ramp",
     [("wide", "startup_wide"), ("narrow", "startup_narrow")], EXTRACTED),
    ("Output CM error, ss devices at 1.32 V -40 C", "20 us after a 10 us supply ramp, shown as Typ",
     [("wide", "startup_wide_ss_1p32V"), ("narrow", "startup_narrow_ss_1p32V")], EXTRACTED),
    ("Output CM error, other gain codes", "worst of codes 01, 10 and 11, 20 us after a 10 us supply ramp",
     [("wide", "startup_steps_wide"), ("narrow", "startup_steps_narrow")], EXTRACTED),
    ("Start-up headroom", "corner supply less the highest supply with the output CM 50 mV off during a 100 us ramp, "
     "worst of codes 00, 01 and 10", [("wide", "startup_headroom_wide"), ("narrow", "startup_headroom_narrow")], EXTRACTED),
    ("Output CM error, sigma", "30 mismatch samples at tt, after the supply ramp",
     [("wide", "cm_sigma_wide"), ("narrow", "cm_sigma_narrow")], EXTRACTED),
    ("DM settling after a mode change", "to 1%, held DC input, into the mode named",
     [("wide", "mode_dm_to_wide"), ("narrow", "mode_dm_to_narrow")], EXTRACTED),
    ("CM settling after a mode change", "to 10 mV, held DC input, into the mode named",
     [("wide", "mode_cm_to_wide"), ("narrow", "mode_cm_to_narrow")], EXTRACTED),
    ("Settling after a gain step change", "worst of the six changes, DM to 1% and CM to 10 mV, held DC input",
     [("wide", "gain_edge_wide"), ("narrow", "gain_edge_narrow")], EXTRACTED),
    ("Supply current", "", [("wide", "idd_wide"), ("narrow", "idd_narrow")], EXTRACTED),
    ("Offset, sigma", "untrimmed, input-referred, 30 mismatch samples", [("wide", "offset_sigma")], EXTRACTED),
    ("Saturation margin", "worst Vds - Vdsat in the OTA and CMFB",
     [("wide", "sat_margin_wide"), ("narrow", "sat_margin_narrow")], EXTRACTED),
    ("Integrated noise, model error", "10 kHz to the corner",
     [("wide", "model_noise_wide"), ("narrow", "model_noise_narrow")], MODEL),
    ("Logic bench failures", "", [(BOTH, "logic_bench")], LOGIC),
    ("Unknown outputs after power-up", "", [(BOTH, "logic_reset")], LOGIC),
    ("Setup slack, slow Liberty", "5% derate", [(BOTH, "flow_setup_slow")], ROUTED),
    ("Setup slack, fast Liberty", "5% derate", [(BOTH, "flow_setup_fast")], ROUTED),
    ("Hold slack, slow Liberty", "5% derate", [(BOTH, "flow_hold_slow")], ROUTED),
    ("Hold slack, fast Liberty", "5% derate", [(BOTH, "flow_hold_fast")], ROUTED),
    ("Detailed-route violations", "", [(BOTH, "flow_route")], ROUTED),
]


class DatasheetError(Exception):
    pass


def read_values(path):
    """Rows of a sign-off run's values.csv as {row: [(where, value, unit)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table (header {reader.fieldnames})")
        rows = {}
        for line, record in enumerate(reader, start=2):
            if None in record.values() or not record["row"]:
                raise DatasheetError(f"{path}:{line}: short line")
            if record["value"] == "":
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{line}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: value {record['value']!r} is not finite")
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


def read_limits(paths):
    """Every [[spec]] row of the configuration, by name."""
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                limits[spec["name"]] = spec
    return limits


def read_pending(path):
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            reasons[key.split(":")[2]] = reason.strip()
    return reasons


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def meets(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def number(value):
    return f"{value:.4g}"


def spread(values, row):
    """Least, typical and greatest figure of a row over the locked corners (typical: the tt run)."""
    entries = values.get(row)
    if not entries:
        raise DatasheetError(f"row {row}: no value in the run")
    at_corner = [(where, value) for where, value, _ in entries if where in CORNERS]
    if not at_corner:
        # A statistic over samples, or one setting only
        if len(entries) != 1:
            raise DatasheetError(f"row {row}: {len(entries)} values, none at a corner")
        return None, entries[0][1], None, entries[0][2]
    typical = [value for where, value in at_corner if where == "tt"]
    figures = [value for _, value in at_corner]
    least, greatest = min(figures), max(figures)
    if len(figures) == 1:
        least = greatest = None
    return least, typical[0] if typical else None, greatest, entries[0][2]


def printed_names():
    return [row for _, _, pairs, _ in CHARACTERISTICS for _, row, *_ in pairs if "." in row]


def read_printed(run, names):
    """Figures by BENCH.FIGURE from each bench's log at tt in a sign-off run."""
    figures = {}
    for bench in dict.fromkeys(name.split(".")[0] for name in names):
        log = Path(run) / "spec" / bench / "tt" / "run.log"
        found = read_figures(log)
        for name in names:
            owner, _, figure = name.partition(".")
            if owner != bench:
                continue
            if figure not in found:
                raise DatasheetError(f"{log}: {figure} missing")
            figures[name] = found[figure]
    return figures


def characteristics(values, limits, printed):
    lines = [
        "| Parameter | Mode | Conditions | Min | Typ | Max | Limit | Unit | From |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for parameter, conditions, pairs, source in CHARACTERISTICS:
        for mode, row, *own in pairs:
            where = ", ".join(own + [conditions]) if conditions else ", ".join(own)
            if "." in row:
                if row not in printed:
                    raise DatasheetError(f"figure {row}: not read from the run")
                cells = ["", number(printed[row]), ""]
                limit, unit = "none", PRINTED_UNITS[row.split(".")[0]]
            else:
                least, typical, greatest, unit = spread(values, row)
                cells = ["" if value is None else number(value) for value in (least, typical, greatest)]
                limit = limit_text(limits[row])
            lines.append(f"| {parameter} | {mode} | {where} | {' | '.join(cells)} | {limit} | {unit} | {source} |")
    return "\n".join(lines)


def channel_characteristics(values, limits):
    """Every row of the channel's configuration in its order, described by its own words."""
    lines = [
        "| Row | Conditions | Min | Typ | Max | Limit | Unit |",
        "|---|---|---|---|---|---|---|",
    ]
    for row, spec in limits.items():
        least, typical, greatest, unit = spread(values, row)
        cells = ["" if value is None else number(value) for value in (least, typical, greatest)]
        about = spec.get("about", "")
        if spec.get("stretch"):
            about += " (stretch)"
        lines.append(f"| {row} | {about} | {' | '.join(cells)} | {limit_text(spec)} | {unit} |")
    return "\n".join(lines)


def unmet(values, limits, reasons):
    lines = ["| Row | Worst figure | Limit | Where | Kind | Reason |", "|---|---|---|---|---|---|"]
    count = 0
    for row, entries in values.items():
        spec = limits.get(row)
        if spec is None:
            raise DatasheetError(f"row {row}: not in the configuration")
        missed = [(where, value, unit) for where, value, unit in entries if not meets(spec, value)]
        if not missed:
            continue
        worst = max(missed, key=lambda entry: max(entry[1] - spec.get("max", math.inf),
                                                  spec.get("min", -math.inf) - entry[1]))
        kind = "stretch" if spec.get("stretch") else "binding"
        reason = reasons.get(row, "a stretch row, which gates nothing" if kind == "stretch" else "")
        if kind == "binding" and not reason:
            raise DatasheetError(f"row {row}: missed and not in signoff/pending")
        lines.append(f"| {row} | {number(worst[1])} {worst[2]} | {limit_text(spec)} | {worst[0]} | {kind} | {reason} |")
        count += 1
    if count == 0:
        return "Every row is met."
    return "\n".join(lines)


def read_figures(path):
    """Figures that a command printed as 'name = number' lines."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: {match.group(1)} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {match.group(1)} = {match.group(2)!r} is not finite")
        figures[match.group(1)] = value
    return figures


# Label, figure with {mode}, format
MODEL_FIGURES = [
    ("Gain at 20 kHz (dB)", "gain_{mode}_db", "{:.2f}"),
    ("Corner, model (MHz)", "fc_{mode}_mhz", "{:.4g}"),
    ("Corner, transistors (MHz)", "fc_transistor_{mode}_mhz", "{:.4g}"),
    ("OTA GBW (MHz)", "gbw_{mode}_mhz", "{:.4g}"),
    ("Noise 10 kHz to the corner, model (uV)", "noise_model_{mode}_uv", "{:.4g}"),
    ("Noise 10 kHz to the corner, transistors (uV)", "noise_transistor_{mode}_uv", "{:.4g}"),
    ("Difference (dB)", "noise_{mode}_error_db", "{:.3f}"),
]


def model_table(run):
    header = ["Figure"] + [f"{corner}, {mode}" for mode in ("wide", "narrow") for corner in CORNERS]
    logs = {corner: read_figures(Path(run) / "spec" / "model" / corner / "command.log") for corner in CORNERS}
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for label, name, style in MODEL_FIGURES:
        cells = []
        for mode in ("wide", "narrow"):
            for corner in CORNERS:
                figure = name.format(mode=mode)
                if figure not in logs[corner]:
                    raise DatasheetError(f"model run at {corner}: {figure} missing")
                cells.append(style.format(logs[corner][figure]))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def margin(spec, value):
    """Distance inside the nearer bound, negative outside."""
    return min(value - spec.get("min", -math.inf), spec.get("max", math.inf) - value)


def results(values, limits):
    lines = ["| Row | Limit | Worst | Unit | Where | Range | Status |", "|---|---|---|---|---|---|---|"]
    for row, entries in values.items():
        spec = limits.get(row)
        if spec is None:
            raise DatasheetError(f"row {row}: not in the configuration")
        where, worst, unit = min(entries, key=lambda entry: margin(spec, entry[1]))
        figures = [value for _, value, _ in entries]
        span = number(worst) if len(figures) == 1 else f"{number(min(figures))} to {number(max(figures))}"
        status = "met" if margin(spec, worst) >= 0 else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row} | {limit_text(spec)} | {number(worst)} | {unit} | {where} | {span} | {status} |")
    return "\n".join(lines)


def replace_section(document, name, body):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    if document.count(begin) != 1 or document.count(end) != 1:
        raise DatasheetError(f"section {name}: markers missing or repeated")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main():
    parser = argparse.ArgumentParser(description="Writes the datasheet's tables from a sign-off run")
    parser.add_argument("--run", default="build/signoff/autumn_wren", help="the run's folder")
    parser.add_argument("--document", default="doc/datasheet.md")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--channel-run", default="build/signoff/aw_channel", help="the channel's run folder")
    parser.add_argument("--readme", default="README.md", help="gets the table of every row")
    args = parser.parse_args()
    try:
        values = read_values(Path(args.run) / "spec" / "values.csv")
        limits = read_limits([ROOT / path for path in LIMITS])
        channel_values = read_values(Path(args.channel_run) / "spec" / "values.csv")
        channel_limits = read_limits([ROOT / path for path in CHANNEL_LIMITS])
        reasons = read_pending(args.pending)
        document = Path(args.document).read_text()
        printed = read_printed(args.run, printed_names())
        document = replace_section(document, "characteristics", characteristics(values, limits, printed))
        document = replace_section(document, "unmet", unmet(values, limits, reasons))
        document = replace_section(document, "model", model_table(args.run))
        document = replace_section(document, "channel", channel_characteristics(channel_values, channel_limits))
        document = replace_section(document, "channel_unmet", unmet(channel_values, channel_limits, reasons))
        readme = replace_section(Path(args.readme).read_text(), "results", results(values, limits))
        readme = replace_section(readme, "channel_results", results(channel_values, channel_limits))
    except (DatasheetError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.document).write_text(document)
    Path(args.readme).write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())
