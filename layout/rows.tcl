# rows of generated devices and the channels between them; the sourcing script sets cell, rows,
# ports and timing_nets first
set pitch 0.7
set vias {}
set stubs {}

# cuts go in last, over all the metal
proc deferred_via {n x y} {
  global vias
  switch $n {
    1 { pad metal1 $x $y 0.26 0.32; pad metal2 $x $y 0.26 0.32 }
    2 { pad metal2 $x $y 0.38 0.38; pad metal3 $x $y 0.38 0.38 }
    3 { pad metal3 $x $y 0.44 0.44; pad metal4 $x $y 0.44 0.44 }
  }
  lappend vias [list $n $x $y]
}

proc stub {dir net x y} {
  global stubs row
  lappend stubs [list [expr {$dir eq "up" ? $row + 1 : $row}] $dir $net $x $y]
}

# one generated device with its gate, source and drain straps
proc mos {name model w l nf d g s {opts ""}} {
  global xcur y0 rowtop rowend flip lastx height rowh row
  set m [string match *m* $opts]
  set up [expr {$flip ? "down" : "up"}]
  set down [expr {$flip ? "up" : "down"}]
  set narrow [expr {($nf > 1 && $w < 0.78) || [string match *t* $opts]}]
  set params [list w $w l $l nf $nf guard 0]
  if {$narrow} { lappend params topc 1 botc 0 }
  # an n row's devices hang from its top edge, so every gate and drain strap is short
  set yb $y0
  if {!$flip && [info exists height($name)]} { set yb [expr {$y0 + $rowh($row) - $height($name)}] }
  place_device $name ${model}_01v8 $xcur $yb {*}$params
  lassign [box values] bx0 by0 bx1 by1
  set height($name) [expr {$by1 - $by0}]
  set cx [expr {($bx0 + $bx1) / 2.0}]
  set cy [expr {($by0 + $by1) / 2.0}]
  set alt [expr {$nf > 1 && $l < 0.3}]
  set p [expr {$alt ? 0.48 : $l + 0.29}]
  # a device with top gate contacts only sits low in its box
  set yd0 [expr {$cy - $w / 2.0 - ($narrow ? ($model eq "pfet" ? 0.095 : 0.155) : 0)}]
  set yd1 [expr {$yd0 + $w}]
  set gp [expr {$model eq "pfet" ? 0.32 : 0.275}]
  set ygt [expr {$yd1 + $gp}]
  set ygb [expr {$yd0 - $gp}]
  set xs0 [expr {$cx - $nf * $p / 2.0}]
  set xsn [expr {$xs0 + $nf * $p}]
  if {$m} {
    set xj [expr {$xsn + 0.6}]
    set xs [expr {$xsn + 1.25}]
    set xd [expr {$xs0 - 0.6}]
  } else {
    set xj [expr {$xs0 - 0.6}]
    set xs [expr {$xs0 - 1.25}]
    set xd [expr {$xsn + 0.6}]
  }

  # gate: top and bottom contact rows joined beside the device
  set ktop [expr {!$alt ? $nf - 1 : ($nf % 2 ? $nf - 2 : $nf - 1)}]
  set kbot [expr {$alt ? (($nf - 1) / 2) * 2 : $nf - 1}]
  if {$m} {
    set gt0 [expr {$xs0 + ($alt ? 1.5 : 0.5) * $p - 0.1}]
    set gb0 [expr {$xs0 + 0.5 * $p - 0.1}]
    set gt1 [expr {$xj + 0.16}]
    set gb1 $gt1
  } else {
    set gt0 [expr {$xj - 0.16}]
    set gb0 $gt0
    set gt1 [expr {$xs0 + ($ktop + 0.5) * $p + 0.1}]
    set gb1 [expr {$xs0 + ($kbot + 0.5) * $p + 0.1}]
  }
  rect metal1 $gt0 [expr {$ygt - 0.115}] $gt1 [expr {$ygt + 0.115}]
  if {$narrow} {
    stub $up $g $xj $ygt
  } else {
    rect metal1 $gb0 [expr {$ygb - 0.115}] $gb1 [expr {$ygb + 0.115}]
    rect metal1 [expr {$xj - 0.16}] [expr {$ygb - 0.115}] [expr {$xj + 0.16}] [expr {$ygt + 0.115}]
    stub $up $g $xj $ygb
  }

  # drain on odd stripes, a metal2 bar out to the right
  if {$nf == 1 || $narrow} {
    set yD [expr {($yd0 + $yd1) / 2.0}]
    set yS $yD
  } else {
    set yD [expr {$yd1 - 0.16}]
    set yS [expr {$yd0 + 0.16}]
  }
  set kodd [expr {$nf % 2 ? $nf : $nf - 1}]
  for {set k 1} {$k <= $nf} {incr k 2} { deferred_via 1 [expr {$xs0 + $k * $p}] $yD }
  if {$m} {
    rect metal2 [expr {$xd - 0.13}] [expr {$yD - 0.16}] [expr {$xs0 + $kodd * $p + 0.13}] [expr {$yD + 0.16}]
  } else {
    rect metal2 [expr {$xs0 + $p - 0.13}] [expr {$yD - 0.16}] [expr {$xd + 0.13}] [expr {$yD + 0.16}]
  }
  deferred_via 1 $xd $yD
  stub $up $d $xd $yD

  # source on even stripes, out to the left
  set klast [expr {$nf / 2 * 2}]
  if {$narrow} {
    # no room for two bars: the stripes run down past the gate ends into a metal1 bar
    for {set k 0} {$k <= $nf} {incr k 2} {
      set x [expr {$xs0 + $k * $p}]
      rect metal1 [expr {$x - 0.115}] [expr {$yd0 - 0.43}] [expr {$x + 0.115}] [expr {$yd0 + 0.05}]
    }
    if {$m} {
      rect metal1 [expr {$xs0 - 0.115}] [expr {$yd0 - 0.43}] [expr {$xs + 0.16}] [expr {$yd0 - 0.17}]
    } else {
      rect metal1 [expr {$xs - 0.16}] [expr {$yd0 - 0.43}] [expr {$xs0 + $klast * $p + 0.115}] [expr {$yd0 - 0.17}]
    }
    stub $down $s $xs [expr {$yd0 - 0.3}]
  } else {
    for {set k 0} {$k <= $nf} {incr k 2} { deferred_via 1 [expr {$xs0 + $k * $p}] $yS }
    if {$m} {
      rect metal2 [expr {$xs0 - 0.13}] [expr {$yS - 0.16}] [expr {$xs + 0.13}] [expr {$yS + 0.16}]
    } else {
      rect metal2 [expr {$xs - 0.13}] [expr {$yS - 0.16}] [expr {$xs0 + $klast * $p + 0.13}] [expr {$yS + 0.16}]
    }
    deferred_via 1 $xs $yS
    stub $down $s $xs $yS
  }

  set right [expr {$m ? $xsn + 1.3 : $xd}]
  set xcur [expr {$right + 1.9}]
  set lastx $right
  if {$by1 > $rowtop} { set rowtop $by1 }
  set rowend [expr {$right + 0.5}]
}

