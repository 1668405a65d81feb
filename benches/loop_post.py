#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# The sign-off command starts this script from the project root, which
# Python does not put on the module path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from measure import common, differential, phase_margin, read_wrdata, tian_loop_gain  # noqa: E402
from measure.post import report, run_file  # noqa: E402

COMBINE = {"dm": differential, "cm": common}


def loop_argument(text):
    match = re.fullmatch(r"(\w+)=(dm|cm)(?:@(\w+))?", text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected NAME=dm or NAME=cm, optionally @PROBE, got {text!r}")
    return match.group(1), match.group(2), match.group(3) or "probe"


def worst_argument(text):
    match = re.fullmatch(r"(\w+)=(\w+(?:,\w+)*)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected NAME=LOOP,LOOP,..., got {text!r}")
    return match.group(1), match.group(2).split(",")


def probe_vectors(probe):
    """Vector names of the probe pair PROBE, wired as measure/loopgain.py shows for probe."""
    return (f"v({probe}_p)", f"v({probe}_n)", f"i(v{probe}_p)", f"i(v{probe}_n)")


def probe_run(name, combine, probe="probe"):
    names = probe_vectors(probe)
    data = read_wrdata(run_file(name), names)
    freq = next(iter(data.values()))
    vectors = [data[vector] for vector in names]
    if not all(np.iscomplexobj(vector) for vector in vectors):
        raise ValueError(f"{name}: probe vectors are not complex, not an ac run")
    return freq, combine(vectors[0], vectors[1]), combine(vectors[2], vectors[3])


def main():
    parser = argparse.ArgumentParser(description="Phase margin by Tian's method, see measure/loopgain.py")
    parser.add_argument(
        "--loop", type=loop_argument, action="append", required=True, metavar="NAME=KIND[@PROBE]",
        help="reads NAME_v.txt and NAME_i.txt, KIND is dm or cm, PROBE names the probe pair (default probe)",
    )
    parser.add_argument(
        "--worst", type=worst_argument, action="append", default=[], metavar="NAME=LOOP,LOOP",
        help="prints NAME_deg, the lowest phase margin of the loops named, each given by --loop",
    )
    args = parser.parse_args()
    names = [name for name, _, _ in args.loop]
    if len(set(names)) != len(names):
        parser.error("a loop name is given twice")
    worst_names = [name for name, _ in args.worst]
    if len(set(worst_names)) != len(worst_names):
        parser.error("a --worst name is given twice")
    for name, loops in args.worst:
        if name in names:
            parser.error(f"--worst name {name} is also a loop name")
        unknown = [loop for loop in loops if loop not in names]
        if unknown:
            parser.error(f"--worst {name} names {', '.join(unknown)}, not given by --loop")
        if len(set(loops)) != len(loops):
            parser.error(f"--worst {name} names a loop twice")

    def measure():
        figures = []
        margins = {}
        for name, kind, probe in args.loop:
            freq, v_vrun, i_vrun = probe_run(f"{name}_v.txt", COMBINE[kind], probe)
            freq_irun, v_irun, i_irun = probe_run(f"{name}_i.txt", COMBINE[kind], probe)
            if freq.shape != freq_irun.shape or not np.allclose(freq, freq_irun, rtol=1e-6, atol=0):
                raise ValueError(f"{name}: the two runs have different frequency sweeps")
            try:
                gain = tian_loop_gain(v_vrun, i_vrun, v_irun, i_irun)
                crossing, margin = phase_margin(freq, gain)
            except ValueError as error:
                raise ValueError(f"{name}: {error}") from None
            margins[name] = margin
            figures += [(f"{name}_deg", margin), (f"{name}_ugf_mhz", crossing / 1e6)]

        for name, loops in args.worst:
            figures.append((f"{name}_deg", min(margins[loop] for loop in loops)))
        return figures

    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
