# h-gamma accuracy

The h-gamma study holds the delay and slew that h-gamma gives at every sink against the exact crossings of the own transient solver, in the manner of h-gamma, Section 5.3. It measures the method as the specification defines it, with every node fitted and looked up in the tables (the `--model hgamma` of the architecture). The Elmore delay and the dominant pole are measured on the same sinks as baselines.

## Nets and inputs

The study reads the 15 named families of `tests/cases/nets` and the 400 seed-1 random trees and meshes, 415 nets with 1,705 sinks. The seed-2 nets are not read, because they are kept for the check of the validated region. Each sink is loaded with the `olva_inv_svt` input capacitance of the committed Liberty of its corner, and each net is measured in 15 copies:

| Copy | What changes | Why |
|---|---|---|
| as read | nothing | the nets as generated |
| `r5` | every wire resistance times 5 | keeps k, n and l and scales every time by 5, so that 5% and not the 2 ps floor governs |
| `c5` | every SPEF capacitance times 5, pin loads as in the Liberty | a wire-dominated shape of each net, also slow enough for 5% to govern |
| `CELL.CORNER` | the driver's resistance joined to the driver pin | the nets as each driver of the library sees them |

Scaling the pin loads as well would only repeat the `r5` copy, so the `c5` copy leaves them alone.

A driver's resistance is the slope of its committed Liberty delay table against load at the fastest input slew, between the two largest loads, over ln 2, with the rise and fall slopes averaged. A single pole gives a 50% delay of ln 2 Rd C, so this is the resistance that a single-pole driver with the same load sensitivity would have.

| Cell | tt_025C_1v80 (ohm) | tt_025C_1v20 (ohm) |
|---|---|---|
| `olva_inv_svt` | 3,396 | 8,045 |
| `olva_inv_lvt` | 3,217 | 7,162 |
| `olva_inv_hvt` | 4,047 | 12,616 |
| `sky130_fd_sc_hd__inv_1` | 7,625 | 23,257 |
| `sky130_fd_sc_hd__inv_2` | 3,812 | 11,629 |
| `sky130_fd_sc_hd__inv_4` | 1,906 | 5,814 |

These come from the libraries whose load axis runs to 0.64 pF, so the slope is taken between 0.32 and 0.64 pF. The study's figures below were made when the axis ended at 80 fF and the slope was taken between 40 and 80 fF, which gave resistances from 0.01% to 0.34% larger (inv_4 at 1.8 V most). With the resistances above, the study bench of `signoff run signoff/olva_1v8.toml` (2026-12-20) found no listed miss grown by more than 0.5 points and no unlisted one.

The inputs are those of the paper's figures: a step, and ramps of 0.2, 1 and 5 times each sink's own Elmore delay, so l is exactly 0, 0.2, 1 or 5 at the sink under test. Behind a driver the Elmore delay includes the driver's resistance. The delay runs from the input's 50% crossing to the sink's, and the slew is the 20% to 80% time over the kit header's slew derate.

`olva prove study --dense` (or `make study`) also sweeps l densely for the validated region: a step and 40 ramps log-spaced from 0.05 to 20 Elmore delays, with the nearest ramp moved onto each bin edge (0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10 and 20). It writes h-gamma's rows of every copy but `r5` to `build/study/dense.csv`. The `r5` copy is left out of the sweep, because the region is judged on relative error, and scaling every resistance only scales every time.

## Running the study

| Command | Writes |
|---|---|
| `target/release/olva prove study` | `build/study/errors.csv` (one row for each copy, sink, input and method), `build/study/misses.txt` (the pending rows of every miss), and the figures on stdout |
| `make study` | the same, and `build/study/dense.csv` |
| `make histograms` | the two figures below from `build/study/errors.csv`, and the tables below on stdout |

Every CSV row carries k, n and l, the route of h-gamma's delay crossing, the figure, the reference, and the signed relative error. `signoff run` runs the study as the bench `study`, without the dense sweep.

## Comparison with the paper's Table 2

