drc off
cellname create shifter
load shifter
source [file join [file dirname [info script]] shapes.tcl]
snap internal

# generator geometry, 5 nm units from the origin
# bbox, contact x0 pitch count, contact y, gate metal x y
array set geo {
  P1 {-894 -208 894 175 -829 1658 2 -134 62 -796 796 115 161}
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
  P1 {pfet 1.1 8 1} P2 {pfet 0.5 0.15 1} P3 {pfet 1.3 0.15 1} P4 {pfet 2 0.15 1}
  P5 {pfet 1 0.5 20} P6 {pfet 4 0.5 2} P7 {pfet 2.6 0.15 1} P8 {pfet 4 0.15 1}
  N1 {nfet 0.65 0.15 1} N2 {nfet 8 16 1} N3 {nfet 10 2 40} N4 {nfet 2 0.15 1}
  N5 {nfet 5 2 2} N6 {nfet 1 0.5 1} N7 {nfet 1.3 0.15 1}
}

# tap: diffusion, contacts, li, mcon, metal1
proc tap {kind x1 y1 x2 y2} {
  set dif [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
  set con [expr {$kind eq "n" ? "nsc" : "psc"}]
  rect $dif $x1 $y1 $x2 $y2
  if {$x2 - $x1 < $y2 - $y1} {
    set cx [expr {($x1+$x2)/2}]
    rect $con [expr {$cx-0.085}] [expr {$y1+0.12}] [expr {$cx+0.085}] [expr {$y2-0.12}]
    rect li [expr {$cx-0.085}] [expr {$y1+0.04}] [expr {$cx+0.085}] [expr {$y2-0.04}]
    rect viali [expr {$cx-0.085}] [expr {$y1+0.12}] [expr {$cx+0.085}] [expr {$y2-0.12}]
    rect m1 [expr {$cx-0.115}] [expr {$y1+0.06}] [expr {$cx+0.115}] [expr {$y2-0.06}]
  } else {
    set cy [expr {($y1+$y2)/2}]
    rect $con [expr {$x1+0.12}] [expr {$cy-0.085}] [expr {$x2-0.12}] [expr {$cy+0.085}]
    rect li [expr {$x1+0.04}] [expr {$cy-0.085}] [expr {$x2-0.04}] [expr {$cy+0.085}]
    rect viali [expr {$x1+0.12}] [expr {$cy-0.085}] [expr {$x2-0.12}] [expr {$cy+0.085}]
    rect m1 [expr {$x1+0.06}] [expr {$cy-0.115}] [expr {$x2-0.06}] [expr {$cy+0.115}]
  }
}

# channel tracks, spans grown by use
proc use {t x} {
  global span
  if {![info exists span($t)]} { set span($t) [list $x $x]; return }
  lassign $span($t) a b
  set span($t) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
proc track_y {t} { global trk; return $trk($t) }
# metal1 stub to a track
proc stub {x y0 t} {
  set y [track_y $t]
  rect m1 [expr {$x-0.115}] [expr {min($y0,$y-0.16)}] [expr {$x+0.115}] [expr {max($y0,$y+0.16)}]
  via metal1 metal2 $x $y
  use $t $x
}
# metal3 jumper across tracks
proc jump {x args} {
  set ys {}
  foreach t $args { lappend ys [track_y $t]; via metal2 metal3 $x [track_y $t]; use $t $x }
  rect m3 [expr {$x-0.17}] [expr {[tcl::mathfunc::min {*}$ys]-0.17}] [expr {$x+0.17}] [expr {[tcl::mathfunc::max {*}$ys]+0.17}]
}

# device, gate edge on yr, flipped for s = -1
proc row_device {name cfg xl yr s} {
  global geo gen
  lassign $geo($cfg) bx1 by1 bx2 by2 - - - - - - - - gy2
  lassign $gen($cfg) type w l nf
  if {$s > 0} {
    set ly [expr {$yr - ($gy2 - $by1)/200.0}]
  } else {
    set ly [expr {$yr - ($by2 - $gy2)/200.0}]
  }
  place_device $name ${type}_01v8 $xl $ly w $w l $l nf $nf guard 0 topc 1 botc 0
  if {$s < 0} { select cell $name; upsidedown }
  return [list $cfg [expr {$xl - $bx1/200.0}] $ly $s]
}
proc device_y {d yrel} {
  global geo
  lassign $d cfg ox ly s
  lassign $geo($cfg) bx1 by1 bx2 by2
  if {$s > 0} { return [expr {$ly + ($yrel - $by1)/200.0}] }
  return [expr {$ly + ($by2 - $yrel)/200.0}]
}
proc contact_x {d i} {
  global geo
  lassign $geo([lindex $d 0]) - - - - x0 p
  return [expr {[lindex $d 1] + ($x0 + $i*$p)/200.0}]
}
proc right {d} {
  global geo
  return [expr {[lindex $d 1] + [lindex $geo([lindex $d 0]) 2]/200.0}]
}
# gate strap, returns pad x range and y
proc gate {d} {
  global geo
  lassign $geo([lindex $d 0]) - - - - - - - - - gx1 gx2 gy1 gy2
  set ox [lindex $d 1]
  set y1 [device_y $d $gy1]
  set y2 [device_y $d $gy2]
  rect m1 [expr {$ox + $gx1/200.0}] [expr {min($y1,$y2)}] [expr {$ox + $gx2/200.0}] [expr {max($y1,$y2)}]
  return [list [expr {$ox + $gx1/200.0}] [expr {$ox + $gx2/200.0}] [expr {($y1+$y2)/2}]]
}
# contacts: net for a stub, =net for a band via
proc contacts {d nets} {
  global geo band
  lassign $geo([lindex $d 0]) - - - - - - - - sy2
  set i 0
  foreach net $nets {
    set x [contact_x $d $i]
    if {[string index $net 0] eq "="} {
      set b [string range $net 1 end]
      lassign $band($b) y
      via metal1 metal2 $x $y
      band_grow $b $x
    } elseif {$net ne "-"} {
      stub $x [device_y $d $sy2] $net
    }
    incr i
  }
}
# bands, metal2 across the contacts
proc band_grow {b x} {
  global band
  lassign $band($b) y a c
  if {$a eq ""} { set band($b) [list $y $x $x]; return }
  set band($b) [list $y [expr {min($a,$x)}] [expr {max($c,$x)}]]
}
proc draw_bands {} {
  global band
  foreach b [array names band] {
    lassign $band($b) y a c
    rect m2 [expr {$a-0.16}] [expr {$y-0.14}] [expr {$c+0.16}] [expr {$y+0.14}]
  }
}
# gate bar, via for the driving net
proc gate_bar {ds xv} {
  set x1 $xv
  set x2 $xv
  foreach d $ds {
    lassign [gate $d] a b y
    set x1 [expr {min($x1,$a)}]
    set x2 [expr {max($x2,$b)}]
  }
  rect m1 [expr {$x1-0.13}] [expr {$y-0.115}] $x2 [expr {$y+0.115}]
  via metal1 metal2 $xv $y
  return $y
}
proc tap_column {kind x yr s net} {
  set y1 [expr {$yr - $s*0.3}]
  set y2 [expr {$yr - $s*2.0}]
  tap $kind $x [expr {min($y1,$y2)}] [expr {$x + 0.5}] [expr {max($y1,$y2)}]
  stub [expr {$x + 0.25}] [expr {($y1+$y2)/2}] $net
}
# load mim over the starving device
# the top plate leaves on metal4 to a metal3 island 1.34 um clear of the bottom plate
proc mim {name xc yr s xi net vss} {
  global band mimw miml
  set bw [expr {$mimw + 1.86}]
  set bh [expr {$miml + 0.4}]
  if {$s > 0} { set ly [expr {$yr - 2.4 - $bh}] } else { set ly [expr {$yr + 2.4}] }
  set xl [expr {$xc - $bw/2}]
  place_device $name cap_mim_m3_1 $xl $ly w $mimw l $miml
  set cy [expr {$ly + $bh/2}]
  set b [lindex $band($net) 0]
  set x1 [expr {$xc + $mimw/2 - 1.93}]
  set yo [expr {$b + $s*0.65}]
  rect m4 $x1 [expr {min($cy,$yo)}] [expr {$x1 + 1.0}] [expr {max($cy,$yo)}]
  rect m4 $x1 [expr {min($b - $s*0.2, $yo)}] [expr {$xi + 0.2}] [expr {max($b - $s*0.2, $yo)}]
  rect m3 [expr {$xi-0.2}] [expr {min($b - $s*0.2, $b + $s*0.6)}] [expr {$xi+0.2}] [expr {max($b - $s*0.2, $b + $s*0.6)}]
  rect via3 [expr {$xi-0.16}] [expr {$b + $s*0.4 - 0.16}] [expr {$xi+0.16}] [expr {$b + $s*0.4 + 0.16}]
  via metal2 metal3 $xi $b
  band_grow $net $xi
  # bottom plate to ground
  set ye [expr {$cy - $s*($bh/2 - 0.1)}]
  set yt [track_y $vss]
  rect m3 [expr {$xc-0.2}] [expr {min($ye,$yt)}] [expr {$xc+0.2}] [expr {max($ye,$yt)}]
  via metal2 metal3 $xc $yt
  use $vss $xc
}
proc metal3_riser {x y1 y2} {
  rect m3 [expr {$x-0.17}] [expr {min($y1,$y2)-0.17}] [expr {$x+0.17}] [expr {max($y1,$y2)+0.17}]
}

# starved stage and squaring inverter, s = -1 mirrored
# band 1: starved source, inverter output; band 2: stage output
proc stage {p x0 yr s vbs mid out m vss vdd vbp} {
  global band xin xout
  set l1 [expr {$yr - $s*0.62}]
  set l2 [expr {$yr - $s*1.1}]
  set band($m) [list $l1]
  set band($out) [list $l1]
  set band($mid) [list $l2]
  set band(${p}t) [list $l1]
  set x $x0
  tap_column p $x $yr $s $vss
  set x [expr {$x + 1.0}]
  # starving device
  set an [row_device ${p}n N5 $x $yr $s]
  contacts $an [list $vss =$m $vss]
  lassign [gate $an] - - gy
  stub [lindex $an 1] $gy $vbs
  set x [expr {[right $an] + 0.45}]
  set xin($p) $x
  set x [expr {$x + 0.55}]
  # input switches
  set ni1 [row_device ${p}ni1 N4 $x $yr $s]
  contacts $ni1 [list =$m =$mid]
  set x [expr {[right $ni1] + 0.5}]
  set ni2 [row_device ${p}ni2 N4 $x $yr $s]
  contacts $ni2 [list =$mid =$m]
  set x [expr {[right $ni2] + 0.57}]
  set pi [row_device ${p}pi P4 $x $yr $s]
  contacts $pi [list =${p}t =$mid]
  set xa [contact_x $pi 0]
  set gyin [gate_bar [list $ni1 $ni2 $pi] $xin($p)]
  mim ${p}c [expr {[lindex $an 1] - 1.3}] $yr $s [expr {([right $ni1] + [lindex $ni2 1] - 0.365)/2}] $mid $vss
  set xv [expr {[right $pi] + 0.4}]
  set xr [expr {[right $pi] + 0.9}]
  set x [expr {$xr + 0.5}]
  # squaring inverter
  set qn [row_device ${p}qn N6 $x $yr $s]
  contacts $qn [list $vss =$out]
  set x [expr {[right $qn] + 0.62}]
  set qp [row_device ${p}qp P6 $x $yr $s]
  contacts $qp [list $vdd =$out $vdd]
  set gy [gate_bar [list $qn $qp] $xr]
  rect m2 [expr {$xr-0.13}] [expr {min($gy, $l2)}] [expr {$xr+0.13}] [expr {max($gy, $l2)}]
  band_grow $mid $xr
  set xout($p) [expr {[right $qp] + 0.6}]
  band_grow $out $xout($p)
  # starving pfet, lines over it, tap row
  set xl [expr {$xin($p) - 0.32}]
  set pr [row_device ${p}pr P5 $xl [expr {$yr + $s*2.645}] $s]
  set yt [expr {$yr + $s*1.39}]
  set yv [expr {$yr + $s*2.03}]
  for {set i 0} {$i < 21} {incr i} {
    set cx [contact_x $pr $i]
    if {$i % 2} { via metal1 metal2 $cx $yt } else { via metal1 metal2 $cx $yv }
  }
  rect m2 [expr {[contact_x $pr 0]-0.16}] [expr {$yt-0.14}] [expr {[contact_x $pr 20]+0.16}] [expr {$yt+0.14}]
  rect m2 [expr {[contact_x $pr 0]-0.16}] [expr {$yv-0.14}] [expr {[contact_x $pr 20]+0.16}] [expr {$yv+0.14}]
  # pfet drain to input source
  rect m2 [expr {$xa-0.13}] [expr {min($l1,$yt)}] [expr {$xa+0.13}] [expr {max($l1,$yt)}]
  set cr [lindex $pr 1]
  lassign [gate $pr] - - gy
  stub $cr $gy $vbp
  set ys [expr {$yr + $s*3.45}]
  tap n $xl [expr {$ys-0.25}] [expr {$cr-0.6}] [expr {$ys+0.25}]
  tap n [expr {$cr+0.6}] [expr {$ys-0.25}] [expr {$xl+16.45}] [expr {$ys+0.25}]
  foreach x1 [list [expr {$xl+0.4}] [expr {$xl+16.05}]] {
    via metal1 metal2 $x1 $ys
    rect m2 [expr {$x1-0.13}] [expr {min($ys,$yv)}] [expr {$x1+0.13}] [expr {max($ys,$yv)}]
  }
  set y1 [expr {$yr + $s*0.9}]
  set y2 [expr {$yr + $s*3.9}]
  rect nwell [expr {$xl-0.2}] [expr {min($y1,$y2)}] [expr {$xl+16.65}] [expr {max($y1,$y2)}]
  foreach d [list $pi $qp] {
    rect nwell [expr {2*[lindex $d 1] - [right $d]}] [expr {min($yr, $yr+$s*1.0)}] [expr {[right $d]}] [expr {max($yr, $yr+$s*1.0)}]
  }
  # supply line to the channel
  via metal2 metal3 $xv $yv
  metal3_riser $xv $yv [track_y $vdd]
  via metal2 metal3 $xv [track_y $vdd]
  use $vdd $xv
  # input via pair, outside the row
  set yi [expr {$yr + $s*0.5}]
  rect m2 [expr {$xin($p)-0.13}] [expr {min($gyin,$yi)}] [expr {$xin($p)+0.13}] [expr {max($gyin,$yi)}]
  via metal2 metal3 $xin($p) $yi
  return $yi
}

# load mims, as XAC and XBC
set mimw 2.6
set miml 2.6
# bottom up: channel C, pfet row b, row b, channel B, row a, pfet row a, channel A, dac
set trk(vbsc) 0.9
set trk(vbpc) 1.5
set yrb 5.93
set yra 19.98
set i 0
foreach t {vssra vddra vddrb vssrb n2b n3b s0b s1b s2b s3b} {
  set trk($t) [expr {13.88 - 0.6*$i}]; incr i
}
foreach {t k} {n0b vddrb n1b vssrb} { set trk($t) $trk($k) }
set i 0
foreach t {A0 A1 A2 A3 n0a n1a n2a n3a vbsl s0a s1a s2a s3a vdda vbsa} {
  set trk($t) [expr {$yra + 4.5 + 0.6*$i}]; incr i
}
foreach {t k} {b0 A0 ina A0 b1 A1 vbpa A1 b2 A2 b3 A3} { set trk($t) $trk($k) }

# stage b mirrored under stage a, input under a's output
set yia [stage xa 2.0 $yra 1 vbsl na nb am vssra vddra vbpa]
via metal2 metal3 $xout(xa) [lindex $band(nb) 0]
set dx [expr {$xout(xa) - $xin(xa)}]
set yib [stage xb [expr {2.0 + $dx}] $yrb -1 vbsc nc no1 bm vssrb vddrb vbpc]
# stage inputs
metal3_riser $xin(xa) $yia [track_y ina]
via metal2 metal3 $xin(xa) [track_y ina]
use ina $xin(xa)
metal3_riser $xin(xb) $yib [lindex $band(nb) 0]

# output buffer
set s -1
set x [expr {$xout(xb) + 0.5}]
set band(no2) [list [expr {$yrb + 0.62}]]
set band(out) [list [expr {$yrb + 0.62}]]
set o2n [row_device xo2n N7 $x $yrb $s]
contacts $o2n {vssrb =no2}
set x [expr {[right $o2n] + 0.62}]
set o2p [row_device xo2p P7 $x $yrb $s]
contacts $o2p {=no2 vddrb}
gate_bar [list $o2n $o2p] $xout(xb)
set yg [expr {$yrb + 0.62}]
rect m2 [expr {$xout(xb)-0.13}] [expr {$yrb+0.115}] [expr {$xout(xb)+0.13}] $yg
set x [expr {[right $o2p] + 0.5}]
tap_column n $x $yrb $s vddrb
rect nwell [expr {[lindex $o2p 1]-0.6}] [expr {$yrb-1.0}] [expr {$x+0.8}] [expr {$yrb+3.0}]
set x [expr {$x + 1.3}]
set xr3 $x
band_grow no2 $xr3
set x [expr {$x + 0.5}]
set o3n [row_device xo3n N4 $x $yrb $s]
contacts $o3n {vssrb =out}
set x [expr {[right $o3n] + 0.62}]
set o3p [row_device xo3p P8 $x $yrb $s]
contacts $o3p {=out vddrb}
gate_bar [list $o3n $o3p] $xr3
rect m2 [expr {$xr3-0.13}] [expr {$yrb+0.115}] [expr {$xr3+0.13}] $yg
set x [expr {[right $o3p] + 0.5}]
tap_column n $x $yrb $s vddrb
rect nwell [expr {[lindex $o3p 1]-0.6}] [expr {$yrb-1.0}] [expr {$x+0.8}] [expr {$yrb+5.0}]
rect nwell [expr {[right $o2p] - 0.3}] [expr {$yrb-1.0}] [expr {[lindex $o3p 1] - 0.6}] [expr {$yrb-0.16}]
set x [expr {$x + 1.3}]
tap_column p $x $yrb $s vssrb
band_grow out [expr {$x + 1.0}]
set xend [expr {$x + 1.5}]

# code inverters and bit switches
set row {
  {t p} {N1 b0 {vssra n0b} xk0n} {N1 b1 {vssra n1b} xk1n} {N1 b2 {vssra n2b} xk2n} {N1 b3 {vssra n3b} xk3n} {t p}
  gap {t n}
  {P3 b0 {vddra n0b} xk0p} {P3 b1 {vddra n1b} xk1p} {P3 b2 {vddra n2b} xk2p} {P3 b3 {vddra n3b} xk3p}
  {t n} {P2 n0a {vddra s0b} xs0}
  {P2 n1a {vddra s1b} xs1a} {P2 n1a {s1b vddra} xs1b}
  {P2 n2a {vddra s2b} xs2a} {P2 n2a {s2b vddra} xs2b} {P2 n2a {vddra s2b} xs2c} {P2 n2a {s2b vddra} xs2d}
  {t n}
  {P2 n3a {vddra s3b} xs3a} {P2 n3a {s3b vddra} xs3b} {P2 n3a {vddra s3b} xs3c} {P2 n3a {s3b vddra} xs3d}
  {P2 n3a {vddra s3b} xs3e} {P2 n3a {s3b vddra} xs3f} {P2 n3a {vddra s3b} xs3g} {P2 n3a {s3b vddra} xs3h}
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
    tap_column $kind $x $yra 1 [expr {$kind eq "n" ? "vddra" : "vssra"}]
    set x [expr {$x + 0.5}]
    if {$kind eq "n"} { set wend [expr {$x + 0.3}] }
    set x [expr {$x + 0.5}]
    continue
  }
  lassign $e cfg gnet sdnets name
  if {[string index $cfg 0] eq "P" && $wstart eq ""} { set wstart [expr {$x - 0.2}] }
  set d [row_device $name $cfg $x $yra 1]
  set dev($name) $d
  contacts $d $sdnets
  lassign [gate $d] - - gy
  stub [lindex $d 1] $gy $gnet
  set x [expr {[right $d] + 0.5}]
  if {[string index $cfg 0] eq "P"} { set wend [expr {$x - 0.3}] }
  if {[string index $cfg 0] eq "N" && $wstart ne ""} { lappend wells $wstart $wend; set wstart {} }
}
if {$wstart ne ""} { lappend wells $wstart $wend }
foreach {a b} $wells { rect nwell $a [expr {$yra - 2.3}] $b [expr {$yra + 0.2}] }
proc device_x {name} { global dev; return [lindex $dev($name) 1] }
jump [device_x xk0n] n0b n0a
jump [device_x xk1n] n1b n1a
jump [device_x xk2n] n2b n2a
jump [device_x xk3n] n3b n3a
jump [device_x xs0] s0b s0a
jump [device_x xs1a] s1b s1a
jump [device_x xs2a] s2b s2a
jump [device_x xs3a] s3b s3a

# decoupling and diode beyond the codes, ground taps under them
set x [expr {$x + 2.0}]
set x1 $x
set cb [row_device xcb N3 $x $yra 1]
contacts $cb [lrepeat 41 vssra]
lassign [gate $cb] - - gy
stub [lindex $cb 1] $gy vbsl
set x [expr {[right $cb] + 1.0}]
set dn [row_device xdn N2 $x $yra 1]
set band(vbsd) [list [expr {$yra - 4.0}]]
contacts $dn {vssra =vbsd}
lassign [gate $dn] - - gy
stub [lindex $dn 1] $gy vbsl
set xd [expr {[right $dn] + 0.8}]
band_grow vbsd $xd
rect m2 [expr {$xd-0.16}] [expr {$yra-4.14}] [expr {$xd+0.16}] [expr {$yra-3.86}]
via metal2 metal3 $xd [expr {$yra - 4.0}]
metal3_riser $xd [expr {$yra - 4.0}] [track_y vbsl]
via metal2 metal3 $xd [track_y vbsl]
use vbsl $xd
set yt [expr {$yra - 10.52 - 0.65}]
tap p $x1 [expr {$yt-0.25}] [expr {[right $dn] + 0.3}] [expr {$yt+0.25}]
foreach d [list $cb $dn] n {41 1} {
  lassign $geo([lindex $d 0]) - - - - - - - sy1
  for {set i 0} {$i < $n} {incr i} {
    set cx [contact_x $d $i]
    rect m1 [expr {$cx-0.115}] $yt [expr {$cx+0.115}] [device_y $d $sy1]
  }
}

# channel joins
jump $xj vssrb vssra
jump [expr {$xj + 0.8}] vddrb vddra vdda
jump [expr {$xj + 1.6}] vbsc vbsl vbsa
jump [expr {$xj + 2.4}] vbpc vbpa

# dac row, w=1.1 l=8 units on 9 um, end dummies
# each bit's units in mirrored pairs about the centre unit, bit 0
set nslot 81
set pitch 9.0
set oy [expr {[track_y vbsa] + 1.6}]
set dx0 1.4
array set bit {0 s0a 20 s1a -20 s1a 10 s2a -10 s2a 30 s2a -30 s2a
               5 s3a -5 s3a 15 s3a -15 s3a 25 s3a -25 s3a 35 s3a -35 s3a}
lassign $geo(P1) - - - - - - - sy1 sy2 gx1 gx2 gy1 gy2
for {set s 0} {$s < $nslot} {incr s} {
  set ox [expr {$dx0 + $s*$pitch}]
  row_device xd$s P1 [expr {$ox - 4.47}] [expr {$oy + 0.755}] 1
  set k [expr {$s - 40}]
  if {$s == 0 || $s == $nslot - 1} {
    # dummy tied to the tap row
    rect m1 [expr {$ox-4.26}] [expr {$oy-0.78}] [expr {$ox+4.26}] [expr {$oy+1.415}]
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
# vbp strap
rect m1 $xd1 [expr {$oy + 0.525}] $xd2 [expr {$oy + 0.875}]
# dac tap row
set xt2 [expr {$dx0 + ($nslot-1)*$pitch + 4.3}]
tap n [expr {$dx0 - 4.3}] [expr {$oy + 1.05}] $xt2 [expr {$oy + 1.55}]
rect nwell [expr {$dx0 - 4.7}] [expr {$oy - 1.09}] [expr {$xt2 + 0.4}] [expr {$oy + 1.8}]
# vbp down to channel A
set vx [expr {$dx0 + 2*$pitch}]
via metal1 metal2 $vx [expr {$oy + 0.7}]
set yv [expr {[track_y vbsa] + 0.55}]
rect m2 [expr {$vx-0.15}] $yv [expr {$vx+0.15}] [expr {$oy + 0.83}]
via metal2 metal3 $vx $yv
via metal2 metal3 $vx [track_y vbpa]
rect m3 [expr {$vx-0.17}] [expr {[track_y vbpa]-0.17}] [expr {$vx+0.17}] [expr {$yv+0.17}]
use vbpa $vx

# bands and tracks
draw_bands
foreach t [array names span] {
  lassign $span($t) a b
  rect m2 [expr {$a-0.3}] [expr {[track_y $t]-0.16}] [expr {$b+0.3}] [expr {[track_y $t]+0.16}]
}

# ports, schematic order
proc track_pin {name t idx} {
  global span
  set x [lindex $span($t) 0]
  pin $name m2 [expr {$x-0.3}] [expr {[track_y $t]-0.16}] [expr {$x+0.2}] [expr {[track_y $t]+0.16}] $idx
}
pin vdd m1 [expr {$dx0 - 4.0}] [expr {$oy + 1.185}] [expr {$dx0 - 3.0}] [expr {$oy + 1.415}] 1
track_pin vss vssra 2
track_pin in ina 3
lassign $band(out) yo xo1 xo2
pin out m2 [expr {$xo2-0.5}] [expr {$yo-0.14}] [expr {$xo2+0.16}] [expr {$yo+0.14}] 4
track_pin b0 b0 5
track_pin b1 b1 6
track_pin b2 b2 7
track_pin b3 b3 8
pin vbn m2 0.2 [track_y b2] 0.8 [expr {[track_y b2] + 0.32}] 9
pin vbp m1 $xd1 [expr {$oy + 0.525}] [expr {$xd1 + 1.0}] [expr {$oy + 0.875}] 10

# local bias, named for the benches' probes
set x [lindex $span(vbsa) 0]
node_label vbs m2 [expr {$x-0.3}] [expr {[track_y vbsa]-0.16}] [expr {$x+0.2}] [expr {[track_y vbsa]+0.16}]

gds write build/gds/shifter.gds
quit -noprompt
