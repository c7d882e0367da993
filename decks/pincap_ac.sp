* OLVA small-signal input capacitance of {cell} at {corner}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.option {options}

* One unloaded instance for each input bias, each with a unit AC input
*@begin point
Vin{point} a{point} 0 DC {input} AC 1
Vsup{point} s{point} 0 {vdd}
X{point} {ports} {cell}
*@end point

.control
ac lin 1 {frequency} {frequency}
*@begin point
let input_capacitance_{point} = -imag(i(vin{point})) / (2 * pi * {frequency})
print input_capacitance_{point}
*@end point
.endc
.end
