"""Eye opening and common mode of a differential output from ngspice wrdata files."""

import math
import os
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


# waveform files

@dataclass
class Waveform:
    path: str
    names: list
    time: np.ndarray
    columns: np.ndarray

    def column(self, name):
        wanted = _plain(name)
        for index, found in enumerate(self.names[1:]):
            if found.lower() == name.lower() or _plain(found) == wanted:
                return self.columns[:, index]
        raise MeasureError(f"{self.path}: no column '{name}' (columns: {', '.join(self.names)})")


def _plain(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path, scale="time"):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    The first column is the scale, time for a transient and frequency for an AC sweep
    of real vectors; the Waveform keeps it as `time` either way.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as stream:
        lines = [(number, line.split()) for number, line in enumerate(stream, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    names = lines[0][1]
    if names[0].lower() != scale:
        raise MeasureError(f"{path}: the first line must name the vectors, starting with {scale} (found '{' '.join(names)}')")
    if [name.lower() for name in names].count(scale) > 1:
        raise MeasureError(f"{path}: more than one {scale} column, so wr_singlescale was not set")
    if len(names) < 2:
        raise MeasureError(f"{path}: no vector besides {scale}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values where {len(names)} were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}, line {number}: a value is not finite")
        rows.append(values)

    data = np.array(rows)
    time = data[:, 0]
    backwards = np.nonzero(np.diff(time) < 0)[0]
    if backwards.size:
        raise MeasureError(f"{path}: {scale} goes backwards after {time[backwards[0]]:.6g}")
    return Waveform(path, names, time, data[:, 1:])


# stimulus bit files

@dataclass
class Stimulus:
    path: str
    pattern: np.ndarray
    rate: float
    lead: float
    patterns: int
    settings: dict

    @property
    def period(self):
        return 1.0 / self.rate

    def window(self, patterns=None):
        """Start and stop of the last two patterns of the run."""
        count = self.patterns if patterns is None else patterns
        if count < 2:
            raise MeasureError(f"{self.path}: the run has {count} pattern(s), two are needed")
        length = len(self.pattern) * self.period
        return self.lead + (count - 2) * length, self.lead + count * length


def read_bits(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as stream:
        lines = [line.strip() for line in stream if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    settings = {}
    body = []
    for line in lines:
        if line.startswith("#"):
            for field in line[1:].split():
                key, equal, value = field.partition("=")
                if equal and key in ("order", "rate", "lead", "edge", "edge_timing", "high", "low", "patterns", "length"):
                    settings[key] = value
        else:
            body.append(line)

    missing = [key for key in ("rate", "lead", "patterns") if key not in settings]
    if missing:
        raise MeasureError(f"{path}: the header gives no {', '.join(missing)}")
    if len(body) != 1 or set(body[0]) - {"0", "1"}:
        raise MeasureError(f"{path}: expected one line of 0 and 1 after the header")
    try:
        rate = float(settings["rate"])
        lead = float(settings["lead"])
        patterns = int(settings["patterns"])
    except ValueError:
        raise MeasureError(f"{path}: rate, lead or patterns is not a number") from None
    pattern = np.array([int(bit) for bit in body[0]])
    if "length" in settings and settings["length"] != str(len(pattern)):
        raise MeasureError(f"{path}: the header gives length {settings['length']} but {len(pattern)} bits follow")
    if pattern.min() == pattern.max():
        raise MeasureError(f"{path}: the pattern needs both ones and zeros")
    if rate <= 0 or lead < 0:
        raise MeasureError(f"{path}: rate must be positive and lead not negative")
    return Stimulus(path, pattern, rate, lead, patterns, settings)


# eye opening

@dataclass
class Eye:
    opening_pct: float
    opening: float
    latency: float
    phase: float
    lowest_one: float
    highest_zero: float
    mean_one: float
    mean_zero: float
    minimum: float
    maximum: float


def eye_opening(time, diff, pattern, period, origin, start, stop, phases=64, max_delay=3):
    """Vertical eye opening of diff, sliced at zero as a limiting amplifier does.

    Bit k of the repeated pattern is sent over [origin + kT, origin + (k+1)T). Samples are
    taken every T/phases inside [start, stop); the latency is the delay (0 to max_delay bits)
    at which diff best correlates with the sent data, and the bit cell is then swept over
    its phases. A '1' must come out positive.
    """
    pattern = np.asarray(pattern)
    step = period / phases
    first = math.ceil((start - origin) / step - 1e-6)
    last = math.ceil((stop - origin) / step - 1e-6)
    grid = np.arange(first, last)
    if grid.size < 2 * phases:
        raise MeasureError("the window is shorter than two bits")
    times = origin + grid * step
    if time[0] > times[0] + 1e-3 * step or time[-1] < times[-1] - 1e-3 * step:
        raise MeasureError(f"the waveform ({time[0]:.6g} to {time[-1]:.6g} s) does not cover "
                           f"the window ({start:.6g} to {stop:.6g} s)")
    samples = np.interp(times, time, diff)

    # latency by correlation, summed bit cell by bit cell
    total = np.concatenate([[0.0], np.cumsum(samples - samples.mean())])
    delays = np.arange(max_delay * phases + 1)[:, None]
    cells = np.arange(max(0, (first - delays[-1, 0]) // phases), (last - 1) // phases + 1)[None, :]
    low = np.clip(delays + cells * phases - first, 0, grid.size)
    high = np.clip(delays + (cells + 1) * phases - first, 0, grid.size)
    signs = 2.0 * pattern[cells % len(pattern)] - 1.0
    scores = np.sum(signs * (total[high] - total[low]), axis=1) / np.maximum(np.sum(high - low, axis=1), 1)
    delay = int(np.argmax(scores))

    # sweep the sampling phase
    index = (grid - delay) // phases
    phase = (grid - delay) % phases
    sent = index >= 0
    bits = np.where(sent, pattern[np.maximum(index, 0) % len(pattern)], -1)
    best = None
    for offset in range(phases):
        ones = samples[(phase == offset) & (bits == 1)]
        zeros = samples[(phase == offset) & (bits == 0)]
        if not ones.size or not zeros.size:
            raise MeasureError("the window holds no '1' or no '0' at some phase")
        lowest, highest = ones.min(), zeros.max()
        opening = lowest - highest if lowest > 0 > highest else 0.0
        # rank by the opening, then by the margin of a closed eye for the diagnostics
        rank = (opening, lowest - highest)
        if best is None or rank > best[0]:
            best = (rank, offset, opening, lowest, highest, ones.mean(), zeros.mean())

    _, offset, opening, lowest, highest, mean_one, mean_zero = best
    inside = (time >= start) & (time <= stop)
    span = np.concatenate([samples, diff[inside]])
    swing = mean_one - mean_zero
    percent = 100.0 * opening / swing if opening > 0 else 0.0
    return Eye(percent, opening, delay * step, offset / phases, lowest, highest,
               mean_one, mean_zero, span.min(), span.max())


# common mode

def time_mean(time, values, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    if stop <= start:
        raise MeasureError("an averaging interval is empty")
    if time[0] > start or time[-1] < stop - 1e-6 * (stop - start):
        raise MeasureError(f"the waveform ({time[0]:.6g} to {time[-1]:.6g} s) does not cover "
                           f"{start:.6g} to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2.0 / (stop - start))


def common_mode(time, outp, outn, start, stop, pieces=2):
    """Mean of (outp + outn)/2 over the window, and over each of its equal pieces."""
    middle = (np.asarray(outp) + np.asarray(outn)) / 2.0
    edges = np.linspace(start, stop, pieces + 1)
    parts = [time_mean(time, middle, low, high) for low, high in zip(edges[:-1], edges[1:])]
    return time_mean(time, middle, start, stop), parts


def differential_mean(time, outp, outn, start, stop, pieces=2):
    """Mean of outp - outn over the window, and over each of its equal pieces."""
    diff = np.asarray(outp) - np.asarray(outn)
    edges = np.linspace(start, stop, pieces + 1)
    parts = [time_mean(time, diff, low, high) for low, high in zip(edges[:-1], edges[1:])]
    return time_mean(time, diff, start, stop), parts


# whole measurement

def measure(wave, stimulus, start=None, stop=None, patterns=None, outp="outp", outn="outn"):
    """Eye and common mode of one run, over the last two patterns unless a window is given."""
    if start is None or stop is None:
        window_start, window_stop = stimulus.window(patterns)
        start = window_start if start is None else start
        stop = window_stop if stop is None else stop
    if stop <= start:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s is empty")
    positive = wave.column(outp)
    negative = wave.column(outn)
    eye = eye_opening(wave.time, positive - negative, stimulus.pattern, stimulus.period,
                      stimulus.lead, start, stop)
    mean, parts = common_mode(wave.time, positive, negative, start, stop)
    return eye, mean, parts


def figure(name, value):
    return f"{name} = {value:.6g}"
