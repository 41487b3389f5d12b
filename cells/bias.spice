* bias: the bias block of MANDOP, a cascoded current mirror off the 20 uA reference.
* Ports: vdd vss iref vbn vbp vdn vdp vpg vpc
*   iref  the outside reference sinks 20 uA into this pin (from vdd)
*   vbn   gate of the quiet NMOS starving fingers (nfet w=0.5 l=0.5, 2.0 uA each when saturated)
*   vbp   gate of the PMOS reset fingers of the delay stages (pfet w=1 l=0.5, 2.0 uA each)
*   vdn   gate of the NMOS gate-driver sources (nfet w=1 l=0.15, 10 uA each)
*   vdp   gate of the PMOS gate-driver sources (pfet w=2 l=0.15, 10 uA each)
*   vpg   pulser mirror gate: 200 fingers of nfet 1.5/0.5 copy 200 x 20 uA = 4.0 mA
*   vpc   pulser cascode gate: keeps the pulser mirror drain above its Vdsat at every corner
* Structure: NMOS master (cascoded, low-voltage cascode biased by the poly resistor XRN, no extra
* branch) -> NMOS sinks for vbp, vdp and the PMOS master -> PMOS master (cascoded the same way,
* resistor XRP) -> PMOS sources for vbn, vdn, the vpg replica stack and the vpc stack.
* Every output is its own diode branch with its own decoupling, so the kicks of the pulsers and
* gate drivers do not reach the quiet delay bias through a shared node.
* Static current: 20 (iref) + 10 (vbp) + 10 (vdp) + 10 (PMOS master) + 10 (vbn) + 10 (vdn)
* + 20 (vpg) + 20 (vpc) = 110 uA.
* Junction areas: diffusion strips 0.29 um long, nf/2+1 strips (integer part) on each side of nf
* fingers of width wf: ad=as=(nf/2+1)*wf*0.29, pd=ps=(nf/2+1)*2*(wf+0.29); one finger: w*0.29
* and 2*(w+0.29).
.subckt bias vdd vss iref vbn vbp vdn vdp vpg vpc vgl vgh

* ---- NMOS master: 4 fingers of 4/2 at 5 uA each (moderate inversion, Vdsat near 0.15 V, so a
* ---- sink keeps its ratio with its drain down to about 0.24 V), cascode 4 fingers of 8/1 (weak inversion)
XMN0 nm0 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMNC0 ngate iref nm0 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
* 124 squares of 48 ohm/sq, 6.7 kohm at tt (6.1 to 7.5 over the corners): its 0.13 V between the
* cascode gate (iref) and the mirror gate keeps the mirror drains at 0.15 to 0.19 V, at the edge
* of saturation and equal in master and sinks, so the ratio holds down to a 0.24 V sink drain
XRN iref ngate sky130_fd_pr__res_generic_po w=0.5 l=62
* ---- NMOS sinks: same fingers, 2 + 2 for 10 uA
* vbp sink: its drain is vbp, 0.43 V at ss_cold with the 1/0.5 diode fingers (bias bench); the
* cascode holds the ratio there
XMN1 nm1 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMNC1 vbp iref nm1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* vdp sink
XMN2 nm2 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMNC2 vdp iref nm2 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* PMOS master sink
XMN3 nm3 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMNC3 pcas iref nm3 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* ---- PMOS master: 2 fingers of 8/1 at 5 uA each (weak inversion: |VGS| near the threshold,
* ---- which is what 1.62 V allows), cascode 2 fingers of 8/0.5
XMP0 pm0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMPC0 pgate pcas pm0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* 208 squares, 11.3 kohm at tt (10.2 to 12.5): 0.11 V keeps the PMOS mirror drains 0.15 to
* 0.18 V from vdd, and the master sink's drain (pcas) at 0.27 V or more at ss_cold
XRP pgate pcas sky130_fd_pr__res_generic_po w=0.5 l=104
* ---- PMOS sources, same fingers
* vbn: 2 + 2 fingers for 10 uA
XMP1 pm1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMPC1 vbn pcas pm1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* vdn: 2 + 2 fingers for 10 uA
XMP2 pm2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMPC2 vdn pcas pm2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* vpg replica: 4 + 4 fingers for 20 uA, cascoded: this current is the pulser unit / 200
XMP3 pm3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMPC3 vpg pcas pm3 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
* vpc stack: 4 fingers for 20 uA, no cascode: vpc is highest at ss_hot (1.36 V at 1.62 V), which
* leaves this device 0.26 V against a Vdsat of 0.15 V (ss_cold: 0.37 V against 0.12 V)
XMP4 vpc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74

