"""Tests of the interval-error measurement of the convert and ripple benches."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "convert"
sys.path.insert(0, str(ROOT / "benches"))

import convert_post  # noqa: E402


def errors_of(name):
    return convert_post.interval_errors((CASES / name).read_text())


def test_known_errors_and_sign():
    burst, = errors_of("one_burst.log")
    assert burst["hits"] == 4
    assert burst["dc"] == 1333
    assert burst["errors"] == pytest.approx([30.0, -10.0, 0.0, 100.0], abs=0.01)


def test_hits_match_stops_by_index_not_by_order():
    assert errors_of("reordered.log")[0]["errors"] == pytest.approx([30.0, -10.0, 0.0, 100.0], abs=0.01)


def test_invalid_hit_has_no_error():
    burst, = errors_of("invalid_hit.log")
    assert burst["hits"] == 3
    assert burst["errors"][3] is None


def test_two_bursts_keep_their_own_start():
    first, second = errors_of("two_bursts.log")
    assert first["errors"] == pytest.approx([30.0, -10.0, 0.0, 100.0], abs=0.01)
    assert second["errors"] == pytest.approx([-500.0, 0.0, 0.0, 0.0], abs=0.01)
    assert second["dc"] == 1340


@pytest.mark.parametrize("name", ["garbled_hit.log", "garbled_time.log", "missing_stop.log", "missing_hit.log", "empty.log"])
def test_bad_input_fails(name):
    with pytest.raises(convert_post.RunError):
        errors_of(name)


def test_command_prints_figures_and_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "convert_post.py"), str(CASES / "invalid_hit.log")],
                          capture_output=True, text=True, check=True)
    assert done.stdout.splitlines()[:3] == ["hits = 3", "dc = 1333", "result_ps = 10030"]
    assert "error_ps = 30.0" in done.stdout and "hit 3 is not valid and has no error" in done.stdout and "error_ps = nan" not in done.stdout
    missing = subprocess.run([sys.executable, str(ROOT / "benches" / "convert_post.py"), str(tmp_path / "run.log")],
                             capture_output=True, text=True)
    assert missing.returncode != 0


def test_report_after_progress_line_is_read():
    burst, = errors_of("glued_progress.log")
    assert burst["dc"] == 1333

