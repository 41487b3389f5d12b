* trig_rx: MANDOP's trigger receiver and fan-out.
* Ports: vdd vss in vbn vbp t1 t2 t3
* Squares the 1 ns trigger edge with plain inverters, then gives three taps: t1 at 0, t2 at tau0,
* t3 at 2 tau0, tau0 = 0.62 ns. Each tau0 is a starved stage: for the rising edge it discharges
* through long-L NMOS fingers on the quiet bias vbn (R4), so the lane offsets scale as C V / I_ref;
* PMOS fingers on vbp starve only the reset after the falling edge.
* Every tap has the same two-inverter buffer. Junction areas: shared inner diffusions, 0.29 um long.
.subckt trig_rx vdd vss in vbn vbp t1 t2 t3
* --- input squaring: the first inverter is small (the 50 ohm pad sees a small gate), the second
*     sharpens the edge to well under 100 ps
XR1N r1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1P r1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2N a r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2P a r1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- tap 1 buffer (each tap: 1/2 then 2/4 um, drives one shifter input under 100 ps)
XT1AN t1n a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1AP t1n a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1BN t1 t1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1BP t1 t1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- delay element 1 (a -> b): one starved stage (2 um PMOS / 4 um NMOS input switch, 40
*     NMOS fingers of 0.5/0.5 on vbn, 80 uA, between output and switch; 20 PMOS reset fingers on
*     vbp; a MIM load that, with the fingers' own capacitance, sets tau0), then three inverters
*     that square and buffer
XE1API e1a a e1at vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1APR e1at vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
XE1AN0 e1a vbn e1aq0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=40 ad=3.045 as=3.045 pd=33.18 ps=33.18
XE1AW0 e1aq0 vdd e1am vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=40 ad=3.045 as=3.045 pd=33.18 ps=33.18
XE1ANI e1am a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XE1AC e1a vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XE1D1N e1d e1a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XE1D1P e1d e1a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XE1D2N e1e e1d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XE1D2P e1e e1d vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XE1D3N b e1e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1D3P b e1e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- tap 2 buffer
XT2AN t2n b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2AP t2n b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2BN t2 t2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2BP t2 t2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- delay element 2 (b -> c): one starved stage (2 um PMOS / 4 um NMOS input switch, 40
*     NMOS fingers of 0.5/0.5 on vbn, 80 uA, between output and switch; 20 PMOS reset fingers on
*     vbp; a MIM load that, with the fingers' own capacitance, sets tau0), then three inverters
*     that square and buffer
XE2API e2a b e2at vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2APR e2at vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
XE2AN0 e2a vbn e2aq0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=40 ad=3.045 as=3.045 pd=33.18 ps=33.18
XE2AW0 e2aq0 vdd e2am vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=40 ad=3.045 as=3.045 pd=33.18 ps=33.18
XE2ANI e2am b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XE2AC e2a vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XE2D1N e2d e2a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XE2D1P e2d e2a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XE2D2N e2e e2d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XE2D2P e2e e2d vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XE2D3N c e2e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2D3P c e2e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- tap 3 buffer; the end of the chain (c) sees only this buffer, like b and a see a buffer and a stage
XT3AN t3n c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3AP t3n c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3BN t3 t3n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3BP t3 t3n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends trig_rx
