# OLVA

OLVA (Open Low-Voltage Arrival) is a wire-delay calculator for timing work on low-voltage sky130 sensor chips. It computes the delay and slew of every node of an RC net with the h-gamma metric, and it characterises its own inverter drivers in ngspice, writing a small NLDM Liberty for them. The wire side reads SPEF, computes the first three moments at every node, fits the gamma distribution of h-gamma to each and looks the threshold crossings up in tables that the build solves. Its own transient solver gives the exact crossings of an RC net as a reference, and is held against ngspice, and the h-gamma study holds the method against that solver with the Elmore and dominant-pole delays as baselines. By default OLVA applies h-gamma only inside the region of (k, l) where the study found it within 4%, and times every other net with the own solver. Each driver also has a ramp-plus-resistance model, fitted from the same ngspice runs, that `olva net --driver` joins to the net at the load that draws the net's charge. The model is played back in ngspice against the transistor netlists it stands for. SDF is being built part by part, and `signoff/pending` lists every part that is not built yet.

## Quick start

Build OLVA with `cargo build --release`. The first build fetches the crates from crates.io, compiles them and solves the h-gamma tables, which took 4 min 52 s on two cores in a run on this machine on 2026-12-20 (`taskset -c 0,1 cargo build --release` with an empty cargo home and target folder). Later builds take seconds. The binary is `target/release/olva`, and with `$PDK_ROOT` naming the folder of the process kits this times a committed net under a 50 ps input:

```
$ target/release/olva net tests/cases/nets/fork_li1.spef --lib lib/olva_1v8__tt_025C_1v80.lib --slew 50ps
net       pin    cell          route   delay (ps)  slew (ps)  Elmore (ps)  dominant pole (ps)
fork_li1  drv:Y  olva_inv_svt  source       0.000     50.000        0.000               0.000
fork_li1  s1:A   olva_inv_svt  exact       21.205     61.732       43.613              36.317
fork_li1  s2:A   olva_inv_svt  exact      175.778    260.051      229.411             160.276
```

Wire delays below explains the columns and the options.

## Set-up

You need Rust (cargo), ngspice, the sky130A kit under `$PDK_ROOT`, Debian's `python3-matplotlib` for the histograms (run by `/usr/bin/python3`), and the sign-off command `signoff`, which is installed on the team's machines. These commands cover daily use:

| Command | What it does |
|---|---|
| `make demo` | prints the wire delays and slews of the committed case `fork_li1` under a 50 ps input |
| `make demo-char` | characterises `olva_inv_svt` at `tt_025C_1v20` and prints its delay tables |
| `make check` | runs the tests, checks the generated nets against the technology LEF, characterises every cell of both libraries at every corner afresh, runs `signoff run` on `signoff/olva_1v8.toml` and `signoff/olva_5v0.toml`, prints `signoff/pending` and checks it |
| `make study` | runs the h-gamma study with its dense sweep of l (see h-gamma accuracy) |
| `make region` | runs the study's dense sweep and writes the validated region to `src/validity.rs` (see Validated region and default mode) |
| `make histograms` | draws the delay error histograms of `doc/figures/` from the study's error file and prints their statistics |
| `make bench` | prints the throughput of the moment engines, how memory grows with the design, where sparse Cholesky starts to beat dense LU, the time of the own solver over ngspice's, the time per node of h-gamma over Elmore, and the time per node of the exact route over h-gamma |

`signoff` is the project's sign-off. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Drivers

Two libraries hold the project's own inverters, and the 1.8 V library also holds three kit inverters. Each own cell is a subcircuit in `cells/` with the ports A, Y, VPWR, VGND, VPB and VNB. The kit cells are simulated from the kit's own SPICE netlist, which is the netlist that the sign-off tool simulates for them.

| Library | Cell | Pull-down | Pull-up | W/L (um) n, p |
|---|---|---|---|---|
| `olva_1v8` | `olva_inv_svt` | nfet_01v8 | pfet_01v8 | 1.0/0.15, 2.0/0.15 |
| `olva_1v8` | `olva_inv_lvt` | nfet_01v8_lvt | pfet_01v8 | 1.0/0.15, 2.0/0.15 |
| `olva_1v8` | `olva_inv_hvt` | nfet_01v8 | pfet_01v8_hvt | 1.0/0.15, 2.0/0.15 |
| `olva_1v8` | `sky130_fd_sc_hd__inv_1`, `__inv_2`, `__inv_4` | kit netlist | kit netlist | kit netlist |
| `olva_5v0` | `olva_inv_5v` | nfet_g5v0d10v5 | pfet_g5v0d10v5 | 2.0/0.5, 4.0/0.5 |

The corners come from the locked limits files `signoff/olva_1v8.limits.toml` and `signoff/olva_5v0.limits.toml`, which are copied byte for byte from the project's lock folder and never edited:

| Library | Nominal corner | Reduced corner |
|---|---|---|
| `olva_1v8` | `tt_025C_1v80` | `tt_025C_1v20` |
| `olva_5v0` | `tt_025C_5v00` | `tt_025C_3v30` |

The reduced supplies are those of the low-voltage sensor chips. The kit ships no Liberty at 1.2 V, 3.3 V or 5.0 V, so the sign-off reference check compares the kit cells with the kit's tables at `tt_025C_1v80` only, and it has nothing to compare in `olva_5v0`.

## Characterisation

`olva char [CONFIG]` reads a library's cells and corners from its sign-off configuration (default `signoff/olva_1v8.toml`) and fills the deck template `decks/char.sp`. One run of that deck measures everything of one cell and corner, so the sky130 models, which take several seconds to load, load once:

| Block of `decks/char.sp` | Measures |
|---|---|
| `delay` | delay and transition at every table point, both output edges, the internal energy of each edge from the instance's own supply, and the times of 20%, 50% and 80% of each output swing after the input's delay threshold, which the driver model is fitted to |
| `pincap` | input capacitance, rise and fall, as the charge drawn from the input source over a full swing divided by the swing, at one table point with its own shorter edges |
| `leakage` | supply current with A low and A high, from an operating point run before the transient in the same deck |

`decks/pincap_ac.sp` measures the small-signal input capacitance over the input swing, and the tests use it as a second simulation.

Every instance in the deck is independent, with its own input, supply and load. The table points are grouped by slew band and by settling time (see below), and a group with more than 256 device-points (devices in the cell times table points) is split over several runs, so that no run holds the worker pool up. The first run that settles for as long as the pin capacitance point also holds that point and the leakage. In `olva_1v8` the input slews up to 0.9 ns form one band and the slower ones another, because a window long enough for a 40 ns input ramp would hold every fast point as long. The fast band keeps a largest time step of 2 ps, and the slow band takes a 200th of its fastest input ramp (9 to 13 ps). At 1.2 V, 10 ps moved no delay or slew of `olva_inv_svt` by more than 0.03 of 5% or 2 ps against 2 ps, and the run took a third of the time. A two-device cell of `olva_1v8` takes eight to ten runs at each corner (two bands, each with loads up to 20 fF, up to 80 fF, 0.16 and 0.32 pF, and 0.64 pF), and the kit's inv_4 (8 devices) ten and fourteen. The runs start longest first. Every run has its own folder under `build/runs/`, with a `.spiceinit` that sets one thread and a fixed seed, and the runs share the machine's cores through one worker pool (`OLVA_JOBS` sets its size). `olva char` prints each finished run as its count out of the runs planned, with the time it took, and on a terminal a bar shows the same count.

A run whose log reports an error (a failed operating point, an aborted transient, a failed measurement), or whose measurement is missing or not finite, fails the characterisation with the deck and point named. No value is substituted. An output that has not settled to within 1% of the rail before the next edge fails in the same way.

Thresholds, slew derate and units are read at run time from the header of the sky130_fd_sc_hd `tt_025C_1v80` Liberty file and written back unchanged. A table slew s is a straight input ramp whose full swing takes s times the derate divided by the share of the swing between the slew thresholds, so 0.06 ns becomes a 0.1 ns ramp with the kit's 20% and 80% thresholds. The nominal point, `operating_conditions` and `voltage_map` are the corner's. Internal energy is the supply charge times VDD over the edge, less leakage over the window, and less the load's C V^2 on a rising output, so `rise_power` plus `fall_power` is the energy that the cell itself dissipates in one cycle.

The grids belong to each library, corner and cell (`src/char/mod.rs`, `axes`), and every Liberty table carries its cell's own `index_1` and `index_2`. Every cell of `olva_1v8` has these points at both corners:

| Library | Axis | Points |
|---|---|---|
| `olva_1v8` | input slew (ns) | 0.01, 0.03, 0.07, 0.15, 0.3, 0.5, 0.7, 0.9, then the cell's slow points below |
| `olva_1v8` | load (pF) | 0.0005, 0.0012, 0.0025, 0.005, 0.01, 0.02, 0.04, 0.08, the cell's added light loads below, then 0.16, 0.32, 0.64 |
| `olva_5v0` | input slew (ns) | 0.03, 0.07, 0.15, 0.3, 0.6, 1.0, 1.4, 1.9, 2.5, 3.0 |
| `olva_5v0` | load (pF) | 0.001, 0.0025, 0.005, 0.0075, 0.01, 0.014, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64 |

The slow points and added light loads of `olva_1v8` are:

