import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# the project root goes first, as benches/model.py would shadow the model package
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import receiver, spice  # noqa: E402
from model.receiver import ModelError  # noqa: E402
from model.spice import SpiceError  # noqa: E402
import prbs  # noqa: E402

RATE = 622.08e6


# two-pole bandwidth

@pytest.mark.parametrize("q", [0.3, 0.5, 1 / math.sqrt(2), 0.9, 1.2])
def test_two_pole_bandwidth_matches_search(q):
    w0 = 2 * math.pi * 1e9
    frequency = np.logspace(7, 11, 200001)
    magnitude = 20 * np.log10(np.abs(receiver.two_pole(frequency, w0, q)))
    searched = receiver.falling_edge(frequency, magnitude, 0.0)
    assert receiver.two_pole_bandwidth(w0, q) / (2 * math.pi) == pytest.approx(searched, rel=1e-4)


def test_butterworth_bandwidth():
    # |H|^2 = 1 / (1 + x^4), so the 3 dB point is at x = (10^0.3 - 1)^(1/4), just under w0
    assert receiver.two_pole_bandwidth(1.0, 1 / math.sqrt(2)) == pytest.approx((10 ** 0.3 - 1) ** 0.25)


def test_tia_terms_without_loading_reduce_to_textbook():
    # Ro tiny against Rf: w0^2 = (A + 1) wA / (Rf Cin)
    p = receiver.Parameters(gain=9.0, gain_pole_hz=1e9, output_resistance=1e-3, feedback_resistance=2e3,
                            input_capacitance=500e-15, postamp_gain=1, postamp_pole_hz=1e12, low_cutoff_hz=1)
    z0, w0, q = receiver.tia_terms(p)
    wa = 2 * math.pi * 1e9
    assert z0 == pytest.approx(2e3 * 9 / 10, rel=1e-3)
    assert w0 == pytest.approx(math.sqrt(10 * wa / (2e3 * 500e-15)), rel=1e-3)
    assert q == pytest.approx(math.sqrt(10 * 2e3 * 500e-15 * wa) / (2e3 * 500e-15 * wa + 1), rel=1e-3)


def test_single_pole_fit_recovers_gain_and_pole():
    frequency = np.logspace(6, 10, 161)
    response = -7.5 / (1 + 1j * frequency / 1.2e9)
    gain, pole, error = receiver.single_pole_fit(frequency, response, 1e8, 2e9)
    assert gain == pytest.approx(7.5)
    assert pole == pytest.approx(1.2e9)
    assert error < 1e-9


def test_single_pole_fit_refuses_two_poles():
    frequency = np.logspace(6, 10, 161)
    response = 1 / (1 + 1j * frequency / 1e9) ** 2
    with pytest.raises(ModelError):
        receiver.single_pole_fit(frequency, response, 1e8, 1e10)


# noise

def test_noise_fit_and_integral():
    frequency = np.logspace(6, np.log10(500e6), 109)
    flicker, white, square = 3e-15, 4e-23, 2.5e-40
    density = np.sqrt(flicker / frequency + white + square * frequency ** 2)
    fitted = receiver.noise_fit(frequency, density)
    assert fitted[:3] == pytest.approx((flicker, white, square), rel=1e-6)
    expected = math.sqrt(flicker * math.log(500) + white * 499e6 + square * (500e6 ** 3 - 1e6 ** 3) / 3)
    assert receiver.integrated_noise(*fitted[:3], 1e6, 500e6) == pytest.approx(expected)


# sensitivity

def test_prbs15_period_and_ones():
    bits = prbs.sequence(15)
    assert len(bits) == 32767
    assert sum(bits) == 16384


def test_q_for_1e9_ber():
    assert receiver.q_for_ber(1e-9) == pytest.approx(5.998, abs=1e-3)


def test_sensitivity_of_a_perfect_eye_is_two_q_sigma():
    bits = np.array(prbs.sequence(7))
    samples = receiver.periodic_response(bits, RATE, 8, lambda f: np.ones_like(f, dtype=complex))
    fraction, _, _ = receiver.eye_opening(samples - 0.5, bits)
    assert fraction == pytest.approx(1.0, abs=1e-9)
    sigma = 100e-9
    assert receiver.sensitivity(sigma, fraction, 5.998) == pytest.approx(2 * 5.998 * sigma)


