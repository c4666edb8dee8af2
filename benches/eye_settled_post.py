#!/usr/bin/env python3
"""Settled eye bench figures from eye_settled_1m.dat and eye_settled_10u.dat in $SIGNOFF_DIR."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from eyemeas import MeasureError, differential_mean, figure, measure, read_bits, read_wrdata  # noqa: E402


def window(stimulus, patterns, skip):
    """From `skip` bits after the lead to the end of pattern `patterns`."""
    length = len(stimulus.pattern)
    if patterns < 1 or not 0 <= skip < patterns * length - 2:
        raise MeasureError(f"a window of {patterns} pattern(s) less {skip} bits is empty")
    return stimulus.lead + skip * stimulus.period, stimulus.lead + patterns * length * stimulus.period


def one_level(path, bits, patterns, skip):
    wave, stimulus = read_wrdata(path), read_bits(bits)
    start, stop = window(stimulus, patterns, skip)
    eye, common, _ = measure(wave, stimulus, start=start, stop=stop)
    diff, _ = differential_mean(wave.time, wave.column("outp"), wave.column("outn"), start, stop)

    # the same bits one pattern apart, so the pattern's own content cancels
    drift = float("nan")
    if patterns >= 2:
        length = len(stimulus.pattern) * stimulus.period
        first, _ = differential_mean(wave.time, wave.column("outp"), wave.column("outn"), start, stop - length)
        second, _ = differential_mean(wave.time, wave.column("outp"), wave.column("outn"), start + length, stop)
        drift = second - first
    return eye, common, diff, drift


def run(folder, bits, patterns, patterns_low, skip):
    low, low_cm, low_diff, _ = one_level(os.path.join(folder, "eye_settled_10u.dat"), bits, patterns_low, skip)
    high, high_cm, high_diff, drift = one_level(os.path.join(folder, "eye_settled_1m.dat"), bits, patterns, skip)
    return [
        figure("eye_1ma_pct", high.opening_pct),
        figure("eye_10ua_pct", low.opening_pct),
        figure("cm_shift_mv", 1e3 * abs(high_cm - low_cm)),
        figure("mean_diff_1ma_mv", 1e3 * high_diff),
        figure("mean_diff_10ua_mv", 1e3 * low_diff),
        figure("mean_diff_1ma_drift_mv", 1e3 * drift),
        figure("cm_1ma_v", high_cm),
        figure("cm_10ua_v", low_cm),
        figure("eye_1ma_one_mv", 1e3 * high.mean_one),
        figure("eye_1ma_zero_mv", 1e3 * high.mean_zero),
        figure("eye_1ma_lowest_one_mv", 1e3 * high.lowest_one),
        figure("eye_1ma_highest_zero_mv", 1e3 * high.highest_zero),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", required=True, help="bit file of the stimulus, which both levels share")
    parser.add_argument("--patterns", type=int, required=True, help="patterns of the measured 1 mA run")
    parser.add_argument("--patterns-10ua", type=int, required=True, help="patterns of the 10 uA run")
    parser.add_argument("--skip", type=int, default=16, help="bits after the lead left out of the window")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("eye_settled_post: SIGNOFF_DIR is not set and no --dir was given", file=sys.stderr)
        return 2

    try:
        lines = run(args.dir, args.bits, args.patterns, args.patterns_10ua, args.skip)
    except MeasureError as error:
        print(f"eye_settled_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
