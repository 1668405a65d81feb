import argparse
import math
import os
import sys
from pathlib import Path

from .wrdata import read_wrdata


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def report(measure):
    """Print the figures from measure() as name = value, or the error on stderr."""
    program = Path(sys.argv[0]).name
    try:
        figures = measure()
        for name, value in figures:
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
    except ValueError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def named_file(text):
    """NAME=FILE argument of a post script, NAME a Python identifier."""
    name, separator, file = text.partition("=")
    if not (separator and name.isidentifier() and file):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=FILE")
    return name, file


def add_output_arguments(parser):
    parser.add_argument("--file", required=True, help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--plus", default="v(outp)")
    parser.add_argument("--minus", default="v(outn)")


def read_outputs(args):
    """Time, plus and minus output from the wrdata file that args name."""
    data = read_wrdata(run_file(args.file), [args.plus, args.minus])
    time = next(iter(data.values()))
    return time, data[args.plus.lower()], data[args.minus.lower()]
