<!-- Written by scripts/driver_doc.py from the net playback's figures (make playback at c9f56b8); make playback renews it -->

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

In this run the ngspice runs of the net playback took 16 minutes for the 12 cells and
corners, with 8 ngspice workers each, and the own solver's charge match comes on top. That
is more than CI has on two cores, so `signoff run` does not run the net playback yet, and
`make playback` does. The lumped playback stays in CI.

## Figures

The single ramp ships: its worst error over the bound on the named families and the seed-1 nets is 24.44 times the bound, against 27.52 for the two-slope ramp.

Figures of the named families and the seed-1 nets, each pin's arrival and slew counted as two
figures; the mean is that of the magnitude:

| Cell | Corner | Source | Figures | Misses | Mean | Worst | Worst over bound |
|---|---|---|---|---|---|---|---|
| olva_inv_svt | tt_025C_1v80 | single ramp | 3252 | 403 | 2.77% | +94.7% | 18.94 |
| olva_inv_svt | tt_025C_1v80 | two-slope ramp | 3252 | 856 | 4.27% | +115.1% | 23.03 |
| olva_inv_lvt | tt_025C_1v80 | single ramp | 3252 | 398 | 3.04% | +92.7% | 18.53 |
| olva_inv_lvt | tt_025C_1v80 | two-slope ramp | 3252 | 844 | 4.62% | +113.1% | 22.62 |
| olva_inv_hvt | tt_025C_1v80 | single ramp | 3252 | 339 | 2.55% | +77.2% | 15.43 |
| olva_inv_hvt | tt_025C_1v80 | two-slope ramp | 3252 | 769 | 3.99% | +97.5% | 19.50 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | single ramp | 3252 | 305 | 2.12% | +77.6% | 15.13 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | two-slope ramp | 3252 | 700 | 3.13% | +105.0% | 20.46 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | single ramp | 3252 | 333 | 2.59% | +77.1% | 15.42 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | two-slope ramp | 3252 | 773 | 4.14% | +96.9% | 19.37 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | single ramp | 3252 | 515 | 4.04% | +188.5% | 24.44 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | two-slope ramp (2 stages refused) | 2844 | 625 | 5.19% | +212.3% | 27.52 |
| olva_inv_svt | tt_025C_1v20 | single ramp | 3252 | 146 | 2.08% | +73.5% | 14.70 |
| olva_inv_svt | tt_025C_1v20 | two-slope ramp | 3252 | 552 | 3.22% | +97.8% | 19.56 |
| olva_inv_lvt | tt_025C_1v20 | single ramp | 3252 | 148 | 2.03% | +95.8% | 17.41 |
| olva_inv_lvt | tt_025C_1v20 | two-slope ramp | 3252 | 582 | 3.32% | +122.4% | 22.25 |
| olva_inv_hvt | tt_025C_1v20 | single ramp | 3252 | 177 | 1.93% | +75.2% | 15.04 |
| olva_inv_hvt | tt_025C_1v20 | two-slope ramp | 3252 | 555 | 2.94% | +99.5% | 19.89 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v20 | single ramp | 3252 | 123 | 1.74% | -42.3% | 8.46 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v20 | two-slope ramp | 3252 | 251 | 2.44% | +63.9% | 12.78 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v20 | single ramp | 3252 | 168 | 1.90% | +95.6% | 19.11 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v20 | two-slope ramp | 3252 | 591 | 3.02% | +121.4% | 24.29 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v20 | single ramp | 3252 | 310 | 2.26% | +96.7% | 19.34 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v20 | two-slope ramp | 3252 | 670 | 3.88% | +100.7% | 20.13 |

Figures of the shipped source on the seed-2 nets:

| Cell | Corner | Figures | Misses | Mean | Worst | Listed rows |
|---|---|---|---|---|---|---|
| olva_inv_svt | tt_025C_1v80 | 984 | 246 | 5.47% | +75.5% | 562 |
| olva_inv_lvt | tt_025C_1v80 | 984 | 240 | 5.93% | +105.0% | 524 |
| olva_inv_hvt | tt_025C_1v80 | 984 | 211 | 4.83% | +76.5% | 472 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 984 | 157 | 3.38% | -43.1% | 418 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 984 | 213 | 5.54% | +130.3% | 463 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | 984 | 282 | 10.21% | +1380.5% | 666 |
| olva_inv_svt | tt_025C_1v20 | 984 | 131 | 2.86% | -36.3% | 264 |
| olva_inv_lvt | tt_025C_1v20 | 984 | 148 | 3.19% | -47.5% | 264 |
| olva_inv_hvt | tt_025C_1v20 | 984 | 108 | 2.68% | -36.3% | 276 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v20 | 984 | 67 | 1.99% | -26.7% | 180 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v20 | 984 | 124 | 3.01% | -52.6% | 277 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v20 | 984 | 185 | 4.14% | +119.9% | 463 |