The figures below come from one run of `make study` and `make histograms` at commit `328116f`, which took 1 min 20 s on 8 cores. They are the 50% delay errors of the nets as read, in percent of the own solver's delay. The mean magnitude is the paper's mean error.

| Input | Method | Points | Mean magnitude (%) | Signed mean (%) | Standard deviation (%) | Largest (%) |
|---|---|---|---|---|---|---|
| step | h-gamma | 1705 | 15.54 | -14.98 | 24.60 | -92.95 |
| step | Elmore | 1705 | 71.59 | +71.59 | 134.34 | +4103.06 |
| step | dominant pole | 1705 | 24.50 | +18.94 | 93.12 | +2813.34 |
| ramp of 0.2 Elmore | h-gamma | 1705 | 14.67 | -14.15 | 22.99 | -83.59 |
| ramp of 0.2 Elmore | Elmore | 1705 | 67.85 | +67.85 | 82.46 | +1611.52 |
| ramp of 0.2 Elmore | dominant pole | 1705 | 22.19 | +16.62 | 57.30 | +1089.19 |
| ramp of 1 Elmore | h-gamma | 1705 | 6.19 | -5.28 | 10.43 | -65.15 |
| ramp of 1 Elmore | Elmore | 1705 | 48.51 | +48.51 | 39.82 | +616.55 |
| ramp of 1 Elmore | dominant pole | 1705 | 14.69 | +9.08 | 29.24 | +426.28 |
| ramp of 5 Elmore | h-gamma | 1705 | 1.31 | -1.22 | 3.65 | -36.39 |
| ramp of 5 Elmore | Elmore | 1705 | 9.98 | +9.98 | 18.67 | +235.92 |
| ramp of 5 Elmore | dominant pole | 1705 | 7.55 | +6.55 | 18.09 | +225.46 |

h-gamma, Table 2 gives, over 1,221 fanout nodes of 753 industrial meshes:

| Input | Method | Mean error (%) | Standard deviation (%) | Largest error (%) |
|---|---|---|---|---|
| step | dominant pole | 4.87 | 10.55 | 117.24 |
| step | PRIMO | 1.06 | 3.99 | 49.14 |
| step | h-gamma | 0.62 | 1.96 | 24.02 |
| ramp of 1 Elmore | dominant pole | 4.15 | 6.03 | 54.4 |
| ramp of 1 Elmore | PRIMO | 0.59 | 1.17 | 10.24 |
| ramp of 1 Elmore | h-gamma | 0.36 | 0.41 | 3.07 |

The order of the methods is the paper's at every input: h-gamma is the closest, then the dominant pole, then Elmore. The errors themselves are far larger than the paper's on the wire-only nets, because the project's random nets hold many sinks shielded by li1 and long branches, with k down to 0.009 and n down to 0.047, where h-gamma underestimates the delay (its signed mean is negative at every input). Many of these sinks cross in well under a picosecond, so most of the large relative errors are below the 2 ps floor. Behind the drivers' resistances the driver dominates every sink's response, and h-gamma's errors fall to the paper's scale:

| Input | Method | Points | Mean magnitude (%) | Signed mean (%) | Standard deviation (%) | Largest (%) |
|---|---|---|---|---|---|---|
| step | h-gamma | 20460 | 0.14 | +0.06 | 0.87 | +31.10 |
| step | Elmore | 20460 | 45.02 | +45.02 | 9.97 | +461.44 |
| step | dominant pole | 20460 | 1.50 | +0.52 | 6.91 | +289.16 |
| ramp of 0.2 Elmore | h-gamma | 20460 | 0.14 | +0.06 | 0.83 | +27.12 |
| ramp of 0.2 Elmore | Elmore | 20460 | 44.65 | +44.65 | 9.64 | +421.33 |
| ramp of 0.2 Elmore | dominant pole | 20460 | 1.49 | +0.51 | 6.69 | +262.23 |
| ramp of 1 Elmore | h-gamma | 20460 | 0.10 | +0.01 | 0.29 | -6.44 |
| ramp of 1 Elmore | Elmore | 20460 | 36.54 | +36.54 | 5.71 | +170.46 |
| ramp of 1 Elmore | dominant pole | 20460 | 1.31 | +0.28 | 4.19 | +98.65 |
| ramp of 5 Elmore | h-gamma | 20460 | 0.00 | -0.00 | 0.02 | +0.85 |
| ramp of 5 Elmore | Elmore | 20460 | 3.26 | +3.26 | 0.88 | +27.35 |
| ramp of 5 Elmore | dominant pole | 20460 | 0.26 | +0.04 | 0.86 | +23.39 |

