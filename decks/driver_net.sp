* OLVA transistor driver on an RC net: {cell} at {corner}, {edge} output, {slew} ns input, net {net}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.option {options}

* Driver with its own supply; the input ramp starts at t_in
Vin a 0 PWL(0 {v_from} {t_in} {v_from} {t_in_end} {v_to})
Vsup s 0 {vdd}
Xdriver {ports} {cell}

* Net as read, with the driver pin on node y
{elements}

* Times of 20%, 50% and 80% of each pin's swing after the input's delay threshold
*@begin pin
.meas tran {name}_at20 TRIG v(a) VAL={in_threshold} {in_edge}=1 TARG v({node}) VAL={level_20} {out_edge}=1
.meas tran {name}_at50 TRIG v(a) VAL={in_threshold} {in_edge}=1 TARG v({node}) VAL={level_50} {out_edge}=1
.meas tran {name}_at80 TRIG v(a) VAL={in_threshold} {in_edge}=1 TARG v({node}) VAL={level_80} {out_edge}=1
*@end pin

.tran {t_step} {t_stop} 0 {t_max}
.end
