#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# The sign-off command starts this script from the project root, which
# Python does not put on the module path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_wrdata, recovery_time  # noqa: E402
from measure.post import named_file, report, run_file  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Differential output recovery after an input overload")
    parser.add_argument("--run", type=named_file, action="append", required=True,
                        help="NAME=FILE, a wrdata file in $SIGNOFF_DIR, printed as NAME_us")
    parser.add_argument("--plus", default="v(outp)")
    parser.add_argument("--minus", default="v(outn)")
    parser.add_argument("--step", type=float, required=True, help="start of the overload in s")
    parser.add_argument("--release", type=float, required=True, help="end of the return edge in s")
    parser.add_argument("--end", type=float, required=True, help="end of the window in s")
    parser.add_argument("--tolerance", type=float, default=0.01, help="band relative to the level before the step")
    parser.add_argument("--before", type=float, default=1e-6, help="averaging time of that level in s")
    args = parser.parse_args()

    def measure():
        names = [name for name, _ in args.run]
        if len(set(names)) != len(names):
            raise ValueError("a run is named twice")
        figures = []
        for name, file in args.run:
            data = read_wrdata(run_file(file), [args.plus, args.minus])
            time = next(iter(data.values()))
            differential = data[args.plus.lower()] - data[args.minus.lower()]
            seconds = recovery_time(time, differential, args.step, args.release, args.end,
                                    args.tolerance, args.before)
            figures.append((f"{name}_us", seconds * 1e6))
        return figures

    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
