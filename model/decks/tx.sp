MANDOP model: the transmitter on transistors, one doublet at default codes
.include HEADER
.include NETLIST
.include ROOT/cells/mandop_tx.spice
.option num_threads=1
vsup sup 0 {vdd}
lvdd sup vddi 1n
lvss vssi 0 1n
iref sup irefi IREF
vtrig tsrc 0 pulse(0 {vdd} 9.375n 1.25n 1.25n 48.75n 100n)
rtrig tsrc tp 50
ltrig tp trigi 1n
ctrig trigi vssi 0.5p
xdut vddi vssi trigi irefi vssi vssi vssi vddi vssi vssi vssi vddi vssi vssi vssi vddi outp outn mandop_tx
cpadp outp vssi 0.5p
cpadn outn vssi 0.5p
lbp outp lp 1n
lbn outn ln 1n
rload lp ln 100
.save v(lp) v(ln) v(trigi)
.option trtol=1
.tran 2p 40n 0 50p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=10
let trig = v(trigi)
let vload = v(lp)-v(ln)
wrdata tx.dat trig vload
.endc
.end
