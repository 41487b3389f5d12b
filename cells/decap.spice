.subckt decap vdd vss
* damping, 0.96 ohm: Q about 2 with the 2 nH of the bond wires
XRD vdd vm sky130_fd_pr__res_generic_po w=250 l=5
* 600 fingers of 10/10 to vss, 470 pF at 1.8 V (7.9 fF/um2)
XCM vss vm vss vss sky130_fd_pr__nfet_01v8 w=6000 l=10 nf=600 ad=872.9 as=872.9 pd=6195 ps=6195
* MIM drawn over the bank, 120 pF
XMM vm vss sky130_fd_pr__cap_mim_m3_1 w=240 l=250
.ends decap
