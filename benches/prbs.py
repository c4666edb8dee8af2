#!/usr/bin/env python3
"""PRBS photocurrent stimulus for ngspice, as a PWL current source and its bit file."""

import argparse
import shlex
import sys
from pathlib import Path

# feedback taps, ITU-T O.150 polynomials
TAPS = {7: (7, 6), 15: (15, 14)}

EDGE_TIMING = "start"


def sequence(order):
    """One period of the PRBS, seed all ones, as a list of 0 and 1.

    The output bit is the one fed back into the register, without inversion.
    """
    if order not in TAPS:
        raise ValueError(f"PRBS order {order} is not supported (use {', '.join(map(str, TAPS))})")
    first, second = TAPS[order]
    state = (1 << order) - 1
    bits = []
    for _ in range((1 << order) - 1):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return bits


def segment(bits, start, count):
    """`count` bits of the repeated sequence from bit `start`, wrapping at its end."""
    if count < 1:
        raise ValueError("a segment needs at least one bit")
    return [bits[(start + k) % len(bits)] for k in range(count)]


def with_run(bits, position, length, level):
    """The bits with a run of `length` bits at `level` put in before bit `position`."""
    if not 0 <= position <= len(bits):
        raise ValueError(f"a run at bit {position} lies outside the {len(bits)} bits")
    if length < 1 or level not in (0, 1):
        raise ValueError("a run needs a positive length and a level of 0 or 1")
    return list(bits[:position]) + [level] * length + list(bits[position:])


def longest_run(bits, level):
    """Length and first bit of the longest run at `level` in the repeated sequence."""
    if level not in bits:
        return 0, 0
    start = next(index for index, bit in enumerate(bits) if bit != level)
    best, first, length = 0, 0, 0
    for offset in range(1, len(bits) + 1):
        index = (start + offset) % len(bits)
        if bits[index] == level:
            length += 1
            if length > best:
                best, first = length, (index - length + 1) % len(bits)
        else:
            length = 0
    return best, first


def mean_level(bits, high, low):
    return low + (high - low) * sum(bits) / len(bits)


def pwl_points(bits, patterns, rate, edge, high, low, lead, dark_after=None, mean_after=None, mean=None):
    """(time, current) corners of the waveform.

    The current holds the mean (by default the pattern's) until `lead`, and bit k
    occupies [lead + k/rate, lead + (k+1)/rate). Every change of level is a linear
    ramp of exactly `edge` that starts on the bit boundary. With `dark_after`, the
    light goes off that long after the last bit ends, again with one edge; with
    `mean_after`, it returns to the mean instead.
    """
    period = 1.0 / rate
    if not 0 < edge < period:
        raise ValueError(f"edge {edge:g} s must be positive and shorter than the bit period {period:g} s")
    if lead <= 0:
        raise ValueError("lead must be positive")
    if patterns < 1:
        raise ValueError("at least one pattern is needed")

    if mean is None:
        mean = mean_level(bits, high, low)
    levels = [high if bit else low for bit in bits] * patterns
    previous = mean
    points = [(0.0, previous)]
    for k, level in enumerate(levels):
        if level != previous:
            boundary = lead + k * period
            points.append((boundary, previous))
            points.append((boundary + edge, level))
            previous = level
    if dark_after is not None and mean_after is not None:
        raise ValueError("give dark-after or mean-after, not both")
    after, level = (dark_after, 0.0) if dark_after is not None else (mean_after, mean)
    if after is not None:
        if after < 0:
            raise ValueError("the time after the last bit must not be negative")
        end = lead + len(levels) * period + after
        points.append((end, previous))
        points.append((end + edge, level))
    return points