def test_high_pass_droop_over_long_runs():
    # n ones then n zeros through a first-order high-pass: the last one of a run sits at
    # exp(-(n - 1/2) T / tau) / (1 + exp(-n T / tau)) of the step, sampled mid-bit
    n, cutoff = 15, 20e6
    period, tau = 1 / RATE, 1 / (2 * math.pi * cutoff)
    bits = np.array([1] * n + [0] * n)
    response = lambda f: (1j * f) / (1j * f + cutoff)  # noqa: E731
    samples = receiver.periodic_response(bits, RATE, 64, response)
    _, opening, _ = receiver.eye_opening(samples[:, [32]], bits, max_delay=0)
    lowest_one = math.exp(-(n - 0.5) * period / tau) / (1 + math.exp(-n * period / tau))
    assert opening == pytest.approx(2 * lowest_one, rel=2e-3)


def test_closed_eye_has_no_sensitivity():
    with pytest.raises(ModelError):
        receiver.sensitivity(1e-7, 0.0, 6.0)


def test_eye_picks_best_phase_in_either_order():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    good = np.where(bits, 1.0, -1.0)
    poor = np.where(bits, 0.2, -0.2) + np.array([0, 0.1, -0.1, 0, 0, 0, 0, 0])
    for columns in ((good, poor), (poor, good)):
        fraction, _, _ = receiver.eye_opening(np.stack(columns, axis=1), bits, max_delay=0)
        assert fraction == pytest.approx(1.0)


# large signal

def test_large_signal_compression_and_shift():
    current = np.linspace(-1e-3, 1e-3, 2001)
    diff = 1e3 * np.tanh(current / 0.5e-3) * 0.5e-3
    common = 0.9 - 50.0 * current ** 2
    centre, slope, rows = receiver.large_signal(current, diff, common, [10e-6, 1e-3])
    assert centre == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(1e3, rel=1e-3)
    assert rows[0][1] == pytest.approx(1.0, abs=1e-4)
    assert rows[1][1] == pytest.approx(math.tanh(1.0), rel=1e-3)
    assert rows[1][2] == pytest.approx(-50.0 * 0.5e-3 ** 2, rel=1e-3)


def test_large_signal_refuses_amplitude_off_the_sweep():
    current = np.linspace(-1e-4, 1e-4, 201)
    with pytest.raises(ModelError):
        receiver.large_signal(current, current * 1e3, np.zeros_like(current), [1e-3])


def test_static_distortion_of_a_cubic():
    # v = i - k i^3 with i = a sin: the third harmonic is k a^3 / 4 against a - 3 k a^3 / 4
    current = np.linspace(-1e-3, 1e-3, 20001)
    k = 1e5
    diff = current - k * current ** 3
    amplitude = 150e-6
    peak = amplitude / 2
    expected = 20 * math.log10((k * peak ** 3 / 4) / (peak - 3 * k * peak ** 3 / 4))
    assert receiver.static_distortion(current, diff, 0.0, amplitude) == pytest.approx(expected, abs=0.05)


def test_static_distortion_refuses_amplitude_off_the_sweep():
    current = np.linspace(-1e-4, 1e-4, 201)
    with pytest.raises(ModelError):
        receiver.static_distortion(current, current - 1e5 * current ** 3, 0.0, 1e-3)


def test_levels_read_off_the_transfer():
    current = np.linspace(-1e-4, 1e-4, 201)
    outp, outn = 1.4 + 2e3 * current, 1.4 - 2e3 * current
    rows = receiver.levels(current, outp, outn, 5e-6, [0.0, -75e-6, 75e-6])
    assert rows[1] == pytest.approx((-75e-6, 1.4 + 2e3 * -70e-6, 1.4 - 2e3 * -70e-6))
    with pytest.raises(ModelError):
        receiver.levels(current, outp, outn, 5e-6, [100e-6])


# full-band noise