| Corner | Cell | Slews past 0.9 ns (ns) | Added light loads (fF) | Grid |
|---|---|---|---|---|
| `tt_025C_1v80` | `olva_inv_svt` | 1.51, 2.55, 3.03, 4.28, 5.09, 6.05, 7 | 3.5, 7.1, 12 | 15 by 14 |
| `tt_025C_1v80` | `olva_inv_lvt` | 1.07, 1.51, 1.8, 2.14, 2.55, 3.03, 3.6, 4.28, 5.09, 6.05, 7 | 7.1, 14, 24, 28, 34, 48, 57 | 19 by 18 |
| `tt_025C_1v80` | `olva_inv_hvt` | 1.07, 1.51, 1.8, 2.14, 2.55, 3.03, 3.6, 4.28, 5.09, 6.05, 7 | 3.5, 7.1, 12, 14, 17, 28, 48 | 19 by 18 |
| `tt_025C_1v80` | `sky130_fd_sc_hd__inv_1` | 1.27, 1.51, 1.8, 2.14, 2.55, 3.03, 3.6, 4.28, 5.09, 6.05, 7 | 1.7, 3.5, 6, 7.1, 8.4, 12, 14, 24 | 19 by 19 |
| `tt_025C_1v80` | `sky130_fd_sc_hd__inv_2` | 1.07, 1.51, 1.8, 2.14, 2.55, 3.03, 3.6, 4.28, 5.09, 6.05, 7 | 3.5, 7.1, 12, 14, 17, 24, 28, 48 | 19 by 19 |
| `tt_025C_1v80` | `sky130_fd_sc_hd__inv_4` | 1.07, 1.51, 1.8, 2.14, 2.55, 3.03, 3.6, 4.28, 5.09, 6.05, 7 | 7.1, 14, 24, 28, 34, 48, 57 | 19 by 18 |
| `tt_025C_1v20` | `olva_inv_svt` | 1.27, 2.14, 2.55, 5.09, 7.2, 12.1, 14.4, 24 | none | 16 by 11 |
| `tt_025C_1v20` | `olva_inv_lvt` | 1.51, 2.55, 4.28, 6.05, 8.56, 10.2, 12.1, 13.2, 14.4, 17.1, 18.7, 20.4, 22.1, 24 | 0.6, 0.71, 0.85, 1, 1.4, 1.55, 1.7, 1.85, 2, 3, 6 | 22 by 22 |
| `tt_025C_1v20` | `olva_inv_hvt` | 1.27, 2.14, 3.03, 5.09, 7.2, 12.1, 14.4, 24 | none | 16 by 11 |
| `tt_025C_1v20` | `sky130_fd_sc_hd__inv_1` | 1.27, 2.14, 3.03, 5.09, 7.2, 12.1, 17.1, 24 | none | 16 by 11 |
| `tt_025C_1v20` | `sky130_fd_sc_hd__inv_2` | 1.27, 2.14, 3.03, 5.09, 7.2, 12.1, 17.1, 24 | none | 16 by 11 |
| `tt_025C_1v20` | `sky130_fd_sc_hd__inv_4` | 1.07, 2.14, 2.55, 5.09, 7.2, 12.1, 17.1, 24 | none | 16 by 11 |

Each slew axis of `olva_1v8` ends at the slowest output slew that a cell of the library gives within its `max_capacitance`, so that the next cell on such a net is timed inside its tables. The slowest is the kit's inv_1, rising into 0.64 pF: 6.79 ns with a 7 ns input at `tt_025C_1v80`, and 22.86 ns at `tt_025C_1v20`. The axes therefore end at 7 ns and 24 ns. Each input pin's `max_transition` is its cell's last slew, so OpenSTA reports a slower input as a slew violation instead of extrapolating the tables. The `slew_range` bench of sign-off holds both (see Sign-off).

The tables are read between grid points, so each axis has points added where the check between points needs them. Up to 0.9 ns the slew axis has eight points rather than seven, and the first eight loads were chosen the same way. With seven, the fall delay of the kit's inv_1, inv_4 and of `olva_inv_hvt` at 1.8 V missed 5% or 2 ps at the centre of grid cells with slow inputs (0.55 to 0.9 ns), where the fall delay bends most. These centres were simulated in a separate ngspice run for this choice, which is not part of the project.

Past 0.9 ns the falling delay of every cell crosses zero at light loads, because the output starts to fall before the input's 50% crossing. There the 2 ps floor governs while the delay moves by tens of picoseconds from one load point to the next, so the grid needs many more points than at fast inputs. Each cell's slow points were chosen on a dense characterisation of the slow band, with slews a fourth of an octave apart from 0.9 ns to the axis end and 30 loads from 0.5 to 80 fF besides the heavy ones (a run of `olva char` with those axes on 2026-12-21, not part of the project). Starting from the last slew and the eight light loads, the slew or load that most reduced the interpolation error at the dense points between grid points was added, one at a time, until no such point was above 0.7 of 5% or 2 ps. Between two neighbouring points of the dense run there was nothing to check, so the lumped playback at every interval centre decides. It found `olva_inv_lvt` at 1.2 V at 1.23 of the bound (a falling delay of 12.85 ps against 15.30 ps at 18.7 ns and 1.54 fF), and the slews 13.2, 18.7 and 22.1 ns and the loads 0.71, 1.55 and 1.85 fF were added there. The same search over all six cells at once, on an earlier dense run that took the kit's inv_2 and inv_4 as its inv_1 at half and a quarter of the load, gave 18 slews by 25 loads at 1.8 V and 20 by 18 at 1.2 V. The grids per cell have 32% fewer points, because the delay crosses zero at a load that scales with each cell's strength.

The `olva_5v0` grid is chosen for the 5 V cell's own delays and loads. Its load axis runs from 1 fF, a tenth of the cell's input capacitance (10.4 fF at 5 V), to 0.64 pF, the heaviest load that the project's drivers serve. Its slew axis runs to 3.0 ns, past the cell's own slowest output slew into 0.64 pF (2.68 ns, rising, at 3.3 V with a 3.0 ns input), and starts at 0.03 ns, just under the fastest edge that the cell gives into one input of its own kind (32 ps, falling, at 5 V with a 0.03 ns input and 10 fF). Below 0.03 ns the tables are extrapolated.

Candidate grids were checked at the centre of every grid cell, where bilinear interpolation of the grid's tables was compared with a run of `olva char` whose axes were the centres, as the sign-off check between points compares (a separate ngspice run of both corners on 2026-12-20, not part of the project). The candidates started at 0.01 ns:

| Candidate | Worst centre, share of 5% or 2 ps | Where |
|---|---|---|
| 9 slews from 0.01 to 2.0 ns, 10 loads (no 7.5 fF) | 0.97 | `cell_fall` at 3.3 V, 1.75 ns and 7.5 fF |
| 10 slews from 0.01 to 2.5 ns, 10 loads (no 7.5 fF) | 1.03, a miss | `cell_fall` at 3.3 V, 2.2 ns and 7.5 fF: 13.4 ps against 15.5 ps |
| 10 slews from 0.01 to 2.5 ns, 11 loads | 0.78 | `rise_transition` at 3.3 V, 0.11 ns and 3.75 fF |
| the grid above: the last candidate without 0.01 ns, from the same run | 0.78 | the same centre |

At slow inputs and light loads the falling delay bends most, because the output starts to fall before the input's 50% crossing (down to -99 ps at 2.5 ns and 1 fF at 3.3 V), so the load point at 7.5 fF is added there. The 14 fF point came with the 3.0 ns slew: without it the lumped playback at 3.3 V missed at the centre of 2.5 to 3.0 ns and 10 to 20 fF (1.04 of the bound, a falling delay of 62.4 ps against 65.8 ps).

The slew axis first started at 0.01 ns, as in `olva_1v8`. At that slew the sign-off arcs check could not simulate the 5 V pair: one of its decks at 5 V (a rising input of 0.01 ns into 1 fF) ran for more than six minutes, and one at 3.3 V (a falling input of 0.01 ns into 1 fF) stopped with "Timestep too small" at the pull-down's body node, where a fast falling input pulls the output 0.46 V below ground through the gate-drain capacitance. A separate ngspice run of decks built like the sign-off's, with its models, options and straight input ramp (2026-12-20, not part of the project), found 10 of 32 points at 0.01 and 0.02 ns with loads from 1 to 10 fF that did not finish within 90 s (8 at 0.01 ns at both corners, 2 at 0.02 ns at 5 V, 9 of them with a falling input), and found that the one it tried further (5 V, 0.02 ns, 2.5 fF, falling input) finishes when the sign-off's options (`method=gear chgtol=1e-16 trtol=0.15`) are changed in any one of these: trapezoidal integration, or ngspice's default `chgtol` or `trtol`. The configuration's `[spice] options` are written before the sign-off's own `.option` line, so they cannot change these. Every point from 0.03 to 0.07 ns with loads from 1 to 7.5 fF (84 points, both edges and both corners) finished in the same run, so the grid starts at 0.03 ns, which still covers every edge that the cell gives into a gate of its own kind.

The load axis of both libraries runs to 0.64 pF, the heaviest net that the drivers must serve (`bus50` presents 0.50 pF with its sinks, and the kit rates its inv_4 to 0.56 pF at `tt_025C_1v80`). In `olva_1v8` the points 0.16, 0.32 and 0.64 pF are added above the grid chosen for the check between points, and each cell's `max_capacitance` is the last point.

