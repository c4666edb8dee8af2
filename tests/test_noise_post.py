import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from postrun import post  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_split"
ARGUMENTS = ["--core", "xrx.xfront.xtia", "--loop", "xrx.xfront.xloop", "--postamp", "xrx.xfront.xpostamp"]


def copy_case(folder):
    for name in ("cells.spice", "noise_devices.txt"):
        shutil.copy(CASE / name, folder / name)
    return folder


def post_edited_cells(folder, old, new):
    copy_case(folder)
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace(old, new))
    return post("noise_post.py", ARGUMENTS, folder)


def test_split_sums_power_of_each_group(tmp_path):
    run, figures = post("noise_post.py", ARGUMENTS, copy_case(tmp_path))
    assert run.returncode == 0, run.stderr
    # 30, 30 and 10 nA for the sink units and their degeneration, 12 and 9 nA for the fine
    # unit and its resistor; the lift's upper segment has 20 and 15 nA in body and head, the
    # lower none; R_f's 50 nA segments and the follower's 7 nA stay out
    assert figures["sink_na"] == pytest.approx((30**2 + 30**2 + 10**2 + 12**2 + 9**2) ** 0.5, rel=1e-5)
    assert figures["sink_units_na"] == pytest.approx((30**2 + 30**2 + 10**2) ** 0.5, rel=1e-5)
    assert figures["sink_fine_na"] == pytest.approx(15.0, rel=1e-5)
    # the two tails, 20 and 21 nA; the pair's 50 nA and R_deg's 19 nA stay out
    assert figures["postamp_tails_na"] == pytest.approx(29.0, rel=1e-5)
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


@pytest.mark.parametrize("old, new, message", [
    ("X4 nb VSS VSS", "X4 nb OUT VSS", "no lift"),
    ("OUTP OUTN VTAIL", "OUTP OUTN VBIAS", "no port VTAIL"),
])
def test_broken_netlist_fails(tmp_path, old, new, message):
    run, figures = post_edited_cells(tmp_path, old, new)
    assert run.returncode != 0
    assert message in run.stderr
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


@pytest.mark.parametrize("device", ["xms2", "xmtb"])
def test_device_without_entry_fails(tmp_path, device):
    copy_case(tmp_path)
    listing = tmp_path / "noise_devices.txt"
    lines = [line for line in listing.read_text().splitlines() if f".{device}." not in line]
    listing.write_text("\n".join(lines) + "\n")
    run, _ = post("noise_post.py", ARGUMENTS, tmp_path)
    assert run.returncode != 0
    assert f"{device} has no noise entries" in run.stderr


def test_without_run_folder_fails():
    run, _ = post("noise_post.py", ARGUMENTS, None)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr


def test_tails_found_by_their_gate_not_their_name(tmp_path):
    copy_case(tmp_path)
    cells = tmp_path / "cells.spice"
    # the pair on VTAIL and the tails on IN: the figure follows the gates
    text = cells.read_text()
    text = text.replace("XMTA sa VTAIL", "XMTA sa IN").replace("XMTB sb VTAIL", "XMTB sb IN")
    text = text.replace("XMA OUTP IN sa", "XMA OUTP VTAIL sa")
    cells.write_text(text)
    run, figures = post("noise_post.py", ARGUMENTS, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["postamp_tails_na"] == pytest.approx(50.0, rel=1e-5)


def test_fine_and_units_swap_with_their_gates(tmp_path):
    run, figures = post("noise_post.py", ARGUMENTS + ["--fine-gate", "vunit", "--units-gate", "vfine"],
                        copy_case(tmp_path))
    assert run.returncode == 0, run.stderr
    assert figures["sink_fine_na"] == pytest.approx((30**2 + 30**2 + 10**2) ** 0.5, rel=1e-5)
    assert figures["sink_units_na"] == pytest.approx(15.0, rel=1e-5)


def test_missing_fine_path_fails(tmp_path):
    run, figures = post("noise_post.py", ARGUMENTS + ["--fine-gate", "nowhere"], copy_case(tmp_path))
    assert run.returncode != 0
    assert "no sink path on nowhere" in run.stderr
    assert not figures



def test_missing_postamp_fails(tmp_path):
    run, figures = post_edited_cells(tmp_path, ".subckt postamp", ".subckt other")
    assert run.returncode != 0
    assert "no subcircuit postamp" in run.stderr
