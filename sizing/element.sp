MANDOP timing elements: tap intervals of three trig_rx elements and the pulse generator's width
.option num_threads=1
.include sizing/element_mid.inc
.include sizing/element_vbp.inc
.param vdd=1.8
vsup vdd 0 {vdd}
iref vdd irefi 20u
xbias vdd 0 irefi vbn vbp vdn vpg vpc vgl vgh bias
vtrig tsrc 0 pulse(0 {vdd} 1n 1.25n 1.25n 10n 40n)
rtrig tsrc trig 50
ctrig trig 0 0.5p

* every tap on 10 fF and a shifter's input pair
.subckt tapload vdd vss t
cw t vss 10f
xn o t vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp o t vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tapload

* (a) the ramp to an inverter's midpoint (trig_rx before the nmos trip)
xa vdd 0 trig vbn vbp a1 a2 a3 rx_mid
xla1 vdd 0 a1 tapload
xla2 vdd 0 a2 tapload
xla3 vdd 0 a3 tapload

* (b) the pulse generator, driven as a shifter drives it, into one pulser on 50 ohm
xb vdd 0 trig vbn vbp b1 b2 b3 rx_mid
xbn bi b1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp bi b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn gi bi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp gi bi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_gi gi 0 10f
xg vdd 0 gi g vbn vbp vdn vgl vgh vpg pgen
cw_g g 0 5f
xp vdd 0 g d vpg vpc pulser
vlobe vdd dt 0
rterm dt d 50

* (c) pgen's nmos trip against gated vbp fingers, 40 uA into 20 fF
xc vdd 0 trig vbn vbp c1 c2 c3 rx_vbp
xlc1 vdd 0 c1 tapload
xlc2 vdd 0 c2 tapload
xlc3 vdd 0 c3 tapload

* (d) trig_rx: pgen's nmos trip against a local 5 uA-a-finger load, 152 uA into 43 fF
xd vdd 0 trig vbn vbp d1 d2 d3 trig_rx
xld1 vdd 0 d1 tapload
xld2 vdd 0 d2 tapload
xld3 vdd 0 d3 tapload

.save v(vdd) v(a1) v(a2) v(a3) v(c1) v(c2) v(c3) v(d1) v(d2) v(d3) v(g) v(vgl) v(vgh) i(vlobe)
.tran 1p 12n 0 2p
.control
set num_threads=1
run
meas tran vs avg v(vdd) from=0.2n to=0.8n
let vh = vs / 2
meas tran ta1 when v(a1)=$&vh rise=1
meas tran ta2 when v(a2)=$&vh rise=1
meas tran ta3 when v(a3)=$&vh rise=1
meas tran tc1 when v(c1)=$&vh rise=1
meas tran tc2 when v(c2)=$&vh rise=1
meas tran tc3 when v(c3)=$&vh rise=1
meas tran td1 when v(d1)=$&vh rise=1
meas tran td2 when v(d2)=$&vh rise=1
meas tran td3 when v(d3)=$&vh rise=1
meas tran vlo avg v(vgl) from=0.2n to=0.8n
meas tran vhi avg v(vgh) from=0.2n to=0.8n
let vmid = (vlo + vhi) / 2
meas tran tg_on when v(g)=$&vmid rise=1
meas tran tg_off when v(g)=$&vmid fall=1
meas tran i_idle avg i(vlobe) from=0.2n to=0.8n
meas tran i_peak max i(vlobe) from=1n to=8n
let i_half = (i_idle + i_peak) / 2
meas tran t_up when i(vlobe)=$&i_half rise=1
meas tran t_down when i(vlobe)=$&i_half fall=1
let mid_ps = (ta3 - ta1) * 0.5e12
let mid_skew_ps = (ta3 - 2 * ta2 + ta1) * 1e12
let vbp_ps = (tc3 - tc1) * 0.5e12
let vbp_skew_ps = (tc3 - 2 * tc2 + tc1) * 1e12
let rx_ps = (td3 - td1) * 0.5e12
let rx_skew_ps = (td3 - 2 * td2 + td1) * 1e12
let gate_width_ps = (tg_off - tg_on) * 1e12
let lobe_fwhm_ps = (t_down - t_up) * 1e12
print mid_ps mid_skew_ps vbp_ps vbp_skew_ps rx_ps rx_skew_ps gate_width_ps lobe_fwhm_ps
.endc
.end
