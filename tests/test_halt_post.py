"""Tests of the judgement of a stop stepped across the halt edge."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "halt"
sys.path.insert(0, str(ROOT / "benches"))

import halt_post  # noqa: E402

DEFINES = {"TDC_N_OFFSET": 12, "TDC_TICK_A": 45, "TDC_TICK_B": 15, "TDC_SETTLE": 24}


def judge(name):
    return halt_post.judge(halt_post.read_run((CASES / name).read_text()), DEFINES)


def test_captures_equal_to_the_free_running_ones_pass():
    result = judge("good.log")
    assert (result["steps"], result["accepted"], result["failing"]) == (21, 11, [])
    assert result["least_shift"] == 0
    assert result["last_lead_ps"] == pytest.approx(900.0)
    assert result["last_margin_ps"] == pytest.approx(600.0)
    assert result["ok"] == 1


def test_frozen_captures_at_or_after_the_ring_stop_pass():
    # Step 0 reads the stopped ring at code 155 and step -1 at code 154, the ring-stop code.
    result = judge("frozen.log")
    assert result["failing"] == []
    assert result["least_shift"] == 0
    assert result["ok"] == 1


def shifted(step, code):
    """good.log with the halted capture of one step moved to another code of the same lap."""
    sys.path.insert(0, str(ROOT / "tests"))
    from test_bank_word import counter, units_at
    bits = units_at(code - 124) + counter(2) + counter(3)
    lines = [line for line in (CASES / "good.log").read_text().splitlines() if not line.startswith(f"word h{step} ")]
    lines += [f"word h{step} {k} {1.8 * bit}" for k, bit in enumerate(bits)]
    return halt_post.judge(halt_post.read_run("\n".join(lines)), DEFINES)


@pytest.mark.parametrize("code, ok", [(152, 1), (150, 1), (153, 0), (149, 0)])
def test_one_code_either_way_of_the_free_running_capture_passes(code, ok):
    result = shifted(-3, code)
    assert result["ok"] == ok
    assert result["differing"] == 1
    assert (result["least_shift"], result["greatest_shift"]) == (min(0, code - 151), max(0, code - 151))


def test_captures_below_the_ring_stop_fail():
    # Step 0 lost its lap count (code 27) and step -1 reads one code short (153).
    result = judge("phantom.log")
    assert [(fail["step"], fail["code"]) for fail in result["failing"]] == [(-1, 153), (0, 27)]
    assert all(fail["stop_code"] == 154 and fail["free_code"] == 151 for fail in result["failing"])
    assert result["failing"][0]["bits"] == [27, 28]
    assert result["failing"][1]["bits"] == [32]
    assert result["least_shift"] == 27 - 151
    assert result["ok"] == 0


def test_bisection_outside_the_sweep_is_not_judged():
    run = halt_post.read_run((CASES / "good.log").read_text())
    assert run["steps"][16] == (pytest.approx(820.0), 0)
    assert 16 not in range(-10, 11)
    assert judge("good.log")["steps"] == 21


@pytest.mark.parametrize("name", ["not_bracketed.log", "missing_step.log", "garbled_step.log", "missing_bit.log",
                                  "undecided_bit.log", "rejected_reference.log", "out_of_order.log", "empty.log"])
def test_bad_runs_fail(name):
    with pytest.raises(halt_post.RunError):
        judge(name)


def test_command_prints_figures_and_fails_on_bad_input(tmp_path):
    script = str(ROOT / "benches" / "halt_post.py")
    good = subprocess.run([sys.executable, script, str(CASES / "phantom.log")], capture_output=True, text=True)
    assert good.returncode == 0
    assert "capture_ok = 0" in good.stdout
    assert "failing_steps = 2" in good.stdout
    assert "last_lead_ps = 900.0" in good.stdout
    assert "least_code_shift = -124" in good.stdout
    for bad in (CASES / "not_bracketed.log", tmp_path / "absent.log"):
        result = subprocess.run([sys.executable, script, str(bad)], capture_output=True, text=True)
        assert result.returncode != 0
        assert "capture_ok" not in result.stdout
