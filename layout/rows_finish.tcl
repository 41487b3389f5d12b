# supplies, tracks, cuts, ports and probe labels after the rows; the sourcing script sets
# own_spines and probes first
# supplies run up the right edge, the other nets locally
set x [expr {$width + 1.5}]
foreach net {vdd vss} {
  lappend taken [list $x -1 1000]
  set ys {}
  foreach key $keys($net) { lappend ys $track($key); lappend xs($key) $x; deferred_via 2 $x $track($key) }
  rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
  set spine($net) $x
  set spinetop($net) [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
  set x [expr {$x + 0.9}]
}
foreach net [lsort [array names keys]] {
  if {$net in [concat $own_spines vdd vss]} continue
  if {[llength $keys($net)] > 1 || $net in $ports} { spine $net }
}
foreach key [array names track] {
  set x0 [expr {[tcl::mathfunc::min {*}$xs($key)] - 0.25}]
  set x1 [expr {[tcl::mathfunc::max {*}$xs($key)] + 0.25}]
  rect metal2 $x0 [expr {$track($key) - 0.19}] $x1 [expr {$track($key) + 0.19}]
}

foreach v $vias {
  lassign $v n x y
  switch $n {
    1 { pad via1 $x $y 0.26 0.26 }
    2 { pad via2 $x $y 0.28 0.28 }
    3 { pad via3 $x $y 0.32 0.32 }
  }
}

# ports on their spines, in the schematic's order
set i 0
foreach net $ports {
  incr i
  set x $spine($net)
  pin $net metal3 [expr {$x - 0.2}] [expr {$spinetop($net) - 0.4}] [expr {$x + 0.2}] $spinetop($net) $i
}

# probed inner nodes, named for the benches
foreach net $probes {
  set x $spine($net)
  node_label $net metal3 [expr {$x - 0.2}] [expr {$spinetop($net) - 0.4}] [expr {$x + 0.2}] $spinetop($net)
}

select top cell
puts "$cell bbox [select bbox]"
gds write build/gds/$cell.gds
quit -noprompt
