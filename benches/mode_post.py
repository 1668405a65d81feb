#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# The sign-off command starts this script from the project root, which
# Python does not put on the module path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_wrdata, settling_time, time_to_stay_near  # noqa: E402
from measure.post import add_output_arguments, report, run_file  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Output settling after the mode edges")
    add_output_arguments(parser)
    parser.add_argument("--to-narrow", type=float, required=True, help="wide-to-narrow edge in s")
    parser.add_argument("--to-wide", type=float, required=True, help="narrow-to-wide edge in s")
    parser.add_argument("--end", type=float, required=True, help="end of the last window in s")
    parser.add_argument("--dm-tolerance", type=float, default=0.01, help="relative band of the differential output")
    parser.add_argument("--cm-tolerance", type=float, default=0.01, help="band of the output common mode in V")
    parser.add_argument("--final-window", type=float, default=1e-6, help="averaging time of the final value in s")
    parser.add_argument("--reference", help="common-mode reference waveform (default: the CM's own final value)")
    args = parser.parse_args()

    def measure():
        names = [args.plus, args.minus] + ([args.reference] if args.reference else [])
        data = read_wrdata(run_file(args.file), names)
        scale, time = next(iter(data.items()))
        if scale != "time":
            raise ValueError(f"{args.file}: scale is {scale}, not time")
        plus, minus = data[args.plus.lower()], data[args.minus.lower()]

        # Each edge is judged up to the next edge, or up to the end.
        edges = {"to_narrow": args.to_narrow, "to_wide": args.to_wide}
        if args.to_narrow == args.to_wide:
            raise ValueError("both edges at the same time")
        if args.end <= max(edges.values()):
            raise ValueError("the end must come after both edges")
        stops = {}
        for name, edge in edges.items():
            later = [other for other in edges.values() if other > edge]
            stops[name] = min(later) if later else args.end

        figures = []
        for name, edge in edges.items():
            seconds = settling_time(
                time, plus - minus, edge, stops[name], args.dm_tolerance, True, args.final_window
            )
            figures.append((f"dm_{name}_us", seconds * 1e6))
        common = (plus + minus) / 2
        for name, edge in edges.items():
            if args.reference:
                reference = data[args.reference.lower()]
                seconds = time_to_stay_near(time, common, reference, edge, stops[name], args.cm_tolerance)
            else:
                seconds = settling_time(
                    time, common, edge, stops[name], args.cm_tolerance, False, args.final_window
                )
            figures.append((f"cm_{name}_us", seconds * 1e6))

        # The edge's own time is the later of the two, when the CM has a reference.
        if args.reference:
            values = dict(figures)
            for name in edges:
                figures.append((f"{name}_us", max(values[f"dm_{name}_us"], values[f"cm_{name}_us"])))
        return figures

    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
