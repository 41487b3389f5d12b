* shifter: one time shifter of MANDOP, a current-starved inverter pair with a 4-bit binary DAC.
* Ports: vdd vss in out b0 b1 b2 b3 vbn vbp
* d(k) = d_fix + D0 / (1 + k x), k = code (b3..b0), x = dI / I0 = 1/40 (Timing: the doublet recipe).
* For a rising input, stages A and B each discharge their load with I0 + k dI from NMOS fingers on
* the quiet bias vbn: one finger (0.5/0.5) carries dI = 2 uA, so I0 = 40 fingers (80 uA) and bit j
* adds 2^j fingers; span 15 dI = 0.375 I0. Single long-L starving devices, no cascode (R4).
* Every finger's drain is on the stage output and its gate on vbn at every code; the code only
* closes the switch under a bit's fingers (0.5 um of switch a finger; the base fingers have an
* always-on switch of the same size), so neither the output's capacitance nor vbn's charge moves
* with the code. The input's NMOS switch is under all fingers. PMOS fingers on vbp only reset a
* stage after a falling input. No static current. Plain inverters between and after the stages
* only square and buffer. Junction areas: shared inner diffusions, 0.29 um long.
.subckt shifter vdd vss in out b0 b1 b2 b3 vbn vbp
* --- stage A (rising in -> falling na): input 2 um PMOS / 4 um NMOS switch; base 40 fingers of
*     0.5/0.5 (80 uA; 2 uA a finger is moderate inversion, gm/ID about 14); bit j: 2^j fingers over a 2^j x 0.5 um switch; reset: 20
*     PMOS fingers of 1/0.5; load: MIM that sets D0/2 at I0 with the parasitics (C V / I)
XAPI na in at vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAPR at vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
XAN0 na vbn aq0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=40 ad=3.045 as=3.045 pd=33.18 ps=33.18
XAW0 aq0 vdd am vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=40 ad=3.045 as=3.045 pd=33.18 ps=33.18
XAD0 na vbn aq1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAW1 aq1 b0 am vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAD1 na vbn aq2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XAW2 aq2 b1 am vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XAD2 na vbn aq3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=4 ad=0.435 as=0.435 pd=4.74 ps=4.74
XAW3 aq3 b2 am vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.74 ps=4.74
XAD3 na vbn aq4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=8 ad=0.725 as=0.725 pd=7.9 ps=7.9
XAW4 aq4 b3 am vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=0.725 as=0.725 pd=7.9 ps=7.9
XANI am in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XAC na vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
* --- squaring inverter between the stages (minimum size; sees A's ramp)
XI1N nb na vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XI1P nb na vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* --- stage B (rising nb -> falling nc), the same as stage A
XBPI nc nb bt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPR bt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
XBN0 nc vbn bq0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=40 ad=3.045 as=3.045 pd=33.18 ps=33.18
XBW0 bq0 vdd bm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=40 ad=3.045 as=3.045 pd=33.18 ps=33.18
XBD0 nc vbn bq1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBW1 bq1 b0 bm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBD1 nc vbn bq2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XBW2 bq2 b1 bm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XBD2 nc vbn bq3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=4 ad=0.435 as=0.435 pd=4.74 ps=4.74
XBW3 bq3 b2 bm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.74 ps=4.74
XBD3 nc vbn bq4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=8 ad=0.725 as=0.725 pd=7.9 ps=7.9
XBW4 bq4 b3 bm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=0.725 as=0.725 pd=7.9 ps=7.9
XBNI bm nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XBC nc vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
* --- output: a minimum inverter squares B's ramp, then a x3 taper drives two pulse-generator inputs
XO1N no1 nc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XO1P no1 nc vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XO2N no2 no1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XO2P no2 no1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XO3N out no2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3P out no2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends shifter
