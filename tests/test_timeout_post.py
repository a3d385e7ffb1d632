"""Tests of the measurement of the burst ended by the range timeout."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "timeout"
sys.path.insert(0, str(ROOT / "benches"))

import timeout_post  # noqa: E402
from convert_post import RunError  # noqa: E402


def judge(name):
    return timeout_post.judge((CASES / name).read_text())


def test_good_run_has_known_errors_and_passes():
    burst = judge("two_hits.log")
    assert burst["hits"] == 2
    assert burst["dc"] == 1343
    assert burst["errors"] == pytest.approx([40.0, -50.0], abs=0.01)
    assert burst["few_hits"] == 1
    assert burst["ok"] == 1


@pytest.mark.parametrize("name, error", [("late_hit.log", 700.0), ("early_hit.log", -700.0)])
def test_hit_outside_the_limit_fails_on_either_side(name, error):
    burst = judge(name)
    assert error in [pytest.approx(value, abs=0.01) for value in burst["errors"]]
    assert burst["ok"] == 0


def test_status_without_the_few_hits_bit_fails():
    assert judge("status_clear.log")["ok"] == 0
    burst = judge("other_bits.log")
    assert burst["few_hits"] == 0
    assert burst["ok"] == 0


def test_invalid_hit_has_no_error_and_fails():
    burst = judge("invalid_hit.log")
    assert burst["hits"] == 1
    assert burst["errors"][1] is None
    assert burst["ok"] == 0


def test_strobe_in_an_unused_bank_fails():
    assert judge("phantom_strobe.log")["ok"] == 0


@pytest.mark.parametrize("name", ["garbled_status.log", "missing_status.log", "missing_stop.log", "missing_hit.log",
                                  "garbled_time.log", "empty.log"])
def test_bad_input_fails(name):
    with pytest.raises(RunError):
        judge(name)


def test_command_prints_figures_and_fails_on_missing_file(tmp_path):
    script = str(ROOT / "benches" / "timeout_post.py")
    done = subprocess.run([sys.executable, script, str(CASES / "two_hits.log")], capture_output=True, text=True,
                          check=True)
    assert done.stdout.splitlines() == ["hits = 2", "dc = 1343", "error_ps = 40.0", "error_ps = -50.0",
                                        "few_hits_status = 1", "timeout_ok = 1"]
    missing = subprocess.run([sys.executable, script, str(tmp_path / "run.log")], capture_output=True, text=True)
    assert missing.returncode != 0
