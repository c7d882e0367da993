* OLVA delay, transition and internal energy of {cell} at {corner}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.option {options}

* One instance for each table point, with its own input, supply and load.
* The input rises at t_rise (output falls) and falls at t_fall (output rises).
*@begin point
* point {point}: slew {slew} ns, load {load} pF
Vin{point} a{point} 0 PWL(0 0 {t_rise} 0 {t_rise_end} {vdd} {t_fall} {vdd} {t_fall_end} 0)
Vsup{point} s{point} 0 {vdd}
X{point} {ports} {cell}
Cload{point} y{point} 0 {load_farad}
.meas tran cell_fall_{point} TRIG v(a{point}) VAL={in_rise} RISE=1 TARG v(y{point}) VAL={out_fall} FALL=1
.meas tran fall_transition_{point} TRIG v(y{point}) VAL={slew_upper_fall} FALL=1 TARG v(y{point}) VAL={slew_lower_fall} FALL=1
.meas tran cell_rise_{point} TRIG v(a{point}) VAL={in_fall} FALL=1 TARG v(y{point}) VAL={out_rise} RISE=1
.meas tran rise_transition_{point} TRIG v(y{point}) VAL={slew_lower_rise} RISE=1 TARG v(y{point}) VAL={slew_upper_rise} RISE=1
.meas tran low_before_fall_{point} FIND v(y{point}) AT={t_fall}
.meas tran high_at_end_{point} FIND v(y{point}) AT={t_stop}
.meas tran charge_fall_{point} INTEG i(Vsup{point}) FROM={t_rise} TO={t_fall}
.meas tran charge_rise_{point} INTEG i(Vsup{point}) FROM={t_fall} TO={t_stop}
*@end point

.tran {t_step} {t_stop} 0 {t_max}
.end
