.subckt bias vdd vss iref vbn vbp vdn vpg vpc vgl vgh

* nmos master, 4 fingers of 4/2 at 5 uA: vdsat near 0.15 V
* cascode 4 fingers of 8/1, weak inversion
XMN0 nm0 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMNC0 ngate iref nm0 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
* 6.7 kohm: 0.13 V from the cascode gate holds the mirror drains at 0.15 to 0.19 V
XRN iref ngate sky130_fd_pr__res_generic_po w=0.5 l=62
* vbp sink, 10 uA; its cascode holds the ratio at ss_cold, where vbp sits at 0.43 V
XMN1 nm1 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMNC1 vbp iref nm1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* pmos master sink, 10 uA
XMN3 nm3 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMNC3 pcas iref nm3 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* pmos master, 2 fingers of 8/1 at 5 uA, weak inversion for 1.62 V
* cascode 2 fingers of 8/0.5
XMP0 pm0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMPC0 pgate pcas pm0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* 11.3 kohm: the pmos mirror drains 0.15 to 0.18 V from vdd, pcas 0.27 V or more at ss_cold
XRP pgate pcas sky130_fd_pr__res_generic_po w=0.5 l=104
* vbn source, 10 uA
XMP1 pm1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMPC1 vbn pcas pm1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* vdn source, 10 uA
XMP2 pm2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMPC2 vdn pcas pm2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* vpg replica feed, 20 uA: the pulser unit over 200
XMP3 pm3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMPC3 vpg pcas pm3 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
* vpc feed, 20 uA, no cascode: 0.26 V of headroom at ss_hot, where vpc is 1.36 V
XMP4 vpc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74

* output diodes
* vbn, 5 starving fingers of 0.5/0.5 at 2 uA each
XBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=5 ad=0.435 as=0.435 pd=4.74 ps=4.74
* vbp, 5 reset fingers of 1/0.5 at 2 uA each
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
* vdn, one clamp-tail finger 1/0.15 at 10 uA
XDN vdn vdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vpg: one pulser finger of each device at 20 uA, mirror gate at the top of the stack
* cascode finger 1.5/0.15
XRC vpg vpc rx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* switch replica, always on, 0.42/0.15
XRS rx vdd ry vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror finger 1.5/0.5, ratio 200
XRM ry vpg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* vpc: cascode finger as diode, on a switch replica, on a level device in triode
* cascode finger, the pulser cascode's density
XVC vpc vpc vx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* switch replica, always on
XVS vx vdd vy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level device 0.42/0.5 in triode: its drain sits about 0.1 V over the mirror's vdsat
* at every corner; a longer one would starve XMP4 at ss_hot
XVL vy vpc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decoupling, each within the 10 us power-up on its own branch current
* vpg, 120 pF of nfet 10/2
XCPG vss vpg vss vss sky130_fd_pr__nfet_01v8 w=8000 l=2 nf=800 ad=1163 as=1163 pd=8253 ps=8253
* and 30 pF of mim over it
XMPG vpg vss sky130_fd_pr__cap_mim_m3_1 w=120 l=125
* vpc, 60 pF: its triode stack settles slowest per pF, about 7 us at ss_hot
XCPC vss vpc vss vss sky130_fd_pr__nfet_01v8 w=4000 l=2 nf=400 ad=582.9 as=582.9 pd=4137 ps=4137
* and 16 pF of mim
XMPC vpc vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* vbn, 75 pF against the starved stages' channel charge
XCBN vss vbn vss vss sky130_fd_pr__nfet_01v8 w=5000 l=2 nf=500 ad=727.9 as=727.9 pd=5166 ps=5166
* and 16 pF of mim
XMBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* vdn, 82 pF against the clamp tails' kicks
XCDN vss vdn vss vss sky130_fd_pr__nfet_01v8 w=5500 l=2 nf=550 ad=800.4 as=800.4 pd=5680 ps=5680
* and 20 pF of mim
XMDN vdn vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* vbp, 19 pF of pfet 10/2 to vdd
XCBP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1400 l=2 nf=140 ad=205.9 as=205.9 pd=1461 ps=1461

* replica gate levels of the pulser switch
* vgl feed, 5 uA, cascoded
XMP5 pm5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC5 vgl pcas pm5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vgl: 50 switch fingers, where a pulser idles near 0.1% of its current
XGL vgl vgl vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=50 ad=11.31 as=11.31 pd=93.1 ps=93.1
* 50 pF against the keepers' charge, about 6 us to settle on 5 uA
XCGL vgl vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
* vgh feed, 5 uA, no cascode for headroom at 1.62 V
XMP6 vgh pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vgh: two switch fingers on two mirror fingers, both diodes, just above full current
XGH vgh vgh gy vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
XGM gy gy vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
* 10 pF of nfet
XCGH vss vgh vss vss sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60 ad=89.9 as=89.9 pd=638 ps=638
* and 7 pF of mim against the clamp pairs' kicks
XMGH vgh vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends bias
