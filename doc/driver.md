<!-- Written by scripts/driver_doc.py from the net playback's figures (olva prove driver --part nets for each cell and corner of olva_1v8 on 2026-12-20, with signoff's model header and two ngspice workers each); make playback renews it -->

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

In this run the ngspice runs of the net playback took 22 minutes for the 12 cells and
corners, with 2 ngspice workers each, and the own solver's charge match comes on top. That
is more than CI has on two cores, so `signoff run` does not run the net playback yet, and
`make playback` does. The lumped playback stays in CI.

## Figures

The single ramp ships: its worst error over the bound on the named families and the seed-1 nets is 24.44 times the bound, against 27.53 for the two-slope ramp.

Figures of the named families and the seed-1 nets, each pin's arrival and slew counted as two
figures; the mean is that of the magnitude:

| Cell | Corner | Source | Figures | Misses | Mean | Worst | Worst over bound |
|---|---|---|---|---|---|---|---|
| olva_inv_svt | tt_025C_1v80 | single ramp | 3252 | 407 | 2.78% | +94.3% | 18.86 |
| olva_inv_svt | tt_025C_1v80 | two-slope ramp | 3252 | 866 | 4.28% | +114.7% | 22.94 |
| olva_inv_lvt | tt_025C_1v80 | single ramp | 3252 | 433 | 3.07% | +92.7% | 18.54 |
| olva_inv_lvt | tt_025C_1v80 | two-slope ramp | 3252 | 902 | 4.64% | +113.1% | 22.62 |
| olva_inv_hvt | tt_025C_1v80 | single ramp | 3252 | 344 | 2.57% | +77.3% | 15.47 |
| olva_inv_hvt | tt_025C_1v80 | two-slope ramp | 3252 | 791 | 4.00% | +97.7% | 19.54 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | single ramp | 3252 | 313 | 2.12% | +78.2% | 15.24 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | two-slope ramp | 3252 | 709 | 3.13% | +105.6% | 20.59 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | single ramp | 3252 | 335 | 2.60% | +77.4% | 15.48 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | two-slope ramp | 3252 | 805 | 4.14% | +97.2% | 19.44 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | single ramp | 3252 | 583 | 4.03% | +188.5% | 24.44 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | two-slope ramp (2 stages refused) | 2844 | 641 | 5.22% | +212.3% | 27.53 |
| olva_inv_svt | tt_025C_1v20 | single ramp | 3252 | 142 | 2.08% | +73.6% | 14.72 |
| olva_inv_svt | tt_025C_1v20 | two-slope ramp | 3252 | 552 | 3.22% | +97.9% | 19.57 |
| olva_inv_lvt | tt_025C_1v20 | single ramp | 3252 | 149 | 2.02% | +94.9% | 17.27 |
| olva_inv_lvt | tt_025C_1v20 | two-slope ramp | 3252 | 582 | 3.32% | +121.5% | 22.11 |
| olva_inv_hvt | tt_025C_1v20 | single ramp | 3252 | 177 | 1.93% | +75.2% | 15.05 |
| olva_inv_hvt | tt_025C_1v20 | two-slope ramp | 3252 | 557 | 2.94% | +99.5% | 19.90 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v20 | single ramp | 3252 | 125 | 1.74% | -42.3% | 8.46 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v20 | two-slope ramp | 3252 | 252 | 2.44% | +64.0% | 12.80 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v20 | single ramp | 3252 | 169 | 1.90% | +95.5% | 19.11 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v20 | two-slope ramp | 3252 | 592 | 3.02% | +121.5% | 24.29 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v20 | single ramp | 3252 | 310 | 2.26% | +96.7% | 19.34 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v20 | two-slope ramp | 3252 | 670 | 3.88% | +100.7% | 20.14 |

Figures of the shipped source on the seed-2 nets:

| Cell | Corner | Figures | Misses | Mean | Worst | Listed rows |
|---|---|---|---|---|---|---|
| olva_inv_svt | tt_025C_1v80 | 984 | 248 | 5.51% | +75.0% | 567 |
| olva_inv_lvt | tt_025C_1v80 | 984 | 256 | 6.07% | +105.0% | 582 |
| olva_inv_hvt | tt_025C_1v80 | 984 | 228 | 4.96% | +76.2% | 497 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 984 | 161 | 3.42% | -43.3% | 429 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 984 | 222 | 5.18% | +129.5% | 487 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | 984 | 278 | 10.14% | +1379.7% | 734 |
| olva_inv_svt | tt_025C_1v20 | 984 | 131 | 2.86% | -36.3% | 264 |
| olva_inv_lvt | tt_025C_1v20 | 984 | 148 | 3.18% | -47.5% | 265 |
| olva_inv_hvt | tt_025C_1v20 | 984 | 107 | 2.68% | -36.3% | 275 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v20 | 984 | 67 | 1.99% | -26.7% | 181 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v20 | 984 | 125 | 3.01% | -52.6% | 279 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v20 | 984 | 185 | 4.15% | +120.0% | 463 |

