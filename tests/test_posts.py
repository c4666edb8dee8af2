import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import prbs  # noqa: E402
from postrun import post  # noqa: E402
from test_eyemeas import PERIOD, isi_expected, isi_levels, sent, waveform  # noqa: E402

ISI = (0.1, 0.03, 0.01)


def stimulus(folder, name, high):
    arguments = ["--order", "7", "--patterns", "3", "--rate", "622.08e6", "--edge", "100e-12",
                 "--high", str(high), "--low", "0", "--lead", "5e-9", "--name", name,
                 "--out", str(folder / f"{name}.spice")]
    assert prbs.main(arguments) == 0
    return folder / f"{name}.bits"


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in data:
            stream.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def output_file(path, middle, scale=1.0, sign=1.0, extra=False, drift=None, patterns=3):
    """outp and outn around a common mode given as a function of time."""
    time, diff = waveform(isi_levels(sent(patterns), *ISI), 1.37 * PERIOD)
    diff = sign * scale * diff
    if drift is not None:
        diff = diff + drift(time)
    columns = {"time": time}
    if extra:
        columns["v(xdut.tail)"] = np.full(len(time), 0.3)
    columns["v(outp)"] = middle(time) + diff / 2
    columns["v(outn)"] = middle(time) - diff / 2
    if extra:
        columns["i(vsink)"] = np.full(len(time), 5e-4)
    write_wrdata(path, columns)


@pytest.fixture
def bits(tmp_path):
    stim = tmp_path / "stim"
    stim.mkdir()
    return stimulus(stim, "prbs7_10u", 10e-6), stimulus(stim, "prbs7_1m", 1e-3)


def eye_arguments(bits):
    return ["--bits10", str(bits[0]), "--bits1m", str(bits[1])]


# eye bench

