#!/usr/bin/env python3
"""Fine-code DNL of a dnl bench run, from the crossing and decision offset of every search unit."""
import math
import os
import pathlib
import re
import statistics
import sys

TAPS = 31
POLARITIES = ("rise", "fall")
NUMBER = r"(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
LAP = re.compile(rf"^dnl lap_ps {NUMBER}$")
EDGE = re.compile(rf"^dnl edge (rise|fall) (\d+) {NUMBER} {NUMBER} ([01])$")


class RunError(Exception):
    pass


def finite(text, line_number):
    value = float(text)
    if not math.isfinite(value):
        raise RunError(f"line {line_number}: {text!r} is not a finite number")
    return value


def read_run(text):
    """The lap in ps and, for each polarity and tap, the crossing and offset in ps."""
    lap, edges = None, {}
    for number, raw in enumerate(re.split(r"[\r\n]", text), 1):
        # ngspice's progress lines end in a carriage return, so a report can follow one on the same line.
        found = raw.find("dnl ")
        if found < 0:
            continue
        line = raw[found:].strip()
        if line.startswith("dnl lap_ps"):
            match = LAP.match(line)
            if not match:
                raise RunError(f"line {number}: unreadable lap line: {line!r}")
            if lap is not None:
                raise RunError(f"line {number}: a second lap line")
            lap = finite(match[1], number)
        elif line.startswith("dnl edge"):
            match = EDGE.match(line)
            if not match:
                raise RunError(f"line {number}: unreadable edge line: {line!r}")
            polarity, tap, crossing, offset, inside = match.groups()
            key = (polarity, int(tap))
            if key[1] >= TAPS:
                raise RunError(f"line {number}: there is no tap {tap}")
            if key in edges:
                raise RunError(f"line {number}: a second {polarity} edge of tap {tap}")
            if inside != "1":
                raise RunError(f"line {number}: the {polarity} unit of tap {tap} did not flip inside its search window")
            edges[key] = (finite(crossing, number), finite(offset, number))
    if lap is None:
        raise RunError("the run printed no lap")
    if lap <= 0:
        raise RunError(f"the lap of {lap} ps is not positive")
    missing = [f"{polarity} {tap}" for polarity in POLARITIES for tap in range(TAPS) if (polarity, tap) not in edges]
    if missing:
        raise RunError(f"no edge for {', '.join(missing)}")
    return lap, edges


def bins(times, lap):
    """Bin widths of one lap of edges given as (time, polarity), in time order, and each bin's opening edge."""
    ordered = sorted(times)
    if ordered[-1][0] - ordered[0][0] >= lap:
        raise RunError("the edges span more than one lap")
    widths = [later[0] - earlier[0] for earlier, later in zip(ordered, ordered[1:])]
    widths.append(ordered[0][0] + lap - ordered[-1][0])
    return widths, [polarity for _, polarity in ordered]


def figures(lap, edges):
    """DNL with and without the decision offsets, offsets per polarity and the bin alternation."""
    lsb = lap / (2 * TAPS)
    result = {"lsb_ps": lsb}
    for prefix, with_offset in (("", True), ("crossing_", False)):
        times = [(crossing + (offset if with_offset else 0.0), polarity)
                 for (polarity, _), (crossing, offset) in edges.items()]
        widths, openers = bins(times, lap)
        dnl = [width / lsb - 1 for width in widths]
        result[f"{prefix}dnl_lsb"] = max(abs(value) for value in dnl)
        after_rise = statistics.mean(width for width, polarity in zip(widths, openers) if polarity == "rise")
        after_fall = statistics.mean(width for width, polarity in zip(widths, openers) if polarity == "fall")
        result[f"{prefix}alternation_lsb"] = (after_rise - after_fall) / (2 * lsb)
        result[f"{prefix}bin_sigma_pct"] = 100 * statistics.pstdev(dnl)
    for polarity in POLARITIES:
        offsets = [offset for (side, _), (_, offset) in edges.items() if side == polarity]
        result[f"{polarity}_offset_ps"] = statistics.mean(offsets)
        result[f"{polarity}_offset_sigma_ps"] = statistics.pstdev(offsets)
    return result


ORDER = ("dnl_lsb", "crossing_dnl_lsb", "lsb_ps", "rise_offset_ps", "fall_offset_ps", "rise_offset_sigma_ps",
         "fall_offset_sigma_ps", "alternation_lsb", "crossing_alternation_lsb", "bin_sigma_pct",
         "crossing_bin_sigma_pct")


def main(argv):
    if len(argv) < 2 and "SIGNOFF_DIR" not in os.environ:
        print("dnl_post: give a run log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 1
    log = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"reading {log}", file=sys.stderr)
    try:
        result = figures(*read_run(log.read_text(errors="replace")))
    except (OSError, RunError) as error:
        print(f"dnl_post: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