Each input edge is followed by a settling time before the next edge and before the end of the run: in `olva_1v8` 3 ns for loads up to 20 fF and 8 ns up to 80 fF, and 16 ns in `olva_5v0`, whose heaviest load takes up to 2.7 ns to slew. The slowest output into 20 fF is the kit's inv_1 rising at 1.2 V (0.73 ns), and every point up to 20 fF passes the settle check with 3 ns. The pin capacitance point of `olva_1v8` settles for 8 ns, the window over which its input charge is taken. The heavy loads of `olva_1v8` settle in decks of their own, 32 ns for 0.16 and 0.32 pF and 64 ns for 0.64 pF, so that their long transients do not hold up the light points. The kit's inv_1 at 1.2 V is the slowest case. Its rising output into 0.64 pF crosses 80% of the swing 29 ns after the input and had reached only 1.053 V at the end of a 32 ns settle, which the settle check refuses. With 100 ns it was within 6 uV of the rail, and at 0.32 pF it reaches 1.1989 V in 32 ns (`olva char --corner tt_025C_1v20 --cell sky130_fd_sc_hd__inv_1 --cell olva_inv_hvt`, 2026-12-20).

Characterisation time on two cores (the `characterise` step of `.ci/run`, which runs `olva char` for both configurations with `OLVA_JOBS` unset, under `taskset -c 0,1` on this machine on 2026-12-21 at 3c68550):

| Library | Runs | Time |
|---|---|---|
| `olva_1v8`, decks split by slew band and settle time, for 6 cells at 2 corners | 109 | 742 s |
| `olva_5v0`, one deck for each corner | 2 | 47 s |

In the `olva_1v8` run the runs' own times add up to 99.7% of twice the whole, so both cores were busy throughout.

## Libraries

`make lib` writes `build/lib/LIBRARY__CORNER.lib` for both libraries (`olva_1v8__tt_025C_1v80.lib`, `olva_5v0__tt_025C_3v30.lib` and so on), and `make samples` copies them to `lib/`, where they are committed. Each file begins with a comment that names its generator and the run that made it. The sign-off `rebuilt` check of each library compares `lib/` with the fresh build. A cell or corner whose model misses the sign-off arcs check is left out of the written library and listed in `signoff/pending` as `LIBRARY:liberty:CELL/CORNER/present` with its measured error. `olva char` reads those rows and leaves the cell out.

Beside each Liberty, `olva char` writes the driver model of the same cells, `LIBRARY__CORNER.driver.toml`, which `make samples` copies to `lib/` too, and a second `rebuilt` check compares it with the fresh build.

## Driver model

Each cell, corner and output edge has a ramp-plus-resistance source at every point of the Liberty's grid: a saturated ramp that starts t0 after the input's 50% crossing, rises for tr, and drives the load through Rd. It is fitted to the times of 20%, 50% and 80% of the output swing that the delay deck measures at that point:

1. The ratio of the late half (50% to 80%) to the early half (20% to 50%) fixes Rd C / tr, where C is the point's load, through the closed-form response of a single pole to a ramp.
2. tr and t0 then follow from the 20% to 80% time and the 50% crossing, so all three crossings of the point are matched. t0 is signed, and it is negative at fast inputs and heavy loads, where the ramp has to start before the input's 50% crossing.
3. Where the ratio is below 1, Rd is 0, and the ramp alone matches the 50% crossing and the 20% to 80% time. A transistor's output sharpens as its input passes the switching point, so this is common at slow inputs.

A point whose ratio is at or above 1.9495, the most that a single pole gives, or whose fit gives a value that is not finite, tr <= 0 or Rd < 0, fails the characterisation of its cell and corner with the point named. No value is substituted.

The single pole's ratio is not monotonic in Rd C / tr. It falls from 1 to 0.93 at 0.233 and comes back to 1 at 0.357 before it rises to 1.9495, so a ratio just above 1 gives Rd C / tr of 0.357, while a ratio just below 1 gives 0. The fitted t0, tr and Rd therefore step where a table's ratio passes 1, though both sides match their own delay and slew.

Between grid points the source is not interpolated parameter by parameter. The four points around the slew and load each give their 20%, 50% and 80% crossings on their own load, the three crossings are interpolated bilinearly, as a Liberty table is, and the source is fitted to them at the load by the same rules. So the source's delay and slew on a lumped load are the bilinear interpolation of the grid's. A ratio within rounding of 1 is taken as a bare ramp's, so that the source between points whose Rd is 0 stays a bare ramp. Interpolating t0, tr and Rd themselves put the slew 12.6% short of the transistor's between a point with Rd of 0 and one without (olva_inv_svt at `tt_025C_1v80`, rising output, 0.79 ns and 113 fF). The fit still steps where the interpolated ratio passes 1, so the charge match (see Wire delays) brackets its load: it steps towards the charge-matched load, further each round that it stays on one side, and once it has loads on both sides it takes their false position, until the load moves by less than 0.1% or the two sides are within 0.1% of each other.

The file is TOML, in the Liberty's units, with the Liberty's index names (`index_1` is the input slew, `index_2` the load) and one table each of `t0`, `tr` and `rd` for the `rise` and `fall` output edges of every cell. Its first lines name the generator and the run. In the committed files Rd is 0 at 39% to 87% of the points of a cell and edge, t0 is negative at 11% to 75%, and the non-zero Rd runs from 0.57 kohm (inv_4, falling, 1.8 V) to 629 kohm (`olva_inv_svt`, falling, 1.8 V), where a ratio just above 1 at a slow input into a light load gives Rd C / tr of 0.357. `cargo test --release --test driver_model -- --nocapture every_model_file` prints these counts for each cell.

## Driver playback

The model is read by no other tool, so `olva prove driver --cell CELL` plays it back in ngspice against the cell's transistor netlist, at the corner of `--corner` or of signoff's `$SIGNOFF_CORNER`. Under signoff it takes signoff's model header and netlist (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`), so that the netlist simulated is the one that the sign-off judges, and the kit's model library otherwise. Every run is one deck from `decks/driver_net.sp`, in which each instance is either the transistor netlist or the fitted source, a PWL source and Rd, on the same load. An instance takes its input through both edges of one slew, the falling output first, and settles before the second. Runs are kept to 48 cell instances, because ngspice expands each sky130 device more slowly in a larger deck.

| Part | Loads | Judged | Bound |
|---|---|---|---|
| lumped (`--part lumped`) | a capacitor at the geometric centre of every slew and load interval of the grid, both output edges | 50% delay and slew of the driver pin | 5% or 2 ps, a gate in `signoff run` at both corners |
| nets (`--part nets`) | the named families, the driver's own cases in `tests/cases/driver/`, every tenth random net of seeds 1 and 2, each sink's `*D` cell as a transistor instance | 50% arrival and slew of the driver pin and every sink, at input slews of 0.01, 0.3 and 0.9 ns and both edges | 5% or 2 ps, each miss listed in `signoff/pending` |

The net part plays two sources back side by side on the named families and the seed-1 nets: the single ramp at the charge-matched load, and a two-slope ramp that takes the slope of the model's ramp at the load that draws the net's charge between the pin's 50% and 80% crossings for the second half of the swing. The one with the smaller worst error ships in `olva net --driver`, which is the single ramp, and the seed-2 nets give its figures. Each pin that it misses stands in `signoff/pending` as `olva:miss:driver/CELL/CORNER/NET/PIN/SLEWns/EDGE`, and the bench counts a list fault for every miss that is not listed, every listed error that has grown by more than 0.5 points or changed sign, every listed pin that passes and every row that names no pin of the playback. It writes its rows to `misses.txt` in its folder. `make playback` runs the net part for every cell and corner of `olva_1v8` and writes `doc/driver.md` with both sources' figures. The net part is not yet run by `signoff run`, because it takes longer than CI has (see `signoff/pending`).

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

`olva net` prints the delay and slew of the driver pin and every sink of each net in one or more SPEF files, the driver pin first, and `--out` writes the per-node report:

```
$ olva net tests/cases/nets/fork_li1.spef --lib lib/olva_1v8__tt_025C_1v80.lib --slew 50ps --model hgamma --out fork_li1.csv
net       pin    cell          route       delay (ps)  slew (ps)  Elmore (ps)  dominant pole (ps)
fork_li1  drv:Y  olva_inv_svt  source           0.000     50.000        0.000               0.000
fork_li1  s1:A   olva_inv_svt  direct          20.107     65.700       43.613              36.317
fork_li1  s2:A   olva_inv_svt  ramp_table     174.509    265.708      229.411             160.276
```

`--model hgamma` applies h-gamma at every node, as above. The default, `--model auto`, applies it only where the study has shown that it meets the bound (see Validated region and default mode). A net with any sink outside that region is solved by the own transient solver at every node, and every row of the net names the route `exact`:

```
$ olva net tests/cases/nets/fork_li1.spef --lib lib/olva_1v8__tt_025C_1v80.lib --slew 50ps
net       pin    cell          route   delay (ps)  slew (ps)  Elmore (ps)  dominant pole (ps)
fork_li1  drv:Y  olva_inv_svt  source       0.000     50.000        0.000               0.000
fork_li1  s1:A   olva_inv_svt  exact       21.205     61.732       43.613              36.317
fork_li1  s2:A   olva_inv_svt  exact      175.778    260.051      229.411             160.276
```

