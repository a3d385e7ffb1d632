#!/usr/bin/env python3
"""Hits of a burst ended by the range timeout."""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from convert_post import HITS, RunError, read_run  # noqa: E402

STOPS = 2
ERROR_LIMIT_PS = 600
# Bit 2 of the logic's status reports fewer than four hits; the word is printed MSB first.
FEW_HITS_BIT = 2
STATUS = re.compile(r"cosim: status (\S*)")


def read_status(text):
    """The status word of each burst, as printed by the co-simulated logic."""
    words = []
    for found in STATUS.finditer(text):
        word = found[1]
        if not re.fullmatch(r"[01]{5}", word):
            raise RunError(f"unreadable status word {word!r}")
        words.append(int(word, 2))
    return words


def judge(text):
    """The burst's figures: valid hits, each stop's error, the few-hits bit and the verdict."""
    starts, stops, reports, dcs = read_run(text)
    words = read_status(text)
    if sorted(starts) != [0]:
        raise RunError(f"expected one burst, the run drove {len(starts)}")
    if len(reports) != 1 or len(words) != 1 or len(dcs) != 1:
        raise RunError("expected one report, one status word and one reference count")
    report, times = reports[0], stops.get(0, {})
    if sorted(times) != list(range(STOPS)):
        raise RunError(f"expected stops 0 to {STOPS - 1}, the run printed {sorted(times)}")
    if sorted(report) != list(range(HITS)):
        raise RunError(f"expected hits 0 to {HITS - 1}")

    # Check the two stops against their intervals
    errors = []
    for hit in range(STOPS):
        interval_ps = (times[hit] - starts[0]) * 1e12
        if interval_ps <= 0:
            raise RunError(f"stop {hit} does not follow the start")
        errors.append(report[hit]["result_ps"] - interval_ps if report[hit]["valid"] else None)

    # Check that the unused banks stayed empty and the status flags the short burst
    hits = sum(report[hit]["valid"] for hit in range(HITS))
    few_hits = (words[0] >> FEW_HITS_BIT) & 1
    empty = all(not report[hit]["strobe"] and not report[hit]["valid"] for hit in range(STOPS, HITS))
    good = (all(error is not None and abs(error) <= ERROR_LIMIT_PS for error in errors)
            and empty and few_hits == 1)
    return {"hits": hits, "errors": errors, "few_hits": few_hits, "dc": dcs[0], "ok": int(good)}


def main(argv):
    log = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"reading {log}", file=sys.stderr)
    try:
        burst = judge(log.read_text(errors="replace"))
    except (OSError, RunError) as error:
        print(f"timeout_post: {error}", file=sys.stderr)
        return 1
    print(f"hits = {burst['hits']}")
    print(f"dc = {burst['dc']}")
    for hit, error in enumerate(burst["errors"]):
        print(f"error_ps = {error:.1f}" if error is not None else f"hit {hit} is not valid and has no error")
    print(f"few_hits_status = {burst['few_hits']}")
    print(f"timeout_ok = {burst['ok']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
