"""Tests of the sequencer's bench scripts."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COUNT_RESULTS = ROOT / "tests" / "logic" / "count_results.py"


def count(results):
    return subprocess.run(
        [sys.executable, str(COUNT_RESULTS), str(results)], capture_output=True, text=True
    )


def write_results(path, cases):
    body = "".join(f'<testcase classname="bench" name="case{index}">{inner}</testcase>' for index, inner in enumerate(cases))
    path.write_text(f'<testsuites name="cocotb tests"><testsuite name="bench">{body}</testsuite></testsuites>')


# results file

def test_counts_failures_and_errors(tmp_path):
    results = tmp_path / "results.xml"
    write_results(results, ["", '<failure message="wrong"/>', '<error message="crash"/>', ""])
    outcome = count(results)
    assert outcome.returncode == 0
    assert outcome.stdout.strip() == "2"


def test_zero_tests_is_an_error(tmp_path):
    results = tmp_path / "results.xml"
    write_results(results, [])
    assert count(results).returncode != 0


def test_missing_results_is_an_error(tmp_path):
    assert count(tmp_path / "results.xml").returncode != 0


def test_skipped_test_is_an_error(tmp_path):
    results = tmp_path / "results.xml"
    write_results(results, ["", '<skipped message="not run"/>'])
    assert count(results).returncode != 0


# bench script

def test_bench_fails_without_icarus(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    outcome = subprocess.run(
        ["/bin/bash", str(ROOT / "benches" / "logic.sh")],
        cwd=ROOT,
        env={"PATH": str(empty), "HOME": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert outcome.returncode != 0
    assert "iverilog not found" in outcome.stderr
    assert "cocotb_failures" not in outcome.stdout