The near sink `s1:A` has k = 0.20 at l = 1.9, far outside the region, where h-gamma gives a slew 6.4% long. The summary on stderr gives the nets and nodes that took each model (`model auto; h-gamma on 0 nets and 0 nodes, exact on 1 net and 24 nodes`). `--model exact` solves every net with the own solver, as the default mode does outside the region.

The text table is printed once every net is timed, so that each column is as wide as its longest entry, and a pin without a cell (a port) shows `-`. `--format csv` prints the same table as CSV net by net, with the columns `net`, `pin`, `cell`, `route`, `delay_ps`, `slew_ps`, `elmore_ps` and `dominant_pole_ps` (and `reference_delay_ps`, `reference_slew_ps`, `matched_load_ff` and `match_rounds` where they apply), so that its memory does not grow with the design. `--net NAME` (repeatable) times only the nets of that SPEF name, and a name that no file holds fails the run.

OpenROAD writes the SPEF of a routed design with `PIN_CAP NONE` and no `*L` on output ports, so you give their loads with `--port-load`. `tests/fixtures/gcd_sky130hd/6_final.spef` is such a file, written by the flow for its gcd design on sky130hd and committed as written. Its sinks are the kit's cells, so the kit's Liberty gives their loads:

```
$ olva net tests/fixtures/gcd_sky130hd/6_final.spef --lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --slew 50ps --port-load 10fF --net _102_ --net resp_val
net       pin                               cell                      route   delay (ps)  slew (ps)  Elmore (ps)  dominant pole (ps)
_102_     _188_:X                           sky130_fd_sc_hd__a221o_1  source       0.000     50.000        0.000               0.000
_102_     ctrl\.state\.out\[0\]\$_DFF_P_:D  sky130_fd_sc_hd__dfxtp_4  direct       0.123     50.000        0.123               0.123
resp_val  output55:X                        sky130_fd_sc_hd__buf_2    source       0.000     50.000        0.000               0.000
resp_val  resp_val                          -                         direct       0.378     50.000        0.378               0.378
```

Without `--port-load` the 18 of its 504 nets that reach an output port are refused and the other 486 are timed. With it all 504 are timed.

The delay runs from the input's crossing of the kit header's input threshold to the pin's crossing of its output threshold, and the slew is the time between the slew thresholds divided by the slew derate, so the driver pin shows the input slew itself. The thresholds and derate are read from the sky130_fd_sc_hd `tt_025C_1v80` Liberty header under `$PDK_ROOT` at run time. Its rising and falling thresholds must be equal, because a linear net crosses p% falling when it crosses 100 - p% rising. `--alpha SHARE` adds one more threshold to the report.

Each sink's load is the input capacitance of its `*D` cell in the Liberty given with `--lib`, which is the Liberty of the corner you run. A `*L` that differs from it by more than 1% refuses the net. An output port has no cell, so its load is its `*L`, or the capacitance that you give as `set_load` gives it in OpenSTA: `--port-load CAP` loads every output port without `*L`, and `--port-load PORT=CAP` (repeatable) loads one port, in place of its `*L`. A port name matches with or without the SPEF's escapes (`resp_msg[3]` or `resp_msg\[3\]`), and a name that no SPEF file holds fails the run. A port with no load refuses its net, and the message names the option. The slew and the port loads take a number and a unit, with an exponent and a space if you like (`50ps`, `50 ps`, `5e-11s`, `10fF`, `0.01 pF`). A bare number is refused for its missing unit, except 0, which is a step, and so is a negative value. The slew is taken between the kit header's slew thresholds, so 50 ps becomes a ramp of 83.3 ps from 0 to 100%. Without `--rd` or `--driver` the driver pin is the ideal source, and its row has moments of zero and no fit. With `--rd OHMS` an ideal ramp drives the driver pin through that resistance. `--reference` adds the crossings of the own transient solver (see Reference solver) to the report and the reference delay and slew to the pin table.

`--driver CELL --edge rise|fall` drives every net with the cell's driver model (see Driver model) for that output edge, read from the model file beside the Liberty, so the corner is that of `--lib`. The source is looked up at the input slew and at the charge-matched load: starting from the net's total capacitance, each round looks t0, tr and Rd up at the load, drives the whole net through Rd with the ramp in the own solver, and takes as the next load twice the charge that the net holds when the pin crosses 50%, which is the load that a lumped capacitor behind Rd would need to draw the same charge by its own 50% crossing. The rounds stop when the load moves by less than 0.1%. The charge is the net's own and not that of its pi model (O'Brien and Savarino), because the pi model overstates it on resistive nets: on `fork_li1` (olva_inv_svt at `tt_025C_1v80`, falling output, 0.01 ns input) the own solver's charge settles at 3.34 fF in 8 rounds and the pi model's at 7.38 fF (`cargo test --release --test driver_model -- --nocapture closed_form`). Rd then joins the net as its root resistor, the ramp drives it, and h-gamma or the own solver times the whole as before. The driver pin's delay is its arrival after the input's 50% crossing (the IOPATH delay), and each sink's delay, by every method in the table, is taken after the driver pin's (the INTERCONNECT delay). The table gains the load found and the rounds taken:

```
$ olva net tests/cases/nets/fork_met1.spef --lib lib/olva_1v8__tt_025C_1v80.lib --slew 50ps --driver olva_inv_svt --edge fall
net        pin    cell          route  delay (ps)  slew (ps)  Elmore (ps)  dominant pole (ps)  matched load (fF)  rounds
fork_met1  drv:Y  olva_inv_svt  exact      77.532     73.691       84.093              78.154            26.0785       2
fork_met1  s1:A   olva_inv_svt  exact       0.787     73.732        0.792               0.529                  -       -
fork_met1  s2:A   olva_inv_svt  exact       2.931     73.795        2.943               1.946                  -       -
```

The net is refused, with the reason, where its total capacitance is above the cell's `max_capacitance` (a max-capacitance violation, naming the cell, the load and the limit, as on `clock188`), where the slew or the load falls outside the model's grid, and where the load has not settled in 20 rounds. A cell that is not in the model file fails the run. On the second review's case of 8 fF on the driver pin and 8 fF behind 15 kohm (olva_inv_svt at `tt_025C_1v80`, falling output, 0.01 ns input) the load settles at 8.65 fF in 4 rounds. Against the transistor driver on the same net in ngspice, with `--reference`, the pin's arrival is 1.1% late and its slew 2.6% long, and the far node's arrival is 2.9% late while its slew is 5.9% long, a miss listed in `signoff/pending` (`cargo test --release --test driver_model -- --nocapture shielded`).

| Column | Meaning |
|---|---|
| `net`, `node`, `kind`, `cell` | node name as in the SPEF; `driver`, `sink` or `internal`; the pin's `*D` cell |
| `m1_s`, `m2_s2`, `m3_s3` | moments of the transfer function from the source (m1 is minus the Elmore delay) |
| `mu_s`, `mu2_s2` | mean and variance of the normalised homogeneous response (h-gamma, Equation 23) |
| `k`, `n`, `lambda_per_s`, `l` | the gamma fit (h-gamma, Equations 25, 28 and 32); l is 0 for a step |
| `elmore_s` | Elmore estimate of the 50% delay |
| `threshold` | the row's threshold as a share of the swing; every node has one row for each |
| `route` | how the crossing was found (see below), `source` at the source and `failed` where no crossing was found |
| `crossing_s` | crossing time after the start of the input ramp, by h-gamma or, on the `exact` route, by the own solver |
| `elmore_crossing_s` | the input's crossing plus the Elmore delay, on the delay threshold's row only |
| `dominant_pole_crossing_s` | exact crossing of a single pole at -1/m1 driven by the same input |
| `delay_s`, `dominant_pole_delay_s` | crossing less the input's crossing of the same threshold; on the delay threshold's row, from the input threshold to the output threshold |
| `slew_s`, `dominant_pole_slew_s` | on the delay threshold's row, the time between the slew thresholds over the derate |
| `reference_crossing_s`, `reference_delay_s`, `reference_slew_s` | with `--reference`: the own solver's crossing under the same input, and its delay and slew as above |
| `reference_step_crossing_s` | with `--reference`: the own solver's crossing under a step |
| `reference_crossing_0.2_elmore_s`, `_1_elmore_s`, `_5_elmore_s` | with `--reference`: the own solver's crossings under ramps of 0.2, 1 and 5 times the node's Elmore delay |
| `driver_cell`, `driver_edge`, `total_load_f`, `matched_load_f`, `match_rounds`, `t0_s`, `tr_s`, `rd_ohm` | with `--driver`: the source of the net and the load that it was looked up at, the same on every row of the net; the delays of this report are then taken after the input's 50% crossing, t0 before the ramp starts |

Each crossing takes one of these routes, which depend on l, the input's full ramp time over the node's Elmore delay:

| Route | Condition | Crossing |
|---|---|---|
| `step_above` | l < 0.1, and the step model of h-gamma, Equation 29 stays above the threshold | tr / 2 |
| `step_table` | l < 0.1, (k, n) inside the step table and its cell not flagged | x / lambda + tr / 2 |
| `ramp_table` | 0.1 <= l <= 10, (k, l, n) inside the ramp table and its cell not flagged | x / lambda |
| `direct` | l > 10, or outside the tables, or in a flagged cell | last root of Equation 29 (l < 0.1) or Equation 33 |
| `exact` | default mode only: a sink of the net lies outside the validated region | the own solver on the whole net |

