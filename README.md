# OLVA

OLVA (Open Low-Voltage Arrival) is a wire-delay calculator for timing work on low-voltage sky130 sensor chips. It computes the delay and slew of every node of an RC net with the h-gamma metric, and it characterises its own inverter drivers in ngspice, writing a small NLDM Liberty for them. The wire side reads SPEF, computes the first three moments at every node and fits the gamma distribution of h-gamma to each. The h-gamma tables, the crossing times, SDF and the reference solver are being built part by part, and `signoff/pending` lists every part that is not built yet.

## Set-up

You need Rust (cargo), ngspice, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which is installed on the team's machines. Two commands cover daily use:

| Command | What it does |
|---|---|
| `make demo` | characterises `olva_inv_svt` at `tt_025C_1v20` and prints its delay tables |
| `make check` | runs the tests, checks the generated nets against the technology LEF, characterises every cell at every corner afresh, runs `signoff run signoff/olva_1v8.toml`, prints `signoff/pending` and checks it |
| `make bench` | prints the throughput of the moment engines and how memory grows with the design |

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

## Nets

The project writes its own RC nets with `olva cases` (`make cases`). Each wire segment has a layer, a length and the layer's minimum width. Its resistance is RPERSQ times length over width, and its capacitance is length times (width times CPERSQDIST plus twice EDGECAPACITANCE), both read from the sky130_fd_sc_hd nominal technology LEF under `$PDK_ROOT` when the cases are written. A segment longer than 10 um is split into equal pi sections of at most 10 um, and each half section is its own capacitor. A via is one cut with the RESISTANCE of its cut layer. Cell pins are on li1, so a metal route reaches a pin through its via stack.

| Family | Shape |
|---|---|
| `single_pole` | one 10 um li1 resistor, its whole capacitance on the sink (k = n = 1) |
| `line_li1`, `line_met1` | 200 um of li1 and 1 mm of met1 to one sink |
| `fork_li1`, `fork_met1`, `fork_met2` | 20 um trunk, 10 um near branch, 200 um far branch |
| `bus50` | 1 mm met2 trunk with 50 taps to met1 branches of varied length |
| `clock188` | balanced tree of 188 leaves: met3 root, four met2 quadrants, met1 spines, li1 stubs |
| `ladder_met1`, `ladder_m1m2`, `grid_m1m2`, `ring_met1`, `ring_m1m2` | meshes on met1 and met2 with vias |
| `layers_m1m3`, `layers_fanout` | routes up to met3 and back through via stacks |
| `random_tree_s1_*`, `random_mesh_s1_*` | 200 trees and 200 meshes from seed 1 |
| `random_tree_s2_*`, `random_mesh_s2_*` | 100 trees and 100 meshes from seed 2 |

A random tree has 1 to 6 sinks, each reached by 1 to 3 segments from an existing node, on li1 (2 to 60 um) or met1 to met3 (2 to 150 um), log-uniform in length. A route keeps its layer for the next segment half the time. A random mesh is such a tree with 1 to 4 more segments between internal nodes. The nets have 2 to 678 nodes.

Every net is driven by `drv:Y` and loads `s1:A`, `s2:A` and so on, all `olva_inv_svt` (`*D`), with no `*L`. Beside each `NAME.spef` in `tests/cases/nets/` and `tests/cases/random/` is `NAME.src.toml`, which gives the layer, geometry, cited LEF statement and value of every resistor and capacitor, and `tests/cases/index.toml` lists every case. `olva cases check` (`make cases-check`) reads the LEF again and recomputes every element. An element that differs from its citation by more than 1e-6 relative, a SPEF element without an entry or an entry without an element fails the check, and the message names the case, the net and the element. `.gitignore` hides `.spef`, so new cases are added with `git add -f`.

## Wire delays

`olva net` writes the per-node report of every net in one or more SPEF files:

```
olva net tests/cases/nets/fork_li1.spef --lib lib/olva_1v8__tt_025C_1v80.lib --slew 50ps --out fork_li1.csv
```

Each sink's load is the input capacitance of its `*D` cell in the Liberty given with `--lib`, which is the Liberty of the corner you run. A `*L` that differs from it by more than 1% refuses the net. An output port has no cell, so its `*L` is its load, and a port without one refuses the net. The slew is taken between the kit header's slew thresholds, so 50 ps becomes a ramp of 83.3 ps from 0 to 100%. Without `--rd` the driver pin is the ideal source, and its row has moments of zero and no fit. With `--rd OHMS` an ideal ramp drives the driver pin through that resistance. `--driver CELL` names a driver cell, which must be in the Liberty. Its source model is not built yet, so it does not change the report.

| Column | Meaning |
|---|---|
| `net`, `node`, `kind`, `cell` | node name as in the SPEF; `driver`, `sink` or `internal`; the pin's `*D` cell |
| `m1_s`, `m2_s2`, `m3_s3` | moments of the transfer function from the source (m1 is minus the Elmore delay) |
| `mu_s`, `mu2_s2` | mean and variance of the normalised homogeneous response (h-gamma, Equation 23) |
| `k`, `n`, `lambda_per_s`, `l` | the gamma fit (h-gamma, Equations 25, 28 and 32); l is 0 for a step |
| `elmore_s` | Elmore estimate of the 50% delay |

