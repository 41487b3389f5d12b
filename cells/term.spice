.subckt term vdd vss outp outn
* vss: the substrate tap
* 12.4 x 12 um, one square: 50.0 ohm of body at 27 C; 12 um carries the 8 mA lobe at under 0.7 mA/um
* heads: a row of 35 contacts at each end, rcp1 each from the corner's r+c file
XRP vdd outp sky130_fd_pr__res_generic_po w=12 l=12.4 r={2*rcp1/35}
XRN vdd outn sky130_fd_pr__res_generic_po w=12 l=12.4 r={2*rcp1/35}
* 3.9 pF across each resistor, four 22 um units: a 0.1 ns pole with the 25 ohm at each output
* takes the lobes' edge harmonics above 1.5 GHz down about 4 dB more than the peak
XCP1 outp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCP2 outp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCP3 outp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCP4 outp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN1 outn vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN2 outn vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN3 outn vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN4 outn vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends term
