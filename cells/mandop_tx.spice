.subckt mandop_tx vdd vss trig iref c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 c3_0 c3_1 c3_2 c3_3 outp outn
* lanes 1 and 3 sink from outn, lane 2 from outp through two unit pulse generators and pulsers
* (no m=), so the 2:1 charge ratio is a device ratio; xl1 and xl3 are a pulse generator's input
* stage, so every shifter drives two pulse-generator inputs
xbias vdd vss iref vbn vbp vdn vpg vpc vgl vgh bias
xrx vdd vss trig vbn vbp t1 t2 t3 trig_rx
xs1 vdd vss t1 s1 c1_0 c1_1 c1_2 c1_3 vbn vbp shifter
xs2 vdd vss t2 s2 c2_0 c2_1 c2_2 c2_3 vbn vbp shifter
xs3 vdd vss t3 s3 c3_0 c3_1 c3_2 c3_3 vbn vbp shifter
xg1 vdd vss s1 g1 vbn vbp vdn vgl vgh vpg pgen
xl1 vdd vss s1 pgen_load
xg2a vdd vss s2 g2a vbn vbp vdn vgl vgh vpg pgen
xg2b vdd vss s2 g2b vbn vbp vdn vgl vgh vpg pgen
xg3 vdd vss s3 g3 vbn vbp vdn vgl vgh vpg pgen
xl3 vdd vss s3 pgen_load
xp1 vdd vss g1 outn vpg vpc pulser
xp2a vdd vss g2a outp vpg vpc pulser
xp2b vdd vss g2b outp vpg vpc pulser
xp3 vdd vss g3 outn vpg vpc pulser
xterm vdd vss outp outn term
xdec vdd vss decap
* estimated wire loads between blocks (the top is not drawn), about 0.1 fF/um: taps and shifter outputs 100 um, gate lines 50 um,
* bias lines 300 um, outputs 200 um of wide metal
cw_t1 t1 vss 10f
cw_t2 t2 vss 10f
cw_t3 t3 vss 10f
cw_s1 s1 vss 10f
cw_s2 s2 vss 10f
cw_s3 s3 vss 10f
cw_g1 g1 vss 5f
cw_g2a g2a vss 5f
cw_g2b g2b vss 5f
cw_g3 g3 vss 5f
cw_vbn vbn vss 30f
cw_vbp vbp vss 30f
cw_vdn vdn vss 30f
cw_vpg vpg vss 30f
cw_vpc vpc vss 30f
cw_vgl vgl vss 30f
cw_vgh vgh vss 30f
cw_outp outp vss 40f
cw_outn outn vss 40f
.ends mandop_tx
