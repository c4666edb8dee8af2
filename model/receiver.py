"""Behavioural model of the receiver: two-pole TIA, post-amplifier pole and the offset loop's high-pass."""

import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    gain: float                  # open-loop TIA gain magnitude, IN to OUT
    gain_pole_hz: float          # its output pole
    output_resistance: float     # at OUT, feedback open
    feedback_resistance: float
    input_capacitance: float     # everything on IN, photodiode included
    postamp_gain: float          # OUT to OUTP - OUTN
    postamp_pole_hz: float
    low_cutoff_hz: float


# small signal

def tia_terms(p):
    """Closed-loop TIA as Zt(s) = -z0 / (1 + s / (w0 Q) + s^2 / w0^2).

    The amplifier is gm = A / Ro into Ro and Co = 1 / (2 pi f_A Ro), so R_f loads the
    output as well as feeding the input.
    """
    gm = p.gain / p.output_resistance
    go = 1.0 / p.output_resistance
    gf = 1.0 / p.feedback_resistance
    co = 1.0 / (2 * math.pi * p.gain_pole_hz * p.output_resistance)
    ci = p.input_capacitance
    constant = gf * (go + gm)
    linear = ci * (go + gf) + gf * co
    square = ci * co
    z0 = (gm - gf) / constant
    w0 = math.sqrt(constant / square)
    q = math.sqrt(constant * square) / linear
    return z0, w0, q


def two_pole_bandwidth(w0, q):
    """-3 dB frequency in rad/s of 1 / (1 + s / (w0 Q) + s^2 / w0^2).

    Exactly 3 dB rather than half power, as the ac bench measures it.
    """
    b = 2.0 - 1.0 / q ** 2
    excess = 10 ** 0.3 - 1.0
    return w0 * math.sqrt((b + math.sqrt(b * b + 4.0 * excess)) / 2.0)


def two_pole(frequency, w0, q):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return 1.0 / (1.0 + s / (w0 * q) + (s / w0) ** 2)


def chain(p, frequency):
    """OUTP - OUTN over input current, in ohms."""
    z0, w0, q = tia_terms(p)
    f = np.asarray(frequency, dtype=float)
    s = 2j * math.pi * f
    postamp = p.postamp_gain / (1.0 + f / p.postamp_pole_hz * 1j)
    high_pass = s / (s + 2 * math.pi * p.low_cutoff_hz)
    return z0 * two_pole(f, w0, q) * postamp * high_pass


def falling_edge(frequency, magnitude_db, reference_db):
    """Last frequency where the magnitude falls through reference - 3 dB, log-interpolated."""
    level = magnitude_db - (reference_db - 3.0)
    crossings = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if not crossings.size:
        raise ModelError("the response never falls 3 dB below its reference")
    k = crossings[-1]
    fraction = level[k] / (level[k] - level[k + 1])
    return float(np.exp(np.log(frequency[k]) + fraction * np.log(frequency[k + 1] / frequency[k])))


def chain_bandwidth(p, reference_hz=10e6):
    frequency = np.logspace(5, 11, 6001)
    magnitude_db = 20 * np.log10(np.abs(chain(p, frequency)))
    reference_db = 20 * np.log10(abs(chain(p, np.array([reference_hz]))[0]))
    return falling_edge(frequency, magnitude_db, reference_db)


def single_pole_fit(frequency, response, low, high, tolerance=0.15):
    """Gain magnitude and pole of H = K / (1 + j f / fp), K real of either sign, over [low, high].

    1 / H = 1 / K + j f / (K fp), so its real part gives K and its imaginary part, a line
    through the origin in f, gives the pole. The fit fails when the pole is not positive
    or the fitted response strays more than tolerance from the data.
    """
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 4:
        raise ModelError(f"fewer than four points between {low:.3g} and {high:.3g} Hz")
    f = frequency[band]
    inverse = 1.0 / response[band]
    constant = float(np.mean(inverse.real))
    slope = float(np.dot(f, inverse.imag) / np.dot(f, f))
    pole = constant / slope if slope else -1.0
    if pole <= 0:
        raise ModelError(f"no pole in the band ({pole:.4g} Hz)")
    fitted = 1.0 / (constant + 1j * slope * f)
    error = float(np.max(np.abs(fitted - response[band]) / np.abs(response[band])))
    if error > tolerance:
        raise ModelError(f"single-pole fit strays {100 * error:.1f}% from the data")
    return abs(1.0 / constant), pole, error


# noise

