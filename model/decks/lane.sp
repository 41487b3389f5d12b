MANDOP model: one lane's lobes, the unit pulsers' currents at the corner
.include HEADER
.include NETLIST
.option num_threads=1
vsup sup 0 {vdd}
lvdd sup vddi 1n
lvss vssi 0 1n
iref sup irefi IREF
vtrig tsrc 0 pulse(0 {vdd} 4.375n 1.25n 1.25n 8.75n 100n)
rtrig tsrc tp 50
ltrig tp trigi 1n
ctrig trigi vssi 0.5p
xbias vddi vssi irefi vbn vbp vdn vpg vpc vgl vgh bias
xrx vddi vssi trigi vbn vbp t1 t2 t3 trig_rx
* default code 8
xs vddi vssi t1 s vssi vssi vssi vddi vbn vbp shifter
xga vddi vssi s ga vbn vbp vdn vgl vgh vpg pgen
xgb vddi vssi s gb vbn vbp vdn vgl vgh vpg pgen
vmeas outp da 0
vmeasb outp db 0
xpa vddi vssi ga da vpg vpc pulser
xpb vddi vssi gb db vpg vpc pulser
xterm vddi vssi outp outn term
xdec vddi vssi decap
* estimated wire loads between blocks, as in the top level
cw_t1 t1 vssi 10f
cw_s s vssi 10f
cw_ga ga vssi 5f
cw_gb gb vssi 5f
cw_outp outp vssi 40f
cw_outn outn vssi 40f
cpadp outp vssi 0.5p
cpadn outn vssi 0.5p
lbp outp lp 1n
lbn outn ln 1n
rload lp ln 100
.save i(vmeas) i(vmeasb) v(s) v(vssi)
.tran 2p 16n 0 10p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=10
let ilobe = i(vmeas)
let ilobeb = i(vmeasb)
let vs = v(s)-v(vssi)
wrdata lane.dat ilobe ilobeb vs
.endc
.end
