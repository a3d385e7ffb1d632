"""The early bench, the logic's testbenches and the flow use the N_OFFSET that mk/logic.mk sets."""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import test_early_post  # noqa: E402
from model_sim import logic_defines  # noqa: E402


def test_early_deck_holds_no_offset_of_its_own():
    deck = (ROOT / "benches" / "early.sp").read_text()
    assert not re.search(r"n_offset", deck, re.I), "benches/early.sp must leave N_OFFSET to benches/early_post.py"


def test_early_post_judges_against_the_logic_n_offset(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(test_early_post.run_text())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "early_post.py"), str(log)],
                          capture_output=True, text=True, check=True)
    assert f"n_offset = {logic_defines()['TDC_N_OFFSET']}" in done.stdout.splitlines()


def test_flow_synthesises_the_logic_n_offset():
    flow = re.search(r"\bN_OFFSET\s+(-?\d+)\b", (ROOT / "flow" / "config.mk").read_text())
    assert flow, "N_OFFSET not found in flow/config.mk"
    assert int(flow[1]) == logic_defines()["TDC_N_OFFSET"]
