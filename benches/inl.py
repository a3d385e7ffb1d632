#!/usr/bin/env python3
"""Integral non-linearity from a sweep of stop times against the decoded fine counts."""
import math


class InlError(Exception):
    pass


def transitions(samples):
    """Code transitions of a sweep: for each code n reached from below, the time midway between the
    last sample below it and the first at or above it. Samples are (time, code) in any order."""
    if len(samples) < 3:
        raise InlError(f"{len(samples)} samples are too few for a transfer curve")
    ordered = sorted(samples)
    for time, code in ordered:
        if not (math.isfinite(time) and float(code).is_integer()):
            raise InlError(f"unreadable sample ({time!r}, {code!r})")
    found = {}
    for (time_low, code_low), (time_high, code_high) in zip(ordered, ordered[1:]):
        if time_high == time_low:
            raise InlError(f"two samples at {time_low} ns")
        if code_high < code_low:
            raise InlError(f"the code falls from {code_low} to {code_high} near {time_high:.4f} ns")
        for code in range(int(code_low) + 1, int(code_high) + 1):
            found.setdefault(code, (time_low + time_high) / 2)
    if len(found) < 2:
        raise InlError("the sweep crosses fewer than two code transitions")
    return sorted(found.items())


def end_point_inl(edges):
    """INL of each transition in LSB against the straight line through the first and last ones,
    with the LSB that line gives."""
    (first_code, first_time), (last_code, last_time) = edges[0], edges[-1]
    lsb = (last_time - first_time) / (last_code - first_code)
    if lsb <= 0:
        raise InlError("the transfer curve does not rise")
    return lsb, [(time, (time - first_time - (code - first_code) * lsb) / lsb) for code, time in edges]


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise InlError("no values")
    return max(values, key=abs)


def mean_offset(samples, lsb):
    """Mean of DB + 0.5 - t / LSB over the samples: the path offset left after N_OFFSET, in LSB, since a
    count that truncates reads half a code low on average."""
    if not samples or lsb <= 0:
        raise InlError("no samples or no LSB for the offset")
    return sum(code + 0.5 - time / lsb for time, code in samples) / len(samples)
