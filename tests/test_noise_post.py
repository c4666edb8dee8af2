import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from postrun import post  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_split"
ARGUMENTS = ["--core", "xrx.xfront.xtia", "--loop", "xrx.xfront.xloop"]


def copy_case(folder):
    for name in ("cells.spice", "noise_devices.txt"):
        shutil.copy(CASE / name, folder / name)
    return folder


def test_split_sums_power_of_each_group(tmp_path):
    run, figures = post("noise_post.py", ARGUMENTS, copy_case(tmp_path))
    assert run.returncode == 0, run.stderr
    # 30, 30 and 10 nA for the sink units and their degeneration; the lift's upper segment
    # has 20 and 15 nA in body and head, the lower none; R_f's 50 nA segments stay out
    assert figures["sink_na"] == pytest.approx((30**2 + 30**2 + 10**2) ** 0.5, rel=1e-5)
    assert figures["lift_na"] == pytest.approx(25.0, rel=1e-5)
    assert figures["sink_replica_na"] == pytest.approx(5.0, rel=1e-5)
    assert figures["lift_replica_na"] == pytest.approx(2**0.5, rel=1e-5)


def test_extracted_resistor_wrappers_are_counted(tmp_path):
    copy_case(tmp_path)
    listing = tmp_path / "noise_devices.txt"
    # an extracted core wraps each resistor in a subcircuit of its own, one level deeper
    listing.write_text(listing.read_text().replace("xtia.x3.rbody", "xtia.x3.x0.rbody")
                       .replace("xtia.x3.rhead", "xtia.x3.x0.rhead"))
    run, figures = post("noise_post.py", ARGUMENTS, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["lift_na"] == pytest.approx(25.0, rel=1e-5)


def test_lift_found_whichever_end_is_listed_first(tmp_path):
    copy_case(tmp_path)
    cells = tmp_path / "cells.spice"
    text = cells.read_text().replace("X3 IN nb VSS", "X3 nb IN VSS").replace("X4 nb VSS VSS", "X4 VSS nb VSS")
    cells.write_text(text)
    run, figures = post("noise_post.py", ARGUMENTS, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["lift_na"] == pytest.approx(25.0, rel=1e-5)


def test_core_without_lift_fails(tmp_path):
    copy_case(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(cells.read_text().replace("X4 nb VSS VSS", "X4 nb OUT VSS"))
    run, figures = post("noise_post.py", ARGUMENTS, tmp_path)
    assert run.returncode != 0
    assert "no lift" in run.stderr
    assert not figures


def test_missing_listing_fails(tmp_path):
    shutil.copy(CASE / "cells.spice", tmp_path / "cells.spice")
    run, _ = post("noise_post.py", ARGUMENTS, tmp_path)
    assert run.returncode != 0
    assert "noise_devices.txt: no such file" in run.stderr


def test_garbled_entry_fails(tmp_path):
    copy_case(tmp_path)
    listing = tmp_path / "noise_devices.txt"
    listing.write_text(listing.read_text().replace("xms2.msky130_fd_pr__nfet_01v8 = 3.0", "xms2.msky130_fd_pr__nfet_01v8 = 3,0"))
    run, _ = post("noise_post.py", ARGUMENTS, tmp_path)
    assert run.returncode != 0
    assert "is not a number" in run.stderr or "cannot read" in run.stderr


def test_device_without_entry_fails(tmp_path):
    copy_case(tmp_path)
    listing = tmp_path / "noise_devices.txt"
    lines = [line for line in listing.read_text().splitlines() if ".xms2." not in line]
    listing.write_text("\n".join(lines) + "\n")
    run, _ = post("noise_post.py", ARGUMENTS, tmp_path)
    assert run.returncode != 0
    assert "xms2 has no noise entries" in run.stderr


def test_without_run_folder_fails():
    run, _ = post("noise_post.py", ARGUMENTS, None)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
