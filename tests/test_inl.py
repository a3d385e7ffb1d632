"""Tests of the INL measurement of the model bench."""
import math
import pathlib
import random
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import inl  # noqa: E402

# Code n begins at time n ns, except code 6, which begins 0.5 ns late
EDGES = {n: float(n) + (0.5 if n == 6 else 0.0) for n in range(1, 11)}


def code_at(time):
    return sum(1 for edge in EDGES.values() if edge <= time)


def sweep(step=0.125):
    return [(index * step + 0.01, code_at(index * step + 0.01)) for index in range(int(10.5 / step))]


def test_late_code_gives_half_an_lsb():
    lsb, curve = inl.end_point_inl(inl.transitions(sweep()))
    assert lsb == pytest.approx(1.0, abs=0.02)
    values = dict(zip(range(1, 11), (value for _, value in curve)))
    assert values[6] == pytest.approx(0.5, abs=0.07)
    assert max(abs(values[n]) for n in values if n != 6) < 0.07
    assert inl.worst([value for _, value in curve]) == pytest.approx(0.5, abs=0.07)


def test_order_of_samples_does_not_matter():
    samples = sweep()
    shuffled = samples[:]
    random.Random(3).shuffle(shuffled)
    assert inl.transitions(shuffled) == inl.transitions(samples)
    assert inl.transitions(list(reversed(samples))) == inl.transitions(samples)


def test_worst_keeps_sign_in_either_order():
    assert inl.worst([0.3, -0.9, 0.5]) == -0.9
    assert inl.worst([0.5, -0.9, 0.3]) == -0.9
    assert inl.worst([-0.2, 1.1]) == 1.1
    assert inl.worst([1.1, -0.2]) == 1.1


def test_skipped_code_takes_the_same_midpoint():
    samples = [(0.0, 0), (1.0, 0), (2.0, 2), (3.0, 3), (4.0, 4)]
    assert inl.transitions(samples)[:2] == [(1, 1.5), (2, 1.5)]


def test_falling_code_fails():
    with pytest.raises(inl.InlError):
        inl.transitions([(0.0, 0), (1.0, 2), (2.0, 1), (3.0, 3)])


def test_garbled_sample_fails():
    with pytest.raises(inl.InlError):
        inl.transitions([(0.0, 0), (math.nan, 1), (2.0, 2)])
    with pytest.raises(inl.InlError):
        inl.transitions([(0.0, 0), (1.0, 1.5), (2.0, 2)])


def test_too_few_samples_fail():
    with pytest.raises(inl.InlError):
        inl.transitions([(0.0, 0), (1.0, 1)])
    with pytest.raises(inl.InlError):
        inl.transitions([(0.0, 3), (1.0, 3), (2.0, 3)])


def test_mean_offset_of_a_count_one_code_late():
    # A count that reads floor(t / LSB) + 1 is one code late: its offset is +1, and a count that
    # reads floor(t / LSB) - 1 gives -1.
    late = [(index * 0.01, int(index * 0.01 / 0.25) + 1) for index in range(1000)]
    early = [(time, code - 2) for time, code in late]
    assert inl.mean_offset(late, 0.25) == pytest.approx(1.0, abs=0.02)
    assert inl.mean_offset(early, 0.25) == pytest.approx(-1.0, abs=0.02)


def test_offset_needs_samples():
    with pytest.raises(inl.InlError):
        inl.mean_offset([], 0.25)
