# coordinates in um, on the kit's 5 nm grid
proc on_grid {v} { return [expr {round($v * 200) / 200.0}] }

proc area {x0 y0 x1 y1} {
  box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
}

proc rect {layer x0 y0 x1 y1} {
  area $x0 $y0 $x1 $y1
  paint $layer
}

# w by h, centred on the grid point nearest x y
proc pad {layer x y w h} {
  set x [on_grid $x]
  set y [on_grid $y]
  rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# per cut: the metals below and above it, its side, the pads w h on each metal
namespace eval shapes {
  variable cuts {
    via1 metal1 metal2 0.26 {0.26 0.32} {0.32 0.26}
    via2 metal2 metal3 0.28 {0.37 0.28} {0.34 0.34}
    via3 metal3 metal4 0.32 {0.44 0.44} {0.44 0.44}
  }
}

# one cut a level from metal lower up to metal upper, centred on x y
proc via {lower upper x y} {
  set on 0
  foreach {cut below above side padlow padhigh} $shapes::cuts {
    if {$below eq $lower} { set on 1 }
    if {!$on} continue
    pad $below $x $y {*}$padlow
    pad $above $x $y {*}$padhigh
    pad $cut $x $y $side $side
    if {$above eq $upper} return
  }
  error "no via from $lower to $upper"
}

# single cuts on a square pitch, centred in the area: Magic writes the cuts of one large via
# area twice, half a pitch apart, where the area meets the devices' cells
proc cut_array {layer size pitch x0 y0 x1 y1} {
  set nx [expr {int(($x1 - $x0 - 0.2 - $size) / $pitch) + 1}]
  set ny [expr {int(($y1 - $y0 - 0.2 - $size) / $pitch) + 1}]
  set sx [expr {($x0 + $x1 - ($nx - 1) * $pitch - $size) / 2}]
  set sy [expr {($y0 + $y1 - ($ny - 1) * $pitch - $size) / 2}]
  for {set i 0} {$i < $nx} {incr i} {
    for {set j 0} {$j < $ny} {incr j} {
      set vx [on_grid [expr {$sx + $i * $pitch}]]
      set vy [on_grid [expr {$sy + $j * $pitch}]]
      rect $layer $vx $vy [expr {$vx + $size}] [expr {$vy + $size}]
    }
  }
}

# metal labelled and made a port, numbered when index is given
proc pin {name layer x0 y0 x1 y1 {index ""}} {
  rect $layer $x0 $y0 $x1 $y1
  label $name c $layer
  port make {*}$index
}

# internal node named for the benches' probes, not a port
proc node_label {name layer x0 y0 x1 y1} {
  area $x0 $y0 $x1 $y1
  label $name c $layer
}

# kit device from Magic's generator, its bounding box's lower left corner on x y;
# the box is left on the device
proc place_device {name type x y args} {
  area $x $y $x $y
  magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
  select cell $name
  if {[lindex [what -list] 2] eq ""} { error "$name was not placed" }
  set units [units]
  units internal
  lassign [box values] bx by
  set dx [expr {round($x * 200) - $bx}]
  set dy [expr {round($y * 200) - $by}]
  if {$dx != 0} { move e ${dx}i }
  if {$dy != 0} { move n ${dy}i }
  units {*}$units
  select clear
}