The step model starts at 1 and dips for n above 1 and starts at minus infinity for n below 1, and the ramp model of Equation 33 can rise, fall and rise again, so the crossing is the last one, the largest x at which the model equals the threshold. The direct solve finds the model's turning points from the gamma density, searches the monotonic pieces between them from the right, and takes Newton steps that fall back to bisection. A solve that cannot bracket the last crossing within 200 steps is written as `failed`, printed with the net, node and threshold, and makes `olva net` exit with status 2. No value is substituted. The regularised lower incomplete gamma function comes from statrs.

`build.rs` solves the tables at compile time with the same module (`src/gamma.rs`) that the direct route uses, for the kit header's 20%, 50% and 80% thresholds:

| Axis | Range | Points |
|---|---|---|
| k | 0.2 to 2.5 | 93, at 0.025, with k = 1 on a grid line |
| n | 0.3 to 3.0 | 109, at 0.025, with n = 1 on a grid line |
| l | 0.1 to 10 | 21, ten to a decade |

Interpolation is bilinear on the step table (k, n) and trilinear on the ramp table (k, l, n), linear in l within a cell, which missed the direct solve half as often as interpolation in log l. After the build solves a table, it compares the interpolated value with the direct solve at the centre of every cell and the midpoint of every cell edge, and flags every cell in which one of them differs by more than 0.05%. A flagged cell sends its nodes to the direct route. The build prints nothing and stores its figures in the binary, and `olva tables` prints, for each table, its points, checks and flagged cells and its worst check, then the tables' size and the time that the build took to solve them. The worst check is the largest relative difference of a check from the direct solve. It lies in a flagged cell, whose nodes take the direct route, so it reaches no crossing. The flagged cells were:

| Table | 20% | 50% | 80% |
|---|---|---|---|
| step, flagged of 9,936 cells | 1,263 | 963 | 717 |
| ramp, flagged of 198,720 cells | 121,728 | 95,288 | 58,003 |

The step table's flagged cells lie where the dip of the step model just reaches the threshold, and where n is just below 1 and the crossing is vanishingly small. The ramp table's l axis is too coarse for 0.05% at ten points to a decade, so about half of its cells are flagged, and those nodes take the direct route, which is exact and only slower. The tables take 5,978,304 bytes in the binary.

The moments of a tree come from path tracing, two passes per order in linear time. A mesh takes the matrix solve G m_j = -C m_(j-1), with one dense LU factorisation up to 10 unknowns and a sparse Cholesky factorisation above, each followed by one step of iterative refinement. The limit of 10 is the crossover that `cargo bench --bench crossover` measured on lines, trees and meshes of 10 to 2,000 nodes, the smallest size from which sparse Cholesky was faster on a shape: in transient runs from 10 nodes on lines and trees and from 50 on meshes, and in the moments from 50 nodes on lines and trees and from 100 on meshes. Meshes of 10 and 20 nodes run 4% and 7% slower sparse, and trees of 20 nodes 46% faster. Dense LU of 2,000 nodes took 3.3 s against 1.2 ms sparse on a tree (`taskset -c 5 cargo bench --bench crossover`, 2026-12-21). `--engine path` or `--engine matrix` forces one engine. Nets are read one at a time and timed in parallel, at most 256 per thread ahead of the report, so a net on the exact route holds up only its own thread. The report keeps the order of the SPEF on any number of threads (`RAYON_NUM_THREADS` sets it).

The reader accepts IEEE 1481 SPEF with `*NAME_MAP`, `*PORTS`, `*CONN` (`*P`, `*I`, `*D`, `*L`), `*CAP` and `*RES`, as OpenROAD and `olva cases` write it. Coupling capacitors are grounded and counted. It refuses, with file, line and reason, a net with no driver or two, a resistance that is zero, negative or not finite, a negative capacitance, a node that no resistor reaches from the driver, a loop of zero resistance, inductors, reduced nets, min:typ:max triplets, an unknown unit, and a `*D_NET` whose name an earlier net of the same file has, naming both lines. A `*D_NET` total more than 1% away from the sum of its `*CAP` entries, coupling capacitors included, is warned of with the net and both values, and the net is timed. A fit quantity that is not finite and positive refuses the net, and every message names the SPEF's own nodes and `*RES` ids (`resistor 2 (node ladder:1 to node s1:A) closes a loop, so the network is not a tree`, from `--engine path` on the two-section ladder with a third resistor). Nothing is written for a refused net, and `olva net` exits with status 2. A file that cannot be read is named without a line. When no net is timed, `olva net` says so in one line, with the reason, writes no report and exits with status 2.

On the 615 committed cases, wire-only under a step, 369 of the 2,417 sinks have k or n outside the tables (k down to 0.0060 and n down to 0.047), and their crossings take the direct route.

## Reference solver

`src/transient.rs` integrates the MNA equations C dv/dt + G v = g u(t) of a net with the trapezoidal rule. The source is ideal (with `--rd` the resistance joins it to the driver pin), so it is eliminated and G + 2C/h is symmetric positive definite. Each factorisation is the moment engines' own, dense LU up to 10 unknowns and sparse Cholesky above, and it is kept for every step size, which is always the base step times a power of the square root of 2. The sparse factorisations of one run share the symbolic factorisation of G, and their forward and backward substitutions run over the factor's own compressed columns, because the crate's generic substitution cost more than twice as much on `bus50`. Each solve is checked by one residual, which is also the start of its refinement: a solve whose backward error is above 1e-12 is refined once against that residual, and refused if that does not bring it under the limit. A row whose scale is in the subnormal range, where a unit in the last place is more than 1e-12 of the value, is divided by no less than the smallest normal number over the machine epsilon. Without that, the seed-2 check refused the C-scaled copy of `random_mesh_s2_031`, whose far nodes held values near 1e-313 early in the step.

Each net is simulated once, with a unit step at t = 0 and every node at 0. The first step is the smallest Elmore delay over 200. The two steps across the step are backward Euler at a thousandth of that, so that the trapezoidal rule does not ring on the stiff via nodes and the first-order steps leave no error floor. A step whose local truncation estimate (h^3/12 times the third divided difference of the last four points, largest over the nodes) is above 1e-9 of the swing is rejected and shrunk by as many notches of the square root of 2 as its estimate calls for. After an accepted step the step grows by as many notches, up to a doubling, as keep the estimate times the cube of the growth below 0.9 of the tolerance. A trapezoidal run of these nets takes about 1,000 steps for each decade of time between the fastest node's response and the slowest node's, so the step count sets the solver's speed. At 1e-10 with steps in powers of two, `fork_li1` took 11,778 steps, and at 1e-9 in notches of the square root of 2 it takes 4,238. Notches of 2 would take 5,165 (a probe program, not part of the project). The tolerance stops at 1e-9 because 2e-9 broke the 1e-6 bound of the two-section ladder's hand values. The run ends once every node is within 0.01% of its final value and the latest crossing asked for has passed. More than 2,000,000 steps for one net is an error that names the net.

Between time points a node's voltage is the cubic through the four nearest points, and a crossing is the last one, solved on that cubic. The interval that holds it is found by bisection over the stored points. A node whose stored points never fall from the threshold or above crosses it once and is searched as stored. Any other node is searched on the least value from each point on, which never falls and whose last point below the threshold is the node's own. Rounding makes falls of about 1e-16 V near 0 V common, and those lie below every threshold. A ramp of full time tr is formed by superposition, r(t) = (S(t) - S(t - tr)) / tr, where S is the integral of the step response taken on the same cubics. The integral over an interval is a weighting of its four points that is the same for every node, so S at every stored point costs four products a point, once for each node. Where the step response never falls from the threshold or above, it stays below the threshold until it crosses and never falls after, so the ramp response, its running mean over tr, crosses once and is bisected too. Otherwise the stored points are searched from the end. On `single_pole` every crossing of the step and of ramps of 0.2, 1 and 5 RC is within 5.1e-7 of the closed form (9.4e-8 at the tolerance of 1e-10), and on the two-section ladder (1 kohm and 10 fF a section) the far node crosses 50% at 22.2492 ps under a step, against 22.2491916 ps from mpmath (`cargo test --release --test transient`).

`decks/rc_net.sp` is the RC-only deck that holds the solver against ngspice. `olva prove solver` fills it with each net's resistors and capacitors as read, and one ideal source for each input: the step (a 1 V DC source under `.tran uic`, which starts every node at 0 V) and ramps of 0.2, 1 and 5 times the slowest sink's Elmore delay, so that the superposition is checked by a second simulation. It measures the 20%, 50% and 80% crossings at every sink, and runs every net again with every capacitance scaled by a power of two until its fastest pin crossing is above 100 ps, where 0.1% and not the 0.1 ps floor governs. The deck's comments give its ngspice options and the runs that chose them. ngspice is the larger error of the two. Its run 10 times tighter moved crossings by up to 3.6e-6 of their time, while the own solver's crossings moved by up to 1.3e-7 at a hundredth of its tolerance (a probe program, not part of the project, on the nets of `tests/cases/nets` and every twentieth random case).

Each crossing must agree within 0.1% or 0.1 ps, whichever is larger. On all 615 cases (`OLVA_JOBS=2 taskset -c 0,1 target/release/olva prove solver`, 4 min 15 s with other work on the machine, 3 min 36 s of it in ngspice):

