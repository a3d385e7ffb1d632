#!/usr/bin/env python3
"""Fails a test log whose failed cases are not all listed misses, or that has no summary line."""
import pathlib
import re
import sys


def check(log_text, misses_text):
    misses = {line.split("#")[0].strip() for line in misses_text.splitlines()} - {""}
    failed = re.findall(r"(?m)^FAIL ([^:]+):", log_text)
    summary = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", log_text)
    problems = []
    if len(summary) != 1:
        problems.append("the log has no single 'N passed, N failed' line")
    elif int(summary[0][1]) != len(failed):
        problems.append(f"the summary counts {summary[0][1]} failures but {len(failed)} cases printed FAIL")
    problems += [f"case {name} failed and is not a listed miss" for name in failed if name not in misses]
    stale = sorted(misses - set(failed))
    return problems, [name for name in failed if name in misses], stale


def main(argv):
    log, misses = map(pathlib.Path, argv[1:3])
    try:
        problems, listed, stale = check(log.read_text(), misses.read_text())
    except OSError as error:
        print(f"check_misses: {error}")
        return 1
    for name in listed:
        print(f"listed miss: {name}")
    for name in stale:
        print(f"listed miss now passes, remove it from {misses}: {name}")
    for problem in problems:
        print(f"check_misses: {problem}")
    return 1 if problems or stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
