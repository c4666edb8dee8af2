#!/usr/bin/env python3
"""Eye before and after a long run of identical bits, from the run benches' wrdata files."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from eyemeas import MeasureError, differential_mean, eye_opening, figure, read_bits, read_wrdata  # noqa: E402


def window_figures(label, wave, stimulus, first, last):
    """Eye and mean differential over bits first to last - 1 of the stimulus."""
    if not 0 <= first < last - 2 or last > len(stimulus.pattern):
        raise MeasureError(f"bits {first} to {last} do not fit the {len(stimulus.pattern)} bits sent")
    start = stimulus.lead + first * stimulus.period
    stop = stimulus.lead + last * stimulus.period
    diff = wave.column("outp") - wave.column("outn")
    eye = eye_opening(wave.time, diff, stimulus.pattern, stimulus.period, stimulus.lead, start, stop)
    mean, _ = differential_mean(wave.time, wave.column("outp"), wave.column("outn"), start, stop)
    return [
        figure(f"eye_{label}_pct", eye.opening_pct),
        figure(f"mean_diff_{label}_mv", 1e3 * mean),
        figure(f"lowest_one_{label}_mv", 1e3 * eye.lowest_one),
        figure(f"highest_zero_{label}_mv", 1e3 * eye.highest_zero),
    ]


def run(folder, runs, skip, before, after):
    lines = []
    for level, bits, data in runs:
        stimulus = read_bits(bits)
        wave = read_wrdata(os.path.join(folder, data))
        lines += window_figures(f"before_{level}", wave, stimulus, skip, before)
        lines += window_figures(f"after_{level}", wave, stimulus, after, len(stimulus.pattern))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=3, action="append", required=True, metavar=("LEVEL", "BITS", "DATA"),
                        help="a label such as 1ma, the stimulus bit file and the wrdata file of its outputs")
    parser.add_argument("--skip", type=int, default=16, help="bits after the lead left out")
    parser.add_argument("--before", type=int, required=True, help="first bit of the long run")
    parser.add_argument("--after", type=int, required=True, help="first bit after the long run")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("eye_after_post: SIGNOFF_DIR is not set and no --dir was given", file=sys.stderr)
        return 2

    try:
        lines = run(args.dir, args.run, args.skip, args.before, args.after)
    except MeasureError as error:
        print(f"eye_after_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