Worst points on the named families and the seed-1 nets:

- olva_inv_svt at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, single, slew: 93.474740 ps against 48.004456 ps (+94.7210%, +45.470284 ps)
- olva_inv_svt at tt_025C_1v80, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, two_slope, slew: 103.277160 ps against 48.004456 ps (+115.1408%, +55.272704 ps)
- olva_inv_lvt at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, single, slew: 91.779420 ps against 47.638911 ps (+92.6564%, +44.140509 ps)
- olva_inv_lvt at tt_025C_1v80, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, two_slope, slew: 101.516160 ps against 47.638911 ps (+113.0950%, +53.877249 ps)
- olva_inv_hvt at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, single, slew: 125.889240 ps against 71.053790 ps (+77.1746%, +54.835450 ps)
- olva_inv_hvt at tt_025C_1v80, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, two_slope, slew: 140.345610 ps against 71.053790 ps (+97.5202%, +69.291820 ps)
- sky130_fd_sc_hd__inv_1 at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, single, slew: 69.242340 ps against 38.979344 ps (+77.6385%, +30.262996 ps)
- sky130_fd_sc_hd__inv_1 at tt_025C_1v80, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, slew: 79.893060 ps against 38.979344 ps (+104.9626%, +40.913716 ps)
- sky130_fd_sc_hd__inv_2 at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, single, slew: 133.605730 ps against 75.443920 ps (+77.0928%, +58.161810 ps)
- sky130_fd_sc_hd__inv_2 at tt_025C_1v80, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, two_slope, slew: 148.525930 ps against 75.443920 ps (+96.8693%, +73.082010 ps)
- sky130_fd_sc_hd__inv_4 at tt_025C_1v80, single ramp: net line_li1, node drv:Y, 0.01 ns input, rise output, single, slew: 74.803610 ps against 25.931810 ps (+188.4627%, +48.871800 ps)
- sky130_fd_sc_hd__inv_4 at tt_025C_1v80, two-slope ramp (2 stages refused): net line_li1, node drv:Y, 0.01 ns input, rise output, two_slope, slew: 80.980060 ps against 25.931810 ps (+212.2808%, +55.048250 ps)
- olva_inv_svt at tt_025C_1v20, single ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, single, slew: 114.311000 ps against 65.879700 ps (+73.5148%, +48.431300 ps)
- olva_inv_svt at tt_025C_1v20, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, slew: 130.295860 ps against 65.879700 ps (+97.7785%, +64.416160 ps)
- olva_inv_lvt at tt_025C_1v20, single ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, single, slew: 71.176990 ps against 36.360340 ps (+95.7545%, +34.816650 ps)
- olva_inv_lvt at tt_025C_1v20, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, slew: 80.870020 ps against 36.360340 ps (+122.4127%, +44.509680 ps)
- olva_inv_hvt at tt_025C_1v20, single ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, single, slew: 115.991100 ps against 66.202650 ps (+75.2061%, +49.788450 ps)
- olva_inv_hvt at tt_025C_1v20, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, slew: 132.052960 ps against 66.202650 ps (+99.4678%, +65.850310 ps)
- sky130_fd_sc_hd__inv_1 at tt_025C_1v20, single ramp: net line_li1, node drv:Y, 0.3 ns input, fall output, single, slew: 93.480000 ps against 162.004400 ps (-42.2979%, -68.524400 ps)
- sky130_fd_sc_hd__inv_1 at tt_025C_1v20, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, arrival: 101.732100 ps against 62.071690 ps (+63.8945%, +39.660410 ps)
- sky130_fd_sc_hd__inv_2 at tt_025C_1v20, single ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, single, slew: 91.633360 ps against 46.856760 ps (+95.5606%, +44.776600 ps)
- sky130_fd_sc_hd__inv_2 at tt_025C_1v20, two-slope ramp: net line_li1, node drv:Y, 0.01 ns input, fall output, two_slope, slew: 103.761760 ps against 46.856760 ps (+121.4446%, +56.905000 ps)
- sky130_fd_sc_hd__inv_4 at tt_025C_1v20, single ramp: net fork_li1, node s1:A, 0.01 ns input, fall output, single, slew: 132.497480 ps against 67.365530 ps (+96.6844%, +65.131950 ps)
- sky130_fd_sc_hd__inv_4 at tt_025C_1v20, two-slope ramp: net fork_li1, node s1:A, 0.01 ns input, fall output, two_slope, slew: 135.184820 ps against 67.365530 ps (+100.6736%, +67.819290 ps)