PRIMO, the time-shifted gamma, is left to the next release, so the paper's PRIMO column has no counterpart here.

![Delay errors on the nets as read](figures/delay_errors_wire.png)

![Delay errors behind the drivers](figures/delay_errors_drivers.png)

## Accuracy classes

The study judges three classes over all 15 copies. A sink is near the driver when its Elmore delay on the wire alone, without the driver's resistance, is below a quarter of the largest such delay among its net's sinks. Each class holds the delay and the slew of h-gamma at every point, judged by magnitude.

| Class | Inputs | Sinks | Bound | Points | Misses | Worst point (share of the bound) | Floor-only passes (worst) |
|---|---|---|---|---|---|---|---|
| `ramp` | ramps of 0.2, 1 and 5 Elmore | all | 5% or 2 ps | 76,725 | 1,374 | `random_mesh_s1_135+r5` `s2:A`, ramp of 0.2, slew +78.5% (15.7) | 4,740 (106%) |
| `step_far` | step | far | 5% or 2 ps | 19,266 | 232 | `random_tree_s1_134+r5` `s2:A`, delay -42.1% (8.4) | 861 (55%) |
| `step_near` | step | near | 10% or 4 ps | 6,309 | 281 | `random_mesh_s1_135+r5` `s2:A`, slew +77.0% (7.7) | 1,660 (137%) |

Each miss stands in `signoff/pending` as `olva:miss:NET/SINK/INPUT` with its measured errors, where NET carries the copy after a `+`. The misses have k from 0.010 to 1.633 and n from 0.047 to 1.247, on 149 of the 415 nets. The class check fails on a miss that is not listed, on a listed error that has grown by more than 0.5 percentage points or changed sign, on a listed figure that now passes, and on a row that names no sink and input of the study. Two of these misses were recomputed outside the project, from the SPEF with numpy and mpmath, and agreed to every printed digit: the far sink `s2:A` of `random_tree_s1_134+r5` (k 0.4105, n 0.5059, h-gamma 25.7648 ps against 44.4685 ps from an eigen-decomposition) and the 0.0015 ps slew against 0.56 ps of `random_mesh_s1_128` `s6:A` as read under a ramp of one Elmore delay (k 0.021, n 0.047, solved from h-gamma, Equation 33). That point passes by the 2 ps floor, and its `r5` copy is listed.

The near-driver class takes the widest bound that the specification allows, 10% or 4 ps, twice the standard one. Under a step, 545 of its 6,309 points miss 5% or 2 ps, against 232 of the 19,266 far points, and 281 still miss 10% or 4 ps. The design review's `fork_li1` near sink misses it by -44.4% as read, and the class's largest delay error is -99.4% (`random_mesh_s1_135+c5` `s2:A`). No bound that the specification allows would hold the class, so the rest is listed.

Each class also counts the points where the Elmore delay and the dominant pole miss the class's bound, as controls. Both must miss somewhere in every class, or the class could not tell a good method from a poor one:

| Class | Elmore misses | Dominant-pole misses | Figures where 5% governs |
|---|---|---|---|
| `ramp` | 48,073 | 4,294 | 130,882 of 153,450 |
| `step_far` | 18,171 | 1,206 | 33,010 of 38,532 |
| `step_near` | 5,351 | 449 | 10,010 of 12,618 |

## Validated region

The default mode uses h-gamma only inside the validated region, the (k, l) bins in which the worst magnitude of the 50% delay and slew errors over at least 20 seed-1 points is at most 4%. The table gives that worst error in percent for every bin, from `src/validity.rs` as `olva prove region` wrote it from the dense sweep of `make study`. Bold bins are inside. Every point of every copy but `r5` counts, and a point on an l edge counts in both bins beside it, so the step column holds the step and l = 0.05.

