* OLVA driver playback: {cell} at {corner}, {what}
{models}
{netlists}
.option {options}

* One supply for every driver and load cell
Vsup s 0 {vdd}

* Each instance takes its input through every edge of the run in turn, one edge a window, and
* settles before the next. A source instance has one branch for each edge, a PWL source and its
* Rd, switched onto the driver pin for that edge's window only. The branches change over while
* the pin rests at a rail, where every branch's source stands too, so the change moves nothing.
* Rd written as a controlled source, V = source - Rd I, stopped ngspice at a source's corner.
.model branch sw vt=0.5 vh=0.1 ron=1e-3 roff=1e12

*@begin transistor
* {stage}: {about}
Vin{stage} a{stage} 0 PWL({input})
X{stage} {ports} {cell}
{load}
*@end transistor

*@begin source
* {stage}: {about}
Vin{stage} a{stage} 0 PWL({input})
{branches}
{load}
*@end source

* Times of 20%, 50% and 80% of each pin's swing after the input's delay threshold, searched
* from the start of the edge's window, and the pin's level at the window's end
*@begin pin
.meas tran {name}_at20 TRIG v(a{stage}) VAL={in_threshold} {in_edge}=1 TD={from} TARG v({node}) VAL={level_20} {out_edge}=1 TD={from}
.meas tran {name}_at50 TRIG v(a{stage}) VAL={in_threshold} {in_edge}=1 TD={from} TARG v({node}) VAL={level_50} {out_edge}=1 TD={from}
.meas tran {name}_at80 TRIG v(a{stage}) VAL={in_threshold} {in_edge}=1 TD={from} TARG v({node}) VAL={level_80} {out_edge}=1 TD={from}
.meas tran {name}_end FIND v({node}) AT={until}
*@end pin

.tran {t_step} {t_stop} 0 {t_max}
.end