def noise_fit(frequency, density):
    """Flicker, white and f^2 parts of an input-referred density in A/sqrt(Hz).

    S = S1 / f + S0 + S2 f^2, by least squares on the power density, each point weighted
    by its own size. The 1/f term carries the input device's flicker noise and the offset
    loop's noise below its cutoff, which lift the density a decade above 1 MHz.
    """
    power = np.asarray(density, dtype=float) ** 2
    f = np.asarray(frequency, dtype=float)

    # solve in MHz and (pA)^2/Hz, then scale back, to keep the matrix well conditioned
    x, y = f / 1e6, power / 1e-24
    design = np.stack([1.0 / x, np.ones_like(x), x ** 2], axis=1) / y[:, None]
    (flicker, white, square), *_ = np.linalg.lstsq(design, np.ones_like(x), rcond=None)
    flicker, white, square = flicker * 1e-24 * 1e6, white * 1e-24, square * 1e-24 / 1e12
    if flicker < 0 or white <= 0 or square < 0:
        raise ModelError(f"noise fit out of range (S1 {flicker:.3g}, S0 {white:.3g}, S2 {square:.3g})")
    error = float(np.max(np.abs(flicker / f + white + square * f ** 2 - power) / power))
    return float(flicker), float(white), float(square), error


def integrated_noise(flicker, white, square, low, high):
    return math.sqrt(flicker * math.log(high / low) + white * (high - low) + square * (high ** 3 - low ** 3) / 3.0)


