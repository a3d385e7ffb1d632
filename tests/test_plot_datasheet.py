"""Datasheet plot tests"""
import pathlib
import subprocess
import sys

import pytest
from PIL import Image

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def drawn(name, values=CASES / "known" / "values.csv"):
    plots = {"lsb": "lsb_power", "errors": "interval_errors"}.get(name, name)
    rows, data = plot_datasheet.collect(values, [plots])
    figure, title, origin = plot_datasheet.DRAW[plots](rows, data, "test run", "test source")
    return figure, title, origin


def limit_lines(axes):
    return sorted(line.get_ydata()[0] for line in axes.lines if line.get_linestyle() == "--")


# Known input, known plotted values
def test_lsb_and_power_bars():
    figure, title, origin = drawn("lsb")
    lsb_axes, power_axes = figure.axes
    assert [bar.get_height() for bar in lsb_axes.patches] == pytest.approx([70.0, 110.0, 130.0, 50.0])
    assert [label.get_text() for label in lsb_axes.get_xticklabels()] == CORNERS
    assert limit_lines(lsb_axes) == [200]
    stretch, = lsb_axes.collections
    assert stretch.get_segments()[0][:, 1] == pytest.approx([80.0, 80.0])
    assert [bar.get_height() for bar in power_axes.patches] == pytest.approx([1200.0])
    assert limit_lines(power_axes) == [1500]
    assert origin == "test run, test source"


def test_interval_errors_keep_order_and_sign():
    figure, _, _ = drawn("errors")
    axes, = figure.axes
    plotted = {line.get_label(): list(line.get_ydata()) for line in axes.lines if line.get_linestyle() == "None"}
    assert plotted == {"tt": [10, -20, 30, -40], "ss_hot": [50, -60, 70, -80],
                       "ss_cold": [-90, 100, -110, 120], "ff_cold": [-5, 15, -25, 35]}
    assert limit_lines(axes) == [-600, 600]
    assert "largest +120 ps (ss_cold, 95 ns)" in axes.texts[0].get_text()


def test_dnl_bars_and_the_sample_over_the_limit():
    figure, _, _ = drawn("dnl")
    axes, = figure.axes
    heights = [bar.get_height() for bar in axes.patches]
    assert len(heights) == 30
    assert heights[0] == pytest.approx(0.21) and heights[6] == pytest.approx(0.55) and heights[29] == pytest.approx(0.5)
    red = [index for index, bar in enumerate(axes.patches) if bar.get_facecolor()[0] > 0.8]
    assert red == [6]
    assert limit_lines(axes) == [0.5]
    assert "1 of 30 samples over" in axes.texts[0].get_text()


def test_inl_curves_from_the_model_files():
    figure, _, origin = drawn("inl")
    axes, = figure.axes
    curves = {line.get_label(): line for line in axes.lines if line.get_linestyle() == "-"}
    assert list(curves) == CORNERS
    at_quarter = {corner: line.get_ydata()[list(line.get_xdata()).index(250.0)] for corner, line in curves.items()}
    assert at_quarter == pytest.approx({"tt": 0.5, "ss_hot": 1.0, "ss_cold": 1.5, "ff_cold": -1.0})
    assert limit_lines(axes) == [-2, 2]
    assert origin.endswith("real-number model")


def test_ci_figures():
    figure, _, _ = drawn("lsb", CASES / "ci_b6ff0b4" / "values.csv")
    assert [bar.get_height() for bar in figure.axes[0].patches] == pytest.approx([73.9, 107.4, 109.8, 54.4])
    assert figure.axes[1].patches[0].get_height() == pytest.approx(1473.7)


# Worst of several values, in either order
def test_largest_lsb_in_either_order():
    base = [("ss_hot", 107.4), ("ss_cold", 109.8), ("ff_cold", 54.4)]
    for pairs in ([("tt", 70.1), ("tt", 73.9)], [("tt", 73.9), ("tt", 70.1)]):
        values = {"lsb": pairs + base}
        assert plot_datasheet.largest_at_corners(values, "lsb", CORNERS)["tt"] == 73.9


def test_worst_dnl_of_a_sample_in_either_order():
    for pairs in ([("tt sample 1", 0.31), ("tt sample 1", -0.45)], [("tt sample 1", -0.45), ("tt sample 1", 0.31)]):
        values = {"dnl": pairs + [("tt sample 2", 0.2)]}
        assert plot_datasheet.worst_per_sample(values, "dnl", "tt", 2) == {1: -0.45, 2: 0.2}


def test_samples_of_another_corner_are_not_counted():
    values = {"dnl": [("tt sample 1", 0.3), ("ss_cold sample 2", 0.9), ("tt sample 3", 0.2)]}
    assert plot_datasheet.worst_per_sample(values, "dnl", "tt", 2) == {1: 0.3, 3: 0.2}


# Missing or garbled input
@pytest.mark.parametrize("case, plot, words", [
    ("missing_corner", "lsb_power", "no value at ss_cold"),
    ("garbled_value", "interval_errors", "'-6O' is not a number"),
    ("short_line", "lsb_power", "3 fields"),
    ("three_errors", "interval_errors", "3 values at ff_cold"),
    ("missing_sample", "dnl", "29 samples"),
    ("bad_header", "lsb_power", "first line"),
    ("ci_b6ff0b4", "dnl", "0 samples"),
    ("ci_b6ff0b4", "inl", "cannot read"),
])
def test_bad_values_fail(case, plot, words):
    with pytest.raises(plot_datasheet.PlotError, match=words):
        plot_datasheet.collect(CASES / case / "values.csv", [plot])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="cannot read"):
        plot_datasheet.collect(tmp_path / "values.csv", ["lsb_power"])


@pytest.mark.parametrize("case, words", [
    ("garbled", "'O.0000' is not a number"),
    ("short", "does not cover"),
    ("late_start", "does not cover"),
    ("unordered", "does not follow"),
    ("bad_header", "first line"),
    ("two_fields", "3 fields"),
])
def test_bad_inl_file_fails(case, words):
    with pytest.raises(plot_datasheet.PlotError, match=words):
        plot_datasheet.read_inl(CASES / "inl" / f"{case}.csv")


# Command
def run(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments), "--out", str(tmp_path)],
                          capture_output=True, text=True)


def test_command_writes_small_titled_plots(tmp_path):
    done = run(tmp_path, CASES / "known" / "values.csv", "--run", "known input")
    assert done.returncode == 0, done.stderr
    for name in plot_datasheet.PLOTS:
        path = tmp_path / f"{name}.png"
        assert f"wrote {path}" in done.stdout
        assert 5_000 < path.stat().st_size < 100_000
        with Image.open(path) as image:
            assert image.info["dpi"][0] == pytest.approx(90, abs=1)
            assert image.info["Description"].startswith("Generated by scripts/plot_datasheet.py")
            assert "known input" in image.info["Description"]


def test_command_fails_without_drawing(tmp_path):
    done = run(tmp_path, CASES / "garbled_value" / "values.csv")
    assert done.returncode != 0
    assert "is not a number" in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_interval_errors_from_the_convert_logs_keep_repeated_values():
    # values.csv of a sign-off run keeps the two 0 ps errors at tt once; the logs beside it keep both.
    source = ROOT / "tests" / "cases" / "plots" / "logged" / "values.csv"
    values = plot_datasheet.read_values(source)
    found = plot_datasheet.interval_errors(values, ["tt", "ss_hot", "ss_cold", "ff_cold"], source)
    assert found["tt"] == [0.0, 0.0, -74.0, -37.0]
    assert found["ss_cold"] == [11.0, 64.0, 7.0, 50.0]