Worst points on the named families and the seed-1 nets:

- olva_inv_svt at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, single, slew: 93.284400 ps against 48.006555 ps (+94.3160%, +45.277845 ps)
- olva_inv_svt at tt_025C_1v80, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, two_slope, slew: 103.064070 ps against 48.006555 ps (+114.6875%, +55.057515 ps)
- olva_inv_lvt at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, single, slew: 91.784090 ps against 47.629852 ps (+92.7029%, +44.154238 ps)
- olva_inv_lvt at tt_025C_1v80, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, two_slope, slew: 101.503650 ps against 47.629852 ps (+113.1093%, +53.873798 ps)
- olva_inv_hvt at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, single, slew: 125.985950 ps against 71.045310 ps (+77.3318%, +54.940640 ps)
- olva_inv_hvt at tt_025C_1v80, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, two_slope, slew: 140.456790 ps against 71.045310 ps (+97.7003%, +69.411480 ps)
- sky130_fd_sc_hd__inv_1 at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, single, slew: 69.468690 ps against 38.978784 ps (+78.2218%, +30.489906 ps)
- sky130_fd_sc_hd__inv_1 at tt_025C_1v80, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, slew: 80.155400 ps against 38.978784 ps (+105.6385%, +41.176616 ps)
- sky130_fd_sc_hd__inv_2 at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, single, slew: 133.817310 ps against 75.430750 ps (+77.4042%, +58.386560 ps)
- sky130_fd_sc_hd__inv_2 at tt_025C_1v80, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, two_slope, slew: 148.748990 ps against 75.430750 ps (+97.1994%, +73.318240 ps)
- sky130_fd_sc_hd__inv_4 at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, single, slew: 74.809270 ps against 25.934010 ps (+188.4601%, +48.875260 ps)
- sky130_fd_sc_hd__inv_4 at tt_025C_1v80, two-slope ramp (2 stages refused): net line_li1, node drv:Y, 0.01 ns input, rise output, two_slope, slew: 80.990730 ps against 25.934010 ps (+212.2954%, +55.056720 ps)
- olva_inv_svt at tt_025C_1v20, single ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, single, slew: 114.306730 ps against 65.848740 ps (+73.5899%, +48.457990 ps)
- olva_inv_svt at tt_025C_1v20, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, slew: 130.296730 ps against 65.848740 ps (+97.8728%, +64.447990 ps)
- olva_inv_lvt at tt_025C_1v20, single ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, single, slew: 70.916390 ps against 36.378540 ps (+94.9402%, +34.537850 ps)
- olva_inv_lvt at tt_025C_1v20, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, slew: 80.589380 ps against 36.378540 ps (+121.5300%, +44.210840 ps)
- olva_inv_hvt at tt_025C_1v20, single ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, single, slew: 116.004760 ps against 66.203270 ps (+75.2251%, +49.801490 ps)
- olva_inv_hvt at tt_025C_1v20, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, slew: 132.062260 ps against 66.203270 ps (+99.4800%, +65.858990 ps)
- sky130_fd_sc_hd__inv_1 at tt_025C_1v20, single ramp: net line_li1, node drv:Y, 0.3 ns input, fall output, single, slew: 93.510000 ps against 162.005600 ps (-42.2798%, -68.495600 ps)
- sky130_fd_sc_hd__inv_1 at tt_025C_1v20, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, arrival: 101.775300 ps against 62.059110 ps (+63.9974%, +39.716190 ps)
- sky130_fd_sc_hd__inv_2 at tt_025C_1v20, single ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, single, slew: 91.629220 ps against 46.859370 ps (+95.5409%, +44.769850 ps)
- sky130_fd_sc_hd__inv_2 at tt_025C_1v20, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, slew: 103.772320 ps against 46.859370 ps (+121.4548%, +56.912950 ps)
- sky130_fd_sc_hd__inv_4 at tt_025C_1v20, single ramp: net fork_li1, node s1:A, 0.01 ns input, fall output, single, slew: 132.495840 ps against 67.364230 ps (+96.6857%, +65.131610 ps)
- sky130_fd_sc_hd__inv_4 at tt_025C_1v20, two-slope ramp: net fork_li1, node s1:A, 0.01 ns input, fall output, two_slope, slew: 135.186190 ps against 67.364230 ps (+100.6795%, +67.821960 ps)
