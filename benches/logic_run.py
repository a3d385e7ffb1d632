#!/usr/bin/env python3
"""Logic bench: the control logic's self-checking testbench around the converter model, and its reset
test, both in Icarus."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "logic" / "uniform.params"
LOGIC = [ROOT / "rtl" / "tdc_ctrl.sv", ROOT / "model" / "tdc_core_model.sv"]
BENCH = [ROOT / "tests" / "logic" / "tdc_core_harness.sv", ROOT / "tests" / "logic" / "tdc_ctrl_tb.sv"]
RESET = [ROOT / "tests" / "logic" / "tdc_reset_tb.sv"]
SUMMARY = re.compile(r"(?m)^(\d+) passed, (\d+) failed$")
FAILED = re.compile(r"(?m)^FAIL ([^:]+):")
RESET_LINE = re.compile(r"(?m)^reset test: (\d+) unknown output bits in (\d+) samples, ready (\S+)$")


class LogError(Exception):
    pass


def bench_failures(text):
    """Failed checks of the testbench, from its summary line, which must agree with its FAIL lines."""
    summary = SUMMARY.findall(text)
    if len(summary) != 1:
        raise LogError("the testbench log has no single 'N passed, N failed' line")
    passed, failed = map(int, summary[0])
    names = FAILED.findall(text)
    if failed != len(names):
        raise LogError(f"the summary counts {failed} failures but {len(names)} checks printed FAIL")
    if passed + failed == 0:
        raise LogError("the testbench ran no check")
    return passed, failed, names


def reset_unknowns(text):
    """Unknown output bits of the reset test; a run that never armed again is no result."""
    found = RESET_LINE.findall(text)
    if len(found) != 1:
        raise LogError("the reset test log has no single result line")
    unknowns, samples, ready = found[0]
    if int(samples) == 0:
        raise LogError("the reset test took no sample")
    if ready != "1":
        raise LogError(f"the logic did not arm after the reset (ready {ready})")
    return int(unknowns)


def simulate(top, sources, folder):
    image = folder / f"{top}.vvp"
    print(f"logic_run: compiling {top}", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogError(f"iverilog failed on {top}:\n{build.stdout}{build.stderr}")
    print(f"logic_run: running {top}", flush=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+tdc_params={PARAMETERS}"], capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / f"{top}.log").write_text(text)
    if run.returncode != 0:
        raise LogError(f"vvp exited with {run.returncode} on {top}")
    return text


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        passed, failed, names = bench_failures(simulate("tdc_ctrl_tb", LOGIC + BENCH, folder))
        unknowns = reset_unknowns(simulate("tdc_reset_tb", LOGIC + RESET, folder))
    except (OSError, LogError) as error:
        print(f"logic_run: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"logic_run: failed check {name}")
    print(f"logic_run: {passed} checks passed, {failed} failed; {unknowns} unknown output bits after reset")
    print(f"failures = {failed}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
