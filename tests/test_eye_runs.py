import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import prbs  # noqa: E402
from postrun import post  # noqa: E402
from test_eyemeas import PERIOD, waveform  # noqa: E402
from test_posts import write_wrdata  # noqa: E402

LEAD = 5e-9


def stimulus(folder, name, extra):
    arguments = ["--order", "7", "--patterns", "1", "--rate", "622.08e6", "--edge", "100e-12",
                 "--high", "1e-3", "--low", "0", "--lead", "5e-9", "--name", name,
                 "--out", str(folder / f"{name}.spice")] + extra
    assert prbs.main(arguments) == 0
    bits = folder / f"{name}.bits"
    pattern = np.array([int(bit) for bit in bits.read_text().splitlines()[-1]])
    return bits, pattern


def outputs(path, values, middle=0.9, latency=1.37 * PERIOD):
    time, diff = waveform(values, latency)
    write_wrdata(path, {"time": time, "v(outp)": middle + diff / 2, "v(outn)": middle - diff / 2})


# settled eye bench

@pytest.fixture
def light(tmp_path):
    return stimulus(tmp_path, "prbs7_light", ["--patterns", "3", "--scale", "light"])


SETTLED = ["--patterns", "2", "--patterns-10ua", "1"]


def settled(tmp_path, bits, pattern, offset=0.0, low_cm=0.95, high_cm=0.97, drift=0.0):
    # drift is the change of the 1 mA differential from one pattern to the next, in V
    sent = np.tile(pattern, 2)
    ramp = drift * np.arange(len(sent)) / len(pattern)
    outputs(tmp_path / "eye_settled_1m.dat", 0.2 * (2 * sent - 1) + offset + ramp, high_cm)
    outputs(tmp_path / "eye_settled_10u.dat", 0.01 * (2 * pattern - 1), low_cm)
    return post("eye_settled_post.py", ["--bits", str(bits)] + SETTLED, tmp_path)


def test_scaled_stimulus_names_its_parameter(light):
    bits, pattern = light
    text = bits.with_suffix(".spice").read_text()
    assert "{0.001*light}" in text and "{0*light}" in text
    assert len(pattern) == 127


def test_scale_must_be_a_name(tmp_path):
    with pytest.raises(SystemExit):
        stimulus(tmp_path, "bad", ["--scale", "2*x"])


@pytest.mark.parametrize("low_cm, high_cm", [(0.95, 0.97), (0.97, 0.95)])
def test_settled_figures(tmp_path, light, low_cm, high_cm):
    bits, pattern = light
    run, base = settled(tmp_path, bits, pattern, low_cm=low_cm, high_cm=high_cm)
    assert run.returncode == 0, run.stderr
    assert base["eye_1ma_pct"] == pytest.approx(100.0, rel=1e-9)
    assert base["eye_10ua_pct"] == pytest.approx(100.0, rel=1e-9)
    assert base["cm_shift_mv"] == pytest.approx(20.0, rel=1e-6)

    # 5 mV of offset moves the mean by exactly that, and the eye stays open
    run, moved = settled(tmp_path, bits, pattern, offset=5e-3, low_cm=low_cm, high_cm=high_cm)
    assert run.returncode == 0, run.stderr
    assert moved["mean_diff_1ma_mv"] - base["mean_diff_1ma_mv"] == pytest.approx(5.0, rel=1e-4)
    assert moved["eye_1ma_pct"] == pytest.approx(100.0, rel=1e-9)
    assert moved["eye_1ma_lowest_one_mv"] - base["eye_1ma_lowest_one_mv"] == pytest.approx(5.0, rel=1e-4)
    assert moved["mean_diff_10ua_mv"] == pytest.approx(base["mean_diff_10ua_mv"], abs=1e-9)


@pytest.mark.parametrize("drift", [4e-3, -4e-3])
def test_settled_drift_a_pattern(tmp_path, light, drift):
    bits, pattern = light
    run, flat = settled(tmp_path, bits, pattern)
    run, figures = settled(tmp_path, bits, pattern, drift=drift)
    assert run.returncode == 0, run.stderr
    assert figures["mean_diff_1ma_drift_mv"] == pytest.approx(1e3 * drift, rel=1e-3)
    assert flat["mean_diff_1ma_drift_mv"] == pytest.approx(0.0, abs=1e-4)


