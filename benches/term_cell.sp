MANDOP termination bench: each resistor at the lobe's 4 mA, its body and its heads
* the body is a kit resistor of the termination's own w and l without heads
.option num_threads=1
.param vdd=1.8
vsup vdd 0 {vdd}
xterm vdd 0 outp outn term
ip outp 0 4m
in outn 0 4m
xbody vdd body sky130_fd_pr__res_generic_po w=12 l=12.4
ib body 0 4m
.control
set num_threads=1
op
let body_ohm = (v(vdd)-v(body))/4m
print body_ohm
let r_ohm = (v(vdd)-v(outp))/4m
print r_ohm
let heads_ohm = r_ohm-body_ohm
print heads_ohm
let r_ohm = (v(vdd)-v(outn))/4m
print r_ohm
let heads_ohm = r_ohm-body_ohm
print heads_ohm
.endc
.end
