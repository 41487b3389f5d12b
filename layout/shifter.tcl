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

# device with its gate pad's outer edge on yr, gate up (s = 1) or flipped, gate down (s = -1)
proc place {name cfg xl yr s} {
  global geo gen
  lassign $geo($cfg) bx1 by1 bx2 by2 - - - - - - - - gy2
  lassign $gen($cfg) type w l nf
  if {$s > 0} {
    set ly [expr {$yr - ($gy2 - $by1)/200.0}]
  } else {
    set ly [expr {$yr - ($by2 - $gy2)/200.0}]
  }
  box [g $xl]um [g $ly]um [g $xl]um [g $ly]um
  magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf guard 0 topc 1 botc 0
  if {$s < 0} { select cell $name; upsidedown }
  return [list $cfg [expr {$xl - $bx1/200.0}] $ly $s]
}
proc Y {d yrel} {
  global geo
  lassign $d cfg ox ly s
  lassign $geo($cfg) bx1 by1 bx2 by2
  if {$s > 0} { return [expr {$ly + ($yrel - $by1)/200.0}] }
  return [expr {$ly + ($by2 - $yrel)/200.0}]
}
proc CX {d i} {
  global geo
  lassign $geo([lindex $d 0]) - - - - x0 p
  return [expr {[lindex $d 1] + ($x0 + $i*$p)/200.0}]
}
proc right {d} {
  global geo
  return [expr {[lindex $d 1] + [lindex $geo([lindex $d 0]) 2]/200.0}]
}
# gate strap over the contacts; returns the pad's x range and centre y
proc gate {d} {
  global geo
  lassign $geo([lindex $d 0]) - - - - - - - - - gx1 gx2 gy1 gy2
  set ox [lindex $d 1]
  set y1 [Y $d $gy1]
  set y2 [Y $d $gy2]
  R m1 [expr {$ox + $gx1/200.0}] [expr {min($y1,$y2)}] [expr {$ox + $gx2/200.0}] [expr {max($y1,$y2)}]
  return [list [expr {$ox + $gx1/200.0}] [expr {$ox + $gx2/200.0}] [expr {($y1+$y2)/2}]]
}
# source/drain contacts: a net name takes a stub to its track, =net a via to that net's band
proc sd {d nets} {
  global geo band
  lassign $geo([lindex $d 0]) - - - - - - - - sy2
  set i 0
  foreach net $nets {
    set x [CX $d $i]
    if {[string index $net 0] eq "="} {
      set b [string range $net 1 end]
      lassign $band($b) y
      via1 $x $y
      bgrow $b $x
    } elseif {$net ne "-"} {
      stub $x [Y $d $sy2] $net
    }
    incr i
  }
}
# bands: metal2 rows through the devices' contacts, one net a stretch
proc bgrow {b x} {
  global band
  lassign $band($b) y a c
  if {$a eq ""} { set band($b) [list $y $x $x]; return }
  set band($b) [list $y [expr {min($a,$x)}] [expr {max($c,$x)}]]
}
proc bdraw {} {
  global band
  foreach b [array names band] {
    lassign $band($b) y a c
    R m2 [expr {$a-0.16}] [expr {$y-0.14}] [expr {$c+0.16}] [expr {$y+0.14}]
  }
}
# gate bar across a group's pads, with a via at xv for the net that drives it
proc gbar {ds xv} {
  set x1 $xv
  set x2 $xv
  foreach d $ds {
    lassign [gate $d] a b y
    set x1 [expr {min($x1,$a)}]
    set x2 [expr {max($x2,$b)}]
  }
  R m1 [expr {$x1-0.13}] [expr {$y-0.115}] $x2 [expr {$y+0.115}]
  via1 $xv $y
  return $y
}
proc tapcol {kind x yr s net} {
  set y1 [expr {$yr - $s*0.3}]
  set y2 [expr {$yr - $s*2.0}]
  tap $kind $x [expr {min($y1,$y2)}] [expr {$x + 0.5}] [expr {max($y1,$y2)}]
  stub [expr {$x + 0.25}] [expr {($y1+$y2)/2}] $net
}
# load mim over the starving device, clear of the input's via column; its top plate leaves on metal4 above the bottom plate's
# own metal4 strip, to an island of metal3 at least 1.34 um from the bottom plate
proc mim {name xc yr s xi net vss} {
  global band mimw miml
  set bw [expr {$mimw + 1.86}]
  set bh [expr {$miml + 0.4}]
  if {$s > 0} { set ly [expr {$yr - 2.4 - $bh}] } else { set ly [expr {$yr + 2.4}] }
  set xl [expr {$xc - $bw/2}]
  box [g $xl]um [g $ly]um [g $xl]um [g $ly]um
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $mimw l $miml
  set cy [expr {$ly + $bh/2}]
  set b [lindex $band($net) 0]
  set x1 [expr {$xc + $mimw/2 - 1.93}]
  set yo [expr {$b + $s*0.65}]
  R m4 $x1 [expr {min($cy,$yo)}] [expr {$x1 + 1.0}] [expr {max($cy,$yo)}]
  R m4 $x1 [expr {min($b - $s*0.2, $yo)}] [expr {$xi + 0.2}] [expr {max($b - $s*0.2, $yo)}]
  R m3 [expr {$xi-0.2}] [expr {min($b - $s*0.2, $b + $s*0.6)}] [expr {$xi+0.2}] [expr {max($b - $s*0.2, $b + $s*0.6)}]
  R via3 [expr {$xi-0.16}] [expr {$b + $s*0.4 - 0.16}] [expr {$xi+0.16}] [expr {$b + $s*0.4 + 0.16}]
  via2 $xi $b
  bgrow $net $xi
  # bottom plate to the ground track
  set ye [expr {$cy - $s*($bh/2 - 0.1)}]
  set yt [ty $vss]
  R m3 [expr {$xc-0.2}] [expr {min($ye,$yt)}] [expr {$xc+0.2}] [expr {max($ye,$yt)}]
  via2 $xc $yt
  use $vss $xc
}
proc m3v {x y1 y2} {
  R m3 [expr {$x-0.17}] [expr {min($y1,$y2)-0.17}] [expr {$x+0.17}] [expr {max($y1,$y2)+0.17}]
}

