MANDOP model: the three lanes' timing, trigger to each shifter's output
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
* each shifter at its code, loaded by its two pulse generators and their pulsers
xs1 vddi vssi t1 s1 CODE1 vbn vbp shifter
xs2 vddi vssi t2 s2 CODE2 vbn vbp shifter
xs3 vddi vssi t3 s3 CODE3 vbn vbp shifter
xg1 vddi vssi s1 g1 vbn vbp vdn vgl vgh vpg pgen
xl1 vddi vssi s1 pgen_load
xg2a vddi vssi s2 g2a vbn vbp vdn vgl vgh vpg pgen
xg2b vddi vssi s2 g2b vbn vbp vdn vgl vgh vpg pgen
xg3 vddi vssi s3 g3 vbn vbp vdn vgl vgh vpg pgen
xl3 vddi vssi s3 pgen_load
* pulsers sink from the supply pad, so their current returns through the ground bond wire
xp1 vddi vssi g1 vddi vpg vpc pulser
xp2a vddi vssi g2a vddi vpg vpc pulser
xp2b vddi vssi g2b vddi vpg vpc pulser
xp3 vddi vssi g3 vddi vpg vpc pulser
xdec vddi vssi decap
* estimated wire loads between blocks, as in the top level
cw_t1 t1 vssi 10f
cw_t2 t2 vssi 10f
cw_t3 t3 vssi 10f
cw_s1 s1 vssi 10f
cw_s2 s2 vssi 10f
cw_s3 s3 vssi 10f
cw_g1 g1 vssi 5f
cw_g2a g2a vssi 5f
cw_g2b g2b vssi 5f
cw_g3 g3 vssi 5f
.save v(trigi) v(s1) v(s2) v(s3) v(vssi)
.tran 2p 16n 0 10p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=10
let trig = v(trigi)-v(vssi)
let vs1 = v(s1)-v(vssi)
let vs2 = v(s2)-v(vssi)
let vs3 = v(s3)-v(vssi)
wrdata timing.dat trig vs1 vs2 vs3
.endc
.end
