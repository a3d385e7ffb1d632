"""Tests of the convert bench's ring-edge tracking and deck figures."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "convert_run"
sys.path.insert(0, str(ROOT / "benches"))

import convert_run  # noqa: E402


def test_crossings_of_both_signs():
    found = convert_run.crossings(CASES / "tap0.data", 0.0)
    assert [time * 1e9 for time in found] == pytest.approx([1.5, 3.25, 5.5])


def test_crossings_after_a_time():
    found = convert_run.crossings(CASES / "tap0.data", 2.5e-9)
    assert [time * 1e9 for time in found] == pytest.approx([3.25, 5.5])


def test_garbled_data_fails():
    with pytest.raises(convert_run.BenchError):
        convert_run.crossings(CASES / "garbled.data", 0.0)


def test_tracking_takes_the_last_edge_in_the_window_and_its_sign():
    transistor = [10e-9 + index * 1.9e-9 for index in range(60)]
    model = [index * 1.9 + 0.001 * index for index in range(60)]
    index, elapsed_ns, error_ps = convert_run.tracking(transistor, model)
    assert index == 49
    assert elapsed_ns == pytest.approx(93.1)
    assert error_ps == pytest.approx(49.0)
    slower = [index * 1.9 - 0.001 * index for index in range(60)]
    assert convert_run.tracking(transistor, slower)[2] == pytest.approx(-49.0)


def test_too_few_edges_fail():
    with pytest.raises(convert_run.BenchError):
        convert_run.tracking([1e-9, 2e-9], [0.0, 1.0])


def test_deck_figures_need_power_and_points():
    text = "progress\rpower_uw = 1473.7\ntime_points = 12016\n"
    assert convert_run.deck_figures(text) == {"power_uw": "1473.7", "time_points": "12016"}
    with pytest.raises(convert_run.BenchError):
        convert_run.deck_figures("time_points = 12016\n")
