MANDOP tx bench: the whole transmitter at default codes, five triggers
.include cells/mandop_tx.spice
.option num_threads=1
.param vdd=1.8
* supply and reference through 1 nH bond wires
vsup sup 0 {vdd}
lvdd sup vddi 1n
lvss vssi 0 1n
iref sup irefi 20u
* trigger, 10 MHz, 1 ns edges from 50 ohm onto a 0.5 pF pad
vtrig tsrc 0 pulse(0 {vdd} 9.375n 1.25n 1.25n 48.75n 100n)
rtrig tsrc tp 50
ltrig tp trigi 1n
ctrig trigi vssi 0.5p
* default code 8 on every shifter
xdut vddi vssi trigi irefi vssi vssi vssi vddi vssi vssi vssi vddi vssi vssi vssi vddi outp outn mandop_tx
* pads, bond wires and the 100 ohm load
cpadp outp vssi 0.5p
cpadn outn vssi 0.5p
lbp outp lp 1n
lbn outn ln 1n
rload lp ln 100
.save v(lp) v(ln) v(trigi) i(vsup) v(sup)
* the truncation error sets the step on the edges (trtol 1); 50 ps holds only between doublets
.option trtol=1
.tran 2p 510n 0 50p
.control
set num_threads=1
run
meas tran isup avg i(vsup) from=405n to=505n
meas tran vsupm avg v(sup) from=405n to=505n
let power_mw = -isup*vsupm*1e3
print power_mw
set wr_singlescale
set wr_vecnames
set numdgt=10
let trig = v(trigi)
let vload = v(lp)-v(ln)
let vcm = (v(lp)+v(ln))/2
wrdata tx.dat trig vload vcm
.endc
.end