def band_power(frequency, density):
    """Integral of density^2 over frequency, trapezoids on the given points."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise spectrum's frequencies do not rise")
    return float(np.trapezoid(np.asarray(density, dtype=float) ** 2, frequency))


def full_band_noise(frequency, output_density, midband, tail_limit=0.05):
    """Output noise from the sweep's start to infinity, referred to the input by the mid-band transimpedance.

    The limiting amplifier sees all of the output noise, not the 1 to 500 MHz window. Past
    the chain's roll-off the density falls as a power of frequency, n ~ f^s, fitted over the
    sweep's top decade; the power above the sweep, n_top^2 f_top / (-2 s - 1), is added. The
    figure is refused when the tail does not converge (s >= -0.5) or holds more than
    tail_limit of the whole, since then the sweep stops too soon.
    Returns (input-referred rms, output rms, the tail's share, s).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(output_density, dtype=float)
    swept = band_power(frequency, density)
    top = frequency >= frequency[-1] / 10
    if top.sum() < 4 or np.any(density[top] <= 0):
        raise ModelError("too few positive points in the output noise's top decade")
    slope = float(np.polyfit(np.log(frequency[top]), np.log(density[top]), 1)[0])
    if slope >= -0.5:
        raise ModelError(f"the output noise falls as f^{slope:.2f} at the top of the sweep: sweep higher")
    tail = density[-1] ** 2 * frequency[-1] / (-2 * slope - 1)
    total = swept + tail
    if tail / total > tail_limit:
        raise ModelError(f"{100 * tail / total:.1f}% of the output noise lies above the sweep: sweep higher")
    output_rms = math.sqrt(total)
    return output_rms / abs(midband), output_rms, tail / total, slope


def noise_bandwidth(frequency, response, midband):
    """Noise-equivalent bandwidth: the integral of |Zt|^2 over frequency, over |Zt(mid-band)|^2."""
    return band_power(frequency, np.abs(response)) / abs(midband) ** 2


# large signal

def large_signal(current, diff, common, amplitudes, slope_span=5e-6):
    """Compression and common-mode shift against peak-to-peak amplitude from a held DC sweep.

    The centre is where OUTP - OUTN crosses zero. A two-level signal of amplitude a sits at
    centre +- a/2, so compression is the swing over the small-signal slope times a, and the
    common-mode shift is the mean of the two levels' common mode less the centre's.
    """
    current = np.asarray(current, dtype=float)
    if np.any(np.diff(current) <= 0):
        raise ModelError("the sweep does not rise")
    crossings = np.nonzero(((diff[:-1] < 0) & (diff[1:] >= 0)) | ((diff[:-1] > 0) & (diff[1:] <= 0)))[0]
    if len(crossings) != 1:
        raise ModelError(f"OUTP - OUTN crosses zero {len(crossings)} times in the sweep")
    k = crossings[0]
    centre = current[k] - diff[k] * (current[k + 1] - current[k]) / (diff[k + 1] - diff[k])
    near = np.abs(current - centre) <= slope_span
    if near.sum() < 3:
        raise ModelError("too few sweep points about the centre for the slope")
    slope = np.polyfit(current[near], diff[near], 1)[0]
    common_centre = np.interp(centre, current, common)
    results = []
    for amplitude in amplitudes:
        low, high = centre - amplitude / 2, centre + amplitude / 2
        if low < current[0] or high > current[-1]:
            raise ModelError(f"{amplitude:.3g} A peak-to-peak runs off the sweep")
        swing = np.interp(high, current, diff) - np.interp(low, current, diff)
        shift = (np.interp(high, current, common) + np.interp(low, current, common)) / 2 - common_centre
        results.append((amplitude, swing / (slope * amplitude), shift))
    return centre, slope, results


def static_distortion(current, diff, centre, amplitude, harmonics=9, points=512):
    """THD of OUTP - OUTN for a sine of the given peak-to-peak amplitude about the centre.

    The sine runs through the held DC transfer, so this is the static part of the
    distortion alone; the transistor bench's 50 MHz figure adds the dynamic part.
    """
    current = np.asarray(current, dtype=float)
    low, high = centre - amplitude / 2, centre + amplitude / 2
    if low < current[0] or high > current[-1]:
        raise ModelError(f"{amplitude:.3g} A peak-to-peak runs off the sweep")
    phase = 2 * math.pi * np.arange(points) / points
    output = np.interp(centre + amplitude / 2 * np.sin(phase), current, diff)
    spectrum = np.abs(np.fft.rfft(output))
    fundamental = spectrum[1]
    rest = math.sqrt(float(np.sum(spectrum[2:harmonics + 1] ** 2)))
    if fundamental <= 0 or rest <= 0:
        raise ModelError("no fundamental or no harmonic in the static distortion")
    return 20 * math.log10(rest / fundamental)


def levels(current, outp, outn, centre, offsets):
    """OUTP and OUTN at centre + each offset, read off the held DC transfer."""
    current = np.asarray(current, dtype=float)
    rows = []
    for offset in offsets:
        point = centre + offset
        if point < current[0] or point > current[-1]:
            raise ModelError(f"{offset:.3g} A from the centre runs off the sweep")
        rows.append((offset, float(np.interp(point, current, outp)), float(np.interp(point, current, outn))))
    return rows


# sensitivity

def q_for_ber(ber):
    """Q with 0.5 erfc(Q / sqrt 2) = ber, by bisection."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def periodic_response(bits, rate, samples_per_bit, response):
    """Steady-state output for the NRZ pattern repeated forever, one row a bit.

    response(f) is the linear transfer; the FFT of one period makes the pattern periodic,
    so the longest run's droop through the high-pass is in the result.
    """
    bits = np.asarray(bits, dtype=float)
    wave = np.repeat(bits, samples_per_bit)
    frequency = np.fft.rfftfreq(wave.size, 1.0 / (rate * samples_per_bit))
    transfer = response(frequency)
    out = np.fft.irfft(np.fft.rfft(wave) * transfer, wave.size)
    return out.reshape(bits.size, samples_per_bit)


def eye_opening(samples, bits, max_delay=3):
    """Best vertical opening over phase and whole-bit delay, sliced at zero.

    The opening is the lowest one less the highest zero when they straddle zero, else 0,
    taken over the mean one less the mean zero. Returns (fraction, opening, swing).
    """
    bits = np.asarray(bits).astype(bool)
    if bits.all() or not bits.any():
        raise ModelError("the pattern needs both ones and zeros")
    best = (-math.inf, 0.0, 0.0)
    for delay in range(max_delay + 1):
        for phase in range(samples.shape[1]):
            value = np.roll(samples[:, phase], -delay)
            ones, zeros = value[bits], value[~bits]
            swing = ones.mean() - zeros.mean()
            if swing <= 0:
                continue
            lowest, highest = ones.min(), zeros.max()
            opening = lowest - highest if lowest > 0 > highest else 0.0
            if opening / swing > best[0]:
                best = (opening / swing, opening, swing)
    if best[0] == -math.inf:
        raise ModelError("no phase gives a positive swing")
    return best


def sensitivity(noise_rms, eye_fraction, q):
    """Peak-to-peak input for the given Q: the eye's inner distance 2 Q sigma, over its share of the swing."""
    if eye_fraction <= 0:
        raise ModelError("the model's eye is closed, so no sensitivity exists")
    return 2.0 * q * noise_rms / eye_fraction
