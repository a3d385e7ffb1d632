#!/usr/bin/env python3
"""Plots the LSB, rearm time and interval error per corner from a sign-off run's values.csv into doc/corners.png."""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def worst(rows, name, key=lambda value: value):
    """The value of row `name` at each corner that is largest by `key`."""
    values = {}
    for row in rows:
        if row["row"] == name:
            value = float(row["value"])
            corner = row["where"]
            if corner not in values or key(value) > key(values[corner]):
                values[corner] = value
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise SystemExit(f"plot_results: no {name} value at {', '.join(missing)}")
    return [values[corner] for corner in CORNERS]


def main(argv):
    source = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff/tdc/spec/values.csv")
    print(f"reading {source}")
    with source.open() as stream:
        rows = list(csv.DictReader(stream))
    figure, (left, right, errors) = plt.subplots(1, 3, figsize=(11, 3.2))
    left.bar(CORNERS, worst(rows, "lsb"), color="tab:blue")
    left.axhline(200, color="tab:red", linestyle="--", label="limit 200 ps")
    left.set_ylabel("LSB (ps)")
    left.legend(loc="upper left", fontsize=8)
    right.bar(CORNERS, worst(rows, "rearm"), color="tab:green")
    right.axhline(24.8, color="tab:red", linestyle="--", label="limit 24.8 ns")
    right.set_ylabel("rearm, worst placement (ns)")
    right.legend(loc="upper left", fontsize=8)
    errors.bar(CORNERS, worst(rows, "interval_error", key=abs), color="tab:purple")
    for bound in (600, -600):
        errors.axhline(bound, color="tab:red", linestyle="--")
    errors.set_ylabel("interval error, largest of four (ps)")
    figure.suptitle("Extracted ring, other blocks from their schematics, signoff run of signoff/tdc.toml", fontsize=9)
    figure.tight_layout()
    target = pathlib.Path("doc/corners.png")
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
