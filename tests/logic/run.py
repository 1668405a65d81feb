import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "aw_modectl.sv"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# name: testbench, figure, prefix of the lines that the figure counts
BENCHES = {
    "bench": ("aw_modectl_tb.sv", "failures", "FAIL "),
    "reset": ("aw_modectl_reset_tb.sv", "unknown_outputs", "UNKNOWN "),
}

FIGURE = re.compile(r"(\w+) = (\S+)")
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL|VVP error|Error|internal error)", re.MULTILINE)


class BenchError(Exception):
    pass


def parse(text, figure, prefix):
    """Figure of a testbench's output, checked against its own listing."""
    if SIMULATOR_ERROR.search(text):
        raise BenchError("the simulator reported an error")
    lines = text.splitlines()
    figures = [match.groups() for line in lines if (match := FIGURE.fullmatch(line.strip()))]
    if not figures:
        raise BenchError("no figure line")
    names = [name for name, _ in figures]
    if len(set(names)) != len(names):
        raise BenchError("a figure is printed twice")
    name, value = figures[-1]
    if name != figure:
        raise BenchError(f"last figure is {name}, not {figure}")
    if not value.isdigit():
        raise BenchError(f"{figure} is not a count: {value}")
    checks = dict(figures).get("checks")
    if checks is None or not checks.isdigit() or int(checks) == 0:
        raise BenchError("the testbench made no checks")

    # The count must agree with the lines that the testbench listed.
    listed = sum(line.startswith(prefix) for line in lines)
    if listed != int(value):
        raise BenchError(f"{figure} = {value}, but {listed} lines start with {prefix.strip()}")
    return int(value)


def sources(arguments):
    if arguments.netlist:
        return [arguments.netlist, KIT_VERILOG / "sg13g2_udp.v", KIT_VERILOG / "sg13g2_stdcell.v"]
    return [arguments.rtl]


def run(arguments):
    testbench, figure, prefix = BENCHES[arguments.bench]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "wip" / f"logic_{arguments.bench}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{arguments.bench}.vvp"
    log = folder / f"{arguments.bench}.log"

    for path in sources(arguments):
        if not Path(path).is_file():
            raise BenchError(f"cannot read {path}")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, sources(arguments)), str(HERE / testbench)],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        message = (compiled.stdout + compiled.stderr).strip().splitlines()
        raise BenchError("iverilog failed:\n" + "\n".join(message[-20:]))

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}, see {log}")
    try:
        return figure, parse(simulated.stdout + simulated.stderr, figure, prefix)
    except BenchError as error:
        raise BenchError(f"{error}, see {log}") from None


def main():
    parser = argparse.ArgumentParser(description="Runs a logic testbench of aw_modectl in Icarus.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    design = parser.add_mutually_exclusive_group()
    design.add_argument("--rtl", type=Path, default=RTL, help="RTL under test")
    design.add_argument("--netlist", type=Path, help="gate netlist under test, with the kit's cell models")
    arguments = parser.parse_args()
    try:
        figure, value = run(arguments)
    except (BenchError, OSError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