| Set | Crossings | Mean error | Standard deviation | Worst error | Worst share of the bound | Passing by the floor only |
|---|---|---|---|---|---|---|
| nets as read | 29,004 | -0.000006% | 0.000030% | +0.000118% (+0.33 fs) | 0.0012 | 0 |
| copies with C scaled | 29,004 | -0.000006% | 0.000030% | +0.000308% | 0.0031 | 0 |

At the tolerance of 1e-10 the worst shares were 0.0015 and 0.0039, so the looser tolerance moved no crossing nearer ngspice's bound.

The worst crossing of the nets as read is `random_tree_s2_014` `s5:A` at 80% under a 132.7 ps ramp, and the worst of the copies `random_mesh_s1_078` `s2:A` at 80% under a step, with C scaled by 8,192.

`make bench` runs the own solver and ngspice one after the other on one thread on the named families and every tenth seed-1 random net (55 nets), each finding the same crossings at the same agreement, and prints the time of the one over the other. The own solver's time runs from reading the SPEF to the last crossing, and ngspice's from writing the deck to reading its log. ngspice's deck loads no device models, so the ratio compares the two solvers alone. The solver takes 0.043 of ngspice's time (1.27 s over 29.8 s, `taskset -c 4 cargo bench --bench solver` on 2026-12-21). The solver as it was before this repair took 0.205 (6.93 s over 33.8 s) on the same nets in the same minute, pinned to another core.

The same bench times the default mode's exact route against h-gamma, per node of the study's 415 nets as read, with every node's three crossings, under a step and under ramps of 0.2, 1 and 5 times each net's slowest sink's Elmore delay. Each figure is the best of three passes, because one pass moves by up to a third with the machine's load (`taskset -c 4 cargo bench --bench hgamma`, 2026-12-21). The last column is the same ratio for the solver before this repair, from one pass of the same bench in the same session:

| Input | h-gamma (us a node) | exact route (us a node) | Exact over h-gamma | Exact over h-gamma before this repair |
|---|---|---|---|---|
| step | 5.34 | 239 | 44.9 | 218 |
| ramp of 0.2 | 16.4 | 294 | 17.9 | 114 |
| ramp of 1 | 23.2 | 325 | 14.1 | 79.1 |
| ramp of 5 | 21.2 | 328 | 15.5 | 105 |

The exact route stays within 20 times h-gamma under the ramps, but not under a step, where h-gamma looks its crossing up in the step table. A net of about 47 nodes costs the exact route 11 to 15 ms. Its time is the run's steps, and each step costs a substitution, its residual and the truncation estimate over every node. The substitutions are a chain from leaf to root in which each node waits for the one before it.

## h-gamma accuracy

`olva prove study` measures h-gamma's delay and slew at every sink of the named families and the seed-1 random nets against the own solver, as read, with every resistance or every SPEF capacitance scaled by 5, and behind the resistance of each driver of the committed libraries. The inputs are a step and ramps of 0.2, 1 and 5 times each sink's Elmore delay, and the Elmore delay and the dominant pole are measured on the same sinks. It writes `build/study/errors.csv`, one row for each copy, sink, input and method with k, n and l, and `build/study/misses.txt`, and prints the figures of three classes:

| Class | Points | Bound |
|---|---|---|
| `ramp` | the three ramps at every sink | 5% or 2 ps |
| `step_far` | the step at sinks whose wire-only Elmore delay is at least a quarter of the net's largest | 5% or 2 ps |
| `step_near` | the step at the other sinks | 10% or 4 ps |

Every sink and input that misses its class stands in `signoff/pending` as `olva:miss:NET/SINK/INPUT` with its errors, where NET carries the copy after a `+` (`fork_li1+r5`, `fork_li1+olva_inv_svt.tt_025C_1v80`). A class fails on a miss that is not listed, on a listed error that has grown by more than 0.5 percentage points or changed sign, and on a listed figure that now passes. When h-gamma improves or a case changes, you renew the rows from `misses.txt`. `--dense` adds the sweep of l that the validated region reads. `doc/accuracy.md` gives the study's figures in the form of the paper's Table 2, the drivers' resistances, the classes, the near-driver bound and its reason, and the histograms.

## Validated region and default mode

h-gamma misses the bound at sinks shielded by wire resistance, so the default mode uses it only inside a validated region of (k, l), and sends every net with a sink outside it to the own solver. The region is measured from the study's dense sweep of l on the 400 seed-1 random nets, as read, with every SPEF capacitance times 5, and behind each of the 12 driver resistances. `make region` runs `olva prove study --dense` and `olva prove region`, which writes `src/validity.rs` with the command and the study's run in its first lines.

| Axis | Bin edges |
|---|---|
| k | 0, 0.1, 0.2 and so on to 1.0, then 1.25, 1.5 and 2.0, with one bin above |
| l | 0 (the step), 0.05, 0.1, 0.2, 0.5, 1, 2, 5 and 10, with one bin above (the sweep reaches 20) |

A point on an edge counts in both bins beside it. A bin is inside the region when it holds at least 20 points and the worst magnitude of their 50% delay and slew errors against the own solver is at most 4%, one point inside the 5% bound. The error is relative alone, because k and l are dimensionless and one bin holds nets of every time scale. A bin with fewer points is outside. At run time a sink is inside when every bin that holds its (k, l), under the run's input and with `--rd` joined, is inside.

In the committed region 25 of the 126 bins are inside, all at l of 1 or more: k from 0.2 at l above 10, k from 0.4 at l from 5, k from 0.9 at l from 2, and k from 1.5 at l from 1. No seed-1 point has k above 2. `doc/accuracy.md` gives every bin's worst error.

`olva prove unseen` checks the region on points that no choice has read: the 100 trees and 100 meshes of seed 2, as read and with every resistance or every SPEF capacitance times 5, at the 39 geometric midpoints of the study's l sweep and at l = 50 and 200. Every sink and l inside the region is held to 5% or 2 ps on its 50% delay and its slew, against the own solver. In its run at the commit that added it (12 s on 8 cores), 27,588 of 87,576 points were inside, and their 55,176 figures had a mean magnitude of 0.058%, no floor-only pass and no miss. The worst was the slew of `random_mesh_s2_039+c5` `s3:A` at l = 2.16, 43.93 ps against 45.09 ps (-2.58%, 0.52 of the bound).

The default mode is also held against ngspice, in the `solver` bench and from the same RC-only runs, on all 615 cases and their C-scaled copies. Each net takes one input for the whole net, as in use: a step and ramps of 0.2, 1 and 5 times the slowest sink's Elmore delay. Its 38,672 delay and slew figures had a mean magnitude of 0.0058% and a worst error of -1.67% (the slew of `random_tree_s1_075` `s1:A` with C times 512 under the ramp of one Elmore delay, 0.33 of the bound), with no floor-only pass. The Elmore delay missed 9,141 of them and the dominant pole 4,732. The share of nets and nodes on the exact route was:

| Input | Nets on the exact route | Nodes on the exact route |
|---|---|---|
| step | 1,230 of 1,230 (100%) | 57,590 of 57,590 (100%) |
| ramp of 0.2 Elmore | 1,230 (100%) | 57,590 (100%) |
| ramp of 1 Elmore | 1,228 (99.8%) | 57,564 (100.0%) |
| ramp of 5 Elmore | 316 (25.7%) | 17,614 (30.6%) |

The exact route costs what the solver costs. `cargo bench --bench hgamma` times both modes on the study's 415 nets with their `tt_025C_1v80` sink loads, on one thread (`taskset -c 6`):

| Input slew | h-gamma per net | default mode per net | Ratio | Nets on the exact route |
|---|---|---|---|---|
| step | 0.25 ms | 96.7 ms | 381 | 415 (100%) |
| 20 ps | 0.84 ms | 60.0 ms | 71 | 202 (48.7%) |
| 100 ps | 0.81 ms | 43.7 ms | 54 | 145 (34.9%) |
| 500 ps | 0.75 ms | 42.6 ms | 57 | 129 (31.1%) |

## Sign-off

