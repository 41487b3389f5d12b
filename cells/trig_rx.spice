.subckt trig_rx vdd vss in vbn vbp t1 t2 t3
* input squaring, a small first gate on the pad
XR1N r1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1P r1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2N a r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2P a r1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tap 1 buffer
XT1AN t1n a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1AP t1n a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1BN t1 t1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1BP t1 t1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* trip load reference: 10 uA from five vbn fingers into two pull-up fingers, 5 uA a finger as in pgen
XRN pm vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=5 ad=0.435 as=0.435 pd=4.74 ps=4.74
XRP pr pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* drain held near the pull-ups' level, as in pgen
XRC pm vss pr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* 3.4 pF: the first element's pull-up moves pm 2 mV for the second
XRK pm vdd pm vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=20 ad=31.9 as=31.9 pd=226.4 ps=226.4
* delay element 1
XE1PI e1a a e1t vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1PR e1t vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
* input switch above the starving fingers, so their drain idles at vss
XE1NI e1a a e1q vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* starving fingers, 152 uA on vbn, for tau0 with the 43 fF below
XE1N e1q vbn vss vss sky130_fd_pr__nfet_01v8 w=38 l=0.5 nf=76 ad=5.655 as=5.655 pd=61.62 ps=61.62
* tau0, C V / I from vdd to the trip; 43 fF, four to eight times a drawn stage's wiring
XE1C e1a vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* trip at an nmos threshold against 45 uA, pgen's trip, so tau0 scales as the lobe width does
* the load is on only while the element's input is high
XE1TN e1s e1a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1TP e1s pm e1g vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=9 ad=1.45 as=1.45 pd=12.9 ps=12.9
XE1TS e1g r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1BN e1e e1s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XE1BP e1e e1s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1ON b e1e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1OP b e1e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tap 2 buffer
XT2AN t2n b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2AP t2n b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2BN t2 t2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2BP t2 t2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* delay element 2
XE2PI e2a b e2t vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2PR e2t vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
XE2NI e2a b e2q vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XE2N e2q vbn vss vss sky130_fd_pr__nfet_01v8 w=38 l=0.5 nf=76 ad=5.655 as=5.655 pd=61.62 ps=61.62
* 0.06 um under element 1's: the second element alone runs 1.3% slower
XE2C e2a vss sky130_fd_pr__cap_mim_m3_1 w=4.44 l=4.44
XE2TN e2s e2a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2TP e2s pm e2g vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=9 ad=1.45 as=1.45 pd=12.9 ps=12.9
XE2TS e2g e1e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2BN e2e e2s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XE2BP e2e e2s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2ON c e2e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2OP c e2e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tap 3 buffer
XT3AN t3n c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3AP t3n c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3BN t3 t3n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3BP t3 t3n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy inputs of a third element on c and e2e, so c and e2e are loaded as a, r1, b and e1e are
XE3PI vdd c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE3NI vss c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XE3TS vdd e2e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends trig_rx
