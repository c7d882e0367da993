* OLVA RC net {net}, wire only

* The driver node's capacitor is left out: the ideal source holds that node, so it moves no
* other node, and its charge would jump at the step and stall the time step control.
.subckt rc_net {driver}
{nodes}
{resistors}
{capacitors}
.ends rc_net

* The step is an ideal DC 1 V source under .tran uic. ngspice then skips the operating point
* and starts every node at 0 V, so the driver node is at 1 V from the first time point on
* while every other node starts from rest: the own solver's unit step at t = 0. The first
* time step, a hundredth of the print step or 1e-9 of the end time, is backward Euler; its
* lag of h^2 / 2 tau is below 1e-8 of any crossing later than 1e-5 of the end time.
* Each ramp instance starts from the same rest state.
*@begin point
* input {input}: {label}
V{input} d{input} 0 {source}
X{input} d{input} rc_net
.save {saves}
{measures}
*@end point

* .meas interpolates linearly between time points, so the time step control sets the error
* of a crossing as much as the integration does; reltol 1e-10 keeps both small at the fast
* pins near the driver and at the slow far sinks alike. Ten sample nets (single_pole,
* line_met1, fork_met1, grid_m1m2, ring_met1, clock188 and four random ones) set the rest.
* Gear integration is used because trapezoidal integration at this tolerance did not finish
* within 60 s on three of them (fork_met1, random_tree_s2_061, random_mesh_s2_050), where
* gear takes under a second. chgtol is a tenth of the mean node capacitance at 1 V, so
* charges below it are held to an absolute error; without it the sample nets took 5.6 times
* the steps for the same accuracy. abstol is 1e-18 A because the default 1e-12 A let the
* small late currents of a far sink move its 150 ps crossing by 1.1 fs.
*
* The 10x tighter run (reltol 1e-11, print step and largest step a tenth of these) on all
* 615 nets of tests/cases, with a step and 20 ps and 200 ps ramps, moved no crossing by more
* than 3.6e-6 of its time or 0.49 fs, over 21753 crossings from 0.5 fs to 414 ps, 3287 of
* them under 1 ps; with the capacitors scaled by 4 the largest changes were 3.7e-6 and 2.3 fs. On the four single-pole nets every crossing is within 2.8e-6 of RC ln(1/(1 - a))
* or of the closed-form ramp response.
.options method=gear reltol=1e-10 abstol=1e-18 chgtol={chgtol}
.tran {t_step} {t_stop} 0 {t_max} uic
.end
