#!/usr/bin/env python3
"""Path offset, acceptance threshold and stops ahead of the start, from an early bench run."""
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import bank_word  # noqa: E402
from model_sim import ModelError, logic_defines  # noqa: E402

QUARTERS = 4
# A pre-start stop followed by a real one passes when the real one decodes within this of its time:
# the path offset that the path_offset row allows after N_OFFSET (1 LSB) and the code that the
# truncation of a single stop can take. The offset itself is judged by path_offset.
PRESTART_LIMIT_LSB = 2.0
RECORD = re.compile(r"^early\s+(\w+)\s+(\w+)\s+(\S+)\s*$", re.M)
SEARCH = re.compile(r"^search(\d+)$")
CAPTURE_FIELDS = ("start", "stop", "latch")
PRESTART_FIELDS = CAPTURE_FIELDS + ("lead", "lead_latch", "holdoff")


class RunError(Exception):
    pass


def read_records(text):
    """Every line 'early LABEL NAME VALUE' as numbers, by label and name."""
    records = {}
    for label, name, value in RECORD.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise RunError(f"unreadable value in line: early {label} {name} {value}") from None
        if not math.isfinite(number):
            raise RunError(f"unreadable value in line: early {label} {name} {value}")
        if name in records.setdefault(label, {}):
            raise RunError(f"early {label} {name} printed twice")
        records[label][name] = number
    return records


def fields(records, label, names):
    found = records.get(label, {})
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"early {label}: {', '.join(missing)} missing")
    return found


def threshold(searches, supply):
    """Midpoint and width of the tightest bracket of the stop offsets, rejected below and accepted above."""
    if not searches:
        raise RunError("the run printed no search step")
    accepted = [offset for offset, latch in searches if latch > supply / 2]
    rejected = [offset for offset, latch in searches if latch <= supply / 2]
    if not accepted or not rejected:
        raise RunError("the search does not bracket the threshold: "
                       f"{len(accepted)} stops accepted and {len(rejected)} rejected")
    low, high = max(rejected), min(accepted)
    if low >= high:
        raise RunError(f"the search does not bracket the threshold: a stop at {low * 1e9:+.3f} ns was "
                       f"rejected and one at {high * 1e9:+.3f} ns accepted")
    return (low + high) / 2, high - low


def judge(text, defines):
    """Figures of one early bench run."""
    text = text.replace("\r", "\n")
    records = read_records(text)
    ring = fields(records, "ring", ("supply", "lsb"))
    supply, lsb = ring["supply"], ring["lsb"]
    if supply <= 0 or lsb <= 0:
        raise RunError(f"supply {supply} V and LSB {lsb} s must be positive")
    words = bank_word.read_words(text, supply)
    ticks = {"n_offset": defines["TDC_N_OFFSET"], "tick_a": defines["TDC_TICK_A"],
             "tick_b": defines["TDC_TICK_B"], "settle": defines["TDC_SETTLE"]}

    def capture(label, names=CAPTURE_FIELDS):
        found = fields(records, label, names)
        if label not in words:
            raise RunError(f"word {label} missing")
        return found, bank_word.decode(words[label], **ticks)

    # Decode the four quarter-code stops
    errors, early_stop = [], None
    for quarter in range(QUARTERS):
        found, decoded = capture(f"offset{quarter}")
        if found["latch"] <= supply / 2:
            raise RunError(f"offset stop {quarter} was not accepted")
        interval = (found["stop"] - found["start"]) / lsb
        errors.append(decoded["code"] - interval)
        if quarter == 0:
            early_stop = decoded
        print(f"early_post: offset stop {quarter}, {interval:.3f} codes after the start, code {decoded['code']}",
              file=sys.stderr)
    offset_codes = sum(errors) / QUARTERS + 0.5

    # Check that the shorter runs read their words after the capture had settled
    if "settled0" not in words:
        raise RunError("word settled0 missing")
    if words["settled0"] != words["offset0"]:
        raise RunError("the word of offset stop 0 changed after the settle time of the shorter runs")

    # Judge the stop ahead of the start and the one after it
    found, decoded = capture("prestart", PRESTART_FIELDS)
    lead_accepted = found["lead_latch"] > supply / 2
    holdoff = found["holdoff"] > supply / 2
    error = decoded["db"] + 0.5 - (found["stop"] - found["start"]) / lsb
    prestart_ok = (not lead_accepted and not holdoff and found["latch"] > supply / 2
                   and abs(error) <= PRESTART_LIMIT_LSB)
    before_ok = not lead_accepted or decoded["db"] < 0

    # Find the threshold from every stop whose latch was read
    searches = []
    for label, found_search in records.items():
        if SEARCH.match(label):
            step = fields(records, label, ("offset", "latch"))
            searches.append((step["offset"], step["latch"]))
    middle, width = threshold(searches, supply)

    return {"lsb_ps": lsb * 1e12,
            "accepted": int(records["offset0"]["latch"] > supply / 2),
            "early_stop_db": early_stop["db"],
            "offset_codes": offset_codes,
            "offset_residual_lsb": offset_codes - defines["TDC_N_OFFSET"],
            "n_offset": defines["TDC_N_OFFSET"],
            "lead_accepted": int(lead_accepted),
            "lead_holdoff": int(holdoff),
            "prestart_db": decoded["db"],
            "prestart_error_lsb": error,
            "prestart_ok": int(prestart_ok),
            "before_ok": int(before_ok),
            "threshold_ns": middle * 1e9,
            "threshold_bracket_ps": width * 1e12,
            "search_runs": len(searches)}


def main(argv):
    log = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"early_post: reading {log}", file=sys.stderr)
    try:
        figures = judge(log.read_text(errors="replace"), logic_defines())
    except (OSError, ModelError, RunError, bank_word.WordError) as error:
        print(f"early_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
