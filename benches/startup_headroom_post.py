#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# The sign-off command starts this script from the project root, which
# Python does not put on the module path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_wrdata, startup_headroom  # noqa: E402
from measure.post import named_file, report, run_file  # noqa: E402


def section(text):
    """NAME=PLUS,MINUS,REFERENCE argument, NAME a Python identifier."""
    name, separator, vectors = text.partition("=")
    vectors = vectors.split(",")
    if not (separator and name.isidentifier() and len(vectors) == 3 and all(vectors)):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=PLUS,MINUS,REFERENCE")
    return name, vectors


def main():
    parser = argparse.ArgumentParser(description="Supply headroom of the start-up during a slow supply ramp")
    parser.add_argument("--run", type=named_file, action="append", required=True,
                        help="NAME=FILE, a wrdata file in $SIGNOFF_DIR, printed as headroom_NAME_mv")
    parser.add_argument("--supply", default="v(vdd)")
    parser.add_argument("--plus", default="v(outp)")
    parser.add_argument("--minus", default="v(outn)")
    parser.add_argument("--reference", default="v(xdut.vocm)")
    parser.add_argument("--section", type=section, action="append",
                        help="NAME=PLUS,MINUS,REFERENCE, an output pair and its CM reference, "
                             "printed as headroom_RUN_NAME_mv (default: one pair from the options above)")
    parser.add_argument("--end", type=float, required=True, help="end of the window in s")
    parser.add_argument("--band", type=float, default=0.05, help="allowed output CM error in V")
    args = parser.parse_args()

    def measure():
        names = [name for name, _ in args.run]
        sections = args.section or [(None, [args.plus, args.minus, args.reference])]
        if len(set(names)) != len(names) or len({name for name, _ in sections}) != len(sections):
            raise ValueError("a run or a section is named twice")
        figures = []
        for name, file in args.run:
            vectors = [args.supply] + [vector for _, pair in sections for vector in pair]
            data = read_wrdata(run_file(file), vectors)
            time = next(iter(data.values()))
            supply = data[args.supply.lower()]
            for part, (plus, minus, reference) in sections:
                error = (data[plus.lower()] + data[minus.lower()]) / 2 - data[reference.lower()]
                volts = startup_headroom(time, supply, error, args.end, args.band)
                label = name if part is None else f"{name}_{part}"
                figures.append((f"headroom_{label}_mv", volts * 1e3))
        figures.append(("headroom_mv", min(value for _, value in figures)))
        return figures

    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
