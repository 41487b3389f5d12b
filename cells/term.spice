.subckt term vdd outp outn
* 12.4 x 12 um, one square: 50.0 ohm at 27 C; 12 um carries the 8 mA lobe at under 0.7 mA/um
XRP vdd outp sky130_fd_pr__res_generic_po w=12 l=12.4
XRN vdd outn sky130_fd_pr__res_generic_po w=12 l=12.4
.ends term
