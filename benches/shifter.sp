MANDOP shifter bench: each shifter through codes 0 to 15, one settled run a code
* Each (shifter, code) is its own run from a fresh operating point, since a code change
* disturbs the bias for microseconds and the codes are static pins in use.
.include cells/mandop_tx.spice
.option num_threads=1
* a 10 ps print step, from which ngspice takes its first step, and gear integration: without them
* some runs stop with a time step too small at their first or last time point
* reltol 1e-4: the local bias sits on 34 uS, and at 1e-3 an operating point may stop 0.2 mV off,
* which moves a delay by 3.5 ps
.option reltol=1e-4 method=gear
.param vdd=1.8
vsup sup 0 {vdd}
* the bond wires' own 50 mohm: without it some runs at tt stop on a time step at their first point
lvdd sup vddr 1n
rvdd vddr vddi 50m
lvss vssi vssr 1n
rvss vssr 0 50m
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
.tran 10p 11n 0 20p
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
let d1 = 0
let d2 = 0
let d3 = 0
* an operating point, so that the first alter below takes effect
op
echo "# swept code d1 d2 d3 (seconds)" > shifter_delays.txt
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
    let x1 = v(xdut.t1) - v(vssi)
    let y1 = v(xdut.s1) - v(vssi)
    let x2 = v(xdut.t2) - v(vssi)
    let y2 = v(xdut.s2) - v(vssi)
    let x3 = v(xdut.t3) - v(vssi)
    let y3 = v(xdut.s3) - v(vssi)
    let tap1 = -1
    let out1 = -1
    let tap2 = -1
    let out2 = -1
    let tap3 = -1
    let out3 = -1
    meas tran tap1 when x1=$&mid rise=1
    meas tran out1 when y1=$&mid rise=1
    meas tran tap2 when x2=$&mid rise=1
    meas tran out2 when y2=$&mid rise=1
    meas tran tap3 when x3=$&mid rise=1
    meas tran out3 when y3=$&mid rise=1
    let d1 = out1 - tap1
    let d2 = out2 - tap2
    let d3 = out3 - tap3
    * a measure that found no crossing keeps its -1 (or an earlier run's value, caught as
    * a non-positive delay here or as a repeated figure in the measurement module)
    if tap1 > 0 & out1 > tap1 & tap2 > 0 & out2 > tap2 & tap3 > 0 & out3 > tap3
      echo "$&s $&k $&d1 $&d2 $&d3" >> shifter_delays.txt
    else
      echo "$&s $&k nan nan nan" >> shifter_delays.txt
    end
    let k = k + 1
  end
  let s = s + 1
end
.endc
.end
