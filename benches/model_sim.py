#!/usr/bin/env python3
"""Builds and runs the converter model (model/tdc_model_tb.sv) and reads its report."""
import math
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "tdc_ctrl.sv", ROOT / "model" / "tdc_core_model.sv", ROOT / "model" / "tdc_model_tb.sv"]
LOGIC_MK = ROOT / "mk" / "logic.mk"
HITS = 4

START = re.compile(r"^model: start (\d+) (\S+)$")
STOP = re.compile(r"^model: stop (\d+) (\d+) (\S+)$")
HIT = re.compile(r"^model: hit (\d+) strobe ([01]) valid ([01]) phase (-?\d+) lap (-?\d+) db (-?\d+) result_ps (-?\d+)$")
DC = re.compile(r"^model: dc (-?\d+)$")
TAP = re.compile(r"^model: tap0 (\d+) (\S+)$")
SUMMARY = re.compile(r"^model: bursts (\d+) reports (\d+)$")


class ModelError(Exception):
    pass


def logic_defines():
    """N_OFFSET and the tick codes that the co-simulated logic is built with, from mk/logic.mk."""
    values = {}
    for line in LOGIC_MK.read_text().splitlines():
        match = re.match(r"^(TDC_\w+)\s*\?=\s*(\d+)\s*$", line)
        if match:
            values[match[1]] = int(match[2])
    missing = {"TDC_N_OFFSET", "TDC_TICK_A", "TDC_TICK_B", "TDC_SETTLE"} - set(values)
    if missing:
        raise ModelError(f"mk/logic.mk does not set {', '.join(sorted(missing))}")
    return values


def build(folder, t_ref_ps, ripple_v=0.0, simulator="icarus"):
    """Compile the model testbench into folder; returns the command that runs it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    defines = {**logic_defines(), "TDC_T_REF_PS": t_ref_ps, "TDC_RIPPLE_V": repr(float(ripple_v))}
    flags = [f"-D{name}={value}" for name, value in defines.items()]
    print(f"model_sim: building the model with {simulator}, T_REF_PS {t_ref_ps}, ripple {ripple_v} V", flush=True)
    if simulator == "icarus":
        image = folder / "tdc_model_tb.vvp"
        command = ["iverilog", "-g2012", "-s", "tdc_model_tb", "-o", str(image), *flags, *map(str, SOURCES)]
        run = ["vvp", "-n", str(image)]
    elif simulator == "verilator":
        build_folder = folder / "verilator"
        command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "--top-module", "tdc_model_tb", "-Mdir", str(build_folder), "-o", "tdc_model_tb",
                   *flags, *map(str, SOURCES)]
        run = [str(build_folder / "tdc_model_tb")]
    else:
        raise ModelError(f"unknown simulator {simulator}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"{command[0]} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return run


def simulate(run, parameters, stimulus, first_rise_ns, reset_release_ns, log=None):
    """Run the model on a stimulus file; returns its output."""
    command = [*run, f"+tdc_params={parameters}", f"+stimulus={stimulus}",
               f"+first_rise={first_rise_ns}", f"+reset_release={reset_release_ns}"]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log:
        pathlib.Path(log).write_text(text)
    if result.returncode != 0 or "FATAL" in text or "fatal" in text.lower().split("model:")[0]:
        raise ModelError(f"the model run failed:\n{text[-3000:]}")
    return text


def write_stimulus(path, bursts):
    """Bursts as (start in ns or None for the next one after ready, [stop offsets in ns])."""
    lines = ["# converter model stimulus: start (ns, or next) and stop offsets (ns)"]
    for start, stops in bursts:
        lines.append(" ".join(["burst", "next" if start is None else f"{start:.4f}", *[f"{stop:.4f}" for stop in stops]]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"unreadable number in model line: {line!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"unreadable number in model line: {line!r}")
    return value


def read_report(text):
    """Each burst's start, stops, reference count and four hits, and the tap 0 crossings of the last run."""
    bursts, tap0, summary = [], {}, None
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith("model:"):
            continue
        if match := START.match(line):
            current = {"start": number(match[2], line), "stops": {}, "hits": {}, "dc": None}
            bursts.append(current)
            if int(match[1]) != len(bursts) - 1:
                raise ModelError(f"burst {match[1]} out of order")
        elif match := STOP.match(line):
            if current is None:
                raise ModelError(f"stop before any start: {line!r}")
            current["stops"][int(match[2])] = number(match[3], line) - current["start"]
        elif match := DC.match(line):
            if current is None or current["dc"] is not None:
                raise ModelError(f"reference count out of place: {line!r}")
            current["dc"] = int(match[1])
        elif match := HIT.match(line):
            hit, strobe, valid, phase, lap, db, result = map(int, match.groups())
            if current is None or hit in current["hits"]:
                raise ModelError(f"hit out of place: {line!r}")
            current["hits"][hit] = {"strobe": strobe, "valid": valid, "db": db, "result_ps": result}
        elif match := TAP.match(line):
            tap0[int(match[1])] = number(match[2], line)
        elif match := SUMMARY.match(line):
            summary = (int(match[1]), int(match[2]))
        elif not line.startswith("model: status"):
            raise ModelError(f"unreadable model line: {line!r}")
    if summary is None:
        raise ModelError("the model run did not finish its report")
    if summary[0] != len(bursts) or summary[1] != len(bursts):
        raise ModelError(f"{summary[0]} bursts driven, {summary[1]} reported, {len(bursts)} read")
    for index, burst in enumerate(bursts):
        if sorted(burst["hits"]) != list(range(HITS)) or burst["dc"] is None:
            raise ModelError(f"burst {index} has no whole report")
    return bursts, [tap0[index] for index in sorted(tap0)]
