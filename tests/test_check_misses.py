"""Tests of the listed-miss check of the logic testbench."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import check_misses  # noqa: E402

LOG = "PASS a: ok\nFAIL b: off by one\nPASS c: ok\n2 passed, 1 failed\n"


def test_unlisted_failure_fails():
    problems, listed, stale = check_misses.check(LOG, "")
    assert problems == ["case b failed and is not a listed miss"]


def test_listed_failure_passes_and_is_named():
    problems, listed, stale = check_misses.check(LOG, "b  # reason\n")
    assert (problems, listed, stale) == ([], ["b"], [])


def test_stale_miss_is_reported():
    problems, listed, stale = check_misses.check("PASS b: ok\n1 passed, 0 failed\n", "b\n")
    assert stale == ["b"]


def test_missing_or_garbled_summary_fails():
    assert check_misses.check("PASS a: ok\n", "")[0]
    assert check_misses.check("PASS a: ok\n1 passed, 1 failed\n", "")[0]