The moments of a tree come from path tracing, two passes per order in linear time. A mesh takes the matrix solve G m_j = -C m_(j-1), with one dense LU factorisation up to 2,000 unknowns and a sparse Cholesky factorisation above, each followed by one step of iterative refinement. `--engine path` or `--engine matrix` forces one engine. Nets are read one at a time and solved in parallel chunks, so memory follows the largest net.

The reader accepts IEEE 1481 SPEF with `*NAME_MAP`, `*PORTS`, `*CONN` (`*P`, `*I`, `*D`, `*L`), `*CAP` and `*RES`. Coupling capacitors are grounded and counted. It refuses, with file, line and reason, a net with no driver or two, a resistance that is zero, negative or not finite, a negative capacitance, a node that no resistor reaches from the driver, a loop of zero resistance, inductors, reduced nets, min:typ:max triplets and an unknown unit. A fit quantity that is not finite and positive refuses the net with the node named. Nothing is written for a refused net, and `olva net` exits with status 2.

## Sign-off

`signoff/olva_1v8.toml` configures the sign-off of kind `models`. It includes the locked `signoff/olva_1v8.limits.toml`, which is copied from the project's lock folder and never edited. The run checks that OpenSTA and Yosys read the libraries, that each cell does in ngspice what its function says, that the tables agree with fresh ngspice runs on and between grid points (5% or 2 ps), that the kit cells' median error against the kit's tables is within the specification's limit, and that `lib/` equals the fresh build. Each planted fault is applied to a copy of the project and must make its check fail:

| Fault | Bug | Caught by |
|---|---|---|
| `lvt_pulldown_2l.patch` | pull-down length of `olva_inv_lvt` doubled | the arcs check |
| `n_mu_over_mu2.patch` | n computed as mu / mu2 | the single-pole invariant k = n = 1 |
| `l_sign.patch` | l formed with the wrong sign of m1 | the hand value l = 1 on `single_pole` at a ramp of RC |
| `kohm_as_ohm.patch` | one li1 resistor of `line_li1` in kilo-ohms written as ohms | `olva cases check line_li1`, naming the net and resistor |

`signoff/pending` is the one list of unmet figures. `olva pending signoff/pending` fails when a row waives an accuracy check (an `arcs`, `reference` or `spec` item) and accepts `olva:todo:` rows for parts not built yet, `olva:miss:` rows for h-gamma sinks that miss their class, and `NAME:liberty:.../present` rows for left-out cells and corners. `make check` runs it after the sign-off.

## Tests

`cargo test --release` runs the unit tests and the integration tests in `tests/`:

| Test | What it checks |
|---|---|
| `invariants.rs` | path tracing equals the dense and sparse matrix solves to 1e-9 on every tree in `tests/cases`; n and lambda are positive at every fitted node of every tree and mesh; `single_pole` gives k = n = 1 to 1e-12 and l = 1 at a ramp of RC; a wire-only run leaves the driver pin out of the fit |
| `moments.rs` | the engines against hand values of a two- and a three-section ladder and a single pole, against each other on random stiff trees and meshes and above the dense limit, and their refusals |
| `cases_index.rs` | every case in the index is tracked by git and every case file is listed; `olva cases` repeats the committed files byte for byte; the check passes, and fails on planted edits |
| `net_command.rs` | `olva net` on a two-section ladder against its hand moments, l through the kit thresholds, refused nets with status 2, and misspelt or missing arguments |
| `libraries.rs`, `second_simulation.rs` | the committed libraries and the second simulations of the drivers |

`tests/libraries.rs` reads the committed libraries and compares their thresholds, derate and units with the kit header and their nominal point with the corner. `tests/second_simulation.rs` compares, for `olva_inv_svt` at `tt_025C_1v80`, the input capacitance with the integral of the small-signal input capacitance over the swing, the leakage of each input state with the off-current of the lone off device, and the internal energy at the largest load with the load's C V^2.

## Layout

| Path | Contents |
|---|---|
| `src/cases/` | the technology LEF reader, the net families, their writers and `olva cases check` |
| `src/spef.rs` | the SPEF reader and the sink loads from the Liberty |
| `src/moments.rs` | path tracing and the matrix solves |
| `src/hgamma.rs` | the gamma fit |
| `src/report.rs` | the per-node report |
| `src/char/` | configuration, deck filling, the ngspice worker pool and log reading |
| `src/kit.rs` | the kit header, netlist and LEF look-ups |
| `src/liberty/` | the Liberty writer, and a reader of pin capacitances |
| `src/pending.rs` | the check of `signoff/pending` |
| `cells/` | transistor netlists of the own drivers |
| `decks/` | SPICE deck templates |
| `lib/` | committed Liberty samples |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/cases/` | test inputs that the project writes, the generated nets among them |
| `benches/moments.rs` | the moment engines' throughput, run by `make bench` |
| `tests/faults/` | planted faults, each applied to a copy by the sign-off faults check |
| `doc/design_review.rst` | the design review table |