def subcircuit(name, points, header, scale=None):
    lines = [header, f".subckt {name} pos neg"]
    # I1 pos neg with a positive value drives current out of neg into the circuit, so with
    # pos at VDD and neg at IN it flows into IN as a photodiode's does. Checked with
    # "I1 0 a 1m" and "R1 a 0 1k", which give v(a) = +1 V.
    if scale:
        text = [f"{time:.12g} {{{current:.9g}*{scale}}}" for time, current in points]
    else:
        text = [f"{time:.12g} {current:.9g}" for time, current in points]
    lines.append("I1 pos neg PWL(")
    for start in range(0, len(text), 6):
        lines.append("+ " + " ".join(text[start:start + 6]))
    lines.append("+ )")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def bits_file(header, bits, order, patterns, rate, edge, high, low, lead, dark_after=None, mean_after=None,
              extra=""):
    settings = (f"# order={order} rate={rate:.12g} lead={lead:.12g} edge={edge:.12g} "
                f"edge_timing={EDGE_TIMING} high={high:.12g} low={low:.12g} "
                f"patterns={patterns} length={len(bits)}{extra}")
    if dark_after is not None:
        settings += f" dark_after={dark_after:.12g}"
    if mean_after is not None:
        settings += f" mean_after={mean_after:.12g}"
    return "\n".join([header, settings, "".join(map(str, bits))]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--order", type=int, default=7, choices=sorted(TAPS))
    parser.add_argument("--patterns", type=int, default=3)
    parser.add_argument("--rate", type=float, default=622.08e6, help="bit rate, b/s")
    parser.add_argument("--edge", type=float, default=100e-12, help="ramp time, s")
    parser.add_argument("--high", type=float, required=True, help="current of a 1, A")
    parser.add_argument("--low", type=float, default=0.0, help="current of a 0, A")
    parser.add_argument("--lead", type=float, default=5e-9, help="time held at the mean, s")
    parser.add_argument("--dark-after", type=float, default=None,
                        help="turn the light off this long after the last bit, s")
    parser.add_argument("--mean-after", type=float, default=None,
                        help="return the light to the pattern mean this long after the last bit, s")
    parser.add_argument("--segment", type=int, nargs=2, metavar=("FIRST", "COUNT"),
                        help="send COUNT bits of the sequence from bit FIRST (negative counts from its end)")
    parser.add_argument("--run", type=int, nargs=3, metavar=("POSITION", "LENGTH", "LEVEL"),
                        help="put a run of LENGTH bits at LEVEL in before bit POSITION of what is sent")
    parser.add_argument("--scale", help="deck parameter that every current is multiplied by")
    parser.add_argument("--name", required=True, help="subcircuit name")
    parser.add_argument("--out", required=True, help="SPICE file; NAME.bits is written beside it")
    args = parser.parse_args(argv)

    command = " ".join(["benches/prbs.py"] + [shlex.quote(arg) for arg in (sys.argv[1:] if argv is None else argv)])
    # a segment or a run starts from the whole sequence's mean, where the loop has nulled
    bits = sequence(args.order)
    mean = mean_level(bits, args.high, args.low)
    extra = ""
    try:
        if args.segment:
            first, count = args.segment
            bits = segment(bits, first % len(bits), count)
            extra += f" segment_first={first % len(sequence(args.order))} segment_count={count}"
        if args.run:
            position, length, level = args.run
            bits = with_run(bits, position, length, level)
            extra += f" run_position={position} run_length={length} run_level={level}"
        points = pwl_points(bits, args.patterns, args.rate, args.edge, args.high, args.low, args.lead,
                            args.dark_after, args.mean_after, mean)
    except ValueError as error:
        parser.error(str(error))

    spice = Path(args.out)
    spice.parent.mkdir(parents=True, exist_ok=True)
    if args.scale and not args.scale.isidentifier():
        parser.error(f"'{args.scale}' is not a parameter name")
    spice.write_text(subcircuit(args.name, points, f"* generated by {command}", args.scale))
    (spice.parent / f"{args.name}.bits").write_text(
        bits_file(f"# generated by {command}", bits, args.order, args.patterns, args.rate,
                  args.edge, args.high, args.low, args.lead, args.dark_after, args.mean_after, extra))
    return 0


if __name__ == "__main__":
    sys.exit(main())
