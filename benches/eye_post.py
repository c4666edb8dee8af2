#!/usr/bin/env python3
"""Eye bench figures from eye_10u.dat and eye_1m.dat in $SIGNOFF_DIR."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from eyemeas import MeasureError, differential_mean, figure, measure, read_bits, read_wrdata  # noqa: E402


def mean_differential(wave, stimulus):
    start, stop = stimulus.window()
    return differential_mean(wave.time, wave.column("outp"), wave.column("outn"), start, stop)


def run(folder, bits10, bits1m):
    wave10, stimulus10 = read_wrdata(os.path.join(folder, "eye_10u.dat")), read_bits(bits10)
    wave1m, stimulus1m = read_wrdata(os.path.join(folder, "eye_1m.dat")), read_bits(bits1m)
    low = measure(wave10, stimulus10)
    high = measure(wave1m, stimulus1m)
    diff10, _ = mean_differential(wave10, stimulus10)
    diff1m, patterns1m = mean_differential(wave1m, stimulus1m)

    lines = [
        figure("eye_10ua_pct", low[0].opening_pct),
        figure("eye_1ma_pct", high[0].opening_pct),
        figure("cm_shift_mv", 1e3 * abs(high[1] - low[1])),
        figure("cm_1ma_pattern1_v", high[2][0]),
        figure("cm_1ma_pattern2_v", high[2][1]),
        figure("cm_10ua_v", low[1]),
        figure("cm_1ma_v", high[1]),
        figure("mean_diff_10ua_mv", 1e3 * diff10),
        figure("mean_diff_1ma_mv", 1e3 * diff1m),
        figure("mean_diff_1ma_pattern1_mv", 1e3 * patterns1m[0]),
        figure("mean_diff_1ma_pattern2_mv", 1e3 * patterns1m[1]),
    ]

    # diagnostics
    for label, (eye, _, _) in (("10ua", low), ("1ma", high)):
        lines += [
            figure(f"eye_{label}_one_mv", 1e3 * eye.mean_one),
            figure(f"eye_{label}_zero_mv", 1e3 * eye.mean_zero),
            figure(f"eye_{label}_lowest_one_mv", 1e3 * eye.lowest_one),
            figure(f"eye_{label}_highest_zero_mv", 1e3 * eye.highest_zero),
            figure(f"eye_{label}_diff_min_mv", 1e3 * eye.minimum),
            figure(f"eye_{label}_diff_max_mv", 1e3 * eye.maximum),
            figure(f"eye_{label}_latency_ps", 1e12 * eye.latency),
        ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits10", required=True, help="bit file of the 10 uA stimulus")
    parser.add_argument("--bits1m", required=True, help="bit file of the 1 mA stimulus")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("eye_post: SIGNOFF_DIR is not set and no --dir was given", file=sys.stderr)
        return 2

    try:
        lines = run(args.dir, args.bits10, args.bits1m)
    except MeasureError as error:
        print(f"eye_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