# one starved stage and its squaring inverter; s = 1 above the middle channel, -1 below it.
# bands: level 1 (0.62 um in from the gate line) carries the starved source node and the
# inverter's output, level 2 (1.1 um) the stage's output node
proc stage {p x0 yr s vbs mid out m vss vdd vbp} {
  global band xin xout
  set l1 [expr {$yr - $s*0.62}]
  set l2 [expr {$yr - $s*1.1}]
  set band($m) [list $l1]
  set band($out) [list $l1]
  set band($mid) [list $l2]
  set band(${p}t) [list $l1]
  set x $x0
  tapcol p $x $yr $s $vss
  set x [expr {$x + 1.0}]
  # starving device, one gate stub to the vbs track
  set an [place ${p}n N5 $x $yr $s]
  sd $an [list $vss =$m $vss]
  lassign [gate $an] - - gy
  stub [lindex $an 1] $gy $vbs
  set x [expr {[right $an] + 0.45}]
  set xin($p) $x
  set x [expr {$x + 0.55}]
  # input switches
  set ni1 [place ${p}ni1 N4 $x $yr $s]
  sd $ni1 [list =$m =$mid]
  set x [expr {[right $ni1] + 0.5}]
  set ni2 [place ${p}ni2 N4 $x $yr $s]
  sd $ni2 [list =$mid =$m]
  set x [expr {[right $ni2] + 0.57}]
  set pi [place ${p}pi P4 $x $yr $s]
  sd $pi [list =${p}t =$mid]
  set xa [CX $pi 0]
  set gyin [gbar [list $ni1 $ni2 $pi] $xin($p)]
  mim ${p}c [expr {[lindex $an 1] - 1.3}] $yr $s [expr {([right $ni1] + [lindex $ni2 1] - 0.365)/2}] $mid $vss
  set xv [expr {[right $pi] + 0.4}]
  set xr [expr {[right $pi] + 0.9}]
  set x [expr {$xr + 0.5}]
  # squaring inverter
  set qn [place ${p}qn N6 $x $yr $s]
  sd $qn [list $vss =$out]
  set x [expr {[right $qn] + 0.62}]
  set qp [place ${p}qp P6 $x $yr $s]
  sd $qp [list $vdd =$out $vdd]
  set gy [gbar [list $qn $qp] $xr]
  R m2 [expr {$xr-0.13}] [expr {min($gy, $l2)}] [expr {$xr+0.13}] [expr {max($gy, $l2)}]
  bgrow $mid $xr
  set xout($p) [expr {[right $qp] + 0.6}]
  bgrow $out $xout($p)
  # starving pfet beside the row, its two lines over it, its tap row beyond
  set xl [expr {$xin($p) - 0.32}]
  set pr [place ${p}pr P5 $xl [expr {$yr + $s*2.645}] $s]
  set yt [expr {$yr + $s*1.39}]
  set yv [expr {$yr + $s*2.03}]
  for {set i 0} {$i < 21} {incr i} {
    set cx [CX $pr $i]
    if {$i % 2} { via1 $cx $yt } else { via1 $cx $yv }
  }
  R m2 [expr {[CX $pr 0]-0.16}] [expr {$yt-0.14}] [expr {[CX $pr 20]+0.16}] [expr {$yt+0.14}]
  R m2 [expr {[CX $pr 0]-0.16}] [expr {$yv-0.14}] [expr {[CX $pr 20]+0.16}] [expr {$yv+0.14}]
  # its drain line straight to the input pfet's source
  R m2 [expr {$xa-0.13}] [expr {min($l1,$yt)}] [expr {$xa+0.13}] [expr {max($l1,$yt)}]
  set cr [lindex $pr 1]
  lassign [gate $pr] - - gy
  stub $cr $gy $vbp
  set ys [expr {$yr + $s*3.45}]
  tap n $xl [expr {$ys-0.25}] [expr {$cr-0.6}] [expr {$ys+0.25}]
  tap n [expr {$cr+0.6}] [expr {$ys-0.25}] [expr {$xl+16.45}] [expr {$ys+0.25}]
  foreach x1 [list [expr {$xl+0.4}] [expr {$xl+16.05}]] {
    via1 $x1 $ys
    R m2 [expr {$x1-0.13}] [expr {min($ys,$yv)}] [expr {$x1+0.13}] [expr {max($ys,$yv)}]
  }
  set y1 [expr {$yr + $s*0.9}]
  set y2 [expr {$yr + $s*3.9}]
  R nwell [expr {$xl-0.2}] [expr {min($y1,$y2)}] [expr {$xl+16.65}] [expr {max($y1,$y2)}]
  foreach d [list $pi $qp] {
    R nwell [expr {2*[lindex $d 1] - [right $d]}] [expr {min($yr, $yr+$s*1.0)}] [expr {[right $d]}] [expr {max($yr, $yr+$s*1.0)}]
  }
  # supply line down to the channel beside the input pfet
  via2 $xv $yv
  m3v $xv $yv [ty $vdd]
  via2 $xv [ty $vdd]
  use $vdd $xv
  # the input's via pair, outside the row
  set yi [expr {$yr + $s*0.5}]
  R m2 [expr {$xin($p)-0.13}] [expr {min($gyin,$yi)}] [expr {$xin($p)+0.13}] [expr {max($gyin,$yi)}]
  via2 $xin($p) $yi
  return $yi
}

