"""Tests of the converter model's report reader and of the model on a uniform ring."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))

import model_sim  # noqa: E402


def test_report_read_with_stop_offsets():
    bursts, tap0 = model_sim.read_report((CASES / "one_burst.log").read_text())
    burst, = bursts
    assert burst["dc"] == 2123
    assert burst["start"] == pytest.approx(1420.05)
    assert [burst["stops"][hit] for hit in range(4)] == pytest.approx([10.0, 38.0, 66.0, 95.0])
    assert [burst["hits"][hit]["db"] for hit in range(4)] == [220, 812, 1404, 2017]
    assert [burst["hits"][hit]["valid"] for hit in range(4)] == [1, 1, 0, 1]
    assert tap0 == pytest.approx([0.0, 1.4663, 2.9326])


@pytest.mark.parametrize("name", ["garbled_dc.log", "missing_hit.log", "unfinished.log"])
def test_broken_report_fails(name):
    with pytest.raises(model_sim.ModelError):
        model_sim.read_report((CASES / name).read_text())


def test_empty_report_fails():
    with pytest.raises(model_sim.ModelError):
        model_sim.read_report("")


def test_uniform_ring_gives_known_counts(tmp_path):
    # 47.3 ps stages and a path offset of 20 codes: a stop D ns after the start passes
    # floor((D + 0.946) / 0.0473) + 1 transitions, less N_OFFSET from mk/logic.mk.
    offset = model_sim.logic_defines()["TDC_N_OFFSET"]
    run = model_sim.build(tmp_path, 100_000)
    stimulus = tmp_path / "stimulus.txt"
    model_sim.write_stimulus(stimulus, [(1420.05, [10.0, 38.0, 66.0, 95.0])])
    text = model_sim.simulate(run, ROOT / "tests" / "cases" / "logic" / "uniform.params", stimulus, 50.05, 120.05)
    burst, = model_sim.read_report(text)[0]

    def expected(delay_ns):
        return int((delay_ns + 20 * 0.0473) / 0.0473) + 1 - offset

    dc = expected(100.0)
    assert burst["dc"] == dc
    for hit, delay in enumerate([10.0, 38.0, 66.0, 95.0]):
        db = expected(delay)
        assert burst["hits"][hit]["db"] == db
        assert burst["hits"][hit]["valid"] == 1
        assert burst["hits"][hit]["result_ps"] == (db * 100_000 + dc // 2) // dc
