* pgen: MANDOP's edge-to-pulse generator with its gate driver.
* Ports: vdd vss in out vbn vbp vdn vdp
* A rising input edge gives one high gate pulse on out (to a pulser's switch); a falling edge gives
* none. The pulse width is set by a starved inverter on the quiet bias (vbn/vbp), so the lobe
* width scales as C V / I_ref; the NAND joins the edge and its delayed inverse; the driver is a
* starved inverter on its own bias branch (vdn/vdp, R3) that swings the switch gate rail to rail
* fast, so the switch's window is crossed in a small part of the lobe (R2).
* Junction areas: shared inner diffusions, 0.29 um long.
.subckt pgen vdd vss in out vbn vbp vdn vdp
* --- input squaring (the input is one of the loads that a shifter drives)
XP1N a1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XP1P a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XP2N a a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2P a a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- delayed inverter: its falling output is discharged by 40 NMOS fingers of 0.5/0.5 on vbn (80 uA,
*     as in the shifters) between output and input switch; 20 PMOS fingers on vbp reset it; the
*     MIM load sets the pulse width (C V / I)
XSPI s a st vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPR st vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
XSN0 s vbn sq0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=40 ad=3.045 as=3.045 pd=33.18 ps=33.18
XSW0 sq0 vdd sm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=40 ad=3.045 as=3.045 pd=33.18 ps=33.18
XSNI sm a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSC s vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* squaring pair: bd = delayed, inverted a
XP3N s1 s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XP3P s1 s vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XP4N bd s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4P bd s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- NAND(a, bd): low for the pulse width after a rising edge (2 um series pull-down, 2 um pull-ups)
XNA1 nd a nn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA2 nn bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP1 nd a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP2 nd bd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- buffer to the driver's switches (tapered x4)
XP5N e1 nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5P e1 nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6N e e1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6P e e1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- gate driver: switches 20 um (N) and 40 um (P) drop little at 1 mA; the sources limit the
*     current to about 1 mA each way (100 fingers at 10 uA a finger of the vdn/vdp bias), an
*     estimated 7 V/ns into the pulser's switch gate (about 0.15 pF)
XDSP dp vdp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=100 ad=29.58 as=29.58 pd=233.58 ps=233.58
XDP out e dp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=6.38 as=6.38 pd=50.38 ps=50.38
XDN out e dn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XDSN dn vdn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=100 ad=14.79 as=14.79 pd=131.58 ps=131.58
.ends pgen
