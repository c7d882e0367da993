#!/usr/bin/env python3
# Driver playback document from the net playback's figures

import argparse
import pathlib
import re
import sys

CELLS = [
    "olva_inv_svt",
    "olva_inv_lvt",
    "olva_inv_hvt",
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__inv_2",
    "sky130_fd_sc_hd__inv_4",
]
CORNERS = ["tt_025C_1v80", "tt_025C_1v20"]
SOURCES = [("single", "single ramp"), ("two_slope", "two-slope ramp")]

INTRO = """\
<!-- Written by scripts/driver_doc.py from the net playback's figures ({run}); make playback renews it -->

# Driver model playback

The ramp-plus-resistance model of each driver is read by no other tool, so it is played back in
ngspice against the transistor netlist that it stands for. `olva prove driver` writes one deck
for each run from `decks/driver_net.sp`, in which every instance is either the cell's transistor
netlist or a fitted source (a PWL source and Rd) driving the same load.

## Lumped loads

At every corner the source is looked up at the geometric centre of every slew and load interval
of the grid, for both output edges, and drives a lumped capacitor of that load. The transistor
drives the same capacitor, and the 50% delay and the slew must agree within 5% or 2 ps. This
judges the fit and its interpolation between grid points, and it is a gate: `signoff run` runs
it for every cell at both corners of `olva_1v8` (the `lumped_*` benches).

## Nets

The nets are the named families under the load axis, the driver's own named cases in
`tests/cases/driver/` (the second review's case 2, 8 fF on the pin and 8 fF behind 15 kohm),
every tenth seed-1 random net (40) and every tenth seed-2 random net (20). Each is driven by every
cell whose `max_capacitance` covers it, at the smallest, middle and largest input slew of the
grid (0.01, 0.3 and 0.9 ns) and both output edges. Each sink's `*D` cell is a transistor instance
whose output carries one input of its own kind, as the Liberty's pin capacitance. The source and
the transistor drive the same net in ngspice, so only the source is judged, at the driver pin and
every sink, by 50% arrival and slew, against 5% or 2 ps.

Two sources are played back side by side on the named families and the seed-1 nets:

| Source | Definition |
|---|---|
| single ramp | the model's ramp and Rd, looked up at the load that draws the net's charge by the pin's 50% crossing |
| two-slope ramp | the same ramp up to half the swing, then at the slope of the model's ramp at the load that draws the net's charge between the pin's 50% and 80% crossings, behind the same Rd |

The one with the smaller worst error over the bound ships as the source of `olva net --driver`.
The seed-2 nets are read by neither choice and give the shipped source's figures. Each pin that
the shipped source misses stands in `signoff/pending` as
`olva:miss:driver/CELL/CORNER/NET/PIN/SLEWns/EDGE` with its errors, and the bench fails on a miss
that is not listed, on a listed error that has grown by more than 0.5 points or changed sign, on a
listed pin that passes and on a row that names no pin of the playback.

In this run the ngspice runs of the net playback took {minutes} minutes for the 12 cells and
corners, with {workers} ngspice workers each, and the own solver's charge match comes on top. That
is more than CI has on two cores, so `signoff run` does not run the net playback yet, and
`make playback` does. The lumped playback stays in CI.

## Figures

{shipped}

Figures of the named families and the seed-1 nets, each pin's arrival and slew counted as two
figures; the mean is that of the magnitude:

{table}

Figures of the shipped source on the seed-2 nets:

{seed2}

Worst points on the named families and the seed-1 nets:

{worst}
"""


def read(path):
    values, comments = {}, {}
    for line in path.read_text().splitlines():
        match = re.match(r"^# (\w+)_worst: (.*)$", line)
        if match:
            comments[match.group(1)] = match.group(2)
            continue
        match = re.match(r"^# the better source on the named and seed-1 nets: (\w+)$", line)
        if match:
            comments["better"] = match.group(1)
            continue
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values, comments


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="build/prove/driver")
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--workers", type=int, default=2, help="ngspice workers, where the figures do not say")
    arguments = parser.parse_args()

    table = [
        "| Cell | Corner | Source | Figures | Misses | Mean | Worst | Worst over bound |",
        "|---|---|---|---|---|---|---|---|",
    ]
    seed2 = [
        "| Cell | Corner | Figures | Misses | Mean | Worst | Listed rows |",
        "|---|---|---|---|---|---|---|",
    ]
    worst = []
    seconds = 0.0
    workers = arguments.workers
    worst_share = {name: 0.0 for name, _ in SOURCES}
    for corner in CORNERS:
        for cell in CELLS:
            path = arguments.folder / f"{cell}__{corner}" / "figures.txt"
            print(f"reading {path}", file=sys.stderr)
            if not path.exists():
                sys.exit(f"{path} is missing; run make playback")
            values, comments = read(path)
            seconds += values["ngspice_seconds"]
            workers = int(values.get("workers", arguments.workers))
            for name, label in SOURCES:
                if values.get(f"{name}_refused", 0) > 0:
                    count = int(values[f"{name}_refused"])
                    label = f"{label} ({count} stages refused)"
                share = values[f"{name}_worst_share"]
                worst_share[name] = max(worst_share[name], share)
                table.append(
                    f"| {cell} | {corner} | {label} | {int(values[f'{name}_figures'])} "
                    f"| {int(values[f'{name}_misses'])} | {values[f'{name}_mean_abs_error_pct']:.2f}% "
                    f"| {values[f'{name}_worst_error_pct']:+.1f}% | {share:.2f} |"
                )
                worst.append(f"- {cell} at {corner}, {label}: {comments[name]}")
            seed2.append(
                f"| {cell} | {corner} | {int(values['seed2_figures'])} | {int(values['seed2_misses'])} "
                f"| {values['seed2_mean_abs_error_pct']:.2f}% | {values['seed2_worst_error_pct']:+.1f}% "
                f"| {int(values['listed_misses'])} |"
            )
    shipped = min(SOURCES, key=lambda source: worst_share[source[0]])
    other = [source for source in SOURCES if source != shipped][0]
    summary = (
        f"The {shipped[1]} ships: its worst error over the bound on the named families and the "
        f"seed-1 nets is {worst_share[shipped[0]]:.2f} times the bound, against "
        f"{worst_share[other[0]]:.2f} for the {other[1]}."
    )
    print(
        INTRO.format(
            run=arguments.run,
            minutes=round(seconds / 60.0),
            workers=workers,
            shipped=summary,
            table="\n".join(table),
            seed2="\n".join(seed2),
            worst="\n".join(worst),
        ),
        end="",
    )


if __name__ == "__main__":
    main()
