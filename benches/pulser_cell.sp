MANDOP pulser cell bench: one unit lobe into the termination
.option num_threads=1
.param vdd=1.8
.include cells/bias.spice
* the drawn pulse generator, extracted (make layout): its widths rest on its wiring
.include build/folded/pgen.spice
.include cells/term.spice
vsup vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbn vbp vdn vpg vpc vgl vgh bias

* rising edge through 50 ohm, as the shifter output
vedge esrc 0 pulse(0 {vdd} 2n 0.125n 0.125n 20n 40n)
redge esrc in 50
xgen vdd 0 in g vbn vbp vdn vgl vgh vpg pgen
cw_g g 0 5f

vmeas outp d 0
xdut vdd 0 g d vpg vpc pulser

* termination, pads, bond wires and the 100 ohm load
xterm vdd 0 outp outn term
cpadp outp 0 0.5p
cpadn outn 0 0.5p
lbp outp lp 1n
lbn outn ln 1n
rload lp ln 100

.save i(vmeas)
.tran 2p 8n 0 10p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=10
let ilobe = i(vmeas)
wrdata pulser_cell.dat ilobe
.endc
.end
