# OLVA

OLVA (Open Low-Voltage Arrival) is a wire-delay calculator for timing work on low-voltage sky130 sensor chips. It computes the delay and slew of every node of an RC net with the h-gamma metric, and it characterises its own inverter drivers in ngspice, writing a small NLDM Liberty for them. The wire side (SPEF reading, moments, the h-gamma tables, SDF and the per-node report) is being built part by part, and `signoff/pending` lists every part that is not built yet.

## Set-up

You need Rust (cargo), ngspice, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which is installed on the team's machines. Two commands cover daily use:

| Command | What it does |
|---|---|
| `make demo` | characterises `olva_inv_svt` at `tt_025C_1v20` and prints its delay tables |
| `make check` | runs the tests, characterises every cell at every corner afresh, runs `signoff run signoff/olva_1v8.toml`, prints `signoff/pending` and checks it |

`signoff` is the project's sign-off. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Drivers

The 1.8 V library `olva_1v8` holds the project's own inverters and three kit inverters. Each own cell is a subcircuit in `cells/` with the ports A, Y, VPWR, VGND, VPB and VNB. The kit cells are simulated from the kit's own SPICE netlist, which is the netlist that the sign-off tool simulates for them.

| Cell | Pull-down | Pull-up | W/L (um) n, p |
|---|---|---|---|
| `olva_inv_svt` | nfet_01v8 | pfet_01v8 | 1.0/0.15, 2.0/0.15 |
| `olva_inv_lvt` | nfet_01v8_lvt | pfet_01v8 | 1.0/0.15, 2.0/0.15 |
| `olva_inv_hvt` | nfet_01v8 | pfet_01v8_hvt | 1.0/0.15, 2.0/0.15 |
| `sky130_fd_sc_hd__inv_1`, `__inv_2`, `__inv_4` | kit netlist | kit netlist | kit netlist |

The corners come from the locked limits file `signoff/olva_1v8.limits.toml`: `tt_025C_1v80` (nominal) and `tt_025C_1v20` (the sensor chips' reduced supply). The kit ships no Liberty at 1.2 V, so the sign-off reference check compares the kit cells with the kit's tables at `tt_025C_1v80` only.

## Characterisation

`olva char [CONFIG]` reads the library's cells and corners from its sign-off configuration (default `signoff/olva_1v8.toml`) and fills the deck templates in `decks/`:

| Deck | Measures |
|---|---|
| `delay.sp` | delay and transition for 8 input slews by 8 loads, both output edges, and the internal energy of each edge from the instance's own supply |
| `pincap.sp` | input capacitance, rise and fall, as the charge drawn from the input source over a full swing divided by the swing |
| `leakage.sp` | supply current with A low and A high, from an operating point |
| `pincap_ac.sp` | small-signal input capacitance over the input swing, used by the tests as a second simulation |

One deck holds every point of one cell and corner, as independent instances, because loading the sky130 models takes several seconds and each transient is short. Every run has its own folder under `build/runs/`, with a `.spiceinit` that sets one thread and a fixed seed, and the runs share the machine's cores through one worker pool (`OLVA_JOBS` sets its size). A run whose log reports an error, or whose measurement is missing or not finite, fails the characterisation with the deck and point named. No value is substituted. An output that has not settled to within 1% of the rail before the next edge fails in the same way.

Thresholds, slew derate and units are read at run time from the header of the sky130_fd_sc_hd `tt_025C_1v80` Liberty file and written back unchanged. A table slew s is a straight input ramp whose full swing takes s times the derate divided by the share of the swing between the slew thresholds, so 0.06 ns becomes a 0.1 ns ramp with the kit's 20% and 80% thresholds. The nominal point, `operating_conditions` and `voltage_map` are the corner's. Internal energy is the supply charge times VDD over the edge, less leakage over the window, and less the load's C V^2 on a rising output, so `rise_power` plus `fall_power` is the energy that the cell itself dissipates in one cycle.

The grid is:

| Axis | Points |
|---|---|
| input slew (ns) | 0.01, 0.03, 0.07, 0.15, 0.3, 0.5, 0.7, 0.9 |
| load (pF) | 0.0005, 0.0012, 0.0025, 0.005, 0.01, 0.02, 0.04, 0.08 |

The tables are read between grid points, so each axis has eight points rather than seven. With seven, the fall delay of the kit's inv_1, inv_4 and of `olva_inv_hvt` at 1.8 V missed 5% or 2 ps at the centre of grid cells with slow inputs (0.55 to 0.9 ns), where the fall delay bends most. These centres were simulated in a separate ngspice run for this choice, which is not part of the project.

## Libraries

`make lib` writes `build/lib/olva_1v8__CORNER.lib`, and `make samples` copies them to `lib/`, where they are committed. Each file begins with a comment that names its generator and the run that made it. The sign-off `rebuilt` check compares `lib/` with the fresh build. A cell or corner whose model misses the sign-off arcs check is left out of the written library and listed in `signoff/pending` as `olva_1v8:liberty:CELL/CORNER/present` with its measured error. `olva char` reads those rows and leaves the cell out.

## Sign-off

`signoff/olva_1v8.toml` configures the sign-off of kind `models`. It includes the locked `signoff/olva_1v8.limits.toml`, which is copied from the project's lock folder and never edited. The run checks that OpenSTA and Yosys read the libraries, that each cell does in ngspice what its function says, that the tables agree with fresh ngspice runs on and between grid points (5% or 2 ps), that the kit cells' median error against the kit's tables is within the specification's limit, and that `lib/` equals the fresh build. The planted fault `tests/faults/lvt_pulldown_2l.patch` doubles the pull-down length of `olva_inv_lvt` in a copy of the project and must make the arcs check fail.

`signoff/pending` is the one list of unmet figures. `olva pending signoff/pending` fails when a row waives an accuracy check (an `arcs`, `reference` or `spec` item) and accepts `olva:todo:` rows for parts not built yet, `olva:miss:` rows for h-gamma sinks that miss their class, and `NAME:liberty:.../present` rows for left-out cells and corners. `make check` runs it after the sign-off.

## Tests

`cargo test --release` runs the unit tests, `tests/libraries.rs` and `tests/second_simulation.rs`. `tests/libraries.rs` reads the committed libraries and compares their thresholds, derate and units with the kit header and their nominal point with the corner. `tests/second_simulation.rs` compares, for `olva_inv_svt` at `tt_025C_1v80`, the input capacitance with the integral of the small-signal input capacitance over the swing, the leakage of each input state with the off-current of the lone off device, and the internal energy at the largest load with the load's C V^2.

## Layout

| Path | Contents |
|---|---|
| `src/char/` | configuration, deck filling, the ngspice worker pool and log reading |
| `src/kit.rs` | the kit header, netlist and LEF look-ups |
| `src/liberty/` | the Liberty writer |
| `src/pending.rs` | the check of `signoff/pending` |
| `cells/` | transistor netlists of the own drivers |
| `decks/` | SPICE deck templates |
| `lib/` | committed Liberty samples |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/cases/` | test inputs that the project writes |
| `tests/faults/` | planted faults, each applied to a copy by the sign-off faults check |
| `doc/design_review.rst` | the design review table |
