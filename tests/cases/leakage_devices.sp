* Off-state current of the lone devices of olva_inv_svt at {corner}
.lib "{models}" {process}
.temp {temp}
.option {options}

* Pull-down off: drain at the supply, gate, source and body at ground
Vnd nd 0 {vdd}
XMN nd 0 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15

* Pull-up off: gate, source and body at the supply, drain at ground
Vps ps 0 {vdd}
Vpg pg 0 {vdd}
XMP 0 pg ps ps sky130_fd_pr__pfet_01v8 w=2.0 l=0.15

.control
op
let pull_down_off = -i(vnd)
let pull_up_off = -i(vps)
print pull_down_off
print pull_up_off
.endc
.end
