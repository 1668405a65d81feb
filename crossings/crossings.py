#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CHANNEL_CONFIG = "crossings/channel.toml"
DOCUMENT = ROOT / "doc" / "crossings.md"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+.0-9]\S*|nan|inf|-inf)$", re.IGNORECASE)
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b[^:]*(?::\s*(\S+))?")

# Locked corners first, for reference, then the crossings.
CROSSINGS = [
    ("tt", "tt", None, "locked"),
    ("ss_1p08V_m40C", "ss_1p08V_m40C", None, "locked"),
    ("ff_1p32V_85C", "ff_1p32V_85C", None, "locked"),
    ("ss_1p08V_85C", "ss_1p08V_m40C", "temp=85", "slow and hot"),
    ("ff_1p08V_85C", "ff_1p32V_85C", "vdd=1.08", "fast and hot at low supply"),
    ("ff_1p32V_m40C", "ff_1p32V_85C", "temp=-40", "fast and cold, highest corner frequency"),
    ("ss_1p32V_m40C", "ss_1p08V_m40C", "vdd=1.32", "slow at high supply, largest output CM error"),
    ("ss_1p08V_m40C_bcs", "ss_1p08V_m40C_bcs", None, "slow devices, low R and C"),
    ("ff_1p32V_85C_wcs", "ff_1p32V_85C_wcs", None, "fast devices, high R and C"),
]

# The channel is run at the four crossings that its review ran, the locked
# corners being in its sign-off run.
CHANNEL_CROSSINGS = [
    ("ss_1p08V_85C", "ss_1p08V_m40C", "temp=85", "slow and hot"),
    ("ff_1p08V_85C", "ff_1p32V_85C", "vdd=1.08", "fast and hot at low supply"),
    ("ss_1p08V_m40C_bcs", "ss_1p08V_m40C_bcs", None, "slow devices, low R and C"),
    ("ff_1p32V_85C_wcs", "ff_1p32V_85C_wcs", None, "fast devices, high R and C"),
]

MISMATCH = [
    ("offset", "ss_1p08V_m40C", 30),
    ("offset", "ff_1p32V_85C", 30),
    ("startup", "tt", 30),
]


class RunError(Exception):
    pass


def parse_figures(text):
    """Figures printed as 'name = number' lines. A line whose value is not a number is ignored."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        value = float(match.group(2))
        if not math.isfinite(value):
            raise RunError(f"figure {match.group(1)} is not finite: {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def parse_rows(text):
    """Row verdicts of a signoff sim listing, as {row: (status, value text)}."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise RunError(f"row line not understood: {line!r}")
        rows[match.group(1)] = (match.group(2), match.group(3) or "")
    return rows


def config_files(config):
    """A configuration and every file that it includes, innermost first."""
    path = ROOT / config
    with open(path, "rb") as file:
        included = tomllib.load(file).get("include")
    if included is None:
        return [path]
    included = [included] if isinstance(included, str) else included
    return [found for name in included for found in config_files(name)] + [path]


def row_settings(config=CONFIG):
    """Rows of a configuration and of the files that it includes, by name."""
    rows = {}
    for path in config_files(config):
        with open(path, "rb") as file:
            rows.update({row["name"]: row for row in tomllib.load(file).get("spec", [])})
    return rows


def bench_names(config):
    names = []
    for path in config_files(config):
        with open(path, "rb") as file:
            # Logic and flow benches simulate no corner.
            names += [bench["name"] for bench in tomllib.load(file).get("bench", []) if "no_corners" not in bench]
    return names


def command(bench, corner, at, out, samples=0, schematic=False, config=CONFIG):
    words = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
             "--out", str(out.relative_to(ROOT))]
    if at:
        words += ["--at", at]
    if schematic:
        words.append("--schematic")
    return words


def simulate(bench, corner, at, out, samples=0, schematic=False, config=CONFIG):
    if out.exists():
        shutil.rmtree(out)
    words = command(bench, corner, at, out, samples, schematic, config)
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    rows = parse_rows(result.stdout)

    # signoff sim exits 1 on a missed row, which the table shows. Any other failure voids the run.
    missed = any(status != "met" for status, _ in rows.values())
    if result.returncode != 0 and not (result.returncode == 1 and missed):
        raise RunError(f"{' '.join(words)} exited {result.returncode}: {(result.stderr or result.stdout).strip()[-400:]}")
    runs = {}
    for log in sorted(out.glob(f"spec/{bench}/*/*.log")):
        runs.setdefault(log.parent.name, {}).update(parse_figures(log.read_text()))
    if not runs:
        raise RunError(f"{' '.join(words)} left no run log")
    return runs, rows, " ".join(words)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def number(value):
    return "" if value is None else f"{value:.4g}"


