#!/usr/bin/env python3
"""Interval errors of a converter run, from the co-simulated logic's report and the bench's stimulus times."""
import math
import os
import pathlib
import re
import sys

HITS = 4
STIMULUS = re.compile(r"^stimulus (start|stop) (\d+)(?: (\d+))? (\S+)$")
HIT = re.compile(r"^cosim: hit (\d+) strobe ([01]) valid ([01]) phase (-?\d+) lap (-?\d+) db (-?\d+) result_ps (-?\d+)$")
DC = re.compile(r"^cosim: dc (-?\d+)$")


class RunError(Exception):
    pass


def read_run(text):
    """Stimulus times per burst and the logic's report per burst, in the order printed."""
    starts, stops, reports, dcs = {}, {}, [], []
    for number, raw in enumerate(re.split(r"[\r\n]", text), 1):
        # ngspice's progress lines end in a carriage return, so a report can follow one on the same line.
        found = re.search(r"cosim:|stimulus ", raw)
        line = raw[found.start():].strip() if found else raw.strip()
        if line.startswith("stimulus"):
            match = STIMULUS.match(line)
            if not match:
                raise RunError(f"line {number}: unreadable stimulus line: {line!r}")
            kind, burst, index, value = match.groups()
            try:
                seconds = float(value)
            except ValueError:
                raise RunError(f"line {number}: {value!r} is not a time") from None
            if not math.isfinite(seconds):
                raise RunError(f"line {number}: {value!r} is not a time")
            if kind == "start":
                starts[int(burst)] = seconds
            else:
                if index is None:
                    raise RunError(f"line {number}: a stop needs its index")
                stops.setdefault(int(burst), {})[int(index)] = seconds
        elif line.startswith("cosim: hit"):
            match = HIT.match(line)
            if not match:
                raise RunError(f"line {number}: unreadable hit line: {line!r}")
            hit, strobe, valid, phase, lap, db, result = map(int, match.groups())
            if not reports or hit in reports[-1]:
                reports.append({})
            reports[-1][hit] = {"strobe": strobe, "valid": valid, "db": db, "result_ps": result}
        elif line.startswith("cosim: dc"):
            match = DC.match(line)
            if not match:
                raise RunError(f"line {number}: unreadable dc line: {line!r}")
            dcs.append(int(match[1]))
    return starts, stops, reports, dcs


def interval_errors(text):
    """For each burst: the number of valid hits and each hit's error in ps (None where the hit is not valid)."""
    starts, stops, reports, dcs = read_run(text)
    if not starts:
        raise RunError("the run printed no stimulus times")
    if sorted(starts) != list(range(len(starts))):
        raise RunError(f"bursts {sorted(starts)} are not numbered from 0")
    if len(reports) != len(starts):
        raise RunError(f"{len(starts)} bursts were driven but the logic reported {len(reports)}")
    if len(dcs) != len(starts):
        raise RunError(f"{len(starts)} bursts were driven but the logic reported {len(dcs)} reference counts")
    bursts = []
    for burst, report in enumerate(reports):
        times = stops.get(burst, {})
        if sorted(times) != list(range(HITS)) or sorted(report) != list(range(HITS)):
            raise RunError(f"burst {burst}: expected stops and hits 0 to {HITS - 1}")
        errors = []
        for hit in range(HITS):
            interval_ps = (times[hit] - starts[burst]) * 1e12
            if interval_ps <= 0:
                raise RunError(f"burst {burst}: stop {hit} does not follow the start")
            errors.append(report[hit]["result_ps"] - interval_ps if report[hit]["valid"] else None)
        bursts.append({"hits": sum(report[hit]["valid"] for hit in range(HITS)), "errors": errors,
                       "results": [report[hit]["result_ps"] for hit in range(HITS)],
                       "valid": [report[hit]["valid"] for hit in range(HITS)],
                       "db": [report[hit]["db"] for hit in range(HITS)], "dc": dcs[burst],
                       "start_s": starts[burst], "stops_s": [times[hit] for hit in range(HITS)]})
    return bursts


def print_figures(bursts):
    for burst in bursts:
        print(f"hits = {burst['hits']}")
        print(f"dc = {burst['dc']}")
        for hit, result in enumerate(burst["results"]):
            print(f"result_ps = {result}")
        for hit, (error, db) in enumerate(zip(burst["errors"], burst["db"])):
            print(f"db = {db}")
            # An invalid hit has no result, so it gives no error figure; the hits figure counts it.
            print(f"error_ps = {error:.1f}" if error is not None else f"hit {hit} is not valid and has no error")


def main(argv):
    log = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"reading {log}", file=sys.stderr)
    try:
        bursts = interval_errors(log.read_text(errors="replace"))
    except (OSError, RunError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1
    print_figures(bursts)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
