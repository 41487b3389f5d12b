MANDOP shifter cell bench: one shifter at code 8, delay from in to out
.include cells/bias.spice
.option num_threads=1
.option gminsteps=100 method=gear
.param vdd=1.8
vsup vdd 0 {vdd}
iref vdd irefi 20u
xbias vdd 0 irefi vbn vbp vdn vpg vpc vgl vgh bias
* code 8
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc {vdd}
* 1 ns edge through 50 ohm, then a tap buffer
vsrc src 0 pulse(0 {vdd} 1n 1n 1n 10n 30n)
rsrc src s1 50
csrc s1 0 0.5p
xi1n s2 s1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n in s2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p in s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 100 um of wire
cwin in 0 10f
xdut vdd 0 in out b0 b1 b2 b3 vbn vbp shifter
cwout out 0 10f
* load: a pulse generator's input inverter and a dummy, each into a second inverter
xl1n l1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1p l1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl2n l2 l1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2p l2 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n d1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xd1p d1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xd2n d2 d1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.save v(in) v(out)
.tran 10p 8n 0 20p
.control
set num_threads=1
run
let mid = @vsup[dc]/2
let tin = -1
let tout = -1
meas tran tin when v(in)=$&mid rise=1
meas tran tout when v(out)=$&mid rise=1
if tin > 0 & tout > tin
  let d8 = (tout - tin)*1e12
  echo "delay8_ps = $&d8"
else
  echo "delay8_ps = nan"
end
.endc
.end