def run_crossings(workers, config=CONFIG, crossings=CROSSINGS, heading="## Crossings", folder="crossings"):
    build = ROOT / "build" / folder
    benches = bench_names(config)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for label, corner, at, _ in crossings:
            for bench in benches:
                jobs[(label, bench)] = pool.submit(simulate, bench, corner, at, build / label / bench, 0, False, config)
    results, failures = {}, []
    for key, job in jobs.items():
        try:
            results[key] = job.result()
        except RunError as error:
            failures.append((key, str(error)))

    text = []
    text.append(heading + "\n")
    if config == CONFIG:
        text.append(
            "Every bench of the models configuration, with aw_core extracted from its layout and the other "
            "blocks as schematics, at the three locked corners (for reference) and at the crossings below, "
            "with `--samples 0`. Figures are from `make crossings`. A blank cell is a figure that the run did "
            "not print.\n"
        )
    else:
        text.append(
            "Every bench of the channel's configuration, with both sections' aw_core extracted from its layout "
            "and the other blocks as schematics, at the crossings below, with `--samples 0`. Figures are from "
            "`make channel-crossings`. A blank cell is a figure that the run did not print.\n"
        )
    text.append(table(
        ["Crossing", "Meaning", "Command"],
        [[label, meaning, f"`signoff sim {config} BENCH --corner {corner}" + (f" --at {at}`" if at else "`")]
         for label, corner, at, meaning in crossings],
    ))
    labels = [label for label, *_ in crossings]

    # ROWS
    # A row held at fewer corners, or at a supply or temperature of its own, is shown
    # for reference and not counted as a miss at a crossing.
    settings = row_settings(config)
    text.append("\n### Rows\n")
    text.append(
        "Bold cells are misses. Rows held at the typical corner only (supply current) and rows "
        "that carry a supply of their own are left out of this table. Their figures are under Figures.\n"
    )
    row_names = []
    for (label, bench), (_, rows, _) in results.items():
        row_names += [name for name in rows if name not in row_names]
    row_names = [name for name in row_names
                 if "corners" not in settings.get(name, {}) and "at" not in settings.get(name, {})]
    lines = []
    misses = []
    for name in row_names:
        cells = []
        for label in labels:
            found = [rows[name] for (where, _), (_, rows, _) in results.items() if where == label and name in rows]
            if not found:
                cells.append("")
                continue
            status, value = found[0]
            cells.append(value if status == "met" else f"**{status} {value}**")
            if status != "met":
                misses.append((name, label, status, value))
        lines.append([name] + cells)
    text.append(table(["Row"] + labels, lines))
    text.append("")
    if misses:
        text.append("Misses: " + "; ".join(f"{name} {status} at {label} ({value})" for name, label, status, value in misses) + ".\n")
    else:
        text.append("No row is missed at any crossing in this run.\n")
    if failures:
        text.append("Runs that failed: " + "; ".join(f"{bench} at {label}: {error}" for (label, bench), error in failures) + ".\n")

    # FIGURES
    text.append("### Figures\n")
    for bench in benches:
        names = []
        for label in labels:
            if (label, bench) in results:
                runs = results[(label, bench)][0]
                for figures in runs.values():
                    names += [name for name in figures if name not in names]
        lines = []
        for name in names:
            cells = []
            for label in labels:
                runs = results.get((label, bench), ({},))[0]
                values = [figures[name] for figures in runs.values() if name in figures]
                cells.append(number(values[0]) if values else "")
            lines.append([name] + cells)
        text.append(f"#### {bench}\n")
        text.append(table(["Figure"] + labels, lines) if lines else "No figure.")
        text.append("")
    return "\n".join(text), not failures


def run_mismatch(workers):
    build = ROOT / "build" / "mismatch"
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for bench, corner, samples in MISMATCH:
            jobs[(bench, corner, samples)] = pool.submit(simulate, bench, corner, None, build / f"{bench}_{corner}", samples)
    text = ["## Mismatch\n"]
    text.append(
        "Fixed-seed mismatch samples of sg13_lv MOS and rppd, with aw_core extracted from its layout and "
        "the other blocks as schematics, from `make mismatch`. Sigma is the sample standard deviation, "
        "and the worst is the sample farthest from zero.\n"
    )
    lines, good = [], True
    for (bench, corner, samples), job in jobs.items():
        try:
            runs, _, words = job.result()
        except RunError as error:
            lines.append([bench, corner, str(samples), "run failed", "", "", "", str(error)])
            good = False
            continue
        sampled = {name: figures for name, figures in runs.items() if "_sample_" in name}
        if len(sampled) != samples:
            lines.append([bench, corner, str(samples), f"{len(sampled)} samples ran", "", "", "", f"`{words}`"])
            good = False
            continue
        names = sorted({name for figures in sampled.values() for name in figures})
        for name in names:
            values = [figures[name] for figures in sampled.values() if name in figures]
            if len(values) != samples:
                lines.append([bench, corner, str(samples), name, "", "", f"{len(values)} values", f"`{words}`"])
                good = False
                continue
            worst = max(values, key=abs)
            lines.append([bench, corner, str(samples), name, number(statistics.fmean(values)),
                          number(statistics.stdev(values)), number(worst), f"`{words}`"])
    text.append(table(["Bench", "Corner", "Samples", "Figure", "Mean", "Sigma", "Worst", "Command"], lines))
    text.append("")
    return "\n".join(text), good


