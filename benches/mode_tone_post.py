#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# The sign-off command starts this script from the project root, which
# Python does not put on the module path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import peak_excursion, read_wrdata, settling_time  # noqa: E402
from measure.post import report, run_file  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Common-mode excursion and recovery after mode edges with a tone present")
    parser.add_argument("--file", required=True, help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--to-narrow", type=float, required=True, help="wide-to-narrow edge in s")
    parser.add_argument("--to-wide", type=float, required=True, help="narrow-to-wide edge in s")
    parser.add_argument("--end", type=float, required=True, help="end of the last window in s")
    parser.add_argument("--before", type=float, default=2e-6, help="averaging time of the baseline before an edge in s")
    parser.add_argument("--cm-tolerance", type=float, default=0.01, help="band of the output common mode in V")
    args = parser.parse_args()

    def measure():
        names = ["v(outp)", "v(outn)", "v(xdut.vgp)", "v(xdut.vgn)"]
        data = read_wrdata(run_file(args.file), names)
        time = next(iter(data.values()))
        output_cm = (data["v(outp)"] + data["v(outn)"]) / 2
        input_cm = (data["v(xdut.vgp)"] + data["v(xdut.vgn)"]) / 2

        if not args.to_narrow < args.to_wide < args.end:
            raise ValueError("the edges must come in the order to narrow, to wide, end")
        windows = {"to_narrow": (args.to_narrow, args.to_wide), "to_wide": (args.to_wide, args.end)}

        figures = []
        for name, (edge, stop) in windows.items():
            figures.append((f"out_cm_excursion_{name}_mv", 1e3 * peak_excursion(time, output_cm, edge, stop, args.before)))
            figures.append((f"in_cm_excursion_{name}_mv", 1e3 * peak_excursion(time, input_cm, edge, stop, args.before)))
            figures.append((f"out_cm_recovery_{name}_us", 1e6 * settling_time(time, output_cm, edge, stop, args.cm_tolerance, False)))
        return figures

    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