@pytest.mark.parametrize("low_cm, high_cm", [(0.95, 0.97), (0.97, 0.95)])
def test_eye_figures(tmp_path, bits, low_cm, high_cm):
    output_file(tmp_path / "eye_10u.dat", lambda t: np.full(len(t), low_cm), scale=0.5)
    # the 1 mA common mode settles by 4 mV from one pattern to the next
    slope = 4e-3 / (127 * PERIOD)
    start = 5e-9 + 127 * PERIOD
    output_file(tmp_path / "eye_1m.dat", lambda t: high_cm - 4e-3 + slope * (t - start), scale=4.0, extra=True)
    run, figures = post("eye_post.py", eye_arguments(bits), tmp_path)
    assert run.returncode == 0, run.stderr

    percent, _, _ = isi_expected(*ISI)
    assert figures["eye_10ua_pct"] == pytest.approx(percent, rel=1e-5)
    assert figures["eye_1ma_pct"] == pytest.approx(percent, rel=1e-5)
    assert figures["cm_10ua_v"] == pytest.approx(low_cm, abs=1e-6)
    assert figures["cm_1ma_pattern1_v"] == pytest.approx(high_cm - 2e-3, abs=1e-6)
    assert figures["cm_1ma_pattern2_v"] == pytest.approx(high_cm + 2e-3, abs=1e-6)
    assert figures["cm_1ma_v"] == pytest.approx(high_cm, abs=1e-6)
    assert figures["cm_shift_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["eye_1ma_lowest_one_mv"] == pytest.approx(4e3 * 0.08, rel=1e-5)


# the ISI signal's mean over whole patterns, from the pattern's 64 ones and 63 zeros
ISI_MEAN = (ISI[0] + ISI[1]) / 127 + ISI[2]


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_eye_mean_differential(tmp_path, bits, direction):
    # the 1 mA differential drifts by 6 mV a pattern over the measured two
    middle = 5e-9 + 2 * 127 * PERIOD
    ramp = lambda t: direction * 6e-3 * (t - middle) / (127 * PERIOD)  # noqa: E731
    output_file(tmp_path / "eye_10u.dat", lambda t: np.full(len(t), 0.9), scale=0.5, sign=-1.0)
    output_file(tmp_path / "eye_1m.dat", lambda t: np.full(len(t), 0.9), scale=4.0, drift=ramp)
    run, figures = post("eye_post.py", eye_arguments(bits), tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["mean_diff_10ua_mv"] == pytest.approx(-0.5e3 * ISI_MEAN, rel=1e-5)
    assert figures["mean_diff_1ma_mv"] == pytest.approx(4e3 * ISI_MEAN, rel=1e-5)
    assert figures["mean_diff_1ma_pattern1_mv"] == pytest.approx(4e3 * ISI_MEAN - direction * 3.0, rel=1e-5)
    assert figures["mean_diff_1ma_pattern2_mv"] == pytest.approx(4e3 * ISI_MEAN + direction * 3.0, rel=1e-5)


def test_eye_inverted_output_is_closed(tmp_path, bits):
    output_file(tmp_path / "eye_10u.dat", lambda t: np.full(len(t), 0.9), sign=-1.0)
    output_file(tmp_path / "eye_1m.dat", lambda t: np.full(len(t), 0.9))
    run, figures = post("eye_post.py", eye_arguments(bits), tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["eye_10ua_pct"] == 0.0
    assert figures["eye_1ma_pct"] > 60.0


def test_eye_missing_file_fails(tmp_path, bits):
    output_file(tmp_path / "eye_10u.dat", lambda t: np.full(len(t), 0.9))
    run, _ = post("eye_post.py", eye_arguments(bits), tmp_path)
    assert run.returncode != 0
    assert "eye_1m.dat: no such file" in run.stderr
    assert "eye_10ua_pct" not in run.stdout


def test_eye_garbled_file_fails(tmp_path, bits):
    output_file(tmp_path / "eye_10u.dat", lambda t: np.full(len(t), 0.9))
    output_file(tmp_path / "eye_1m.dat", lambda t: np.full(len(t), 0.9))
    lines = (tmp_path / "eye_1m.dat").read_text().splitlines()
    lines[40] = lines[40][:20]
    (tmp_path / "eye_1m.dat").write_text("\n".join(lines) + "\n")
    run, _ = post("eye_post.py", eye_arguments(bits), tmp_path)
    assert run.returncode != 0
    assert "line 41" in run.stderr


def test_eye_missing_column_fails(tmp_path, bits):
    output_file(tmp_path / "eye_1m.dat", lambda t: np.full(len(t), 0.9))
    text = (tmp_path / "eye_1m.dat").read_text().replace("v(outn)", "v(outx)", 1)
    (tmp_path / "eye_10u.dat").write_text(text)
    run, _ = post("eye_post.py", eye_arguments(bits), tmp_path)
    assert run.returncode != 0
    assert "no column 'outn'" in run.stderr


def test_eye_missing_bits_fails(tmp_path, bits):
    output_file(tmp_path / "eye_10u.dat", lambda t: np.full(len(t), 0.9))
    output_file(tmp_path / "eye_1m.dat", lambda t: np.full(len(t), 0.9))
    run, _ = post("eye_post.py", ["--bits10", str(tmp_path / "none.bits"), "--bits1m", str(bits[1])], tmp_path)
    assert run.returncode != 0
    assert "none.bits: no such file" in run.stderr


def test_eye_without_run_folder_fails(bits):
    run, _ = post("eye_post.py", eye_arguments(bits), None)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr


# whole bench

def status_file(path, passed, done, vdd=1.8, with_vdd=False):
    time = np.linspace(0.0, 2e-6, 11)
    columns = {"time": time,
               "v(pass)": np.where(time > 1.5e-6, vdd * passed, 0.0),
               "v(done)": np.where(time > 1.4e-6, vdd * done, 0.0)}
    if with_vdd:
        columns["v(vdd)"] = np.full(len(time), vdd)
    write_wrdata(path, columns)


def whole_arguments(bits, *more):
    return ["--bits", str(bits[0]), *more]


@pytest.mark.parametrize("passed, done, expected", [(1, 1, 1), (0, 1, 0), (1, 0, 0)])
def test_whole_figures(tmp_path, bits, passed, done, expected):
    output_file(tmp_path / "whole_eye.dat", lambda t: np.full(len(t), 0.9))
    status_file(tmp_path / "whole_test.dat", passed, done)
    run, figures = post("whole_post.py", whole_arguments(bits, "--vdd", "1.8"), tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["eye_10ua_pct"] == pytest.approx(isi_expected(*ISI)[0], rel=1e-5)
    assert figures["pass_final"] == passed
    assert figures["done_final"] == done
    assert figures["function_ok"] == expected


def test_whole_closed_eye_fails_function(tmp_path, bits):
    output_file(tmp_path / "whole_eye.dat", lambda t: np.full(len(t), 0.9), sign=-1.0)
    status_file(tmp_path / "whole_test.dat", 1, 1, vdd=1.62, with_vdd=True)
    run, figures = post("whole_post.py", whole_arguments(bits), tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["eye_10ua_pct"] == 0.0
    assert figures["pass_final"] == 1
    assert figures["function_ok"] == 0


def test_whole_half_level_is_not_high(tmp_path, bits):
    output_file(tmp_path / "whole_eye.dat", lambda t: np.full(len(t), 0.9))
    status_file(tmp_path / "whole_test.dat", 0.5, 1)
    run, figures = post("whole_post.py", whole_arguments(bits, "--vdd", "1.8"), tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["pass_final"] == 0
    assert figures["function_ok"] == 0
    assert "neither low nor high" in run.stderr


def planted_file(path, index):
    values = 0.05 * (2.0 * sent() - 1.0)
    assert values[index] > 0
    values[index] = -0.04
    time, diff = waveform(values, 1.37 * PERIOD)
    write_wrdata(path, {"time": time, "v(outp)": 0.9 + diff / 2, "v(outn)": 0.9 - diff / 2})


def test_whole_window_by_patterns(tmp_path, bits):
    # a '1' that never rises, in the first of three patterns
    planted_file(tmp_path / "whole_eye.dat", 20)
    status_file(tmp_path / "whole_test.dat", 1, 1)
    run, figures = post("whole_post.py", whole_arguments(bits, "--vdd", "1.8"), tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["eye_10ua_pct"] == pytest.approx(100.0, rel=1e-6)
    assert figures["function_ok"] == 1

    run, figures = post("whole_post.py", whole_arguments(bits, "--vdd", "1.8", "--patterns", "2"), tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["eye_10ua_pct"] == 0.0
    assert figures["function_ok"] == 0


def test_whole_window_by_times(tmp_path, bits):
    # the same '1' in the second pattern, inside the default window but before the given one
    planted_file(tmp_path / "whole_eye.dat", 127 + 20)
    status_file(tmp_path / "whole_test.dat", 1, 1)
    run, figures = post("whole_post.py", whole_arguments(bits, "--vdd", "1.8"), tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["eye_10ua_pct"] == 0.0

    start, stop = 5e-9 + 254 * PERIOD, 5e-9 + 381 * PERIOD
    run, figures = post("whole_post.py", whole_arguments(
        bits, "--vdd", "1.8", "--start", repr(start), "--stop", repr(stop)), tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["eye_10ua_pct"] == pytest.approx(100.0, rel=1e-6)

    run, _ = post("whole_post.py", whole_arguments(bits, "--vdd", "1.8", "--start", repr(start)), tmp_path)
    assert run.returncode != 0
    assert "both --start and --stop" in run.stderr


def test_whole_vdd_from_environment(tmp_path, bits):
    output_file(tmp_path / "whole_eye.dat", lambda t: np.full(len(t), 0.9))
    status_file(tmp_path / "whole_test.dat", 1, 1, vdd=1.98)
    run, figures = post("whole_post.py", whole_arguments(bits), tmp_path, vdd="1.98")
    assert run.returncode == 0, run.stderr
    assert figures["function_ok"] == 1

    # at 1.98 V a 1.2 V output is not a logic high
    status_file(tmp_path / "whole_test.dat", 1.2 / 1.98, 1, vdd=1.98)
    run, figures = post("whole_post.py", whole_arguments(bits), tmp_path, vdd="1.98")
    assert run.returncode == 0, run.stderr
    assert figures["pass_final"] == 0


def test_whole_needs_vdd(tmp_path, bits):
    output_file(tmp_path / "whole_eye.dat", lambda t: np.full(len(t), 0.9))
    status_file(tmp_path / "whole_test.dat", 1, 1)
    run, _ = post("whole_post.py", whole_arguments(bits), tmp_path)
    assert run.returncode != 0
    assert "no vdd column" in run.stderr


@pytest.mark.parametrize("missing", ["whole_eye.dat", "whole_test.dat"])
def test_whole_missing_file_fails(tmp_path, bits, missing):
    output_file(tmp_path / "whole_eye.dat", lambda t: np.full(len(t), 0.9))
    status_file(tmp_path / "whole_test.dat", 1, 1)
    (tmp_path / missing).unlink()
    run, _ = post("whole_post.py", whole_arguments(bits, "--vdd", "1.8"), tmp_path)
    assert run.returncode != 0
    assert f"{missing}: no such file" in run.stderr
    assert "function_ok" not in run.stdout


def test_whole_garbled_test_file_fails(tmp_path, bits):
    output_file(tmp_path / "whole_eye.dat", lambda t: np.full(len(t), 0.9))
    status_file(tmp_path / "whole_test.dat", 1, 1)
    with open(tmp_path / "whole_test.dat", "a") as stream:
        stream.write(" 2.1e-06 1.8 nan\n")
    run, _ = post("whole_post.py", whole_arguments(bits, "--vdd", "1.8"), tmp_path)
    assert run.returncode != 0
    assert "not finite" in run.stderr