LAYOUT_FIGURES = [
    ("ac", "gain_wide_db", "Gain, wide (dB)"),
    ("ac", "gain_narrow_db", "Gain, narrow (dB)"),
    ("ac", "fc_wide_mhz", "Corner, wide (MHz)"),
    ("ac", "fc_narrow_mhz", "Corner, narrow (MHz)"),
    ("noise", "wide_nv", "Noise at 2 MHz, wide (nV/rtHz)"),
    ("noise", "narrow_nv", "Noise at 200 kHz, narrow (nV/rtHz)"),
    ("loop", "pm_wide_deg", "Phase margin, wide (deg)"),
    ("loop", "pm_narrow_deg", "Phase margin, narrow (deg)"),
    ("loop", "cmfb_pm_wide_deg", "CM loop phase margin, wide (deg)"),
    ("loop", "cmfb_pm_narrow_deg", "CM loop phase margin, narrow (deg)"),
]


def run_layout_cost(workers):
    """The core's rows on the schematic and on the extracted layout, at the locked corners."""
    build = ROOT / "build" / "layout_cost"
    corners = [label for label, _, at, kind in CROSSINGS if kind == "locked"]
    benches = sorted({bench for bench, _, _ in LAYOUT_FIGURES})
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for corner in corners:
            for bench in benches:
                for view in ("schematic", "extracted"):
                    jobs[(corner, bench, view)] = pool.submit(
                        simulate, bench, corner, None, build / view / corner / bench, 0, view == "schematic")
    results, good = {}, True
    for key, job in jobs.items():
        try:
            runs = job.result()[0]
            results[key] = next(iter(runs.values()))
        except (RunError, StopIteration) as error:
            results[key] = {}
            good = False
            print(f"{key}: {error}", file=sys.stderr)

    lines = []
    for bench, name, label in LAYOUT_FIGURES:
        cells = []
        for corner in corners:
            schematic = results[(corner, bench, "schematic")].get(name)
            extracted = results[(corner, bench, "extracted")].get(name)
            good = good and schematic is not None and extracted is not None
            cells += [number(schematic), number(extracted)]
        lines.append([label] + cells)
    header = ["Figure"] + [f"{corner} {view}" for corner in corners for view in ("sch.", "ext.")]
    text = ["# Cost of the layout\n"]
    text.append(
        "The core's rows on the schematic netlist of aw_core (with its wire-load estimates removed, "
        "as it is drawn) and on the netlist extracted from its layout (capacitance only), with the other "
        "blocks as schematics. From `make layout-cost` (`signoff sim ... --schematic` against the same "
        "run without it), no mismatch.\n"
    )
    text.append(table(header, lines))
    text.append("")
    return "\n".join(text), good


def replace_section(document, heading, body):
    """Put body in place of the section that starts with heading, or append it."""
    text = document.read_text() if document.exists() else "# Crossings and mismatch\n"
    start = text.find(heading + "\n")
    if start < 0:
        return text.rstrip("\n") + "\n\n" + body.rstrip("\n") + "\n"
    end = text.find("\n## ", start + len(heading))
    end = len(text) if end < 0 else end + 1
    return text[:start] + body.rstrip("\n") + "\n" + ("\n" + text[end:] if end < len(text) else "")


def main():
    parser = argparse.ArgumentParser(description="Crossing and mismatch runs, written to doc/crossings.md")
    parser.add_argument("what", choices=["crossings", "channel", "mismatch", "layout"])
    parser.add_argument("--workers", type=int, default=3, help="signoff sim runs at a time")
    args = parser.parse_args()
    if args.what == "crossings":
        body, good = run_crossings(args.workers)
        DOCUMENT.write_text(replace_section(DOCUMENT, "## Crossings", body))
        written = DOCUMENT
    elif args.what == "channel":
        body, good = run_crossings(args.workers, CHANNEL_CONFIG, CHANNEL_CROSSINGS, "## Channel crossings",
                                   "channel_crossings")
        DOCUMENT.write_text(replace_section(DOCUMENT, "## Channel crossings", body))
        written = DOCUMENT
    elif args.what == "mismatch":
        body, good = run_mismatch(args.workers)
        DOCUMENT.write_text(replace_section(DOCUMENT, "## Mismatch", body))
        written = DOCUMENT
    else:
        body, good = run_layout_cost(args.workers)
        written = ROOT / "doc" / "layout_cost.md"
        # The sections after the table come from layout/extraction_gaps.py
        old = written.read_text() if written.exists() else ""
        rest = old.find("\n## ")
        written.write_text(body + ("\n" + old[rest + 1:] if rest >= 0 else ""))
    print(f"wrote {written.relative_to(ROOT)}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
