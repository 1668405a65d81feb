#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# The sign-off command starts this script from the project root, which
# Python does not put on the module path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_wrdata, startup_headroom  # noqa: E402
from measure.post import named_file, report, run_file  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Supply headroom of the start-up during a slow supply ramp")
    parser.add_argument("--run", type=named_file, action="append", required=True,
                        help="NAME=FILE, a wrdata file in $SIGNOFF_DIR, printed as headroom_NAME_mv")
    parser.add_argument("--supply", default="v(vdd)")
    parser.add_argument("--plus", default="v(outp)")
    parser.add_argument("--minus", default="v(outn)")
    parser.add_argument("--reference", default="v(xdut.vocm)")
    parser.add_argument("--end", type=float, required=True, help="end of the window in s")
    parser.add_argument("--band", type=float, default=0.05, help="allowed output CM error in V")
    args = parser.parse_args()

    def measure():
        names = [name for name, _ in args.run]
        if len(set(names)) != len(names):
            raise ValueError("a run is named twice")
        figures = []
        for name, file in args.run:
            vectors = [args.supply, args.plus, args.minus, args.reference]
            data = read_wrdata(run_file(file), vectors)
            time = next(iter(data.values()))
            supply, plus, minus, reference = (data[vector.lower()] for vector in vectors)
            error = (plus + minus) / 2 - reference
            volts = startup_headroom(time, supply, error, args.end, args.band)
            figures.append((f"headroom_{name}_mv", volts * 1e3))
        figures.append(("headroom_mv", min(value for _, value in figures)))
        return figures

    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
