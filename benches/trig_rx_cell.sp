MANDOP trig_rx cell bench: the trigger receiver's tap intervals
.option num_threads=1
.include cells/bias.spice
.param vdd=1.8
vsup vddi 0 {vdd}
iref vddi irefi 20u
xbias vddi 0 irefi vbn vbp vdn vpg vpc vgl vgh bias

* trigger: a 1 ns edge through 50 ohm onto the pad's 0.5 pF
vtrig tsrc 0 pulse(0 {vdd} 2n 1n 1n 10n 40n)
rtrig tsrc in 50
cpad in 0 0.5p

xdut vddi 0 in vbn vbp t1 t2 t3 trig_rx

* each tap: a shifter's input pair and 10 fF of wire
xl1p n1 t1 vddi vddi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n n1 t1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
cw1 t1 0 10f
xl2p n2 t2 vddi vddi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n n2 t2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
cw2 t2 0 10f
xl3p n3 t3 vddi vddi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3n n3 t3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
cw3 t3 0 10f

.save v(vddi) v(in) v(t1) v(t2) v(t3)
.tran 1p 10n 0 1p
.control
set num_threads=1
run
meas tran vs avg v(vddi) from=0.5n to=1.5n
let vmid = vs / 2
meas tran tt1 when v(t1)=$&vmid cross=1 td=2n
meas tran tt2 when v(t2)=$&vmid cross=1 td=2n
meas tran tt3 when v(t3)=$&vmid cross=1 td=2n
let tau12_ps = (tt2 - tt1) * 1e12
let tau23_ps = (tt3 - tt2) * 1e12
let tau0_ps = (tau12_ps + tau23_ps) / 2
print tau12_ps tau23_ps tau0_ps
.endc
.end
