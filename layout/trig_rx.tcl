drc off
units microns
cellname create trig_rx
source [file join [file dirname [info script]] shapes.tcl]

# rows from the bottom: {well {name model w_finger l nf d g s ?options?} ...}
# n rows strap gates and drains up and sources down, p rows the reverse, so an inverter meets
# in the channel between its rows
# the two delay elements repeat one row pair each, with the next tap's buffer at its output and
# the ramp and trip devices stacked at the left, so e1a, e1s and their copies stay short;
# the third element's dummy inputs load c and e2e from the pair above as b and e1e are loaded
set rows {
  {n {xrn nfet 0.5 0.5 5 pm vbn vss} {xrk nfet 10 2 20 pm vdd pm} {xr1n nfet 1 0.15 1 r1 in vss}
     {xr2n nfet 2 0.15 1 a r1 vss} {xt1an nfet 1 0.15 1 t1n a vss} {xt1bn nfet 2 0.15 1 t1 t1n vss}}
  {p {xrp pfet 1 0.5 2 pr pm vdd} {xrc pfet 1 0.5 2 pm vss pr} {xr1p pfet 2 0.15 1 r1 in vdd}
     {xr2p pfet 4 0.15 1 a r1 vdd} {xt1ap pfet 2 0.15 1 t1n a vdd} {xt1bp pfet 4 0.15 1 t1 t1n vdd}}
  {n {xe1ni nfet 2 0.15 2 e1a a e1q} {xe1tn nfet 2 0.15 1 e1s e1a vss} {gap 4.5}
     {xe1bn nfet 1 0.15 2 e1e e1s vss} {xe1on nfet 2 0.15 1 b e1e vss} {xt2an nfet 1 0.15 1 t2n b vss}
     {xt2bn nfet 2 0.15 1 t2 t2n vss} {xe1n nfet 0.5 0.5 76 e1q vbn vss}}
  {p {xe1pi pfet 2 0.15 1 e1a a e1t} {xe1tp pfet 1 0.5 9 e1s pm e1g}
     {xe1bp pfet 2 0.15 1 e1e e1s vdd} {xe1ts pfet 2 0.15 1 e1g r1 vdd} {xe1op pfet 4 0.15 1 b e1e vdd}
     {xt2ap pfet 2 0.15 1 t2n b vdd} {xt2bp pfet 4 0.15 1 t2 t2n vdd} {xe1pr pfet 1 0.5 20 e1t vbp vdd}}
  {n {xe2ni nfet 2 0.15 2 e2a b e2q} {xe2tn nfet 2 0.15 1 e2s e2a vss} {gap 4.5}
     {xe2bn nfet 1 0.15 2 e2e e2s vss} {xe2on nfet 2 0.15 1 c e2e vss} {xt3an nfet 1 0.15 1 t3n c vss}
     {xt3bn nfet 2 0.15 1 t3 t3n vss} {xe2n nfet 0.5 0.5 76 e2q vbn vss}}
  {p {xe2pi pfet 2 0.15 1 e2a b e2t} {xe2tp pfet 1 0.5 9 e2s pm e2g}
     {xe2bp pfet 2 0.15 1 e2e e2s vdd} {xe2ts pfet 2 0.15 1 e2g e1e vdd} {xe2op pfet 4 0.15 1 c e2e vdd}
     {xt3ap pfet 2 0.15 1 t3n c vdd} {xt3bp pfet 4 0.15 1 t3 t3n vdd} {xe2pr pfet 1 0.5 20 e2t vbp vdd}}
  {n {xe3ni nfet 2 0.15 2 vss c vss}}
  {p {xe3pi pfet 2 0.15 1 vdd c vdd} {xe3ts pfet 2 0.15 1 vdd e2e vdd}}
}
set ports {vdd vss in vbn vbp t1 t2 t3}
set cell trig_rx
set timing_nets {e1a e2a e1s e2s}
source [file join [file dirname [info script]] rows.tcl]

# each element's MIM over its row, right of its ramp node's spine; the top plate reaches
# the spine over the plate's upper edge, clear of the bottom plate's own metal4
set ramps {{e1a xe1c xe1ni 4.5} {e2a xe2c xe2ni 4.44}}
foreach rp $ramps {
  lassign $rp net cname dev side
  set r 0
  foreach rw $rows {
    incr r
    if {[lsearch -index 0 [lrange $rw 1 end] $dev] >= 0} { set rd $r }
  }
  set cy($net) [expr {($rowy0($rd) + $rowy1($rd)) / 2.0}]
  set yvia($net) [expr {$cy($net) + $side / 2.0 + 1.0}]
  set rdof($net) $rd
  spine $net $yvia($net)
}
foreach rp $ramps {
  lassign $rp net cname dev side
  set hx [expr {($side + 1.86) / 2.0}]
  set hy [expr {($side + 0.4) / 2.0}]
  set cx [expr {$spine($net) + $hx + 2.07}]
  lappend keepout [list [expr {$cx - $hx - 1.6}] [expr {$cy($net) - $hy - 1.6}] [expr {$cx + $hx + 1.6}] [expr {$cy($net) + $hy + 1.6}]]
}
foreach rp $ramps {
  lassign $rp net cname dev side
  set hx [expr {($side + 1.86) / 2.0}]
  set hy [expr {($side + 0.4) / 2.0}]
  set cx [expr {$spine($net) + $hx + 2.07}]
  place_device $cname cap_mim_m3_1 [expr {$cx - $hx}] [expr {$cy($net) - $hy}] w $side l $side
  lassign [box values] bx0 by0 bx1 by1
  set cx [expr {($bx0 + $bx1) / 2.0}]
  set yv $yvia($net)
  rect metal4 [expr {$cx - 0.98}] [expr {$cy($net) - 0.5}] [expr {$cx - 0.48}] [expr {$yv + 0.25}]
  rect metal4 [expr {$spine($net) - 0.22}] [expr {$yv - 0.25}] [expr {$cx - 0.48}] [expr {$yv + 0.25}]
  deferred_via 3 $spine($net) $yv
  set key [keyof $rdof($net) down vss]
  lappend xs($key) $cx
  rect metal3 [expr {$cx - 0.2}] [expr {$track($key) - 0.25}] [expr {$cx + 0.2}] [expr {$by0 + 0.3}]
  deferred_via 2 $cx $track($key)
}

set own_spines {e1a e2a}
set probes {pm e1a e2a}
source [file join [file dirname [info script]] rows_finish.tcl]
