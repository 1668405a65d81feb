#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

# The sign-off command starts this script from the project root, which
# Python does not put on the module path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_wrdata, settling_time, time_to_stay_near  # noqa: E402
from measure.post import named_file, report, run_file  # noqa: E402


def time_list(text):
    try:
        times = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of times") from None
    if not all(math.isfinite(value) for value in times):
        raise argparse.ArgumentTypeError(f"{text!r} holds a time that is not finite")
    return times


def main():
    parser = argparse.ArgumentParser(description="Output settling after the gain-code edges")
    parser.add_argument("--run", type=named_file, action="append", required=True,
                        help="NAME=FILE, a wrdata file in $SIGNOFF_DIR, printed as NAME_us")
    parser.add_argument("--plus", default="v(outp)")
    parser.add_argument("--minus", default="v(outn)")
    parser.add_argument("--reference", default="v(xdut.vocm)", help="common-mode reference waveform")
    parser.add_argument("--edges", type=time_list, required=True, help="gain-code edges in s, rising")
    parser.add_argument("--end", type=float, required=True, help="end of the last window in s")
    parser.add_argument("--dm-tolerance", type=float, default=0.01, help="relative band of the differential output")
    parser.add_argument("--cm-tolerance", type=float, default=0.01, help="band of the output common mode in V")
    parser.add_argument("--final-window", type=float, default=1e-6, help="averaging time of the final value in s")
    args = parser.parse_args()

    def measure():
        names = [name for name, _ in args.run]
        if len(set(names)) != len(names):
            raise ValueError("a run is named twice")
        edges = args.edges
        if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
            listed = ", ".join(f"{edge:g}" for edge in edges)
            raise ValueError(f"edges {listed} s are not strictly rising")
        if not args.end > edges[-1]:
            raise ValueError(f"the end at {args.end:g} s must come after the last edge")

        # Each edge is judged up to the next edge, or up to the end.
        stops = edges[1:] + [args.end]

        figures = []
        for name, file in args.run:
            data = read_wrdata(run_file(file), [args.plus, args.minus, args.reference])
            scale, time = next(iter(data.items()))
            if scale != "time":
                raise ValueError(f"{file}: scale is {scale}, not time")
            plus, minus = data[args.plus.lower()], data[args.minus.lower()]
            reference = data[args.reference.lower()]

            dm_times, cm_times = [], []
            for number, (edge, stop) in enumerate(zip(edges, stops), start=1):
                try:
                    dm_times.append(settling_time(time, plus - minus, edge, stop, args.dm_tolerance,
                                                  relative=True, final_window=args.final_window))
                    cm_times.append(time_to_stay_near(time, (plus + minus) / 2, reference, edge, stop,
                                                      args.cm_tolerance))
                except ValueError as error:
                    raise ValueError(f"{name}, edge {number} at {edge:g} s: {error}") from None
            edge_times = [max(dm, cm) for dm, cm in zip(dm_times, cm_times)]

            figures += [(f"{name}_edge{number}_us", seconds * 1e6)
                        for number, seconds in enumerate(edge_times, start=1)]
            figures += [
                (f"{name}_dm_us", max(dm_times) * 1e6),
                (f"{name}_cm_us", max(cm_times) * 1e6),
                (f"{name}_us", max(edge_times) * 1e6),
            ]
        return figures

    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
