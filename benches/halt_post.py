#!/usr/bin/env python3
"""Captures of a stop stepped across the halt edge."""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import bank_word  # noqa: E402
from model_sim import ModelError, logic_defines  # noqa: E402

# The deck steps the stop this many grid points either side of the last accepted one.
HALF_SWEEP = 10
# A stop whose strobe latch is clocked while the halt takes its data low resolves late by part of a
# stage, so its capture may read one code later than the free-running run, or one code off where a
# unit sits on its decision. A lost lap or a stopped ring is a whole lap or many codes short.
CODE_TOLERANCE = 1

NUMBER = r"(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
LINES = {
    "supply": re.compile(rf"^supply {NUMBER}$"),
    "step": re.compile(rf"^step {NUMBER} {NUMBER} {NUMBER}$"),
    "ring_stop": re.compile(rf"^ring_stop {NUMBER} {NUMBER}$"),
    "margin": re.compile(rf"^margin {NUMBER} {NUMBER}$"),
    "reference": re.compile(rf"^reference {NUMBER} {NUMBER}$"),
    "bisection": re.compile(rf"^bisection {NUMBER} {NUMBER}$"),
}


class RunError(Exception):
    pass


def integer(text, line):
    value = float(text)
    if value != int(value):
        raise RunError(f"expected a whole number in {line!r}")
    return int(value)


def flag(text, line):
    value = integer(text, line)
    if value not in (0, 1):
        raise RunError(f"expected 0 or 1 in {line!r}")
    return value


def read_run(text):
    """Steps, ring-stop codes, margins, references, bisection result and words of a run log."""
    run = {"supply": None, "bisection": None, "steps": {}, "ring_stop": {}, "margin": {}, "reference": {}}
    for raw in text.splitlines():
        line = raw.strip()
        key = line.split(" ", 1)[0]
        if key not in LINES:
            continue
        match = LINES[key].match(line)
        if not match:
            raise RunError(f"unreadable line: {line!r}")
        values = match.groups()
        if key == "supply":
            run["supply"] = float(values[0])
        elif key == "bisection":
            if run["bisection"] is not None:
                raise RunError("bisection printed twice")
            run["bisection"] = (flag(values[0], line), integer(values[1], line))
        else:
            step = integer(values[0], line)
            table = run["steps" if key == "step" else key]
            if step in table:
                raise RunError(f"{key} of step {step} printed twice")
            if key == "step":
                table[step] = (float(values[1]), flag(values[2], line))
            elif key == "ring_stop":
                table[step] = integer(values[1], line)
            elif key == "margin":
                table[step] = float(values[1])
            else:
                table[step] = flag(values[1], line)
    if run["supply"] is None or run["bisection"] is None:
        raise RunError("the run printed no supply or no bisection result")
    try:
        run["words"] = bank_word.read_words(text, run["supply"])
    except bank_word.WordError as error:
        raise RunError(str(error)) from None
    return run


def judge(run, defines):
    """Verdict of every step of the sweep and the bench's figures."""
    bracketed, last = run["bisection"]
    if not bracketed:
        raise RunError("the bisection did not bracket the last accepted stop")
    sweep = range(last - HALF_SWEEP, last + HALF_SWEEP + 1)
    missing = [step for step in sweep if step not in run["steps"]]
    if missing:
        raise RunError(f"steps {missing} of the sweep were not run")
    if not run["steps"][last][1] or run["steps"][last + 1][1]:
        raise RunError(f"steps {last} and {last + 1} do not match the bisection")
    ticks = {"n_offset": defines["TDC_N_OFFSET"], "tick_a": defines["TDC_TICK_A"],
             "tick_b": defines["TDC_TICK_B"], "settle": defines["TDC_SETTLE"]}

    # Compare each accepted capture with its free-running reference
    failing, accepted, shifts = [], [], []
    differing = 0
    for step in sweep:
        lead_ps, taken = run["steps"][step]
        if not taken:
            continue
        accepted.append(step)
        halted, free = run["words"].get(f"h{step}"), run["words"].get(f"f{step}")
        if halted is None or step not in run["ring_stop"] or step not in run["margin"]:
            raise RunError(f"accepted step {step} has no word, ring-stop code or margin")
        if run["reference"].get(step) != 1 or free is None:
            raise RunError(f"step {step} has no accepted free-running reference")
        try:
            code = bank_word.decode(halted, **ticks)["code"]
            free_code = bank_word.decode(free, **ticks)["code"]
        except bank_word.WordError as error:
            raise RunError(f"step {step}: {error}") from None
        shifts.append(code - free_code)
        if halted != free:
            differing += 1
        if abs(code - free_code) > CODE_TOLERANCE and code < run["ring_stop"][step]:
            bits = [bit for bit, (one, other) in enumerate(zip(halted, free)) if one != other]
            failing.append({"step": step, "lead_ps": lead_ps, "code": code, "free_code": free_code,
                            "stop_code": run["ring_stop"][step], "bits": bits})

    latest = max(accepted)
    return {"steps": len(sweep), "accepted": len(accepted), "failing": failing,
            "last_lead_ps": run["steps"][latest][0], "last_margin_ps": run["margin"][latest],
            "least_shift": min(shifts), "greatest_shift": max(shifts), "differing": differing,
            "ok": int(not failing)}


def main(argv):
    log = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"reading {log}", file=sys.stderr)
    try:
        result = judge(read_run(log.read_text(errors="replace")), logic_defines())
    except (OSError, RunError, ModelError) as error:
        print(f"halt_post: {error}", file=sys.stderr)
        return 1
    for fail in result["failing"]:
        print(f"step {fail['step']}, {fail['lead_ps']:.1f} ps ahead of the halt: bits {fail['bits']} differ from "
              f"the free-running word (code {fail['free_code']}), and it decodes to code {fail['code']}, more "
              f"than {CODE_TOLERANCE} code off and below the ring-stop code {fail['stop_code']}")
    print(f"steps = {result['steps']}")
    print(f"accepted_steps = {result['accepted']}")
    print(f"failing_steps = {len(result['failing'])}")
    print(f"last_lead_ps = {result['last_lead_ps']:.1f}")
    print(f"last_margin_ps = {result['last_margin_ps']:.1f}")
    print(f"least_code_shift = {result['least_shift']}")
    print(f"greatest_code_shift = {result['greatest_shift']}")
    print(f"words_not_equal = {result['differing']}")
    print(f"capture_ok = {result['ok']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
