MANDOP shifter bench: each shifter through codes 0 to 15, one settled run a code
* The whole transmitter, so the three shifters are fed by trig_rx from the trigger source and
* loaded as in the transmitter (pulse generators, pulsers, the bias and its kicks). Supply,
* trigger and output network as in the tx bench. The codes are static pins: each (shifter, code)
* is its own transient from a fresh operating point, one rising trigger edge (50% at 5 ns), while
* the other two shifters hold the default code 8, so no run inherits a bias disturbance from a
* code change. The delay runs from the shifter's tap (t1, t2, t3) to its output (s1, s2, s3),
* 50% to 50% of the rising edge against the chip's own vss. The deck writes `shifter code delay`
* lines to shifter_delays.txt (nan where a crossing was not found); benches/measure.py prints
* monotonic, step_ps and dnl_lsb once a shifter.
.include cells/mandop_tx.spice
.option num_threads=1
.param vdd=1.8
vsup sup 0 {vdd}
lvdd sup vddi 1n
lvss vssi 0 1n
iref sup irefi 20u
vtrig tsrc 0 pulse(0 {vdd} 4.375n 1.25n 1.25n 48.75n 100n)
rtrig tsrc tp 50
ltrig tp trigi 1n
ctrig trigi vssi 0.5p
* code pins, set by the loop below (default 8: bit 3 high)
vc1_0 c1_0 vssi dc 0
vc1_1 c1_1 vssi dc 0
vc1_2 c1_2 vssi dc 0
vc1_3 c1_3 vssi dc {vdd}
vc2_0 c2_0 vssi dc 0
vc2_1 c2_1 vssi dc 0
vc2_2 c2_2 vssi dc 0
vc2_3 c2_3 vssi dc {vdd}
vc3_0 c3_0 vssi dc 0
vc3_1 c3_1 vssi dc 0
vc3_2 c3_2 vssi dc 0
vc3_3 c3_3 vssi dc {vdd}
xdut vddi vssi trigi irefi c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 c3_0 c3_1 c3_2 c3_3 outp outn mandop_tx
cpadp outp vssi 0.5p
cpadn outn vssi 0.5p
lbp outp lp 1n
lbn outn ln 1n
rload lp ln 100
.save v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(vssi) v(sup)
.tran 2p 11n 0 20p
.control
set num_threads=1
* loop variables first: vectors made before the first analysis stay visible across the runs
let vfull = @vsup[dc]
let mid = vfull/2
let s = 1
let k = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let h0 = 0
let h1 = 0
let h2 = 0
let h3 = 0
let d = 0
* an operating point, so that the first alter below takes effect
op
echo "# shifter code delay_seconds" > shifter_delays.txt
while s <= 3
  let k = 0
  while k <= 15
    * shifter s at code k, the others at 8
    let b0 = (k - 2*floor(k/2))
    let b1 = (floor(k/2) - 2*floor(k/4))
    let b2 = (floor(k/4) - 2*floor(k/8))
    let b3 = floor(k/8)
    let h0 = (s = 1)*b0*vfull
    let h1 = (s = 1)*b1*vfull
    let h2 = (s = 1)*b2*vfull
    let h3 = ((s = 1)*b3 + 1 - (s = 1))*vfull
    alter @vc1_0[dc] = $&h0
    alter @vc1_1[dc] = $&h1
    alter @vc1_2[dc] = $&h2
    alter @vc1_3[dc] = $&h3
    let h0 = (s = 2)*b0*vfull
    let h1 = (s = 2)*b1*vfull
    let h2 = (s = 2)*b2*vfull
    let h3 = ((s = 2)*b3 + 1 - (s = 2))*vfull
    alter @vc2_0[dc] = $&h0
    alter @vc2_1[dc] = $&h1
    alter @vc2_2[dc] = $&h2
    alter @vc2_3[dc] = $&h3
    let h0 = (s = 3)*b0*vfull
    let h1 = (s = 3)*b1*vfull
    let h2 = (s = 3)*b2*vfull
    let h3 = ((s = 3)*b3 + 1 - (s = 3))*vfull
    alter @vc3_0[dc] = $&h0
    alter @vc3_1[dc] = $&h1
    alter @vc3_2[dc] = $&h2
    alter @vc3_3[dc] = $&h3
    run
    let tap = -1
    let out = -1
    if s = 1
      let xt = v(xdut.t1) - v(vssi)
      let xs = v(xdut.s1) - v(vssi)
    end
    if s = 2
      let xt = v(xdut.t2) - v(vssi)
      let xs = v(xdut.s2) - v(vssi)
    end
    if s = 3
      let xt = v(xdut.t3) - v(vssi)
      let xs = v(xdut.s3) - v(vssi)
    end
    meas tran tap when xt=$&mid rise=1
    meas tran out when xs=$&mid rise=1
    let d = out - tap
    if tap > 0 & out > tap
      echo "$&s $&k $&d" >> shifter_delays.txt
    else
      echo "$&s $&k nan" >> shifter_delays.txt
    end
    let k = k + 1
  end
  let s = s + 1
end
.endc
.end
