"""Tests of the logic bench's reading of its testbench and reset-test logs."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_run"
sys.path.insert(0, str(ROOT / "benches"))

import logic_run  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_failures_counted_with_their_names():
    passed, failed, names = logic_run.bench_failures(read("two_failed.log"))
    assert (passed, failed) == (3, 2)
    assert names == ["normal hit 0", "r11_window codes 10 11 12 0 hit 2"]


def test_summary_that_disagrees_with_the_fail_lines_fails():
    with pytest.raises(logic_run.LogError):
        logic_run.bench_failures(read("count_mismatch.log"))


def test_missing_summary_fails():
    with pytest.raises(logic_run.LogError):
        logic_run.bench_failures(read("no_summary.log"))


def test_empty_log_fails():
    with pytest.raises(logic_run.LogError):
        logic_run.bench_failures("")


def test_reset_unknowns_read():
    assert logic_run.reset_unknowns(read("reset_three.log")) == 3


def test_reset_without_arming_fails():
    with pytest.raises(logic_run.LogError):
        logic_run.reset_unknowns(read("reset_not_armed.log"))


def test_garbled_reset_line_fails():
    with pytest.raises(logic_run.LogError):
        logic_run.reset_unknowns(read("reset_garbled.log"))
