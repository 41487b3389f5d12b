.subckt pulser vdd vss g d vpg vpc
* cascode, 13 uA/um at 4 mA keeps its vgs low for headroom at 1.62 V
XMC d vpc x vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=200 ad=43.9 as=43.9 pd=361.6 ps=361.6
* switch: passes 10 to 90% of the current over 0.78 to 1.26 V of gate at tt
* its gate swings between the replica levels vgl and vgh, never to the rails
XMS x g y vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=40 ad=9.1 as=9.1 pd=75.2 ps=75.2
* mirror, 200 replica fingers, 4.0 mA; its gate stays at dc
XMM y vpg vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=200 ad=43.9 as=43.9 pd=361.6 ps=361.6
.ends pulser
