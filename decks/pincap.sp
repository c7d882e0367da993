* OLVA input pin capacitance of {cell} at {corner}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.option {options}

* Charge drawn from the input source over each full swing, with the output loaded.
*@begin point
Vin{point} a{point} 0 PWL(0 0 {t_rise} 0 {t_rise_end} {vdd} {t_fall} {vdd} {t_fall_end} 0)
Vsup{point} s{point} 0 {vdd}
X{point} {ports} {cell}
Cload{point} y{point} 0 {load_farad}
.meas tran charge_in_rise_{point} INTEG i(Vin{point}) FROM={t_rise} TO={t_fall}
.meas tran charge_in_fall_{point} INTEG i(Vin{point}) FROM={t_fall} TO={t_stop}
.meas tran low_before_fall_{point} FIND v(y{point}) AT={t_fall}
.meas tran high_at_end_{point} FIND v(y{point}) AT={t_stop}
*@end point

.tran {t_step} {t_stop} 0 {t_max}
.end
