* pulser: one unit current pulser of MANDOP, 4.0 mA flat top, mirror-limited.
* Ports: vdd vss g d vpg vpc
*   g   gate drive from pgen, rail to rail and fast, so the switch's window (a few tens of mV
*       above its threshold) is crossed in a small part of the lobe
*   d   output: sinks from the shared termination (outp or outn)
*   vpg DC mirror gate from bias; it is never switched, so it gives no charge per pulse
*   vpc DC cascode gate from bias
* Stack from d: cascode MC (vpc) -> switch MS (g) -> mirror MM (vpg) -> vss.
* Every device is made of 1.5 um fingers, the finger of the replica stack in bias (ratio 200 on
* the mirror), so narrow-width effects match. Junction areas: shared inner diffusions, 0.29 um long.
* vdd is not used by the devices; it stays a port for the block's supply and its layout.
.subckt pulser vdd vss g d vpg vpc
* cascode: 200 fingers of 1.5/0.15 (13 uA/um at 4 mA keeps Vgs low for headroom at 1.62 V)
XMC d vpc x vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=200 ad=43.9 as=43.9 pd=361.6 ps=361.6
* switch: 40 fingers of 1.5/0.15: about 17 ohm on, so about 70 mV of the stack at 4 mA; small
*   enough (about 0.1 pF of gate) for the pgen driver to cross its window in tens of ps
XMS x g y vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=40 ad=9.1 as=9.1 pd=75.2 ps=75.2
* mirror: 200 fingers of 1.5/0.5, 200 x the replica's 20 uA = 4.0 mA at gm/ID about 8
*   (Vdsat about 0.25 V); L = 0.5 for matching and output resistance
XMM y vpg vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=200 ad=43.9 as=43.9 pd=361.6 ps=361.6
.ends pulser