def test_settled_missing_file_fails(tmp_path, light):
    bits, pattern = light
    settled(tmp_path, bits, pattern)
    (tmp_path / "eye_settled_10u.dat").unlink()
    run, figures = post("eye_settled_post.py", ["--bits", str(bits)] + SETTLED, tmp_path)
    assert run.returncode != 0
    assert "eye_settled_10u.dat: no such file" in run.stderr
    assert not figures


def test_settled_garbled_file_fails(tmp_path, light):
    bits, pattern = light
    settled(tmp_path, bits, pattern)
    lines = (tmp_path / "eye_settled_1m.dat").read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    (tmp_path / "eye_settled_1m.dat").write_text("\n".join(lines) + "\n")
    run, _ = post("eye_settled_post.py", ["--bits", str(bits)] + SETTLED, tmp_path)
    assert run.returncode != 0
    assert "line 31" in run.stderr


def test_settled_window_beyond_the_run_fails(tmp_path, light):
    bits, pattern = light
    settled(tmp_path, bits, pattern)
    run, _ = post("eye_settled_post.py", ["--bits", str(bits), "--patterns", "3", "--patterns-10ua", "1"], tmp_path)
    assert run.returncode != 0
    assert "does not cover" in run.stderr


# eye after a long run

@pytest.fixture
def run72(tmp_path):
    return stimulus(tmp_path, "run72_1m", ["--segment", "0", "254", "--run", "127", "72", "1"])


def after_arguments(bits):
    return ["--run", "1ma", str(bits), "run72_1m.dat", "--before", "127", "--after", "199"]


@pytest.mark.parametrize("closed", ["before", "after"])
def test_offset_closes_one_side_only(tmp_path, run72, closed):
    bits, pattern = run72
    offset = np.zeros(len(pattern))
    if closed == "after":
        offset[199:] = -0.3
    else:
        offset[:127] = -0.3
    outputs(tmp_path / "run72_1m.dat", 0.2 * (2 * pattern - 1), latency=0.0)
    run, clean = post("eye_after_post.py", after_arguments(bits), tmp_path)
    assert run.returncode == 0, run.stderr
    outputs(tmp_path / "run72_1m.dat", 0.2 * (2 * pattern - 1) + offset, latency=0.0)
    run, figures = post("eye_after_post.py", after_arguments(bits), tmp_path)
    assert run.returncode == 0, run.stderr
    open_side = "before" if closed == "after" else "after"
    assert figures[f"eye_{closed}_1ma_pct"] == 0.0
    assert figures[f"eye_{open_side}_1ma_pct"] == pytest.approx(100.0, rel=1e-9)
    assert figures[f"lowest_one_{closed}_1ma_mv"] == pytest.approx(-100.0, rel=1e-6)
    assert figures[f"mean_diff_{closed}_1ma_mv"] - clean[f"mean_diff_{closed}_1ma_mv"] == pytest.approx(-300.0, abs=0.5)
    assert figures[f"mean_diff_{open_side}_1ma_mv"] == pytest.approx(clean[f"mean_diff_{open_side}_1ma_mv"], abs=1e-6)


def test_after_window_outside_the_bits_fails(tmp_path, run72):
    bits, pattern = run72
    outputs(tmp_path / "run72_1m.dat", 0.2 * (2 * pattern - 1))
    run, _ = post("eye_after_post.py", ["--run", "1ma", str(bits), "run72_1m.dat", "--before", "127",
                                        "--after", "400"], tmp_path)
    assert run.returncode != 0
    assert "do not fit" in run.stderr


def test_after_missing_file_fails(tmp_path, run72):
    bits, _ = run72
    run, _ = post("eye_after_post.py", after_arguments(bits), tmp_path)
    assert run.returncode != 0
    assert "run72_1m.dat: no such file" in run.stderr