* ---- output diodes
* vbn: 5 starving fingers of 0.5/0.5 at 10 uA, 2.0 uA each (the finger of the delay stages)
XBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=5 ad=0.435 as=0.435 pd=4.74 ps=4.74
* vbp: 5 PMOS reset fingers 1/0.5 at 10 uA, 2.0 uA each (the finger of the delay stages' resets)
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
* vdn: one driver finger 1/0.15 at 10 uA
XDN vdn vdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vdp: one driver finger 2/0.15 at 10 uA
XDP vdp vdp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vpg: replica of one pulser finger of each device, fed 20 uA; the mirror's gate is the top
* ---- of the stack (diode through the cascode), so its drain sits where the pulser's does
* cascode replica: one finger 1.5/0.15 at 20 uA, the pulser cascode's 4 mA / 200
XRC vpg vpc rx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* switch replica, always on: 0.42/0.15 at 20 uA, 48 uA/um against the pulser switch's 67 uA/um
XRS rx vdd ry vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror replica: one pulser mirror finger 1.5/0.5 at 20 uA (ratio 200)
XRM ry vpg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- vpc: wide-swing cascode bias. A cascode finger (diode) on a switch replica on a level device
* ---- in triode with its gate at vpc: the level device's drain stands for the pulser mirror drain
* cascode finger 1.5/0.15 at 20 uA, same density as the pulser cascode, so the same VGS
XVC vpc vpc vx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* switch replica, always on, as in the vpg stack
XVS vx vdd vy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level device 0.42/0.5 in triode (gate at vpc): 20 uA puts its drain 0.24 to 0.32 V up, about
* 0.1 V over the pulser mirror's Vdsat (0.16 to 0.24 V) at every corner, since its current factor
* follows the mirror's over temperature and process; a longer one would take the vpc source
* (XMP4) out of saturation at ss_hot, where vpc is highest (about 1.36 V at 1.62 V)
XVL vy vpc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- decoupling (MOS capacitors with drain = source = bulk, MIM drawn over them). The doublet's
* ---- kicks want large values; the 10 us power-up, where each output is charged by its own branch
* ---- current (C x V / I), caps them: 150 pF on vpg takes about 8 us at 20 uA (ss_hot)
* vpg: 800 nfet fingers 10/2 (7.5 fF/um2 at 0.9 V, each finger's channel RC a few ps), 120 pF ...
XCPG vss vpg vss vss sky130_fd_pr__nfet_01v8 w=8000 l=2 nf=800 ad=1163 as=1163 pd=8253 ps=8253
* ... and 30 pF of MIM over them (2 fF/um2): 150 pF in all, the most that settles in time
XMPG vpg vss sky130_fd_pr__cap_mim_m3_1 w=120 l=125
* vpc: 400 fingers, 60 pF: its stack is a high impedance (triode level device), so it settles
* slowest per pF; 60 pF takes about 7 us at ss_hot
XCPC vss vpc vss vss sky130_fd_pr__nfet_01v8 w=4000 l=2 nf=400 ad=582.9 as=582.9 pd=4137 ps=4137
* ... and 16 pF of MIM over them
XMPC vpc vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* vbn: 500 fingers of 10/2, 75 pF: the starving fingers of every stage that fires draw their channel
*   charge from vbn (tens of fC a stage), and it must still settle in 10 us on the 10 uA branch
XCBN vss vbn vss vss sky130_fd_pr__nfet_01v8 w=5000 l=2 nf=500 ad=727.9 as=727.9 pd=5166 ps=5166
* ... and 16 pF of MIM over them
XMBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* vdn: 550 fingers, 82 pF ...
XCDN vss vdn vss vss sky130_fd_pr__nfet_01v8 w=5500 l=2 nf=550 ad=800.4 as=800.4 pd=5680 ps=5680
* ... and 20 pF of MIM over them: about 100 pF for the four gate drivers' kicks
XMDN vdn vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* vbp: pfet fingers 10/2 to vdd (6.9 fF/um2 at |VGS| 1.3 V): 140 fingers, 19 pF, as vbn
XCBP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1400 l=2 nf=140 ad=205.9 as=205.9 pd=1461 ps=1461
* vdp: pfet fingers 10/2 to vdd; at |VGS| 0.65 to 1.0 V they sit near their threshold, 2 to 5
* fF/um2: 600 fingers, 25 to 60 pF ...
XCDP vdd vdp vdd vdd sky130_fd_pr__pfet_01v8 w=6000 l=2 nf=600 ad=872.9 as=872.9 pd=6195 ps=6195
* ... and 24 pF of MIM over them, which does not depend on the bias (the MOS part is least at ff)
XMDP vdp vdd sky130_fd_pr__cap_mim_m3_1 w=100 l=120

* replica gate levels of the pulser switch
* vgl source: half a finger, 2.5 uA, cascoded
XMP5 pm5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC5 vgl pcas pm5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vgl: 25 switch fingers at 0.07 uA/um, where a pulser idles near 0.1% of its current
XGL vgl vgl vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.15 nf=25 ad=5.655 as=5.655 pd=46.54 ps=46.54
* 34 pF against the keepers' charge, about 7 us to settle on 2.5 uA
XCGL vgl vss sky130_fd_pr__cap_mim_m3_1 w=130 l=130
* vgh source: half a finger, 2.5 uA, no cascode for headroom at 1.62 V
XMP6 vgh pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vgh: a switch finger on a mirror finger, both diodes, just above a finger's full current
XGH vgh vgh gy vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGM gy gy vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCGH vss vgh vss vss sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60 ad=89.9 as=89.9 pd=638 ps=638
* 7 pF of MIM beside it against the clamp pairs' kicks
XMGH vgh vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends bias
