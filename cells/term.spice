* term: the shared back-termination of MANDOP's two outputs.
* Ports: vdd outp outn
* Each output is 50 ohm of res_generic_po to vdd; with half of the 100 ohm off-chip load in
* parallel, a unit lobe of I_u gives 25 ohm x I_u differentially (Amplitude and headroom).
.subckt term vdd outp outn
* 12 um wide: 8 mA peak (the negative lane) is under 0.7 mA per um of width, at a duty of under 2%;
* l = 12.4 um gives 50.0 ohm at 27 C from 48.4 ohm for 12 x 12 in the kit's model (about one square)
XRP vdd outp sky130_fd_pr__res_generic_po w=12 l=12.4
XRN vdd outn sky130_fd_pr__res_generic_po w=12 l=12.4
.ends term
