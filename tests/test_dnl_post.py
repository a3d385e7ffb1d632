"""Tests of the fine-code DNL measurement of the dnl bench."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dnl"
sys.path.insert(0, str(ROOT / "benches"))

import dnl_post  # noqa: E402


def figures_of(name):
    return dnl_post.figures(*dnl_post.read_run((CASES / name).read_text()))


def test_even_edges_have_no_dnl():
    result = figures_of("uniform.log")
    assert result["lsb_ps"] == pytest.approx(75.0)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["crossing_dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["rise_offset_ps"] == pytest.approx(-50.0)
    assert result["fall_offset_ps"] == pytest.approx(-50.0)


def test_polarity_offset_sets_alternating_bins():
    # Rise units decide 12 ps before fall units, so a bin opened by a rise is 87 ps and one opened by a fall 63 ps.
    result = figures_of("polarity.log")
    assert result["dnl_lsb"] == pytest.approx(0.16)
    assert result["crossing_dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["alternation_lsb"] == pytest.approx(0.16)
    assert result["crossing_alternation_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["rise_offset_ps"] == pytest.approx(-57.0)
    assert result["fall_offset_ps"] == pytest.approx(-45.0)
    assert result["bin_sigma_pct"] == pytest.approx(16.0)


def test_offsets_are_added_to_their_own_polarity():
    # The t lines alternate 80 and 70 ps, and rise offsets 5 ps later than fall offsets even the edges out.
    result = figures_of("alternating.log")
    assert result["crossing_dnl_lsb"] == pytest.approx(5 / 75)
    assert result["crossing_alternation_lsb"] == pytest.approx(5 / 75)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["alternation_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name, crossing", [("worst_first.log", 0.3), ("worst_last_lines.log", 0.3),
                                            ("worst_last.log", 0.0)])
def test_worst_bin_is_the_largest_magnitude_in_either_order(name, crossing):
    # Bins of +0.3 then -0.2 LSB on the lines, then +0.2 then -0.3 LSB on the lines and in the offsets.
    result = figures_of(name)
    assert result["dnl_lsb"] == pytest.approx(0.3)
    assert result["crossing_dnl_lsb"] == pytest.approx(crossing, abs=1e-9)


def test_last_bin_wraps_to_the_next_lap():
    result = figures_of("wrap.log")
    lsb = (62 * 75 + 15) / 62
    assert result["lsb_ps"] == pytest.approx(lsb)
    assert result["dnl_lsb"] == pytest.approx(90 / lsb - 1)


def test_edge_after_progress_line_is_read():
    assert figures_of("progress.log")["dnl_lsb"] == pytest.approx(0.16)


@pytest.mark.parametrize("name", ["missing_edge.log", "duplicate_edge.log", "outside_window.log", "garbled_number.log",
                                  "garbled_line.log", "missing_lap.log", "two_laps.log", "empty.log"])
def test_bad_input_fails(name):
    with pytest.raises(dnl_post.RunError):
        figures_of(name)


def test_command_prints_figures_and_fails_on_bad_input(tmp_path):
    script = str(ROOT / "benches" / "dnl_post.py")
    done = subprocess.run([sys.executable, script, str(CASES / "polarity.log")], capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    assert lines[0] == "dnl_lsb = 0.1600"
    assert "rise_offset_ps = -57.0000" in lines and "fall_offset_ps = -45.0000" in lines
    for bad in (CASES / "outside_window.log", tmp_path / "run.log"):
        failed = subprocess.run([sys.executable, script, str(bad)], capture_output=True, text=True)
        assert failed.returncode != 0
        assert failed.stdout == ""
