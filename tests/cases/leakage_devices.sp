* Off-state current of the lone devices of {cell} at {corner}
.lib "{models}" {process}
.temp {temp}
.option {options}

* Pull-down off: drain at the supply, gate, source and body at ground
Vnd nd 0 {vdd}
XMN nd 0 0 0 {pull_down}

* Pull-up off: gate, source and body at the supply, drain at ground
Vps ps 0 {vdd}
Vpg pg 0 {vdd}
XMP 0 pg ps ps {pull_up}

.control
op
let pull_down_off = -i(vnd)
let pull_up_off = -i(vps)
print pull_down_off
print pull_up_off
.endc
.end
