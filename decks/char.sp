* OLVA delay, transition, internal energy, input capacitance and leakage of {cell} at {corner}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.option {options}

* Delay, transition and internal energy: one instance for each table point, with its own
* input, supply and load. The input rises at t_rise (output falls) and falls at t_fall
* (output rises). The at20, at50 and at80 lines time 20%, 50% and 80% of each output swing
* from the input's delay threshold, for the driver model.
*@begin delay
* point {point}: slew {slew} ns, load {load} pF
Vin{point} a{point} 0 PWL(0 0 {t_rise} 0 {t_rise_end} {vdd} {t_fall} {vdd} {t_fall_end} 0)
Vsup{point} s{point} 0 {vdd}
X{point} {ports} {cell}
Cload{point} y{point} 0 {load_farad}
.meas tran cell_fall_{point} TRIG v(a{point}) VAL={in_rise} RISE=1 TARG v(y{point}) VAL={out_fall} FALL=1
.meas tran fall_transition_{point} TRIG v(y{point}) VAL={slew_upper_fall} FALL=1 TARG v(y{point}) VAL={slew_lower_fall} FALL=1
.meas tran cell_rise_{point} TRIG v(a{point}) VAL={in_fall} FALL=1 TARG v(y{point}) VAL={out_rise} RISE=1
.meas tran rise_transition_{point} TRIG v(y{point}) VAL={slew_lower_rise} RISE=1 TARG v(y{point}) VAL={slew_upper_rise} RISE=1
.meas tran fall_at20_{point} TRIG v(a{point}) VAL={in_rise} RISE=1 TARG v(y{point}) VAL={level_80} FALL=1
.meas tran fall_at50_{point} TRIG v(a{point}) VAL={in_rise} RISE=1 TARG v(y{point}) VAL={level_50} FALL=1
.meas tran fall_at80_{point} TRIG v(a{point}) VAL={in_rise} RISE=1 TARG v(y{point}) VAL={level_20} FALL=1
.meas tran rise_at20_{point} TRIG v(a{point}) VAL={in_fall} FALL=1 TARG v(y{point}) VAL={level_20} RISE=1
.meas tran rise_at50_{point} TRIG v(a{point}) VAL={in_fall} FALL=1 TARG v(y{point}) VAL={level_50} RISE=1
.meas tran rise_at80_{point} TRIG v(a{point}) VAL={in_fall} FALL=1 TARG v(y{point}) VAL={level_80} RISE=1
.meas tran low_before_fall_{point} FIND v(y{point}) AT={t_fall}
.meas tran high_at_end_{point} FIND v(y{point}) AT={t_stop}
.meas tran charge_fall_{point} INTEG i(Vsup{point}) FROM={t_rise} TO={t_fall}
.meas tran charge_rise_{point} INTEG i(Vsup{point}) FROM={t_fall} TO={t_stop}
*@end delay

* Input capacitance: the charge drawn from the input source over each full swing, with the
* output loaded. This instance has its own, shorter edge times.
*@begin pincap
* point {point}: slew {slew} ns, load {load} pF
Vin{point} a{point} 0 PWL(0 0 {t_rise} 0 {t_rise_end} {vdd} {t_fall} {vdd} {t_fall_end} 0)
Vsup{point} s{point} 0 {vdd}
X{point} {ports} {cell}
Cload{point} y{point} 0 {load_farad}
.meas tran charge_in_rise_{point} INTEG i(Vin{point}) FROM={t_rise} TO={t_fall}
.meas tran charge_in_fall_{point} INTEG i(Vin{point}) FROM={t_fall} TO={t_stop}
.meas tran low_before_fall_{point} FIND v(y{point}) AT={t_fall}
.meas tran high_at_end_{point} FIND v(y{point}) AT={t_stop}
*@end pincap

* Leakage: an unloaded instance with its input held low, and one held high
*@begin leakage
Vin{point} a{point} 0 {input}
Vsup{point} s{point} 0 {vdd}
X{point} {ports} {cell}
*@end leakage

* The operating point gives the leakage; every PWL input is at 0 V there, as at the start
* of the transient. The .meas lines above are evaluated after the transient, which runs a
* little past t_stop so that a value found at t_stop is inside it. quit stops ngspice from
* running the netlist's analyses again after the control block.
.control
op
*@begin leakage_print
let leakage_{point} = -i(vsup{point})
print leakage_{point}
*@end leakage_print
tran {t_step} {t_end} 0 {t_max}
quit
.endc
.end
