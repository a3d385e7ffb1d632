"""Tests of the early bench's measurement: path offset, threshold and a stop ahead of the start."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "early"
sys.path.insert(0, str(ROOT / "benches"))

import bank_word  # noqa: E402
import early_post  # noqa: E402

DEFINES = {"TDC_N_OFFSET": 12, "TDC_TICK_A": 45, "TDC_TICK_B": 15, "TDC_SETTLE": 24}
SUPPLY = 1.8
LSB = 100e-12
START = 3.05e-9
# the path offset of the synthetic runs, in codes
OFFSET = 12.3


def units_at(phase):
    """Unit bits of a free-running ring at a phase, bubble free."""
    thermo = [0] * phase + [1] * (31 - phase) if phase <= 31 else [1] * (phase - 31) + [0] * (62 - phase)
    return [bit ^ ((bank_word.ALTERNATE >> k) & 1) for k, bit in enumerate(thermo)]


def word_at(code):
    """The word that the logic decodes to code, with both lap copies as a settled counter shows them."""
    lap, phase = divmod(code, 62)
    count_a = lap + int(phase >= DEFINES["TDC_TICK_A"])
    count_b = lap + int(phase >= DEFINES["TDC_TICK_B"])
    return units_at(phase) + [(count_a >> k) & 1 for k in range(11)] + [(count_b >> k) & 1 for k in range(11)]


def word_lines(label, code):
    return [f"word {label} {bit} {SUPPLY if value else 0.001:.6g}" for bit, value in enumerate(word_at(code))]


def code_after(delay_s):
    return int(delay_s / LSB + OFFSET)


def run_text(lead_latch=0.0, holdoff=0.0, prestart_code=None, searches=None, drop=None, extra=()):
    """A run as the deck prints it, with stops 0.2 ns after the start and a quarter code apart."""
    lines = ["No. of Data Rows : 530", f"early ring supply {SUPPLY}", f"early ring lsb {LSB:.6g}"]
    for quarter in range(4):
        stop = START + 0.2e-9 + quarter * LSB / 4
        lines += [f"early offset{quarter} start {START:.6g}", f"early offset{quarter} stop {stop:.6g}",
                  f"early offset{quarter} latch 1.79"]
        lines += word_lines(f"offset{quarter}", code_after(stop - START))
    lines += word_lines("settled0", code_after(0.2e-9))
    second = START + 3e-9
    lines += [f"early prestart start {START:.6g}", f"early prestart lead {START - 0.5e-9:.6g}",
              f"early prestart lead_latch {lead_latch}", f"early prestart holdoff {holdoff}",
              f"early prestart stop {second:.6g}", "early prestart latch 1.79"]
    lines += word_lines("prestart", code_after(3e-9) if prestart_code is None else prestart_code)
    for step, (offset, latch) in enumerate(searches or [(0.2e-9, 1.79), (-0.5e-9, 0.0), (-0.15e-9, 0.0),
                                                        (0.025e-9, 1.79), (-0.0625e-9, 1.79)]):
        lines += [f"early search{step} offset {offset:.6g}", f"early search{step} latch {latch}"]
    lines += list(extra)
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def judge(text):
    return early_post.judge(text, DEFINES)


def test_known_offset_threshold_and_prestart():
    figures = judge(run_text())
    # codes 14, 14, 14 and 15 at 2, 2.25, 2.5 and 2.75 codes after the start
    assert figures["offset_codes"] == pytest.approx(12.375, abs=1e-3)
    assert figures["offset_residual_lsb"] == pytest.approx(0.375, abs=1e-3)
    assert figures["lsb_ps"] == pytest.approx(100.0)
    assert figures["accepted"] == 1
    assert figures["early_stop_db"] == 2
    assert figures["prestart_db"] == 30
    assert figures["prestart_error_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert (figures["prestart_ok"], figures["before_ok"], figures["lead_accepted"]) == (1, 1, 0)
    assert figures["threshold_ns"] == pytest.approx(-0.10625, abs=1e-5)
    assert figures["threshold_bracket_ps"] == pytest.approx(87.5, abs=1e-3)


def test_offset_follows_the_stop_times():
    # Stops one code later for the same codes read one code less of offset.
    shifted = run_text().replace(f"stop {START + 0.2e-9:.6g}", f"stop {START + 0.3e-9:.6g}")
    assert judge(shifted)["offset_codes"] == pytest.approx(12.375 - 0.25, abs=1e-3)


def test_residual_uses_the_logic_n_offset():
    assert early_post.judge(run_text(), {**DEFINES, "TDC_N_OFFSET": 13})["offset_residual_lsb"] == pytest.approx(-0.625)


def test_accepted_lead_captured_below_zero_fails_prestart_only():
    figures = judge(run_text(lead_latch=1.79, holdoff=1.8, prestart_code=7))
    assert figures["prestart_db"] == -5
    assert (figures["lead_accepted"], figures["prestart_ok"], figures["before_ok"]) == (1, 0, 1)


def test_accepted_lead_that_decodes_in_range_fails_both():
    figures = judge(run_text(lead_latch=1.79, holdoff=1.8, prestart_code=20))
    assert (figures["prestart_ok"], figures["before_ok"]) == (0, 0)


def test_holdoff_without_a_latch_fails_prestart():
    assert judge(run_text(holdoff=1.8))["prestart_ok"] == 0


@pytest.mark.parametrize("shift, ok", [(3, 0), (-3, 0), (1, 1), (-2, 1)])
def test_second_stop_off_its_time_fails_either_side(shift, ok):
    figures = judge(run_text(prestart_code=code_after(3e-9) + shift))
    assert figures["prestart_error_lsb"] == pytest.approx(0.5 + shift, abs=1e-3)
    assert figures["prestart_ok"] == ok


def test_threshold_takes_the_tightest_bracket_in_any_order():
    steps = [(0.2e-9, 1.79), (-0.5e-9, 0.0), (-0.3e-9, 0.01), (-0.1e-9, 1.7), (0.05e-9, 1.79)]
    forward = judge(run_text(searches=steps))
    backward = judge(run_text(searches=steps[::-1]))
    assert forward["threshold_ns"] == backward["threshold_ns"] == pytest.approx(-0.2)
    assert forward["threshold_bracket_ps"] == pytest.approx(200.0)


@pytest.mark.parametrize("steps", [[(0.2e-9, 1.79), (-0.5e-9, 1.79)], [(0.2e-9, 0.0), (-0.5e-9, 0.0)],
                                   [(0.2e-9, 1.79), (-0.5e-9, 0.0), (-0.3e-9, 1.79), (-0.1e-9, 0.0)], []])
def test_search_that_does_not_bracket_fails(steps):
    text = run_text(searches=steps) if steps else run_text(drop="early search")
    with pytest.raises(early_post.RunError):
        judge(text)


@pytest.mark.parametrize("drop", ["word offset2 17 ", "word prestart 52 ", "word settled0", "early ring lsb",
                                  "early offset3 stop", "early prestart holdoff", "early search2 latch"])
def test_missing_line_fails(drop):
    with pytest.raises((early_post.RunError, bank_word.WordError)):
        judge(run_text(drop=drop))


@pytest.mark.parametrize("line", ["early ring lsb 7.5e-11x", "early spare latch nan", "word offset1 3 1.7.9",
                                  "early ring lsb 7.6e-11"])
def test_unreadable_or_repeated_line_fails(line):
    with pytest.raises((early_post.RunError, bank_word.WordError)):
        judge(run_text(extra=[line]))


def test_undecided_bit_fails():
    text = run_text().replace("word offset1 0 1.8\n", "word offset1 0 0.9\n").replace("word offset1 0 0.001\n",
                                                                                  "word offset1 0 0.9\n")
    with pytest.raises(bank_word.WordError):
        judge(text)


def test_word_changed_after_the_settle_time_fails():
    text = run_text(drop="word settled0") + "\n".join(word_lines("settled0", code_after(0.2e-9) + 1)) + "\n"
    with pytest.raises(early_post.RunError):
        judge(text)


def test_offset_stop_not_accepted_fails():
    with pytest.raises(early_post.RunError):
        judge(run_text().replace("early offset2 latch 1.79", "early offset2 latch 0.02"))


def test_progress_line_ahead_of_a_record_is_read():
    text = run_text().replace("early ring lsb", "Reference value : 4.0e-09\rearly ring lsb")
    assert judge(text)["lsb_ps"] == pytest.approx(100.0)


def test_run_with_direct_arming_at_tt():
    figures = early_post.judge((CASES / "direct_arming_tt.log").read_text(), DEFINES)
    assert figures["prestart_ok"] == 0
    assert figures["lead_accepted"] == 1
    assert figures["before_ok"] == 1
    assert -0.6 < figures["threshold_ns"] < -0.45


def test_run_with_delayed_arming_at_tt():
    figures = early_post.judge((CASES / "delayed_arming_tt.log").read_text(), {**DEFINES, "TDC_N_OFFSET": 11})
    assert figures["offset_codes"] == pytest.approx(10.98, abs=0.01)
    assert (figures["lead_accepted"], figures["lead_holdoff"], figures["prestart_ok"]) == (0, 0, 1)
    assert figures["prestart_db"] == 39
    assert -0.15 < figures["threshold_ns"] < -0.1


def test_command_prints_figures_and_fails_on_bad_input(tmp_path):
    script = str(ROOT / "benches" / "early_post.py")
    good = tmp_path / "good.log"
    good.write_text(run_text())
    done = subprocess.run([sys.executable, script, str(good)], capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    assert {"lsb_ps = 100.0000", "offset_codes = 12.3750", "threshold_ns = -0.1062", "accepted = 1"} <= set(lines)
    assert any(line.startswith("prestart_ok = ") for line in lines)
    bad = tmp_path / "bad.log"
    bad.write_text(run_text(drop="word offset0 5 "))
    for path in (bad, tmp_path / "missing.log"):
        failed = subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True)
        assert failed.returncode != 0
        assert failed.stdout == ""