# one piece of a row's tap strip along its outer edge, tied where a down strap is free
proc tap {kind net x0 x1 ya xt} {
  global flip
  set diff [expr {$kind eq "n" ? "psubdiff" : "nsubdiff"}]
  set cont [expr {$kind eq "n" ? "psc" : "nsc"}]
  rect $diff $x0 $ya $x1 [expr {$ya + 0.41}]
  rect locali [expr {$x0 + 0.1}] [expr {$ya + 0.04}] [expr {$x1 - 0.1}] [expr {$ya + 0.37}]
  rect $cont [expr {$x0 + 0.2}] [expr {$ya + 0.12}] [expr {$x1 - 0.2}] [expr {$ya + 0.29}]
  pad metal1 $xt [expr {$ya + 0.205}] 0.32 0.32
  pad mcon $xt [expr {$ya + 0.205}] 0.17 0.17
  stub [expr {$flip ? "up" : "down"}] $net $xt [expr {$ya + 0.205}]
}

# channel contents, known before placement
set nrows [llength $rows]
for {set c 1} {$c <= $nrows + 1} {incr c} { set lower($c) {}; set upper($c) {} }
proc join_net {list net} {
  upvar $list l
  if {$net ni $l} { lappend l $net }
}
set r 0
foreach rw $rows {
  incr r
  set flip [expr {[lindex $rw 0] eq "p"}]
  set tapnet [expr {$flip ? "vdd" : "vss"}]
  set above lower([expr {$r + 1}])
  set below upper($r)
  if {$flip} { lassign [list $above $below] below above }
  join_net $below $tapnet
  foreach dv [lrange $rw 1 end] {
    lassign $dv name model w l nf d g s
    if {$name eq "gap"} continue
    if {$model eq "pfet" && !$flip} { join_net $below vdd }
    join_net $above $g
    join_net $above $d
    join_net $below $s
  }
}

