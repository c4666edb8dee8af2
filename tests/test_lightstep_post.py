import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import prbs  # noqa: E402
from postrun import post  # noqa: E402
from test_eyemeas import LEAD, PERIOD, isi_expected, isi_levels, sent, waveform  # noqa: E402
from test_posts import write_wrdata  # noqa: E402

MAIN, POST = 0.02, 0.004
# (post-cursor, offset) of a window: the post-cursor sets the opening, the offset the mean
MILD, SEVERE = (0.004, 0.002), (0.008, -0.003)
SECOND_LEAD = 1e-6


def stimulus(folder, name, lead):
    arguments = ["--order", "7", "--patterns", "3", "--rate", "622.08e6", "--edge", "100e-12",
                 "--high", "5e-6", "--low=-5e-6", "--lead", f"{lead:.12g}", "--mean-after", "0",
                 "--name", name, "--out", str(folder / f"{name}.spice")]
    assert prbs.main(arguments) == 0
    return folder / f"{name}.bits"


def write_run(folder, first, second, sign=1.0):
    """Two PRBS windows, the second one SECOND_LEAD later, each (post-cursor, offset)."""
    time1, diff1 = waveform(isi_levels(sent(3), MAIN, *first), 1.37 * PERIOD)
    time2, diff2 = waveform(isi_levels(sent(3), MAIN, *second), 1.37 * PERIOD)
    time = np.concatenate([time1, time2 + SECOND_LEAD - LEAD])
    diff = sign * np.concatenate([diff1, diff2])
    write_wrdata(folder / "lightstep.dat", {"time": time, "outp": 0.9 + diff / 2, "outn": 0.9 - diff / 2})


@pytest.fixture
def windows(tmp_path):
    stim = tmp_path / "stim"
    stim.mkdir()
    return ["--window", "up", str(stimulus(stim, "up", LEAD)),
            "--window", "down", str(stimulus(stim, "down", SECOND_LEAD))]


@pytest.mark.parametrize("first, second", [(MILD, SEVERE), (SEVERE, MILD)])
def test_each_window_and_the_worst(tmp_path, windows, first, second):
    write_run(tmp_path, first, second)
    run, figures = post("lightstep_post.py", windows, tmp_path)
    assert run.returncode == 0, run.stderr

    up, _, _ = isi_expected(MAIN, *first)
    down, _, _ = isi_expected(MAIN, *second)
    assert up != pytest.approx(down, rel=1e-2)
    assert figures["eye_up_pct"] == pytest.approx(up, rel=1e-5)
    assert figures["eye_down_pct"] == pytest.approx(down, rel=1e-5)
    assert figures["eye_worst_pct"] == pytest.approx(min(up, down), rel=1e-5)

    # the pattern holds 64 ones and 63 zeros, and each window's offset shows in its mean
    assert figures["diff_up_mean_mv"] == pytest.approx(1e3 * first[1], abs=0.5)
    assert figures["diff_down_mean_mv"] == pytest.approx(1e3 * second[1], abs=0.5)


def test_offset_beyond_the_swing_closes_the_eye(tmp_path, windows):
    write_run(tmp_path, (POST, 0.0), (POST, -0.03))
    run, figures = post("lightstep_post.py", windows, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["eye_up_pct"] > 50.0
    assert figures["eye_down_pct"] == 0.0
    assert figures["eye_worst_pct"] == 0.0


def test_inverted_output_is_closed(tmp_path, windows):
    write_run(tmp_path, (POST, 0.0), (POST, 0.0), sign=-1.0)
    run, figures = post("lightstep_post.py", windows, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["eye_worst_pct"] == 0.0


def test_missing_wave_fails(tmp_path, windows):
    run, figures = post("lightstep_post.py", windows, tmp_path)
    assert run.returncode != 0
    assert "lightstep.dat" in run.stderr
    assert not figures


def test_garbled_wave_fails(tmp_path, windows):
    write_run(tmp_path, (POST, 0.0), (POST, 0.0))
    lines = (tmp_path / "lightstep.dat").read_text().splitlines()
    lines[40] = lines[40][:20]
    (tmp_path / "lightstep.dat").write_text("\n".join(lines) + "\n")
    run, _ = post("lightstep_post.py", windows, tmp_path)
    assert run.returncode != 0
    assert "line 41" in run.stderr


def test_wave_short_of_the_second_window_fails(tmp_path, windows):
    time, diff = waveform(isi_levels(sent(3), MAIN, POST, 0.0), 1.37 * PERIOD)
    write_wrdata(tmp_path / "lightstep.dat", {"time": time, "outp": 0.9 + diff / 2, "outn": 0.9 - diff / 2})
    run, _ = post("lightstep_post.py", windows, tmp_path)
    assert run.returncode != 0
    assert "does not cover" in run.stderr


def test_missing_bits_fails(tmp_path, windows):
    write_run(tmp_path, (POST, 0.0), (POST, 0.0))
    arguments = windows[:3] + ["--window", "down", str(tmp_path / "none.bits")]
    run, _ = post("lightstep_post.py", arguments, tmp_path)
    assert run.returncode != 0
    assert "none.bits: no such file" in run.stderr


def test_without_run_folder_fails(windows):
    run, _ = post("lightstep_post.py", windows, None)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
