#!/usr/bin/env python3
"""Light-step bench figures from lightstep.dat in $SIGNOFF_DIR."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from eyemeas import MeasureError, differential_mean, figure, measure, read_bits, read_wrdata  # noqa: E402


def run(folder, windows):
    wave = read_wrdata(os.path.join(folder, "lightstep.dat"))
    lines, openings = [], []
    for label, path in windows:
        stimulus = read_bits(path)
        eye, _, _ = measure(wave, stimulus)
        start, stop = stimulus.window()
        mean, _ = differential_mean(wave.time, wave.column("outp"), wave.column("outn"), start, stop)
        openings.append(eye.opening_pct)
        lines += [
            figure(f"eye_{label}_pct", eye.opening_pct),
            figure(f"eye_{label}_opening_mv", 1e3 * eye.opening),
            figure(f"diff_{label}_mean_mv", 1e3 * mean),
        ]
    lines.append(figure("eye_worst_pct", min(openings)))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--window", nargs=2, action="append", metavar=("LABEL", "BITS"), required=True,
                        help="a measured window: its label and the bit file of its PRBS")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("lightstep_post: SIGNOFF_DIR is not set and no --dir was given", file=sys.stderr)
        return 2
    try:
        lines = run(args.dir, args.window)
    except MeasureError as error:
        print(f"lightstep_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
