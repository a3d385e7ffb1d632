"""The early bench judges the path offset against the same N_OFFSET that the logic is built with."""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_bench_and_logic_share_n_offset():
    make = re.search(r"^TDC_N_OFFSET\s*\?=\s*(-?\d+)\s*$", (ROOT / "mk" / "logic.mk").read_text(), re.M)
    bench = re.search(r"^\.param n_offset=(-?\d+)\s*$", (ROOT / "benches" / "early.sp").read_text(), re.M)
    assert make and bench, "N_OFFSET not found in mk/logic.mk or benches/early.sp"
    assert int(make[1]) == int(bench[1])
