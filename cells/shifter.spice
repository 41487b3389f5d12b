.subckt shifter vdd vss in out b0 b1 b2 b3 vbn vbp
* vbn is not used: the local bias takes its reference from vbp alone
* dac: pfet units of 1.1/8 on vbp, about 68 nA and 3% sigma each
* 1.1 um, not 1: the bin of w 1 to 3 um keeps its Pclm above zero at ss only from 1.04 um
* base, 64 units with no switch: x = 1/64 is a finger ratio
XDB vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70.4 l=8 nf=64 ad=10.527 as=10.527 pd=91.74 ps=91.74
* bits, 2^j units each
XD0 vbs vbp s0 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=8 ad=0.319 as=0.319 pd=2.78 ps=2.78
XD1 vbs vbp s1 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=8 nf=2 ad=0.638 as=0.638 pd=5.56 ps=5.56
XD2 vbs vbp s2 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=8 nf=4 ad=0.957 as=0.957 pd=8.34 ps=8.34
XD3 vbs vbp s3 vdd sky130_fd_pr__pfet_01v8 w=8.8 l=8 nf=8 ad=1.595 as=1.595 pd=13.9 ps=13.9
* bit switches, 0.5 um a unit so every unit drops the same
XS0 s0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1 s1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XS2 s2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.74 ps=4.74
XS3 s3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=8 ad=0.725 as=0.725 pd=7.9 ps=7.9
* code inverters
XK0N n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XK0P n0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XK1N n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XK1P n1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XK2N n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XK2P n2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XK3N n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XK3P n3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* local starving bias, 4.3 to 5.3 uA
* diode, gm/ID about 8, twice the table's W and L: matched to 0.25%
XDN vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* decoupling, 5.8 pF: vbs moves with a time constant near 0.2 us, then an opened DAC unit's source
* node, left near vdd, feeds it for microseconds
XCB vss vbs vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=40 ad=60.9 as=60.9 pd=431.8 ps=431.8
* stage a
XAPI na in at vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAPR at vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
XANI na in am vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* one starving device under the input switch, so its channel charge returns within the edge
XAN am vbs vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* load for the 30 ps mean step
XAC na vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* squaring inverter: on the slow ramp its trip is a delay, and the wide long pfet sets the trip
XI1N nb na vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P nb na vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* stage b
XBPI nc nb bt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPR bt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
XBNI nc nb bm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XBN bm vbs vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XBC nc vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* squaring inverter, as stage a's
XO1N no1 nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO1P no1 nc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* output buffer, first inverter above minimum for the squaring pfet's slower edge
XO2N no2 no1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XO2P no2 no1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XO3N out no2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3P out no2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends shifter
