"""Tests of the per-corner worst value that the results plot draws."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import plot_results  # noqa: E402


def rows(pairs):
    return [{"row": "rearm", "where": corner, "value": str(value)} for corner, value in pairs]


def test_worst_is_the_larger_in_either_order():
    base = [("ss_hot", 14.0), ("ss_cold", 15.0), ("ff_cold", 7.0)]
    assert plot_results.worst(rows([("tt", 8.9), ("tt", 9.9), *base]), "rearm")[0] == 9.9
    assert plot_results.worst(rows([("tt", 9.9), ("tt", 8.9), *base]), "rearm")[0] == 9.9


def test_missing_corner_fails():
    with pytest.raises(SystemExit):
        plot_results.worst(rows([("tt", 9.9)]), "rearm")


def test_largest_error_keeps_its_sign_in_either_order():
    base = [("ss_hot", 10.0), ("ss_cold", 20.0), ("ff_cold", 30.0)]
    errors = [{"row": "interval_error", "where": corner, "value": str(value)}
              for corner, value in [("tt", 45.0), ("tt", -102.0), *base]]
    assert plot_results.worst(errors, "interval_error", key=abs)[0] == -102.0
    assert plot_results.worst(list(reversed(errors)), "interval_error", key=abs)[0] == -102.0
    assert plot_results.worst(errors, "interval_error")[0] == 45.0