# load mims, as the schematic's XAC and XBC
set mimw 3.2
set miml 3.2
# vertical plan: row D and its rail at the bottom, channel C, the lower pfet row, row b,
# channel B, row a, the upper pfet row, channel A, the dac
set yD 12.02
set trk(vbsc) [expr {$yD + 0.9}]
set trk(vbpc) [expr {$yD + 1.5}]
set yrb 17.95
set yra 32.0
set i 0
foreach t {vssa vdda_b vddb vssb n2b n3b s0b s1b s2b s3b} {
  set trk($t) [expr {25.9 - 0.6*$i}]; incr i
}
foreach {t k} {n0b vddb n1b vssb} { set trk($t) $trk($k) }
set i 0
foreach t {A0 A1 A2 A3 n0a n1a n2a n3a vbsl s0a s1a s2a s3a vdda vbsa} {
  set trk($t) [expr {$yra + 4.5 + 0.6*$i}]; incr i
}
foreach {t k} {b0 A0 ina A0 b1 A1 vbpa A1 b2 A2 b3 A3} { set trk($t) $trk($k) }

# stage a above the middle channel, stage b mirrored below it, its input under stage a's output
set yia [stage xa 2.0 $yra 1 vbsl na nb am vssa vdda_b vbpa]
via2 $xout(xa) [lindex $band(nb) 0]
set dx [expr {$xout(xa) - $xin(xa)}]
set yib [stage xb [expr {2.0 + $dx}] $yrb -1 vbsc nc no1 bm vssb vddb vbpc]
# stage a's input from channel A, stage b's from stage a's squaring inverter
m3v $xin(xa) $yia [ty ina]
via2 $xin(xa) [ty ina]
use ina $xin(xa)
m3v $xin(xb) $yib [lindex $band(nb) 0]