# the timing nodes take the tracks nearest their rows and cross the channel on metal3, which
# loads them less than long metal1 stubs would
foreach c [array names lower] {
  set crit {}
  foreach n $timing_nets { if {$n in $lower($c) || $n in $upper($c)} { lappend crit $n } }
  set lower($c) [concat [lmap n $crit { if {$n in $lower($c)} { set n } else continue }] [lmap n $lower($c) { if {$n in $crit} continue else { set n } }]]
  set upper($c) [concat [lmap n $upper($c) { if {$n in $crit} continue else { set n } }] [lreverse [lmap n $crit { if {$n in $upper($c)} { set n } else continue }]]]
}

proc channel {c ybase} {
  global lower mid upper track pitch
  set y [expr {$ybase + 0.6}]
  foreach grp {lower mid upper} {
    foreach n [set ${grp}($c)] {
      set track($c,$grp,$n) $y
      set y [expr {$y + $pitch}]
    }
  }
  return [expr {$y - $pitch + 0.6}]
}

# a shared net's strap from below must stay under every other shared net's strap from above
# beside it; a net that closes a loop of such orders stays split
proc share {} {
  global stubs lower mid upper
  foreach c [array names lower] {
    set ups {}
    set downs {}
    foreach st $stubs {
      lassign $st sc dir net x y
      if {$sc != $c} continue
      if {$dir eq "up"} { lappend ups $net $x } else { lappend downs $net $x }
    }
    set cand [lmap n $lower($c) { if {$n in $upper($c)} { set n } else continue }]
    set below {}
    foreach {nu xu} $ups {
      foreach {nd xd} $downs {
        if {abs($xu - $xd) >= 0.7} continue
        if {$nu ne $nd} { lappend below $nu $nd }
      }
    }
    set order {}
    while {[llength $cand]} {
      set ready [lmap n $cand {
        set free 1
        foreach {a b} $below { if {$b eq $n && $a ne $n && $a in $cand} { set free 0 } }
        if {$free} { set n } else continue
      }]
      if {![llength $ready]} { set cand [lrange $cand 1 end]; continue }
      lappend order {*}$ready
      set cand [lmap n $cand { if {$n in $ready} continue else { set n } }]
    }
    set mid($c) $order
    set lower($c) [lmap n $lower($c) { if {$n in $order} continue else { set n } }]
    set upper($c) [lmap n $upper($c) { if {$n in $order} continue else { set n } }]
  }
}

