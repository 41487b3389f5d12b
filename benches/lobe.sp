MANDOP lobe bench: the negative lane alone, one trigger
* the negative lane carries 8 mA, so outp's swing and the pulser's headroom are the deepest
* the lobe is pulser a's drain current
.option num_threads=1
.param vdd=1.8
vsup sup 0 {vdd}
lvdd sup vddi 1n
lvss vssi 0 1n
iref sup irefi 20u
vtrig tsrc 0 pulse(0 {vdd} 4.375n 1.25n 1.25n 8.75n 100n)
rtrig tsrc tp 50
ltrig tp trigi 1n
ctrig trigi vssi 0.5p
xbias vddi vssi irefi vbn vbp vdn vpg vpc vgl vgh bias
xrx vddi vssi trigi vbn vbp t1 t2 t3 trig_rx
xs vddi vssi t1 s vssi vssi vssi vddi vbn vbp shifter
xga vddi vssi s ga vbn vbp vdn vgl vgh vpg pgen
xgb vddi vssi s gb vbn vbp vdn vgl vgh vpg pgen
vmeas outp da 0
xpa vddi vssi ga da vpg vpc pulser
xpb vddi vssi gb outp vpg vpc pulser
xterm vddi vssi outp outn term
xdec vddi vssi decap
* estimated wire loads, as in the top level
cw_t1 t1 vssi 10f
cw_s s vssi 10f
cw_ga ga vssi 5f
cw_gb gb vssi 5f
cw_outp outp vssi 40f
cw_outn outn vssi 40f
cw_vgl vgl vssi 30f
cw_vgh vgh vssi 30f
cpadp outp vssi 0.5p
cpadn outn vssi 0.5p
lbp outp lp 1n
lbn outn ln 1n
rload lp ln 100
.save i(vmeas) v(da) v(vssi) v(xpa.y) v(ga)
.tran 2p 16n 0 10p
.control
set num_threads=1
run
let vdrain = v(da)-v(vssi)
meas tran headroom_v min vdrain from=5n to=12n
meas tran tpk when i(vmeas)=2m rise=1
meas tran tpf when i(vmeas)=2m fall=1
let tmid = (tpk+tpf)/2
meas tran vy find v(xpa.y) at=$&tmid
let vy_mv = (vy-0)*1e3
print vy_mv
set wr_singlescale
set wr_vecnames
set numdgt=10
let ilobe = i(vmeas)
wrdata lobe.dat ilobe
.endc
.end