# output buffer after stage b
set s -1
set x [expr {$xout(xb) + 0.5}]
set band(no2) [list [expr {$yrb + 0.62}]]
set band(out) [list [expr {$yrb + 0.62}]]
set o2n [place xo2n N7 $x $yrb $s]
sd $o2n {vssb =no2}
set x [expr {[right $o2n] + 0.62}]
set o2p [place xo2p P7 $x $yrb $s]
sd $o2p {=no2 vddb}
gbar [list $o2n $o2p] $xout(xb)
set yg [expr {$yrb + 0.62}]
R m2 [expr {$xout(xb)-0.13}] [expr {$yrb+0.115}] [expr {$xout(xb)+0.13}] $yg
set x [expr {[right $o2p] + 0.5}]
tapcol n $x $yrb $s vddb
R nwell [expr {[lindex $o2p 1]-0.6}] [expr {$yrb-1.0}] [expr {$x+0.8}] [expr {$yrb+3.0}]
set x [expr {$x + 1.3}]
set xr3 $x
bgrow no2 $xr3
set x [expr {$x + 0.5}]
set o3n [place xo3n N4 $x $yrb $s]
sd $o3n {vssb =out}
set x [expr {[right $o3n] + 0.62}]
set o3p [place xo3p P8 $x $yrb $s]
sd $o3p {=out vddb}
gbar [list $o3n $o3p] $xr3
R m2 [expr {$xr3-0.13}] [expr {$yrb+0.115}] [expr {$xr3+0.13}] $yg
set x [expr {[right $o3p] + 0.5}]
tapcol n $x $yrb $s vddb
R nwell [expr {[lindex $o3p 1]-0.6}] [expr {$yrb-1.0}] [expr {$x+0.8}] [expr {$yrb+5.0}]
R nwell [expr {[right $o2p] - 0.3}] [expr {$yrb-1.0}] [expr {[lindex $o3p 1] - 0.6}] [expr {$yrb-0.16}]
set x [expr {$x + 1.3}]
tapcol p $x $yrb $s vssb
bgrow out [expr {$x + 1.0}]
set xend [expr {$x + 1.5}]
bdraw

