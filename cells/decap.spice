.subckt decap vdd vss
* damping, 0.88 ohm at tt: Q about 2 with the 2 nH of the bond wires
* body 0.48 ohm, heads 0.40 ohm: 734 contacts across each 250 um end, rcp1 each
XRD vdd vm sky130_fd_pr__res_generic_po w=250 l=2.5 r={2*rcp1/734}
* 3000 fingers of 10/2 to vss, 470 pF at 1.8 V (7.9 fF/um2); 2 um channels keep the bank's
* own series resistance near 20 mohm, where 10 um ones would add half an ohm
XCM vss vm vss vss sky130_fd_pr__nfet_01v8 w=30000 l=2 nf=3000 ad=4352.9 as=4352.9 pd=30890.6 ps=30890.6
* MIM drawn over the bank, 120 pF
XMM vm vss sky130_fd_pr__cap_mim_m3_1 w=240 l=250
.ends decap
