MANDOP code step bench: one shifter's delay at each trigger after its code steps 0 to 15 and back
.include cells/bias.spice
.option num_threads=1
.option gminsteps=100 method=gear reltol=1e-4
.param vdd=1.8
vsup vdd 0 {vdd}
iref vdd irefi 20u
xbias vdd 0 irefi vbn vbp vdn vpg vpc vgl vgh bias
* every bit from 0 to 1 at 0.1 us and back at 1.6 us, 1 ns edges through 50 ohm
vcode code 0 pwl(0 0 100n 0 101n {vdd} 1600n {vdd} 1601n 0)
rcode code b 50
* a trigger every 50 ns, 1 ns edge through 50 ohm, then a tap buffer
vsrc src 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
rsrc src s1 50
csrc s1 0 0.5p
xi1n s2 s1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n in s2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p in s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdut vdd 0 in out b b b b vbn vbp shifter
xload1 vdd 0 out pgen_load
xload2 vdd 0 out pgen_load
.save v(in) v(out)
.tran 10p 3.1u 0 1n
.control
set num_threads=1
run
let mid = @vsup[dc]/2
let edges = 61
let tin = vector(edges)
let delay = vector(edges)
let k = 1
while k le edges
  meas tran ti when v(in)=$&mid rise=$&k
  meas tran to when v(out)=$&mid rise=$&k
  let tin[k-1] = ti
  let delay[k-1] = to - ti
  let k = k + 1
end
* up_us, down_us: the first trigger after which every delay stays within 0.1 LSB of the last one
* before the next step (delay[1] the last at code 0, delay[31] the last at 15, delay[60] at 0 again);
* that delay, 1.5 us after the step, has not settled itself, so neither is a settling time
let lsb = (delay[1] - delay[31]) / 15
let up_us = -1
let down_us = -1
let k = 31
while k ge 2
  if abs(delay[k] - delay[31]) > 0.1*lsb
    if up_us < 0
      let up_us = (tin[k+1] - 100n)*1e6
    end
  end
  let k = k - 1
end
let k = 60
while k ge 32
  if abs(delay[k] - delay[60]) > 0.1*lsb
    if down_us < 0
      let down_us = (tin[k+1] - 1600n)*1e6
    end
  end
  let k = k - 1
end
let step_ps = lsb*1e12
print step_ps up_us down_us
.endc
.end
