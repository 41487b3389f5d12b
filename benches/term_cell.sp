MANDOP termination bench: each resistor at the lobe's 4 mA
.option num_threads=1
.param vdd=1.8
vsup vdd 0 {vdd}
xterm vdd 0 outp outn term
ip outp 0 4m
in outn 0 4m
.control
set num_threads=1
op
let r_ohm = (v(vdd)-v(outp))/4m
print r_ohm
let r_ohm = (v(vdd)-v(outn))/4m
print r_ohm
.endc
.end
