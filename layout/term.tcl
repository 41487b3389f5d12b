drc off
cellname create term
load term
box 0um 0um 0um 0um

source [file join [file dirname [info script]] shapes.tcl]

# resistors, one square each
place_device xrp res_generic_po 3 0 w 12 l 12.4 guard 0
place_device xrn res_generic_po 16 0 w 12 l 12.4 guard 0
# dummy strips, both ends on vdd
place_device xdl res_generic_po 0 0 w 2 l 12.4 guard 0
place_device xdr res_generic_po 29 0 w 2 l 12.4 guard 0
rect metal1 -1.5 0.3 1.9 2.0
rect metal1 -1.5 0.3 -0.5 16.6
rect metal1 29.1 0.3 32.5 2.0
rect metal1 31.5 0.3 32.5 16.6

# vdd strap, two metals
rect metal1 -1.5 14.65 32.5 16.6
rect metal2 3.05 14.65 27.95 16.6
rect via1 3.3 14.9 27.7 16.35

# outputs, two metals
rect via1 3.3 0.3 14.7 1.85
rect metal2 3.05 -4 14.95 2.1
rect metal1 3.05 -4 14.95 2.1
rect via1 16.3 0.3 27.7 1.85
rect metal2 16.05 -9 27.95 2.1
rect metal1 16.05 -9 27.95 2.1

# mim columns, 4 x 22 x 22 um a side
place_device xcp cap_mim_m3_1 3 20 w 22 l 22 nx 1 ny 4
place_device xcn cap_mim_m3_1 31 20 w 22 l 22 nx 1 ny 4

# bottom plates to vdd on metal3
rect metal3 3 18.2 55.3 20.7
rect metal3 5 14.65 27 18.2
rect via2 5.3 14.95 26.7 16.3

# top plates down to the outputs on metal4
rect metal4 0.5 -3.5 3.6 113.5
rect metal3 0.5 -3.5 2.5 -1.5
rect via3 0.8 -3.2 2.2 -1.8
rect metal2 0.5 -3.5 3.2 -1.5
rect via2 0.8 -3.2 2.2 -1.8
rect metal2 3 -4 3.2 -1.5
rect metal4 28.5 -9 31.6 113.5
rect metal3 28.5 -9 31 -6.5
rect via3 28.8 -8.7 30.7 -6.8
rect metal2 27 -9 31 -6.5
rect via2 28.8 -8.7 30.7 -6.8

# substrate tap
rect psubdiff -2 -11.2 33 -10.4
rect locali -2 -11.2 33 -10.4
rect psc -1.8 -10.97 32.8 -10.63
rect mcon -1.8 -10.97 32.8 -10.63
rect metal1 -2 -11.2 33 -10.4

pin vdd metal2 3.05 14.65 27.95 16.6
pin vss metal1 -2 -11.2 33 -10.4
pin outp metal2 3.05 -4 14.95 -2
pin outn metal2 16.05 -9 27.95 -7

select top cell
gds write build/gds/term.gds
quit -noprompt