`signoff/olva_1v8.toml` configures the sign-off of kind `models`. It includes the locked `signoff/olva_1v8.limits.toml`, which is copied from the project's lock folder and never edited. The run checks that OpenSTA and Yosys read the libraries, that each cell does in ngspice what its function says, that the tables agree with fresh ngspice runs on and between grid points (5% or 2 ps), that the kit cells' median error against the kit's tables is within the specification's limit, and that `lib/` equals the fresh build, the driver models included. In the run of 2026-12-21 on the committed libraries (`signoff run signoff/olva_1v8.toml` on eight cores), the arcs check judged 84 delay and slew items on and between grid points, and the worst was 0.39 of 5% or 2 ps (the kit's inv_2 at 1.8 V, falling delay between grid points at 1.29 ns and 3 fF: -4.23 ps in the table, -3.45 ps in ngspice). The `slew_range` bench runs `olva prove slews` at each corner. For each cell it finds the slowest output slew that the transition tables give within the output's `max_capacitance`, and holds it against the last input slew of the library's tables (`slew_range_cover`, at most 1) together with each input pin's `max_transition` (`slew_range_max_transition`, none missing or past the tables). It then runs every cell in ngspice through the driver playback deck at the library's slowest output slew and at 1.5 ns, on the tables' lightest load and 5 fF, and compares the 50% delay and the slew with the Liberty looked up as OpenSTA does, extrapolated linearly outside the tables (`slew_range_lookup`, 5% or 2 ps). In the same run the cover was 0.970 at `tt_025C_1v80` (6.79 ns against 7 ns) and 0.953 at `tt_025C_1v20` (22.86 ns against 24 ns), and the worst lookup 0.39 of the bound. `signoff/olva_5v0.toml` runs the same bench. The `solver` bench runs `olva prove solver`, and the rows `own_solver` and `own_solver_scaled` hold its worst share of the bound to at most 1 on the nets and on the scaled copies. RC-only nets have no devices, so the bench runs at the first corner only. The same bench times every case in the default mode from those ngspice runs, and the row `shipped_mode` holds its worst share of 5% or 2 ps to at most 1, while `shipped_elmore_control` and `shipped_dominant_pole_control` require the Elmore delay and the dominant pole to miss somewhere. The `unseen` bench runs `olva prove unseen`, and the row `region_unseen` holds its worst share to at most 1. Both are accuracy rows, so a miss fails the run and no pending row may stand for it. The `lumped_*` benches run `olva prove driver --part lumped` for each cell at each corner (see Driver playback), and the rows `driver_lumped_*` hold the worst share of 5% or 2 ps to at most 1, an accuracy gate too. The `study` bench runs `olva prove study`, and its rows hold each class's list faults at 0, the study's stray pending rows at 0, and the Elmore and dominant-pole misses of each class at 1 or more. Each planted fault is applied to a copy of the project and must make its check fail:

| Fault | Bug | Caught by |
|---|---|---|
| `lvt_pulldown_2l.patch` | pull-down length of `olva_inv_lvt` doubled | the arcs check, and the lumped playback of `olva_inv_lvt` against its unchanged model file (two entries) |
| `n_mu_over_mu2.patch` | n computed as mu / mu2 | the single-pole invariant k = n = 1, and the ramp class of the study on `single_pole` (two entries) |
| `l_sign.patch` | l formed with the wrong sign of m1 | the hand value l = 1 on `single_pole` at a ramp of RC |
| `kohm_as_ohm.patch` | one li1 resistor of `line_li1` in kilo-ohms written as ohms | `olva cases check line_li1`, naming the net and resistor |

`signoff/olva_5v0.toml` configures the sign-off of the 5 V library in the same way. It includes the locked `signoff/olva_5v0.limits.toml` and names `olva_inv_5v`, its Liberty files at both corners and `rebuilt` entries for `lib/olva_5v0__*.lib` and its driver models. The wire benches bear on no corner and run once, under `olva_1v8`, so the 5 V configuration has none yet. `make check` runs `signoff run` on both configurations, and only a last line of `SIGNOFF PASS` in both is signed off. In the run of 2026-12-20 (`signoff run signoff/olva_5v0.toml`, SIGNOFF PASS), the worst delay or slew of `olva_inv_5v` against ngspice, as a share of 5% or 2 ps, was:

| Corner | Worst share | Item |
|---|---|---|
| `tt_025C_5v00` | 0.13 | falling delay between grid points (1.2 ns, 6.25 fF): 42.85 ps in the table, 43.12 ps in ngspice |
| `tt_025C_3v30` | 0.09 | rising slew between grid points (1.2 ns, 480 fF): 1919 ps in the table, 1910 ps in ngspice |

`signoff/pending` is the one list of unmet figures. `olva pending signoff/pending` fails when a row waives an accuracy check (an `arcs`, `reference` or `spec` item) and accepts `olva:todo:` rows for parts not built yet, `olva:miss:` rows for h-gamma sinks that miss their class, and `NAME:liberty:.../present` rows for left-out cells and corners. `make check` runs it after the sign-off.

## Tests

`cargo test --release` runs the unit tests and the integration tests in `tests/`:

| Test | What it checks |
|---|---|
| `invariants.rs` | path tracing equals the dense and sparse matrix solves to 1e-9 on every tree in `tests/cases`; n and lambda are positive at every fitted node of every tree and mesh; `single_pole` gives k = n = 1 to 1e-12 and l = 1 at a ramp of RC; a wire-only run leaves the driver pin out of the fit; the 50% step delay of h-gamma is at most the Elmore delay at every node of every tree (a node over it must stand in `signoff/pending` as `olva:miss:step-below-elmore/CASE/NODE` with its ratio) |
| `routes.rs` | bilinear and trilinear interpolation off the grid in every axis and in the last interval, on tables whose corners all differ; the single pole's x = ln 2 at 50% through the table and the direct solve to 1e-12; the named route at l = 0, just under 0.1, exactly 0.1 and 10, just over 10, k and n just outside the tables, in a flagged cell and where the step model stays above; the last crossing of both models; Equations 29 and 33 and the single pole against mpmath; the kit header's thresholds all have tables; garbled shapes are refused |
| `moments.rs` | the engines against hand values of a two- and a three-section ladder and a single pole, against each other on random stiff trees and meshes and above the dense limit, the Elmore delay alone against -m1 of both engines, and their refusals, which name the SPEF's nodes and `*RES` ids of a loop, a capacitance that is not finite and a moment that overflows |
| `cases_index.rs` | every case in the index is tracked by git and every case file is listed; `olva cases` repeats the committed files byte for byte; the check passes, and fails on planted edits |
| `net_command.rs` | `olva net` on a two-section ladder against its hand moments, its delays and slews against a second calculation in mpmath (step and a 30 ps ramp), the `--reference` columns against the exact response in mpmath, l through the kit thresholds, an extra threshold, refused nets with status 2, and misspelt or missing arguments; the ladder at l just below 2 (outside the region) takes the exact route at every node and just above it stays on h-gamma, `--model hgamma` never takes it and `--model exact` always does, the exact crossings equal the `--reference` columns, and the near sink of `fork_li1` under a step comes within 0.1% of the own solver in the default mode while h-gamma misses it by more than 30%; on OpenROAD's SPEF of gcd, 18 nets refused without `--port-load` and naming the option, every net timed with one value, two ports loaded by name and a port that the design lacks named; a single pole into an output port of 10 fF gives RC ln 2 in four forms of the value; `--slew` reads `5e-11s`, `50 ps`, `0.05ns` alike and refuses `50`, `-50ps` and a unit of F; a duplicated `*D_NET` refused naming both lines; a total 2% off warned and 0.5% off not; a missing, an empty and a net-less file each said in one line with no report left; `--net` on a two-net file; the driver first and the columns aligned for a long escaped name, and `--format csv`; a mesh refused by path tracing names its SPEF nodes; `olva cases check` on an unknown case; a `PDK_ROOT` without the kit names the Liberty header; `olva tables` prints the build's figures |
| `transient.rs` | the own solver against the single pole's closed form (step and ramps, 1e-6) and mpmath hand values of a ramp of RC and of the two-section ladder (1e-6); the step limit just at and one short of the steps taken; dense and sparse factorisations on two meshes to 1e-9, and each node's area above the step response against its Elmore delay; 2,500 single poles by sparse Cholesky; the source, the driver resistance and crossings past the run, named by the SPEF node |
| `prove_solver.rs` | `olva prove solver` on `single_pole` prints its figures, and fails naming the net on a missing measurement, a garbled log, a missing ngspice and a SPEF that does not parse; its default-mode figures meet ngspice, the dominant pole (the single pole's closed form) never misses and Elmore does |
| unit tests of `src/moments.rs` | a subnormal row a few units in the last place off is accepted, and the same relative slip in normal numbers is refused |
| unit tests of `src/region.rs`, `src/prove/region.rs`, `src/prove/unseen.rs` | a point on an l edge counts in both bins beside it; 19 points are outside and 20 judged; 4.00% is inside and 4.01% outside, in delay and in slew; worst errors do not depend on order; an empty bin is outside; a point is inside only when every bin that holds it is; the generator refuses a missing column, a garbled number, a row without k or l and an empty CSV, naming the line; the unseen l values miss every swept value, and the index holds 100 trees and 100 meshes of seed 2 |
| `prove_study.rs` | on `single_pole` the dominant pole's 50% step delay is RC ln 2 and Elmore's error +44.27%; on the two-section ladder 22.25 ps exact, 20.79 ps dominant pole and 30.00 ps Elmore; the ramp class holds on `single_pole`; the `fork_li1` rows are judged by value (0.4 points grown passes, 0.6 fails, the other sign, a dropped row, a passing sink and a stray row fail); a missing or garbled pending list, SPEF or Liberty fails |
| `prove_slews.rs`, unit tests of `src/prove/slews.rs` | the lookup that extrapolates as OpenSTA does, against hand values inside a table whose corners all differ, off the grid in both axes, in the last interval and outside it on every side, and tables it cannot extrapolate refused; a slowest output slew just past the last slew fails the cover; max_capacitance between and past the loads; the slowest edge, cell, first load and worst point in either order; a max_transition just past the last slew, or none, is a fault; missing or garbled libraries, thresholds other than the deck's, a lightest load past 5 fF, a missing ngspice, corner or model header each fail; ngspice gives olva_inv_hvt's table at its last slew within 0.0005 of the bound |
| unit tests of `src/liberty/` | the header's units, thresholds and derate and the corner's nominal point; six significant digits; values that are not finite and axes that do not rise are refused; cells of other grids take their own template and every table its cell's index; each input pin's `max_transition` is the last slew |
| `histograms.rs` | `plots/hist.py` draws both selections, prints Table 2 figures that match a hand case, and fails on a missing column, an empty file, a short row and a number that does not parse, naming the line |
| `libraries.rs`, `second_simulation.rs` | the committed libraries and the second simulations of the drivers |
| `char_command.rs` | `olva char` on a cell whose operating point fails and on one whose transient aborts, each failing with the deck named and no Liberty written; a misspelt flag and a missing flag value each fail naming the flag; every subcommand prints its `--help`; the run line of a Liberty written for one corner and one cell names `--corner` and `--cell` |
| `driver_model.rs` | the committed model files name their run and units and hold every cell of their Liberty; one grid point's t0, tr and Rd, put into the test's own single-pole ramp response, give that point's Liberty delay and transition within 0.1%; the 80 fF point of olva_inv_svt at 1.8 V with a 0.01 ns input has a negative t0; every case but `clock188` fits under the load axis with its own sink loads, and `olva net --driver` refuses `clock188` as a max-capacitance violation; 9.99 ps and 7,010 ps are refused and 10 ps and 7,000 ps timed; a lumped 20 fF load gives the Liberty's delay and slew in one round; the shielded case of the second review refuses a round limit of 1, settles between 8 and 16 fF, agrees with its pi model's closed form to 0.1%, and is held against the transistor driver in ngspice, its misses by value against `signoff/pending`; its committed SPEF in `tests/cases/driver` is its writer's output; a driver missing from the model file and a missing model file fail the run, naming them |
| `driver_playback.rs` | the playback deck of a two-section ladder with its load cell, for the transistor and for sources with and without Rd, every element value, node name and `.meas` line; two windows, fall then rise, their input, times and switches, and two edges of one kind refused; crossings read back, a missing or garbled one and a pin not settled before the next window named with instance, net and pin; `olva prove driver` without ngspice fails naming the cell, corner and nets of every run; the better source and the worst point in both orders; the interval centres; the source that `olva net --driver --reference` uses on the shielded case, played in ngspice on the same linear loads, gives the pin's and the far node's arrival of the own solver within 0.1% |
| `readme.rs` | every `$` command example of this README prints what the README shows below it, and a copy of the README with one digit of an example's output changed fails, naming that example's line |
| unit tests of `src/spef.rs`, `src/units.rs`, `src/tables.rs` | port loads for every port, for one port and from `*L` in their order, port names with and without escapes, a `*D_NET` total just inside and just past 1% either way, a duplicated net, whole-file refusals without a line; values with exponents, spaces and either case, a bare number, negative values and garbled units; the build's table figures read, and a missing size line, a garbled number, a missing header and a second size line fail |
| unit tests of `src/driver.rs` and `src/prove/driver.rs` | the fit reproduces the three crossings of a single pole to 1e-6, a bare ramp below ratio 1, a negative t0 and the step at ratio 1; ratios beyond a single pole's reach, crossings out of order, NaN and a load of 0 are refused; the lookup off the grid in both axes and in the last interval on tables whose corners all differ gives the weighted corners' crossings, and bare ramps between points whose Rd is 0, end points within rounding, and values just outside refused; the charge match's search from one side, from both in either order, and the Illinois step; the model file reads back what it writes and refuses ragged, missing and garbled tables; the pi model's closed form against a Runge-Kutta integration; the charge-matched load on a pi model's closed form, of a lumped load in one round, of 8 fF behind 15 kohm between 8 and 16 fF, refused at a round limit of 1 and above the grid; driver-plus-net figures at 5.01% and 4.99% both ways, the 2 ps floor, and listed misses held by value |
| unit tests of `src/transient.rs` and `src/timing.rs` | on stored waveforms, a step and a ramp crossing of a waveform that crosses twice give the last crossing, bisection on a rising waveform meets a fine scan, a threshold crossed exactly at the first or the last stored point is found, and one never reached fails naming the node; a two-point PWL input gives the ramp's crossings, shifted or not; the network's charge equals the sum over its capacitors with and without Rd, and reaches the whole capacitance; an input that does not rise from 0 to 1 is refused; a lumped load is its own late-half load in one round |
| unit tests of `src/char/` and `src/kit.rs` | named deck blocks repeat their own points, and a block left unnamed or a name that is no block is refused; points split by slew band, by settle time and by device-points just past the run limit, every point in one run and the pin point and leakage in the first; a slow band's decks span its own longest ramp and take a 200th of its fastest as their largest step; loads past 20 fF and heavy loads settle longer; each corner and cell has its axes, ending at 7 ns and 24 ns, and a corner or cell without axes is refused; a missing or garbled crossing and a point that no single pole follows fail naming the point; the kit header comes from the library group only, and a garbled one fails with its line; a subcircuit's devices are counted without comments, continuations and dot lines, and an unclosed one is refused; a library with no table axes is refused; a model from two runs' logs keeps slew rows and load columns; energy less load and leakage; output just past the settle limit; a non-positive transition, a missing measurement and a truncated log fail naming the deck and point |

`tests/libraries.rs` reads the committed libraries of both configurations and compares their thresholds, derate and units with the kit header and their nominal point with the corner. `tests/second_simulation.rs` compares, for `olva_inv_svt` at `tt_025C_1v80` and for `olva_inv_5v` at `tt_025C_5v00`, the input capacitance with the integral of the small-signal input capacitance over the swing, the leakage of each input state with the off-current of the lone off device, and the internal energy at the largest load with the load's C V^2. It also runs the pin capacitance and the leakage of `olva_inv_svt` at `tt_025C_1v80` each alone in a run of `decks/char.sp`, and requires the characterisation's one run to give the same four figures within 0.1%.

## Layout

| Path | Contents |
|---|---|
| `src/cases/` | the technology LEF reader, the net families, their writers and `olva cases check` |
| `src/spef.rs` | the SPEF reader, and the sink and port loads |
| `src/units.rs` | values with units on the command line |
| `src/moments.rs` | path tracing and the matrix solves |
| `src/hgamma.rs` | the gamma fit |
| `src/gamma.rs` | the step and ramp models and their last-crossing solves, shared with `build.rs` |
| `src/grid.rs` | the table axes, interpolation and the flagging of cells, shared with `build.rs` |
| `src/tables.rs` | the tables that `build.rs` writes, their build figures, and the routes |
| `src/timing.rs` | net timing: moments, fit, route and crossings of every node, h-gamma or exact |
| `src/region.rs`, `src/validity.rs` | the bins of the validated region, and the region that `olva prove region` generated |
| `src/report.rs` | the per-node report and the pin table, formatted from what `src/timing.rs` returns |
| `src/transient.rs` | the own transient solver |
| `src/rc_spice.rs`, `src/prove.rs` | the RC-only ngspice runs and `olva prove solver` |
| `src/prove/study.rs` | `olva prove study` |
| `src/prove/region.rs`, `src/prove/unseen.rs` | `olva prove region` and `olva prove unseen` |
| `plots/hist.py` | the delay error histograms and their Table 2 figures |
| `src/char/` | configuration, the table axes of each library, deck filling, the split of a cell's points over runs, the ngspice worker pool and log reading |
| `src/kit.rs` | the kit header, netlist and LEF look-ups |
| `src/liberty/` | the Liberty writer, and one reader for the kit header, pin capacitances and timing tables |
| `src/driver.rs` | the driver model: the fit, the model file, its lookup, and the charge-matched load |
| `src/prove/driver.rs` | the playback deck's instances, loads and crossings, and the nets' figures held against `signoff/pending` |
| `src/prove/playback.rs` | `olva prove driver`: the lumped and net playback, the two candidate sources and their figures |
| `src/prove/slews.rs` | `olva prove slews`: the slews that each library's tables cover, and its tables against ngspice at the slowest of them |
| `src/pending.rs` | the check of `signoff/pending` |
| `cells/` | transistor netlists of the own drivers |
| `decks/` | SPICE deck templates: `char.sp` for characterisation, `pincap_ac.sp` for the second simulation of pin capacitance, `rc_net.sp` for the RC-only nets, `driver_net.sp` for the driver playback, transistor or fitted source on a lumped load or an RC net |
| `lib/` | committed Liberty samples and driver models |
| `signoff/` | the sign-off configurations of both libraries, their locked limits and the pending list |
| `tests/cases/` | test inputs that the project writes, the generated nets among them, and in `driver/` the driver playback's own named cases |
| `tests/fixtures/` | files from elsewhere: OpenROAD's SPEF of the flow's gcd design on sky130hd, with the flow configuration that made it |
| `benches/moments.rs`, `benches/crossover.rs`, `benches/solver.rs`, `benches/hgamma.rs` | the moment engines' throughput, the dense and sparse crossover, the own solver over ngspice, and h-gamma over Elmore and the exact route over h-gamma per node, run by `make bench` |
| `tests/faults/` | planted faults, each applied to a copy by the sign-off faults check |
| `doc/design_review.rst` | the design review table |
| `doc/accuracy.md`, `doc/figures/` | the h-gamma study's figures and histograms |
| `doc/driver.md`, `scripts/driver_doc.py` | the driver playback's figures for each cell and corner, and the script that writes them from `make playback` |
| `scripts/ngspice_ratio.py` | the playback's ngspice time over the characterisation's, for `make bench` |
