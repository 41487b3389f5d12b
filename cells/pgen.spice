.subckt pgen vdd vss in out vbn vbp vdn vgl vgh vpg
* input squaring
XP1N a1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XP1P a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XP2N a a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2P a a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delayed inverter
XSPI s a st vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPR st vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
* input switch above the starving fingers, so their drain idles at vss
XSNI s a sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* starving fingers, 48 uA on vbn
XSN sn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=24 ad=1.885 as=1.885 pd=20.54 ps=20.54
* pulse width, C V / I, with the layout's 6 fF on s
XSC s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* trip at an nmos threshold against 45 uA, so the width tracks vdd as the stage current does
* the load is on only while the input is high
XP3N s1 s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3P s1 pm sq vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=9 ad=1.45 as=1.45 pd=12.9 ps=12.9
XP3S sq a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4N bd s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XP4P bd s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nand, low for the pulse; its bd side ends the pulse promptly at ss_cold too
XNA1 nd a nn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA2 nn bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP1 nd a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP2 nd bd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* buffers: e1 high and e low for the pulse, sized for the drawn loads on e1 and e
XP5N e1 nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XP5P e1 nd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XP6N e e1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XP6P e e1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* driver bias: four pulser mirror fingers in series on vpg, about 5 uA of dc
XFN pm vpg f1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFN2 f1 vpg f2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFN3 f2 vpg f3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFN4 f3 vpg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* pmos reference with its drain held near mid-window, as the pull-up sees
XPM pr pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPMC pm vss pr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy into the nmos reference
XPF pf pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFC nm vss pf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM nm nm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* decoupling, 5 pF each
XCPM pm vdd pm vss sky130_fd_pr__nfet_01v8 w=300 l=2 nf=30 ad=46.4 as=46.4 pd=329.3 ps=329.3
XCNM vss nm vss vss sky130_fd_pr__nfet_01v8 w=300 l=2 nf=30 ad=46.4 as=46.4 pd=329.3 ps=329.3

* pull-up, 52 fingers of 0.985/0.5, about 250 uA into the drawn gate load
XDSP dp pm vdd vdd sky130_fd_pr__pfet_01v8 w=51.22 l=0.5 nf=52 ad=7.7125 as=7.7125 pd=68.85 ps=68.85
XDP out e dp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74
* cancels the kick of e through the switches
XCMP out e1 out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* top clamp: the pair takes the pull-up current off out once out reaches vgh
XCA out out ct vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9
XCB vdd vgh ct vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9
XCE ct e1 cs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74
* clamp tail, about 300 uA from vdn
XCS cs vdn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=30 ad=4.64 as=4.64 pd=41.28 ps=41.28

* pull-down, 51 fingers, about 250 uA, on until the detector trips
XDN out e dm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74
XDM dm det2 dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74
XDSN dn nm vss vss sky130_fd_pr__nfet_01v8 w=21.42 l=1 nf=51 ad=3.1668 as=3.1668 pd=36.92 ps=36.92
* detector: a switch finger against 45 uA, so the faster fall still ends near vgl
XTN det out vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTP det pm vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=9 ad=1.45 as=1.45 pd=12.9 ps=12.9
XT2N det2 det vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* arms the pull-down before the pulse ends, at ss_cold too
XT2P det2 det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3N det3 det2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P det3 det2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeper to vgl once the detector has tripped
XK1 kk e vgl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK2 out det3 kk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pgen
