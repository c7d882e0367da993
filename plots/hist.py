#!/usr/bin/python3
# Delay error histograms of the h-gamma study

import argparse
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["copy", "rd_ohm", "input", "elmore_multiple", "method", "delay_error"]
METHODS = [("hgamma", "h-gamma"), ("elmore", "Elmore"), ("dominant_pole", "dominant pole")]
INPUTS = [0.0, 0.2, 1.0, 5.0]
LOW, HIGH, WIDTH = -50.0, 100.0, 2.0


def fail(message):
    print(f"hist.py: {message}", file=sys.stderr)
    sys.exit(1)


def read(path, select):
    """Delay errors in percent by method and input, from the study's error CSV."""
    errors = {(method, multiple): [] for method, _ in METHODS for multiple in INPUTS}
    try:
        handle = open(path, newline="")
    except OSError as error:
        fail(f"{path}: {error}")
    with handle:
        rows = csv.DictReader(handle)
        if rows.fieldnames is None:
            fail(f"{path}: the file is empty")
        missing = [name for name in COLUMNS if name not in rows.fieldnames]
        if missing:
            fail(f"{path}: no column {', '.join(missing)}")
        count = 0
        for row in rows:
            line = rows.line_num
            if None in row.values() or None in row:
                fail(f"{path}:{line}: the row has {len(row)} fields, not {len(rows.fieldnames)}")
            try:
                multiple = float(row["elmore_multiple"])
                error = float(row["delay_error"])
            except ValueError:
                fail(f"{path}:{line}: a number does not parse")
            if not (math.isfinite(multiple) and math.isfinite(error)):
                fail(f"{path}:{line}: a number is not finite")
            behind = row["rd_ohm"] != ""
            if (select == "wire" and row["copy"] != "as_read") or (select == "drivers" and not behind):
                continue
            key = (row["method"], multiple)
            if key in errors:
                errors[key].append(100.0 * error)
                count += 1
        if count == 0:
            fail(f"{path}: no row of the {select} nets")
    return errors


def statistics(values):
    """Count, mean magnitude, signed mean, standard deviation and the error of largest magnitude."""
    count = len(values)
    mean = sum(values) / count
    spread = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    largest = max(values, key=abs)
    return count, sum(abs(value) for value in values) / count, mean, spread, largest


def table(errors):
    """The figures of the paper's Table 2 for each input and method, as a Markdown table."""
    lines = [
        "| Input | Method | Points | Mean magnitude (%) | Signed mean (%) | Standard deviation (%) | Largest (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for multiple in INPUTS:
        name = "step" if multiple == 0.0 else f"ramp of {multiple:g} Elmore"
        for method, label in METHODS:
            values = errors[(method, multiple)]
            if not values:
                fail(f"no {label} row for the input {name}")
            count, magnitude, mean, spread, largest = statistics(values)
            lines.append(f"| {name} | {label} | {count} | {magnitude:.2f} | {mean:+.2f} | {spread:.2f} | {largest:+.2f} |")
    return "\n".join(lines)


def draw(errors, select, out):
    """One panel for each input, the three methods overlaid."""
    bins = [LOW + WIDTH * i for i in range(int((HIGH - LOW) / WIDTH) + 1)]
    figure, axes = plt.subplots(1, len(INPUTS), figsize=(16, 4), sharey=True)
    for axis, multiple in zip(axes, INPUTS):
        for method, label in METHODS:
            values = [min(max(value, LOW), HIGH) for value in errors[(method, multiple)]]
            axis.hist(values, bins=bins, histtype="step", linewidth=1.2, label=f"{label} ({len(values)})")
        axis.set_yscale("log")
        axis.set_title("step" if multiple == 0.0 else f"ramp of {multiple:g} Elmore delays")
        axis.set_xlabel("50% delay error against the own solver (%)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("sink points")
    axes[-1].legend(fontsize=8)
    nets = "wire-only nets as read" if select == "wire" else "nets behind the drivers' resistances"
    figure.suptitle(f"Delay errors on the {nets}; errors beyond {LOW:g}% and {HIGH:g}% are drawn in the end bins")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="Draw the delay error histograms of olva prove study")
    parser.add_argument("csv", help="errors.csv written by olva prove study")
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--select", choices=["wire", "drivers"], default="wire",
                        help="the wire-only nets as read, or the nets behind the drivers")
    args = parser.parse_args()
    errors = read(args.csv, args.select)
    print(table(errors))
    draw(errors, args.select, args.out)
    print(f"hist.py: wrote {args.out}")


if __name__ == "__main__":
    main()
