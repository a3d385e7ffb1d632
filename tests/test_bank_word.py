"""Decode of a captured bank word."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import bank_word  # noqa: E402

TICKS = {"tick_a": 45, "tick_b": 15, "settle": 24}


def units_at(phase):
    """Unit bits of a free-running ring at a phase, bubble free."""
    if phase <= 31:
        thermo = [0] * phase + [1] * (31 - phase)
    else:
        thermo = [1] * (phase - 31) + [0] * (62 - phase)
    return [bit ^ ((bank_word.ALTERNATE >> k) & 1) for k, bit in enumerate(thermo)]


def counter(value):
    return [(value >> k) & 1 for k in range(11)]


def test_every_phase_decodes_to_itself():
    assert [bank_word.phase(units_at(p)) for p in range(62)] == list(range(62))


def test_a_swapped_pair_at_the_defect_keeps_the_phase():
    units = units_at(20)
    units[19], units[20] = units[20], units[19]
    assert bank_word.phase(units) == 20


def test_windows_of_the_logic_ticks():
    assert bank_word.windows(**TICKS) == (11, 42)


def test_copy_b_after_its_tick_loses_one_lap():
    bits = units_at(50) + counter(7) + counter(4)
    found = bank_word.decode(bits, 12, **TICKS)
    assert (found["copy"], found["lap"], found["code"], found["db"]) == ("b", 3, 236, 224)


def test_copy_a_before_its_tick_reads_the_count():
    bits = units_at(20) + counter(3) + counter(9)
    found = bank_word.decode(bits, 12, **TICKS)
    assert (found["copy"], found["lap"], found["code"], found["db"]) == ("a", 3, 206, 194)


def test_a_stop_before_the_start_decodes_below_zero():
    bits = units_at(5) + counter(0) + counter(0)
    assert bank_word.decode(bits, 12, **TICKS)["db"] == -7


def test_levels_against_the_supply():
    assert bank_word.bits_from_levels([0.02, 1.79, 0.3, 1.5], 1.8) == [0, 1, 0, 1]
    with pytest.raises(bank_word.WordError):
        bank_word.bits_from_levels([0.02, 0.9], 1.8)


def test_words_are_read_by_label():
    levels = [1.8 * bit for bit in units_at(33) + counter(2) + counter(2)]
    text = "\n".join(f"word late {k} {level}" for k, level in reversed(list(enumerate(levels))))
    words = bank_word.read_words("other line\n" + text, 1.8)
    assert bank_word.decode(words["late"], 0, **TICKS)["code"] == 62 * 2 + 33


@pytest.mark.parametrize("text", [
    "word late 0 0.0\nword late 1 1.8",
    "word late 0 0.0\nword late 0 1.8",
    "word late 53 0.0",
    "word late x 0.0",
    "word late 0 volts",
])
def test_garbled_words_fail(text):
    with pytest.raises(bank_word.WordError):
        bank_word.read_words(text, 1.8)


def test_wrong_widths_fail():
    with pytest.raises(bank_word.WordError):
        bank_word.phase([0] * 30)
    with pytest.raises(bank_word.WordError):
        bank_word.decode([0] * 52, 12, **TICKS)
    with pytest.raises(bank_word.WordError):
        bank_word.windows(45, 15, 30)
