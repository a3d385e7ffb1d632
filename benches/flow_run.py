#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on tdc_ctrl from synthesis to detailed route (flow/config.mk), times the
routed logic at the slow (hot and cold) and at the fast Liberty corner apart, with its extracted
parasitics and a 5 % derate, and prints the worst setup and hold slack and the route violations.

As a signoff command bench it works in $SIGNOFF_DIR, by hand in build/flow (make flow)."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from flow_reports import ReportError, route_violations, worst_slack  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "tdc_ctrl"
PLATFORM = "sky130hd"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# The flow's slow and fast corners (flow/config.mk), and the slow one at -40 C too: at 1.6 V the kit's
# cells are slower cold on some paths (the reset's recovery, by 1.2 ns)
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
           "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
STAGE = re.compile(r"^Running (\S+)\.tcl, stage (\S+)$")


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", flush=True)


def tool_path(name):
    value = os.environ.get(name)
    if not value or not pathlib.Path(value).is_dir():
        raise FlowError(f"${name} does not name a folder")
    return pathlib.Path(value)


def run(command, log, env, stage_lines=False):
    """Run a command with its output in a log, printing the flow's stages as they start."""
    start = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=env, cwd=ROOT)
        for line in process.stdout:
            out.write(line)
            match = STAGE.match(line.strip()) if stage_lines else None
            if match:
                progress(f"  {match[2]} ({time.monotonic() - start:.0f} s)")
        status = process.wait()
    if status != 0:
        tail = log.read_text().splitlines()[-15:]
        raise FlowError(f"{command[0]} ended with status {status}; last lines of {log}:\n" + "\n".join(tail))
    return time.monotonic() - start


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"unreadable report {path}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, help="threads of each OpenROAD step (default nproc, at most 4)")
    args = parser.parse_args()

    out = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    cores = args.cores or min(len(os.sched_getaffinity(0)), 4)
    flow_home = tool_path("FLOW_HOME")
    pdk_root = tool_path("PDK_ROOT")
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs where TERM is unset and TMPDIR is long. A calling make's flags and variables
    # (make flow, make sim CORNER=...) stay out of the flow's make.
    env = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(pdk_root), FLOW_HOME=str(flow_home))
    for name in ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL"):
        env.pop(name, None)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    started = time.monotonic()
    progress(f"synthesis to detailed route in {work}, {cores} threads")
    seconds = run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
                   f"NUM_CORES={cores}", "route"], out / "flow.log", env, stage_lines=True)
    progress(f"routed in {seconds:.0f} s")

    odb = results / "5_route.odb"
    if not odb.is_file():
        raise FlowError(f"the flow left no {odb}")
    stat = read_report(reports / "synth_stat.txt")
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells$", stat, re.M)
    if cells:
        progress(f"synthesis gave {cells[1]} cells")

    progress("extracting the routed parasitics")
    spef = out / f"{DESIGN}.spef"
    openroad = ["openroad", "-no_init", "-no_splash", "-exit", "-threads"]
    run(openroad + [str(cores), str(FLOW / "extract.tcl")], out / "extract.log",
        dict(env, FLOW_ODB=str(odb), FLOW_RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
             FLOW_SPEF=str(spef)))
    if not spef.is_file():
        raise FlowError(f"the extraction left no {spef}")

    # One session for each corner, side by side, so that each holds one Liberty corner alone
    sessions = {}
    for corner, lib in CORNERS.items():
        progress(f"timing at the {corner} corner ({lib})")
        log = out / f"timing_{corner}.log"
        corner_env = dict(env, FLOW_LIB=str(pdk_root / LIBRARY / lib), FLOW_ODB=str(odb),
                          FLOW_SDC=str(FLOW / f"{DESIGN}.sdc"), FLOW_SPEF=str(spef))
        handle = open(log, "w")
        sessions[corner] = (subprocess.Popen(openroad + ["1", str(FLOW / "time_corner.tcl")],
                                             stdout=handle, stderr=subprocess.STDOUT, env=corner_env, cwd=ROOT),
                            handle, log)
    for corner, (process, handle, log) in sessions.items():
        status = process.wait()
        handle.close()
        if status != 0:
            raise FlowError(f"timing at the {corner} corner ended with status {status} (see {log})")

    try:
        setup, hold, slacks = worst_slack({corner: read_report(log) for corner, (_, _, log) in sessions.items()})
        violations = route_violations(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.log"))
    except ReportError as error:
        raise FlowError(str(error)) from None
    for corner, slack in slacks.items():
        progress(f"{corner}: worst setup slack {slack['max']:.4f} ns, worst hold slack {slack['min']:.4f} ns")
    progress(f"done in {time.monotonic() - started:.0f} s")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
