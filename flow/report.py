import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
FLOW_PATH = Path("ihp-sg13g2") / "aw_modectl" / "base"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
PORTS = ("sel_w", "sel_wb", "sel_n", "sel_nb", "sel_a", "sel_b")
CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}

SLACK = re.compile(r"slack (max|min) (slow|fast) (\w+) (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)")
UNCONSTRAINED = re.compile(r"unconstrained (max|min) (slow|fast) (\w+)")
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)")


class ReportError(Exception):
    pass


def parse_timing(text):
    """Worst slack in ns for each check and corner, from the output of report.tcl."""
    if "[ERROR" in text:
        raise ReportError("OpenROAD reported an error")
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if match := UNCONSTRAINED.fullmatch(line):
            raise ReportError(f"no constrained {match[1]} path to {match[3]} at {match[2]}")
        if line.startswith("slack") or line.startswith("unconstrained"):
            match = SLACK.fullmatch(line)
            if not match:
                raise ReportError(f"unparsed line: {line!r}")
            key = match[1], match[2], match[3]
            if key in slacks:
                raise ReportError(f"slack of {' '.join(key)} printed twice")
            slacks[key] = float(match[4])

    worst = {}
    for check, name in CHECKS.items():
        for corner in CORNERS:
            values = []
            for port in PORTS:
                if (check, corner, port) not in slacks:
                    raise ReportError(f"no {name} slack to {port} at {corner}")
                values.append(slacks[check, corner, port])
            worst[f"{name}_slack_{corner}_ns"] = min(values)
    return worst


def parse_route(report, log):
    """Violations in the detailed router's report, which must agree with its log."""
    listed = sum(line.strip().startswith("violation type:") for line in report.splitlines())
    if report.strip() and not listed:
        raise ReportError("the router's report lists no violation in a form that is known")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise ReportError("the router's log gives no count of violations")
    if int(counts[-1]) != listed:
        raise ReportError(f"the router's log ends at {counts[-1]} violations, its report lists {listed}")
    return listed


def read(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise ReportError(f"cannot read {path}") from None


def figures(work):
    results = work / "results" / FLOW_PATH
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"cannot read {results / name}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or work / "report")
    folder.mkdir(parents=True, exist_ok=True)

    environment = dict(
        os.environ,
        AW_RESULTS=str(results),
        AW_SDC=str(ROOT / "flow" / "constraint.sdc"),
        AW_SLOW_LIB=str(KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib"),
        AW_FAST_LIB=str(KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    )
    timed = subprocess.run(
        ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2", str(ROOT / "flow" / "report.tcl")],
        capture_output=True, text=True, env=environment, cwd=folder,
    )
    log = folder / "timing.log"
    log.write_text(timed.stdout + timed.stderr)
    if timed.returncode != 0:
        raise ReportError(f"openroad exited with {timed.returncode}, see {log}")

    values = parse_timing(timed.stdout + timed.stderr)
    values["route_violations"] = parse_route(
        read(work / "reports" / FLOW_PATH / "5_route_drc.rpt"),
        read(work / "logs" / FLOW_PATH / "5_2_route.log"),
    )
    return values


def main():
    parser = argparse.ArgumentParser(description="Times the routed aw_modectl at the slow and fast Liberty corners.")
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's work folder")
    arguments = parser.parse_args()
    try:
        values = figures(arguments.work)
    except (ReportError, OSError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
