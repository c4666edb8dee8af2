#!/usr/bin/env python3
"""Datasheet plots from a sign-off run: transimpedance, eyes, noise density and the test-mode transfer.

    python3 doc/plots.py build/signoff/soatia/spec --out doc

The drawn core's picture comes from doc/layout_plot.py.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import eyemeas  # noqa: E402
from results import ResultsError, log_figures  # noqa: E402  (doc/ is this script's own folder)

RATE = 622.08e6
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TEST_CODES = (0, 5, 10, 15)
DAC_LSB_UA = 10


def transimpedance(run, corners, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in corners:
        wave = eyemeas.read_wrdata(run / "ac" / corner / "ac_zt.dat", scale="frequency")
        axis.semilogx(wave.time, wave.column("zt_db"), label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUTP - OUTN over IN (dBOhm)")
    axis.set_ylim(40, 80)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def eye(run, corner, out):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    period = 1 / RATE
    for axis, (name, title, scale) in zip(axes, (("eye_10u.dat", "10 uA pp", 1e3), ("eye_1m.dat", "1 mA pp", 1e3))):
        wave = eyemeas.read_wrdata(run / "eye" / corner / name)
        time = wave.time
        diff = (wave.column("outp") - wave.column("outn")) * scale
        start = time[-1] - 2 * 127 * period
        grid = np.arange(start, time[-1], period / 64)
        values = np.interp(grid, time, diff)
        phase = ((grid - start) % (2 * period)) / period
        order = np.argsort(phase, kind="stable")
        axis.plot(phase[order], values[order], ",", alpha=0.4)
        axis.set_title(f"{title}, {corner}", fontsize=9)
        axis.set_xlabel("time (bit periods)")
        axis.set_ylabel("OUTP - OUTN (mV)")
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def noise_density(run, corners, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in corners:
        wave = eyemeas.read_wrdata(run / "noise" / corner / "noise_density.dat", scale="frequency")
        axis.loglog(wave.time, wave.column("inoise_spectrum") * 1e12, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def test_transfer(run, corners, out):
    """OUTP and OUTN at the four test codes, from the testmode bench's held levels."""
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    current = [(code - 7.5) * DAC_LSB_UA for code in TEST_CODES]
    for corner in corners:
        values = log_figures(run / "testmode" / corner)
        missing = [f"{kind}{code}" for kind in ("p", "y") for code in TEST_CODES if f"{kind}{code}" not in values]
        if missing:
            raise ResultsError(f"testmode at {corner}: no {', '.join(missing)}")
        outp = [values[f"p{code}"] for code in TEST_CODES]
        outn = [values[f"p{code}"] - values[f"y{code}"] for code in TEST_CODES]
        line, = axes[0].plot(current, outp, "o-", label=corner)
        axes[0].plot(current, outn, "s--", color=line.get_color())
        axes[1].plot(current, [1e3 * values[f"y{code}"] for code in TEST_CODES], "o-", label=corner)
    axes[0].set_title("OUTP (circles), OUTN (squares)", fontsize=9)
    axes[0].set_ylabel("output (V)")
    axes[1].set_title("OUTP - OUTN", fontsize=9)
    axes[1].set_ylabel("mV")
    for axis in axes:
        axis.set_xlabel("DAC current into IN about the null (uA)")
        axis.grid(True, alpha=0.3)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="spec folder of a sign-off run, e.g. build/signoff/soatia/spec")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    transimpedance(args.run, CORNERS, args.out / "transimpedance.png")
    eye(args.run, "tt", args.out / "eye_tt.png")
    noise_density(args.run, CORNERS, args.out / "noise_density.png")
    test_transfer(args.run, CORNERS, args.out / "test_transfer.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResultsError, eyemeas.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