# codes: inverters and bit switches in row a, beyond the stages
set row {
  {t p} {N1 b0 {vssa n0b} xk0n} {N1 b1 {vssa n1b} xk1n} {N1 b2 {vssa n2b} xk2n} {N1 b3 {vssa n3b} xk3n} {t p}
  gap {t n}
  {P3 b0 {vdda_b n0b} xk0p} {P3 b1 {vdda_b n1b} xk1p} {P3 b2 {vdda_b n2b} xk2p} {P3 b3 {vdda_b n3b} xk3p}
  {t n} {P2 n0a {vdda_b s0b} xs0}
  {P2 n1a {vdda_b s1b} xs1a} {P2 n1a {s1b vdda_b} xs1b}
  {P2 n2a {vdda_b s2b} xs2a} {P2 n2a {s2b vdda_b} xs2b} {P2 n2a {vdda_b s2b} xs2c} {P2 n2a {s2b vdda_b} xs2d}
  {t n}
  {P2 n3a {vdda_b s3b} xs3a} {P2 n3a {s3b vdda_b} xs3b} {P2 n3a {vdda_b s3b} xs3c} {P2 n3a {s3b vdda_b} xs3d}
  {P2 n3a {vdda_b s3b} xs3e} {P2 n3a {s3b vdda_b} xs3f} {P2 n3a {vdda_b s3b} xs3g} {P2 n3a {s3b vdda_b} xs3h}
  {t n}
}
set xj [expr {$xend + 0.5}]
set x [expr {$xj + 3.5}]
set wstart {}
set wells {}
foreach e $row {
  set k [lindex $e 0]
  if {$e eq "gap"} { set x [expr {$x + 0.8}]; continue }
  if {$k eq "t"} {
    set kind [lindex $e 1]
    if {$kind eq "n" && $wstart eq ""} { set wstart [expr {$x - 0.3}] }
    tapcol $kind $x $yra 1 [expr {$kind eq "n" ? "vdda_b" : "vssa"}]
    set x [expr {$x + 0.5}]
    if {$kind eq "n"} { set wend [expr {$x + 0.3}] }
    set x [expr {$x + 0.5}]
    continue
  }
  lassign $e cfg gnet sdnets name
  if {[string index $cfg 0] eq "P" && $wstart eq ""} { set wstart [expr {$x - 0.2}] }
  set d [place $name $cfg $x $yra 1]
  set dev($name) $d
  sd $d $sdnets
  lassign [gate $d] - - gy
  stub [lindex $d 1] $gy $gnet
  set x [expr {[right $d] + 0.5}]
  if {[string index $cfg 0] eq "P"} { set wend [expr {$x - 0.3}] }
  if {[string index $cfg 0] eq "N" && $wstart ne ""} { lappend wells $wstart $wend; set wstart {} }
}
if {$wstart ne ""} { lappend wells $wstart $wend }
foreach {a b} $wells { R nwell $a [expr {$yra - 2.3}] $b [expr {$yra + 0.2}] }
proc cx {name} { global dev; return [lindex $dev($name) 1] }
jump [cx xk0n] n0b n0a
jump [cx xk1n] n1b n1a
jump [cx xk2n] n2b n2a
jump [cx xk3n] n3b n3a
jump [cx xs0] s0b s0a
jump [cx xs1a] s1b s1a
jump [cx xs2a] s2b s2a
jump [cx xs3a] s3b s3a

# row D: decoupling device and diode under channel C, on a ground rail with its taps
set trk(rail) 0.8
set x [expr {$xj + 3.5}]
set cb [place xcb N3 $x $yD 1]
sd $cb [lrepeat 41 rail]
lassign [gate $cb] - - gy
stub [lindex $cb 1] $gy vbsc
set x [expr {[right $cb] + 1.0}]
set dn [place xdn N2 $x $yD 1]
sd $dn {rail -}
lassign [gate $dn] - - gy
stub [lindex $dn 1] $gy vbsc
set xdd [CX $dn 1]
via1 $xdd [expr {$yD - 1.5}]
R m2 [expr {$xdd-0.13}] [expr {$yD - 1.5}] [expr {$xdd+0.13}] [ty vbsc]
use vbsc $xdd
set xr2 [expr {[right $dn] + 0.5}]
tap p [expr {$xj - 0.5}] 0.55 $xr2 1.05
use rail [expr {$xj - 0.3}]
use rail $xr2

# joins between the channels
jump $xj rail vssb vssa
jump [expr {$xj + 0.8}] vddb vdda_b vdda
jump [expr {$xj + 1.6}] vbsc vbsl vbsa
jump [expr {$xj + 2.4}] vbpc vbpa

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
  place xd$s P1 [expr {$ox - 4.47}] [expr {$oy + 0.755}] 1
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
# vbp down over unit 2's gate to the lower row's vbp track
set vx [expr {$dx0 + 2*$pitch}]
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
tpin vss vssa 2
tpin in ina 3
lassign $band(out) yo xo1 xo2
pin out m2 [expr {$xo2-0.5}] [expr {$yo-0.14}] [expr {$xo2+0.16}] [expr {$yo+0.14}] 4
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
