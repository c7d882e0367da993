* OLVA leakage of {cell} at {corner}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.option {options}

* Two instances, input held low and high
*@begin point
Vin{point} a{point} 0 {input}
Vsup{point} s{point} 0 {vdd}
X{point} {ports} {cell}
*@end point

.control
op
*@begin point
let leakage_{point} = -i(vsup{point})
print leakage_{point}
*@end point
.endc
.end
