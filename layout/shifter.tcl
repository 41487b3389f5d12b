drc off
cellname create shifter
load shifter
snap internal

# generator geometry, in units of 5 nm from each device's origin:
# bbox, first s/d contact x, contact pitch, contact count, contact y, gate metal x and y
array set geo {
  P1 {-894 -198 894 164 -829 1658 2 -124 52 -796 796 105 151}
  P2 {-109 -148 109 114 -44 88 2 -74 2 -29 29 55 101}
  P3 {-109 -228 109 194 -44 88 2 -154 82 -29 29 135 181}
  P4 {-109 -298 109 264 -44 88 2 -224 152 -29 29 205 251}
  P5 {-1645 -198 1645 164 -1580 158 21 -124 52 -1547 1547 105 151}
  P6 {-223 -498 223 464 -158 158 3 -424 352 -125 125 405 451}
  P7 {-109 -358 109 324 -44 88 2 -284 212 -29 29 265 311}
  P8 {-109 -498 109 464 -44 88 2 -424 352 -29 29 405 451}
  N1 {-73 -122 73 122 -44 88 2 -84 22 -29 29 66 112}
  N2 {-1658 -857 1658 857 -1629 3258 2 -819 757 -1596 1596 801 847}
  N3 {-9189 -1057 9189 1057 -9160 458 41 -1019 957 -9127 9127 1001 1047}
  N4 {-73 -257 73 257 -44 88 2 -219 157 -29 29 201 247}
  N5 {-487 -557 487 557 -458 458 3 -519 457 -425 425 501 547}
  N6 {-108 -157 108 157 -79 158 2 -119 57 -46 46 101 147}
  N7 {-73 -187 73 187 -44 88 2 -149 87 -29 29 131 177}
}
array set gen {
  P1 {pfet 1 8 1} P2 {pfet 0.5 0.15 1} P3 {pfet 1.3 0.15 1} P4 {pfet 2 0.15 1}
  P5 {pfet 1 0.5 20} P6 {pfet 4 0.5 2} P7 {pfet 2.6 0.15 1} P8 {pfet 4 0.15 1}
  N1 {nfet 0.65 0.15 1} N2 {nfet 8 16 1} N3 {nfet 10 2 40} N4 {nfet 2 0.15 1}
  N5 {nfet 5 2 2} N6 {nfet 1 0.5 1} N7 {nfet 1.3 0.15 1}
}

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
  box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
}
proc via1 {x y} {
  R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  R m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
  R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
  R m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
  R m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
  R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# taps: diffusion, contact row, local interconnect, mcon, metal1
proc tap {kind x1 y1 x2 y2} {
  set dif [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
  set con [expr {$kind eq "n" ? "nsc" : "psc"}]
  R $dif $x1 $y1 $x2 $y2
  if {$x2 - $x1 < $y2 - $y1} {
    set cx [expr {($x1+$x2)/2}]
    R $con [expr {$cx-0.085}] [expr {$y1+0.12}] [expr {$cx+0.085}] [expr {$y2-0.12}]
    R li [expr {$cx-0.085}] [expr {$y1+0.04}] [expr {$cx+0.085}] [expr {$y2-0.04}]
    R viali [expr {$cx-0.085}] [expr {$y1+0.12}] [expr {$cx+0.085}] [expr {$y2-0.12}]
    R m1 [expr {$cx-0.115}] [expr {$y1+0.06}] [expr {$cx+0.115}] [expr {$y2-0.06}]
  } else {
    set cy [expr {($y1+$y2)/2}]
    R $con [expr {$x1+0.12}] [expr {$cy-0.085}] [expr {$x2-0.12}] [expr {$cy+0.085}]
    R li [expr {$x1+0.04}] [expr {$cy-0.085}] [expr {$x2-0.04}] [expr {$cy+0.085}]
    R viali [expr {$x1+0.12}] [expr {$cy-0.085}] [expr {$x2-0.12}] [expr {$cy+0.085}]
    R m1 [expr {$x1+0.06}] [expr {$cy-0.115}] [expr {$x2-0.06}] [expr {$cy+0.115}]
  }
}

# tracks: metal2 rows in the channels, spans grown by each stub or jumper
set tracks {}
proc use {t x} {
  global span
  if {![info exists span($t)]} { set span($t) [list $x $x]; return }
  lassign $span($t) a b
  set span($t) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
proc ty {t} { global trk; return $trk($t) }
# metal1 stub from y0 to a track, via at the track
proc stub {x y0 t} {
  set y [ty $t]
  R m1 [expr {$x-0.115}] [expr {min($y0,$y-0.16)}] [expr {$x+0.115}] [expr {max($y0,$y+0.16)}]
  via1 $x $y
  use $t $x
}
# metal3 jumper joining tracks at one x
proc jump {x args} {
  set ys {}
  foreach t $args { lappend ys [ty $t]; via2 $x [ty $t]; use $t $x }
  R m3 [expr {$x-0.17}] [expr {[tcl::mathfunc::min {*}$ys]-0.17}] [expr {$x+0.17}] [expr {[tcl::mathfunc::max {*}$ys]+0.17}]
}

# device: lower-left of its bbox at (x, y); returns its origin
proc dev {name cfg x y} {
  global geo gen
  lassign $geo($cfg) bx1 by1
  lassign $gen($cfg) type w l nf
  box [g $x]um [g $y]um [g $x]um [g $y]um
  magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf guard 0 topc 1 botc 0
  return [list [expr {$x - $bx1/200.0}] [expr {$y - $by1/200.0}]]
}
proc sdx {cfg ox i} {
  global geo
  lassign $geo($cfg) - - - - x0 p
  return [expr {$ox + ($x0 + $i*$p)/200.0}]
}

# channel B (sources and drains of the lower row), bottom up
set i 0
foreach t {vss vdd B2 B3 B4 B5 B6 s1b s2b s3b} {
  set trk($t) [expr {1.0 + 0.6*$i}]; incr i
}
foreach {t k} {n0b B2 atb B2 btb B2 no1b B2 n1b B3 amb B3 bmb B3 no2b B3
               n2b B4 nab B4 ncb B4 outb B4 n3b B5 nbb B5 vbsb B6 s0b B6} {
  set trk($t) $trk($k)
}
# lower row: gate metal tops at yr
set yr 17.6
# channel A: gate nets of the lower row, then the dac's nets
set i 0
foreach t {A0 A1 A2 A3 n0a n1a n2a n3a vbsl s0a s1a s2a s3a vdda vbsa} {
  set trk($t) [expr {$yr + 0.9 + 0.6*$i}]; incr i
}
foreach {t k} {b0 A0 ina A0 nba A0 no1a A0 b1 A1 naa A1 nca A1 b2 A2 no2a A2 b3 A3 vbpa n0a} {
  set trk($t) $trk($k)
}

# lower row, left to right: cfg gate source/drain nets (t: tap, m: mim, gap: well change)
set row {
  {t p} {N3 vbsl vss*41 xcb} {t p} {N2 vbsl {vss vbsb} xdn} {t p}
  {N1 b0 {vss n0b} xk0n} {N1 b1 {vss n1b} xk1n} {N1 b2 {vss n2b} xk2n} {N1 b3 {vss n3b} xk3n} {t p}
  gap {t n}
  {P3 b0 {vdd n0b} xk0p} {P3 b1 {vdd n1b} xk1p} {P3 b2 {vdd n2b} xk2p} {P3 b3 {vdd n3b} xk3p}
  {t n} {P2 n0a {vdd s0b} xs0}
  {P2 n1a {vdd s1b} xs1a} {P2 n1a {s1b vdd} xs1b}
  {P2 n2a {vdd s2b} xs2a} {P2 n2a {s2b vdd} xs2b} {P2 n2a {vdd s2b} xs2c} {P2 n2a {s2b vdd} xs2d}
  {t n}
  {P2 n3a {vdd s3b} xs3a} {P2 n3a {s3b vdd} xs3b} {P2 n3a {vdd s3b} xs3c} {P2 n3a {s3b vdd} xs3d}
  {P2 n3a {vdd s3b} xs3e} {P2 n3a {s3b vdd} xs3f} {P2 n3a {vdd s3b} xs3g} {P2 n3a {s3b vdd} xs3h}
  {t n}
  {P5 vbpa vdd/atb xapr} {t n} {P4 ina {atb nab} xapi}
  gap
  {N4 ina {amb nab} xani1} {N4 ina {nab amb} xani2} {N5 vbsl {vss amb vss} xan} {t p}
  {m naa xac}
  {N6 naa {vss nbb} xi1n}
  gap
  {P6 naa {vdd nbb vdd} xi1p} {t n}
  gap
  {m nca xbc}
  {t p} {N5 vbsl {vss bmb vss} xbn} {N4 nba {bmb ncb} xbni2} {N4 nba {ncb bmb} xbni1}
  gap
  {P4 nba {ncb btb} xbpi} {t n} {P5 vbpa vdd/btb xbpr} {t n}
  {P6 nca {vdd no1b vdd} xo1p} {P7 no1a {vdd no2b} xo2p} {P8 no2a {vdd outb} xo3p} {t n}
  gap
  {N6 nca {vss no1b} xo1n} {N7 no1a {vss no2b} xo2n} {N4 no2a {vss outb} xo3n} {t p}
}

set x 2.0
set wells {}
set wstart {}
set mims {}
foreach e $row {
  set k [lindex $e 0]
  if {$e eq "gap"} {
    set x [expr {$x + 0.8}]
    continue
  }
  if {$k eq "t"} {
    set kind [lindex $e 1]
    if {$kind eq "n" && $wstart eq ""} { set wstart [expr {$x - 0.3}]; set wy [expr {$yr - 2.3}] }
    tap $kind $x [expr {$yr - 2.0}] [expr {$x + 0.5}] [expr {$yr - 0.3}]
    stub [expr {$x + 0.25}] [expr {$yr - 1.0}] [expr {$kind eq "n" ? "vdd" : "vss"}]
    set x [expr {$x + 0.5}]
    if {$kind eq "n"} { set wend [expr {$x + 0.3}] }
    set x [expr {$x + 0.5}]
    continue
  }
  if {$k eq "m"} {
    lassign $e - net name
    set x [expr {$x + 1.1}]
    box [g $x]um [g [expr {$yr - 4.8}]]um [g $x]um [g [expr {$yr - 4.8}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 3.2 l 3.2
    set cx [expr {$x + 2.53}]
    set cy [expr {$yr - 3.0}]
    # top plate out on metal4, down to metal3 above the bottom plate
    R m4 [expr {$cx-1.6}] [expr {$cy+1.0}] [expr {$cx-0.6}] [expr {$cy+3.7}]
    R via3 [expr {$cx-1.26}] [expr {$cy+3.3}] [expr {$cx-0.94}] [expr {$cy+3.62}]
    R m3 [expr {$cx-1.3}] [expr {$cy+3.26}] [expr {$cx-0.9}] [expr {$cy+3.66}]
    set tx [expr {$cx-1.1}]
    via2 $tx [ty $net]
    R m3 [expr {$tx-0.17}] [expr {$cy+3.3}] [expr {$tx+0.17}] [ty $net]
    use $net $tx
    # bottom plate down to vss
    R m3 [expr {$cx+0.2}] [ty vss] [expr {$cx+0.6}] [expr {$cy-1.7}]
    via2 [expr {$cx+0.4}] [ty vss]
    use vss [expr {$cx+0.4}]
    set x [expr {$x + 5.06 + 1.6}]
    continue
  }
  lassign $e cfg gnet sdnets name
  lassign $geo($cfg) bx1 by1 bx2 by2 - - n - sy2 gx1 gx2 gy1 gy2
  if {[string index $cfg 0] eq "P" && $wstart eq ""} { set wstart [expr {$x - 0.2}]; set wy [expr {$yr - 2.3}] }
  set o [dev $name $cfg $x [expr {$yr - ($gy2 - $by1)/200.0}]]
  if {[string index $cfg 0] eq "P"} { set wy [expr {min($wy, $yr - ($gy2 - $by1)/200.0)}] }
  lassign $o ox oy
  set dev($name) $o
  if {[string match "*\\**" $sdnets]} {
    lassign [split $sdnets *] a c
    set sdnets [lrepeat $c $a]
  } elseif {[string match "*/*" $sdnets]} {
    lassign [split $sdnets /] a b
    set sdnets {}
    for {set i 0} {$i < $n} {incr i} { lappend sdnets [expr {$i % 2 ? $b : $a}] }
  }
  # gate strap along the contacts, one stub up
  R m1 [expr {$ox + $gx1/200.0}] [expr {$oy + $gy1/200.0}] [expr {$ox + $gx2/200.0}] [expr {$oy + $gy2/200.0}]
  stub $ox [expr {$oy + $gy2/200.0}] $gnet
  set i 0
  foreach net $sdnets {
    stub [sdx $cfg $ox $i] [expr {$oy + $sy2/200.0}] $net
    incr i
  }
  set x [expr {$ox + $bx2/200.0 + 0.5}]
  if {[string index $cfg 0] eq "P"} { set wend [expr {$x - 0.3}] }
  if {[string index $cfg 0] eq "N" && $wstart ne ""} {
    lappend wells $wstart $wend $wy
    set wstart {}
  }
}
if {$wstart ne ""} { lappend wells $wstart $wend $wy }
foreach {a b y} $wells {
  R nwell $a $y $b [expr {$yr + 0.2}]
}

# substrate taps under the decoupling device
lassign $dev(xcb) ox oy
tap p [expr {$ox-45.9}] [expr {$oy-6.2}] [expr {$ox+45.9}] [expr {$oy-5.7}]

# jumpers between channel B and channel A
proc cx {name} { global dev; return [lindex $dev($name) 0] }
jump [cx xdn] vbsb vbsl vbsa
jump [expr {[cx xk0p] + 0.3}] vdd vdda
jump [cx xk0n] n0b n0a
jump [cx xk1n] n1b n1a
jump [cx xk2n] n2b n2a
jump [cx xk3n] n3b n3a
jump [cx xs0] s0b s0a
jump [cx xs1a] s1b s1a
jump [cx xs2a] s2b s2a
jump [cx xs3a] s3b s3a
jump [cx xi1n] nab naa
jump [cx xi1p] nbb nba
jump [cx xbpi] ncb nca
jump [cx xo1n] no1b no1a
jump [cx xo2n] no2b no2a

# dac row: 64 base and 1+2+4+8 bit units of w=1 l=8 on a 9 um pitch, a dummy at each end;
# each bit's units sit in mirrored pairs about the centre unit, which is bit 0
set nslot 81
set pitch 9.0
set oy [expr {[ty vbsa] + 1.6}]
set dx0 1.4
array set bit {0 s0a 20 s1a -20 s1a 10 s2a -10 s2a 30 s2a -30 s2a
               5 s3a -5 s3a 15 s3a -15 s3a 25 s3a -25 s3a 35 s3a -35 s3a}
lassign $geo(P1) - - - - - - - sy1 sy2 gx1 gx2 gy1 gy2
for {set s 0} {$s < $nslot} {incr s} {
  set ox [expr {$dx0 + $s*$pitch}]
  dev xd$s P1 [expr {$ox - 4.47}] [expr {$oy - 0.99}]
  set k [expr {$s - 40}]
  if {$s == 0 || $s == $nslot - 1} {
    # dummy: gate, source and drain on the tap row
    R m1 [expr {$ox-4.26}] [expr {$oy-0.68}] [expr {$ox+4.26}] [expr {$oy+1.415}]
    stub [expr {$ox-4.145}] [expr {$oy-0.6}] vdda
    stub [expr {$ox+4.145}] [expr {$oy-0.6}] vdda
    continue
  }
  set src [expr {[info exists bit($k)] ? $bit($k) : "vdda"}]
  # drain towards the centre
  if {$k < 0} { set l $src; set r vbsa } else { set l vbsa; set r $src }
  stub [expr {$ox-4.145}] [expr {$oy-0.6}] $l
  stub [expr {$ox+4.145}] [expr {$oy-0.6}] $r
}
set xd1 [expr {$dx0 + $pitch + $gx1/200.0}]
set xd2 [expr {$dx0 + ($nslot-2)*$pitch + $gx2/200.0}]
# vbp strap over the gate contacts
R m1 $xd1 [expr {$oy + 0.525}] $xd2 [expr {$oy + 0.875}]
# tap row over the dac
set xt2 [expr {$dx0 + ($nslot-1)*$pitch + 4.3}]
tap n [expr {$dx0 - 4.3}] [expr {$oy + 1.05}] $xt2 [expr {$oy + 1.55}]
R nwell [expr {$dx0 - 4.7}] [expr {$oy - 0.99}] [expr {$xt2 + 0.4}] [expr {$oy + 1.8}]
# vbp down over unit 17's gate to the lower row's vbp track
set vx [expr {$dx0 + 17*$pitch}]
via1 $vx [expr {$oy + 0.7}]
set yv [expr {[ty vbsa] + 0.55}]
R m2 [expr {$vx-0.15}] $yv [expr {$vx+0.15}] [expr {$oy + 0.83}]
via2 $vx $yv
via2 $vx [ty vbpa]
R m3 [expr {$vx-0.17}] [expr {[ty vbpa]-0.17}] [expr {$vx+0.17}] [expr {$yv+0.17}]
use vbpa $vx

# tracks
foreach t [array names span] {
  lassign $span($t) a b
  R m2 [expr {$a-0.3}] [expr {[ty $t]-0.16}] [expr {$b+0.3}] [expr {[ty $t]+0.16}]
}

# ports, in the schematic's order
proc pin {name layer x1 y1 x2 y2 idx} {
  box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
  label $name c $layer
  port make $idx
}
proc tpin {name t idx} {
  global span
  set x [lindex $span($t) 0]
  pin $name m2 [expr {$x-0.3}] [expr {[ty $t]-0.16}] [expr {$x+0.2}] [expr {[ty $t]+0.16}] $idx
}
pin vdd m1 [expr {$dx0 - 4.0}] [expr {$oy + 1.185}] [expr {$dx0 - 3.0}] [expr {$oy + 1.415}] 1
tpin vss vss 2
tpin in ina 3
tpin out outb 4
tpin b0 b0 5
tpin b1 b1 6
tpin b2 b2 7
tpin b3 b3 8
pin vbn m2 0.2 [ty b2] 0.8 [expr {[ty b2] + 0.32}] 9
pin vbp m1 $xd1 [expr {$oy + 0.525}] [expr {$xd1 + 1.0}] [expr {$oy + 0.875}] 10

select top cell
puts "shifter bbox [box values]"
gds write build/gds/shifter.gds
quit -noprompt
