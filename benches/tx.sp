MANDOP tx bench: the whole transmitter at default codes, five triggers
* Supply: vdd and vss reach the IP through 1 nH bond wires from the corner's supply, which also
* feeds the 20 uA reference. Trigger: 0 to vdd at 10 MHz, 1 ns 10-90% edges (1.25 ns 0-100%),
* from 50 ohm through 1 nH onto a 0.5 pF pad. Outputs: 0.5 pF pad, 1 nH bond wire each, then the
* 100 ohm differential load (lp, ln) where the figures are taken. Rising edges at 10 to 410 ns
* (50% points), run to 510 ns; figures from the last doublet (benches/measure.py).
.include cells/mandop_tx.spice
.option num_threads=1
.param vdd=1.8
vsup sup 0 {vdd}
lvdd sup vddi 1n
lvss vssi 0 1n
iref sup irefi 20u
vtrig tsrc 0 pulse(0 {vdd} 9.375n 1.25n 1.25n 48.75n 100n)
rtrig tsrc tp 50
ltrig tp trigi 1n
ctrig trigi vssi 0.5p
* default codes 8 (1000b): b3 high, others low, tied on chip
xdut vddi vssi trigi irefi vssi vssi vssi vddi vssi vssi vssi vddi vssi vssi vssi vddi outp outn mandop_tx
cpadp outp vssi 0.5p
cpadn outn vssi 0.5p
lbp outp lp 1n
lbn outn ln 1n
rload lp ln 100
.save v(lp) v(ln) v(trigi) i(vsup) v(sup)
.tran 2p 510n 0 10p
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
wrdata tx.dat trig vload
.endc
.end
