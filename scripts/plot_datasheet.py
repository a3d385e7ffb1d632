#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tdc.limits.toml"
VALUES = ROOT / "build" / "signoff" / "tdc" / "spec" / "values.csv"
HEADER = ["row", "where", "value", "unit", "netlist"]
PLOTS = ["lsb_power", "interval_errors", "inl", "dnl"]
TRANSISTORS = "extracted ring, other blocks from their schematics"
MODEL = "real-number model"
STOPS_NS = [10, 38, 66, 95]
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
INL_HEADER = "time_ns,inl_lsb"
INL_RANGE_NS = 1000.0
# A curve must reach within 1 ns of both ends of the range, about 9 codes at the slowest corner,
# so that a model run cut short is not drawn as if it covered the range.
INL_END_NS = 1.0
DPI = 90


class PlotError(Exception):
    pass


def number(text, place):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{place}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{place}: {text!r} is not a finite number")
    return value


def shown(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def worst_magnitude(values):
    return max(values, key=lambda value: (abs(value), value))


# Specification rows and corners
def read_limits(path=LIMITS):
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    corners = [corner["name"] for corner in config["corner"]]
    rows = {row["name"]: row for row in config["spec"]}
    for row in rows.values():
        row.setdefault("corners", corners)
    return corners, rows


# Values of a sign-off run
def read_values(path):
    """Each row's values as (where, value) pairs, in the order of the file"""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    # Read with csv, since signoff quotes a place that holds a comma
    records = list(csv.reader(lines))
    if not records or records[0] != HEADER:
        raise PlotError(f"{path}: the first line is not {','.join(HEADER)}")
    values = {}
    for line_number, fields in enumerate(records[1:], 2):
        if len(fields) != len(HEADER):
            raise PlotError(f"{path}, line {line_number}: {len(fields)} fields where the header has {len(HEADER)}")
        row, where, text = fields[:3]
        values.setdefault(row, []).append((where, number(text, f"{path}, line {line_number}")))
    return values


def at_corners(values, row, corners):
    found = {corner: [] for corner in corners}
    for where, value in values.get(row, []):
        if where in found:
            found[where].append(value)
    missing = [corner for corner in corners if not found[corner]]
    if missing:
        raise PlotError(f"row {row} has no value at {', '.join(missing)}")
    return found


def largest_at_corners(values, row, corners):
    return {corner: max(found) for corner, found in at_corners(values, row, corners).items()}


def logged_errors(values_path, corners):
    """The convert bench's error_ps lines at each corner, in the order of the stops, where its logs lie
    beside values.csv; values.csv keeps equal values of one row and corner only once."""
    found = {}
    for corner in corners:
        log = pathlib.Path(values_path).parent / "convert" / corner / "command.log"
        if not log.exists():
            return None
        errors = [number(line.split("=", 1)[1].strip(), str(log)) for line in log.read_text().splitlines()
                  if line.startswith("error_ps = ")]
        if len(errors) != len(STOPS_NS):
            raise PlotError(f"{log} holds {len(errors)} error_ps lines, not {len(STOPS_NS)}")
        found[corner] = errors
    return found


def interval_errors(values, corners, values_path=None):
    logged = logged_errors(values_path, corners) if values_path else None
    if logged is not None:
        return logged
    found = at_corners(values, "interval_error", corners)
    for corner, errors in found.items():
        if len(errors) != len(STOPS_NS):
            raise PlotError(f"row interval_error has {len(errors)} values at {corner}, not {len(STOPS_NS)}")
    return found


def worst_per_sample(values, row, corner, count):
    found = {}
    for where, value in values.get(row, []):
        match = SAMPLE.match(where)
        if match and match[1] == corner:
            found.setdefault(int(match[2]), []).append(value)
    if len(found) != count:
        raise PlotError(f"row {row} has {len(found)} samples at {corner}, not {count}")
    return {sample: worst_magnitude(found[sample]) for sample in sorted(found)}


# INL curves of the model bench
def inl_path(values_path, corner):
    return pathlib.Path(values_path).parent / "model" / corner / "inl.csv"


def read_inl(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].strip() != INL_HEADER:
        raise PlotError(f"{path}: the first line is not {INL_HEADER}")
    times, errors = [], []
    for line_number, line in enumerate(lines[1:], 2):
        place = f"{path}, line {line_number}"
        fields = line.split(",")
        if len(fields) != 2:
            raise PlotError(f"{place}: {len(fields)} fields, not 2")
        time, error = number(fields[0], place), number(fields[1], place)
        if times and time <= times[-1]:
            raise PlotError(f"{place}: {time} ns does not follow {times[-1]} ns")
        times.append(time)
        errors.append(error)
    if len(times) < 2 or times[0] > INL_END_NS or times[-1] < INL_RANGE_NS - INL_END_NS:
        span = f"{times[0]} to {times[-1]} ns" if times else "no transitions"
        raise PlotError(f"{path}: {span} does not cover 0 to {INL_RANGE_NS:g} ns")
    return times, errors


# Gather everything before any plot is drawn
def collect(values_path, plots, limits=None):
    corners, rows = limits or read_limits()
    print(f"reading {values_path}")
    values = read_values(values_path)
    data = {}
    if "lsb_power" in plots:
        data["lsb"] = largest_at_corners(values, "lsb", rows["lsb"]["corners"])
        data["power"] = largest_at_corners(values, "power", rows["power"]["corners"])
        print("lsb: " + ", ".join(f"{value:g} ps at {corner}" for corner, value in data["lsb"].items()))
        print("power: " + ", ".join(f"{value:g} uW at {corner}" for corner, value in data["power"].items()))
    if "interval_errors" in plots:
        data["interval_error"] = interval_errors(values, rows["interval_error"]["corners"], values_path)
        for corner, errors in data["interval_error"].items():
            print(f"interval_error at {corner}: " + ", ".join(f"{error:+g}" for error in errors) + " ps")
    if "dnl" in plots:
        row = rows["dnl"]
        data["dnl"] = worst_per_sample(values, "dnl", row["corners"][0], row["samples"])
        print(f"dnl: {len(data['dnl'])} samples at {row['corners'][0]}, worst {max(data['dnl'].values()):g} LSB")
    if "inl" in plots:
        data["inl"] = {}
        for corner in rows["inl"]["corners"]:
            path = inl_path(values_path, corner)
            print(f"reading {path}")
            data["inl"][corner] = read_inl(path)
            times, errors = data["inl"][corner]
            print(f"inl at {corner}: {len(times)} transitions, largest {worst_magnitude(errors):+g} LSB")
    return rows, data


# Plots
def draw_lsb_power(rows, data, run, source):
    figure, (lsb_axes, power_axes) = plt.subplots(1, 2, figsize=(8, 3.4), gridspec_kw={"width_ratios": [3, 1]})
    corners = list(data["lsb"])
    lsb_limit = rows["lsb"]["max"]
    bars = lsb_axes.bar(corners, list(data["lsb"].values()), width=0.6, color="tab:blue")
    lsb_axes.bar_label(bars, fmt="%.1f", label_type="center", color="white", fontsize=8)
    lsb_axes.axhline(lsb_limit, color="tab:red", linestyle="--", label=f"limit {lsb_limit:g} ps")
    stretch = rows["lsb_typical"]
    for corner in stretch["corners"]:
        place = corners.index(corner)
        lsb_axes.hlines(stretch["max"], place - 0.4, place + 0.4, color="tab:orange", linestyle=":",
                        label=f"stretch {stretch['max']:g} ps at {corner}")
    lsb_axes.set_ylim(0, 1.4 * max(lsb_limit, *data["lsb"].values()))
    lsb_axes.set_ylabel("LSB, mean stage delay (ps)")
    lsb_axes.legend(loc="upper left", fontsize=8)

    power_limit = rows["power"]["max"]
    bars = power_axes.bar(list(data["power"]), list(data["power"].values()), width=0.5, color="tab:green")
    power_axes.bar_label(bars, fmt="%.1f", label_type="center", color="white", fontsize=8)
    power_axes.axhline(power_limit, color="tab:red", linestyle="--", label=f"limit {power_limit:g} uW")
    power_axes.set_xlim(-0.75, 0.75)
    power_axes.set_ylim(0, 1.4 * max(power_limit, *data["power"].values()))
    power_axes.set_ylabel("supply power while converting (uW)")
    power_axes.legend(loc="upper left", fontsize=8)

    title = "LSB at each corner and supply power at tt"
    return figure, title, f"{run}, {source}"


def draw_interval_errors(rows, data, run, source):
    figure, axes = plt.subplots(figsize=(8, 3.4))
    errors = data["interval_error"]
    markers = ["o", "s", "^", "D", "v", "P"]
    for place, (corner, values) in enumerate(errors.items()):
        shift = (place - (len(errors) - 1) / 2) * 1.2
        axes.plot([stop + shift for stop in STOPS_NS], values, marker=markers[place % len(markers)],
                  linestyle="none", label=corner)
    row = rows["interval_error"]
    for bound in (row["min"], row["max"]):
        axes.axhline(bound, color="tab:red", linestyle="--")
    axes.axhline(0, color="grey", linewidth=0.5)
    worst_corner, worst_stop = max(((corner, stop) for corner in errors for stop in range(len(STOPS_NS))),
                                   key=lambda pair: abs(errors[pair[0]][pair[1]]))
    worst = errors[worst_corner][worst_stop]
    axes.text(0.01, 0.93, f"limit {row['min']:g} to {row['max']:g} ps, largest {worst:+.0f} ps "
              f"({worst_corner}, {STOPS_NS[worst_stop]} ns)", transform=axes.transAxes, fontsize=8)
    bound = 1.4 * max(abs(row["min"]), abs(row["max"]))
    axes.set_ylim(-bound, bound)
    axes.set_xticks(STOPS_NS)
    axes.set_xlabel("stop after the start (ns)")
    axes.set_ylabel("interval error (ps)")
    axes.legend(loc="lower right", ncol=len(errors), fontsize=8)
    title = "Error of each of the four intervals at each corner"
    return figure, title, f"{run}, {source}"


def draw_inl(rows, data, run, source):
    figure, axes = plt.subplots(figsize=(8, 3.4))
    limit = rows["inl"]["max"]
    worst = 0.0
    for corner, (times, errors) in data["inl"].items():
        axes.plot(times, errors, linewidth=0.8, label=corner)
        worst = max(worst, max(abs(error) for error in errors))
    for bound in (-limit, limit):
        axes.axhline(bound, color="tab:red", linestyle="--")
    axes.text(0.01, 0.93, f"limit {limit:g} LSB in magnitude, largest {worst:.2f} LSB", transform=axes.transAxes,
              fontsize=8)
    axes.set_xlim(0, INL_RANGE_NS)
    bound = 1.4 * max(limit, worst)
    axes.set_ylim(-bound, bound)
    axes.set_xlabel("time from the start (ns)")
    axes.set_ylabel("INL (LSB)")
    axes.legend(loc="lower right", ncol=len(data["inl"]), fontsize=8)
    title = f"INL over 0 to {INL_RANGE_NS:g} ns at each corner"
    return figure, title, f"{run}, {MODEL}"


def draw_dnl(rows, data, run, source):
    figure, axes = plt.subplots(figsize=(8, 3.4))
    row = rows["dnl"]
    limit = row["max"]
    samples = list(data["dnl"])
    values = list(data["dnl"].values())
    colours = ["tab:red" if value > limit else "tab:blue" for value in values]
    axes.bar(range(len(samples)), values, color=colours)
    axes.axhline(limit, color="tab:red", linestyle="--")
    over = sum(value > limit for value in values)
    axes.text(0.01, 0.93, f"limit {limit:g} LSB, worst {max(values):.3f} LSB, {over} of {len(values)} samples over",
              transform=axes.transAxes, fontsize=8)
    axes.set_xticks(range(len(samples)), [str(sample) for sample in samples], fontsize=7)
    axes.set_ylim(0, 1.25 * max(limit, *values))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("worst DNL of the sample (LSB)")
    title = f"Worst DNL of each mismatch sample at {row['corners'][0]}"
    return figure, title, f"{run}, {source}"


DRAW = {"lsb_power": draw_lsb_power, "interval_errors": draw_interval_errors, "inl": draw_inl, "dnl": draw_dnl}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the values of a sign-off run.")
    parser.add_argument("values", nargs="?", type=pathlib.Path, default=VALUES, help="spec/values.csv of the run")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=PLOTS)
    parser.add_argument("--run", help="the run named in each title, by default the values file")
    parser.add_argument("--source", default=TRANSISTORS, help="what the transistor figures were simulated on")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    run = args.run or f"signoff run, {shown(args.values)}"

    # Read every input first, so that a bad one leaves no plot drawn
    try:
        rows, data = collect(args.values, args.plots)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    # Draw and save each plot
    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.plots:
        figure, title, origin = DRAW[name](rows, data, run, args.source)
        figure.suptitle(f"{title}\n{origin}", fontsize=9)
        figure.tight_layout()
        target = args.out / f"{name}.png"
        note = f"Generated by scripts/plot_datasheet.py from {shown(args.values)}. Drawn from: {origin}."
        figure.savefig(target, dpi=DPI, metadata={"Software": "scripts/plot_datasheet.py with matplotlib",
                                                  "Title": title, "Description": note})
        plt.close(figure)
        print(f"wrote {shown(target)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