# rows and channels, twice: the first pass only finds where every strap lands, so that a net
# strapped from both sides of a channel can share one track wherever no straps cross
for {set c 1} {$c <= $nrows + 1} {incr c} { set mid($c) {} }
foreach pass {plan draw} {
  if {$pass eq "plan"} {
    cellname create ${cell}_plan
    load ${cell}_plan
  } else {
    load $cell
  }
  set stubs {}
  set vias {}
  array unset track
  set ytop [channel 1 0]
  set width 0
  set row 0
  foreach rw $rows {
    incr row
    set well [lindex $rw 0]
    set flip [expr {$well eq "p"}]
    set y0 [expr {$ytop + ($flip ? 0.6 : 1.0)}]
    set xcur 2.5
    set rowtop $y0
    set lastx 0.4
    set inwell $well
    set edges {}
    foreach dv [lrange $rw 1 end] {
      if {[lindex $dv 0] eq "gap"} {
        set xcur [expr {$xcur + [lindex $dv 1]}]
        continue
      }
      # a well edge: its tap piece is tied just past the last strap of the devices before it
      set dwell [expr {[lindex $dv 1] eq "pfet" ? "p" : "n"}]
      if {$dwell ne $inwell} {
        lappend edges [expr {$lastx + ($dwell eq "p" ? -0.1 : -0.25)}] [expr {$lastx + 0.4}]
        set xcur [expr {$xcur + 0.3}]
        set inwell $dwell
      }
      mos {*}$dv
    }
    set rowy0($row) $y0
    set rowy1($row) $rowtop
    set rowh($row) [expr {$rowtop - $y0}]
    if {$inwell ne $well} { lappend edges [expr {$lastx - 0.25}] $rowend }
    set ya [expr {$flip ? $rowtop + 0.5 : $y0 - 0.9}]
    set x0 0
    set xt 0.4
    set kind $well
    foreach {edge next} [concat $edges [list $rowend {}]] {
      set x1 [expr {$edge eq $rowend ? $rowend : $edge - 0.2}]
      if {$x1 - $x0 > 0.8} { tap $kind [expr {$kind eq "n" ? "vss" : "vdd"}] $x0 $x1 $ya $xt }
      if {$kind ne $well} {
        rect nwell [expr {$x0 - 0.2}] [expr {$y0 - 1.1}] [expr {$x1 + 0.2}] [expr {$rowtop + 0.3}]
      }
      set x0 [expr {$edge + 0.2}]
      set xt $next
      set kind [expr {$kind eq "n" ? "p" : "n"}]
    }
    if {$flip} {
      rect nwell -0.3 [expr {$y0 - 0.3}] [expr {$rowend + 0.3}] [expr {$rowtop + 1.1}]
      set rowtop [expr {$rowtop + 1.1}]
    }
    if {$rowend > $width} { set width $rowend }
    set ytop [channel [expr {$row + 1}] $rowtop]
  }
  if {$pass eq "plan"} { share }
}

set row [expr {$nrows + 1}]

proc keyof {c dir net} {
  global mid
  if {$net in $mid($c)} { return $c,mid,$net }
  return $c,[expr {$dir eq "up" ? "lower" : "upper"}],$net
}

# tracks: every stub lands on its net's track in its channel
foreach st $stubs {
  lassign $st c dir net x y
  set key [keyof $c $dir $net]
  lappend xs($key) $x
  lappend ends($key) $dir $x
  rect metal1 [expr {$x - 0.16}] [expr {min($y, $track($key)) - 0.16}] [expr {$x + 0.16}] [expr {max($y, $track($key)) + 0.16}]
  deferred_via 1 $x $track($key)
}
# straps of one net that meet a shared track from both sides close together are bridged
foreach key [array names ends] {
  foreach {d1 x1} $ends($key) {
    foreach {d2 x2} $ends($key) {
      if {$d1 eq "up" && $d2 eq "down" && abs($x1 - $x2) < 0.7} {
        rect metal1 [expr {min($x1, $x2) - 0.16}] [expr {$track($key) - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$track($key) + 0.16}]
      }
    }
  }
}
foreach key [lsort [array names track]] {
  lassign [split $key ,] c grp net
  lappend keys($net) $key
}

# spines on metal3 join a net's tracks, each near the middle of its stubs
set taken {}
set keepout {}
proc free {x y0 y1} {
  global taken keepout
  foreach k $keepout {
    lassign $k kx0 ky0 kx1 ky1
    if {$x + 0.2 > $kx0 && $x - 0.2 < $kx1 && $y0 < $ky1 && $y1 > $ky0} { return 0 }
  }
  foreach t $taken {
    lassign $t tx ty0 ty1
    if {abs($x - $tx) < 0.9 && $y0 < $ty1 + 0.5 && $y1 > $ty0 - 0.5} { return 0 }
  }
  return 1
}
proc spine {net args} {
  global keys track xs taken spine spinetop
  set ys $args
  set all {}
  foreach key $keys($net) { lappend ys $track($key); lappend all {*}$xs($key) }
  set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
  set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
  if {$y1 - $y0 < 1.0} { set y1 [expr {$y0 + 1.0}] }
  set all [lsort -real $all]
  set xm [lindex $all [expr {[llength $all] / 2}]]
  set xm [expr {round($xm / 0.05) * 0.05}]
  for {set i 0} {1} {incr i} {
    set x [expr {$xm + (($i % 2) ? 1 : -1) * (($i + 1) / 2) * 0.9}]
    if {[free $x $y0 $y1]} { break }
  }
  lappend taken [list $x $y0 $y1]
  foreach key $keys($net) { lappend xs($key) $x; deferred_via 2 $x $track($key) }
  rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
  set spine($net) $x
  set spinetop($net) $y1
  return $x
}