| k \ l | step to 0.05 | 0.05 to 0.1 | 0.1 to 0.2 | 0.2 to 0.5 | 0.5 to 1 | 1 to 2 | 2 to 5 | 5 to 10 | above 10 |
|---|---|---|---|---|---|---|---|---|---|
| 0 to 0.1 | 137.3 | 128.5 | 112.6 | 97.1 | 99.7 | 99.7 | 67.7 | 48.4 | 33.3 |
| 0.1 to 0.2 | 107.9 | 108.5 | 108.5 | 106.0 | 86.6 | 83.7 | 47.0 | 6.9 | 4.8 |
| 0.2 to 0.3 | 99.4 | 99.5 | 79.4 | 78.5 | 68.0 | 65.9 | 38.6 | 6.1 | **2.5** |
| 0.3 to 0.4 | 57.4 | 57.4 | 57.1 | 56.3 | 53.4 | 50.3 | 30.9 | 5.1 | **1.7** |
| 0.4 to 0.5 | 50.5 | 50.5 | 50.3 | 49.7 | 45.6 | 37.8 | 23.6 | **4.0** | **0.8** |
| 0.5 to 0.6 | 46.9 | 46.9 | 46.8 | 46.3 | 43.3 | 32.8 | 16.6 | **2.8** | **0.7** |
| 0.6 to 0.7 | 41.3 | 41.3 | 41.1 | 40.8 | 38.2 | 29.0 | 13.0 | **2.1** | **0.6** |
| 0.7 to 0.8 | 34.2 | 34.2 | 34.1 | 33.8 | 32.0 | 25.3 | 8.1 | **1.6** | **0.4** |
| 0.8 to 0.9 | 26.0 | 26.0 | 26.0 | 25.8 | 24.4 | 19.3 | 4.1 | **1.1** | **0.3** |
| 0.9 to 1 | 21.4 | 21.4 | 21.4 | 21.2 | 20.2 | 16.3 | **3.3** | **1.0** | **0.3** |
| 1 to 1.25 | 15.9 | 15.9 | 15.8 | 15.7 | 15.1 | 12.5 | **2.3** | **0.7** | **0.2** |
| 1.25 to 1.5 | 13.7 | 13.7 | 13.6 | 13.6 | 13.0 | 10.9 | **1.9** | **0.7** | **0.1** |
| 1.5 to 2 | 5.8 | 5.9 | 5.9 | 6.0 | 6.0 | **2.6** | **1.1** | **0.1** | **0.0** |
| above 2 | empty | empty | empty | empty | empty | empty | empty | empty | empty |

The region holds only slow inputs. Under a step or a fast ramp every k bin holds a shielded sink that h-gamma misses by more than 4%, and in the large bins around k = 1 a few points among thousands decide. Of the 8,050 step points with k from 0.9 to 1.0, 46 miss 4%, all with n from 0.80 to 0.94, while the median n of the bin is 0.9997. The worst is the step delay of `random_tree_s1_053+c5` `s5:A`, 4.10 ps against 5.21 ps (-21.4%). The seed-2 check of `olva prove unseen` holds the region to 5% or 2 ps at l values that the sweep did not use, and the README gives its figures.

## Cost per node

The study times h-gamma and Elmore on the nets as read, on one thread, best of three passes. h-gamma takes the three moments, the fit and the crossings at 20%, 50% and 80% under a ramp of the net's slowest sink's Elmore delay, and Elmore takes the first moment alone. In the run above h-gamma took 17.2 us a node and Elmore 0.53 us, a ratio of 32.2, and `cargo bench --bench hgamma` on one core of the same machine gave 28.2. A perf profile of that bench put 63% of its time in statrs's regularised incomplete gamma function and the logarithms, exponentials and log-gamma that it calls, which only the direct solve evaluates, for crossings outside the tables or in flagged cells.
