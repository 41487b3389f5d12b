MANDOP model: the output network, load voltage per unit current sunk from each output
.include HEADER
.include NETLIST
.option num_threads=1
vsup vddi 0 {vdd}
iref vddi irefi IREF
xbias vddi 0 irefi vbn vbp vdn vpg vpc vgl vgh bias
xterm vddi 0 outp outn term
* the idle pulser of the other negative lane loads outn while one fires; the outp pulsers fire together
xpi vddi 0 vgl outn vpg vpc pulser
cw_outp outp 0 40f
cw_outn outn 0 40f
cpadp outp 0 0.5p
cpadn outn 0 0.5p
lbp outp lp 1n
lbn outn ln 1n
rload lp ln 100
ip outp 0 dc 0 ac 1
in outn 0 dc 0 ac 0
.control
set num_threads=1
ac lin 20000 1meg 20g
let hr = real(v(lp)-v(ln))
let hi = imag(v(lp)-v(ln))
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata network_p.dat hr hi
alter ip ac = 0
alter in ac = 1
ac lin 20000 1meg 20g
let hr = real(v(lp)-v(ln))
let hi = imag(v(lp)-v(ln))
wrdata network_n.dat hr hi
.endc
.end