def test_full_band_noise_of_a_single_pole():
    # white density through one pole: the output power is S0 pi fp / 2 over all frequencies,
    # and a sweep to a decade past the pole leaves the rest to the power-law tail
    pole, white, zt = 1e9, 1e-6, 4e3
    frequency = np.logspace(3, 10.3, 4001)
    density = np.sqrt(white / (1 + (frequency / pole) ** 2))
    noise, output, share, slope = receiver.full_band_noise(frequency, density, zt)
    assert output == pytest.approx(math.sqrt(white * math.pi * pole / 2), rel=2e-3)
    assert noise == pytest.approx(output / zt)
    assert slope == pytest.approx(-1.0, abs=0.05)
    assert 0.01 < share < 0.05


def test_full_band_noise_refuses_a_sweep_that_stops_at_the_pole():
    frequency = np.logspace(3, 9, 2001)
    density = np.sqrt(1e-6 / (1 + (frequency / 1e9) ** 2))
    with pytest.raises(ModelError):
        receiver.full_band_noise(frequency, density, 4e3)


def test_full_band_noise_refuses_a_large_tail():
    frequency = np.logspace(3, 9.5, 2001)
    density = np.sqrt(1e-6 / (1 + (frequency / 1e9) ** 2))
    with pytest.raises(ModelError):
        receiver.full_band_noise(frequency, density, 4e3)


def test_noise_bandwidth_of_a_single_pole():
    frequency = np.logspace(3, 13, 40001)
    response = 4e3 / (1 + 1j * frequency / 1e9)
    assert receiver.noise_bandwidth(frequency, response, 4e3) == pytest.approx(math.pi / 2 * 1e9, rel=1e-3)


# parsing

def test_printed_values():
    log = "zt_dbohm            =  7.016497e+01\nbw_mhz = 8.0532840000e+02\nNote: done\n"
    assert spice.printed(log, ["zt_dbohm", "bw_mhz"]) == {"zt_dbohm": 70.16497, "bw_mhz": 805.3284}


def test_printed_refuses_missing_value():
    with pytest.raises(SpiceError):
        spice.printed("bw_mhz = 805\n", ["bw_mhz", "f_low"])


@pytest.mark.parametrize("line", ["bw_mhz = nan", "bw_mhz = 8.05e+", "bw_mhz = failed"])
def test_printed_refuses_garbled_value(line):
    with pytest.raises(SpiceError):
        spice.printed(line + "\n", ["bw_mhz"])


def test_log_with_error_fails():
    with pytest.raises(SpiceError):
        spice.check_log("Error: measure  f_low  (WHEN) : out of interval\n", "chain")


def test_complex_reader_refuses_garbled_file(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text("frequency v(out) v(out)\n1e6 1 0\n2e6 1 x\n3e6 1 0\n")
    with pytest.raises(SpiceError):
        spice.read_complex(path)
    with pytest.raises(SpiceError):
        spice.read_complex(tmp_path / "missing.dat")


def test_bench_inlining_drops_vdd_and_skips_the_receiver(tmp_path):
    (tmp_path / "part.spice").write_text(".include top.spice\nr1 a 0 1k\n")
    (tmp_path / "top.spice").write_text(".subckt top a\n.ends\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\n.include part.spice\n.param vdd=1.8 iavg=5u\n.end\n")
    title, body = spice.inline_bench(bench, skip=[tmp_path / "top.spice"])
    assert title == "* title"
    assert "r1 a 0 1k" in body and ".subckt top" not in body
    assert ".param iavg=5u" in body and "vdd=" not in body


def test_deck_refuses_unfilled_field():
    with pytest.raises(SpiceError):
        spice.deck("* t", "dc ipd @low@ 1 1", [])


# a tiny deck without the kit

def test_rc_pole_through_ngspice(tmp_path):
    body = "v1 in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1p\n.control\nset wr_singlescale\nset wr_vecnames\n" \
           "ac dec 40 1e6 1e10\nwrdata rc.dat v(out)\n.endc\n.end\n"
    spice.run(spice.deck("* rc", body, []), "rc", tmp_path)
    frequency, vectors = spice.read_complex(tmp_path / "rc.dat")
    gain, pole, _ = receiver.single_pole_fit(frequency, vectors["v(out)"], 1e7, 3e8)
    assert gain == pytest.approx(1.0, rel=1e-3)
    assert pole == pytest.approx(1 / (2 * math.pi * 1e-9), rel=1e-3)
