drc off
units microns
cellname create pgen
source [file join [file dirname [info script]] shapes.tcl]

# rows from the bottom: {well {name model w_finger l nf d g s ?options?} ...}
# n rows strap gates and drains up and sources down, p rows the reverse, so an inverter meets
# in the channel between its rows
# the delay stage and the detector keep their pfets in wells among their nfets, so their slow
# nodes stay on one short track
# options: m drain strap on the left; t gate contacts on top only, source on a metal1 bar below
set rows {
  {n {xcpm1 nfet 10 2 15 pm vdd pm} {xcpm2 nfet 10 2 15 pm vdd pm}}
  {n {xcnm1 nfet 10 2 15 vss nm vss} {xcnm2 nfet 10 2 15 vss nm vss}}
  {n {xdsn nfet 0.42 1 51 dn nm vss} {xcs nfet 1 0.15 30 cs vdn vss}}
  {n {xnm nfet 0.42 1 1 nm nm vss} {xfn4 nfet 1.5 0.5 1 f3 vpg vss} {xfn3 nfet 1.5 0.5 1 f2 vpg f3}
     {xfn2 nfet 1.5 0.5 1 f1 vpg f2} {xfn nfet 1.5 0.5 1 pm vpg f1} {xtp pfet 1 0.5 9 det pm vdd}
     {xtn nfet 1.5 0.15 1 det out vss} {xt2n nfet 1 0.15 1 det2 det vss} {xt2p pfet 1 0.15 1 det2 det vdd}
     {xt3p pfet 2 0.15 1 det3 det2 vdd} {xt3n nfet 1 0.15 1 det3 det2 vss} {xdm nfet 2 0.15 4 dm det2 dn}
     {xk2 nfet 4 0.15 1 out det3 kk} {xk1 nfet 4 0.15 1 vgl e kk} {xdn nfet 2 0.15 4 out e dm}
     {xcmp nfet 8 0.15 1 out e1 out} {xca nfet 2 0.15 8 out out ct} {xcb nfet 2 0.15 8 vdd vgh ct}
     {xce nfet 2 0.15 4 ct e1 cs}}
  {p {xpm pfet 1 0.5 1 pr pm vdd} {xpmc pfet 1 0.5 1 pm vss pr} {xpf pfet 1 0.5 1 pf pm vdd}
     {xpfc pfet 1 0.5 1 nm vss pf} {gap 20} {xdp pfet 2 0.15 4 out e dp} {xdsp pfet 0.985 0.5 52 dp pm vdd}}
  {n {xp2n nfet 1 0.15 1 a a1 vss} {xp1n nfet 0.65 0.15 1 a1 in vss} {xp5n nfet 1 0.15 2 e1 nd vss}
     {xp6n nfet 2 0.15 3 e e1 vss} {xna1 nfet 2 0.15 1 nd a nn} {xna2 nfet 2 0.15 1 nn bd vss}}
  {p {xp2p pfet 2 0.15 1 a a1 vdd} {xp1p pfet 1.3 0.15 1 a1 in vdd} {xp5p pfet 2 0.15 2 e1 nd vdd}
     {xp6p pfet 4 0.15 3 e e1 vdd} {xnp1 pfet 2 0.15 1 nd a vdd} {xnp2 pfet 2 0.15 2 nd bd vdd}
     {gap 4.0} {xspr pfet 1 0.5 20 vdd vbp st}}
  {n {xsnd1 nfet 0.5 0.5 1 vss vss vss} {xsn nfet 0.5 0.5 24 sn vbn vss} {xsnd2 nfet 0.5 0.5 1 vss vss vss}
     {xspi pfet 2 0.15 1 s a st} {xsni nfet 2 0.15 2 s a sn} {xp3n nfet 2 0.15 1 s1 s vss}
     {xp4n nfet 1 0.15 2 bd s1 vss} {xp4p pfet 2 0.15 1 bd s1 vdd} {xp3p pfet 1 0.5 9 s1 pm sq mt}
     {xp3s pfet 2 0.15 1 sq a1 vdd}}
}
set ports {vdd vss in out vbn vbp vdn vgl vgh vpg}
set cell pgen
set timing_nets {s1 s det2 det bd}
source [file join [file dirname [info script]] rows.tcl]

# delay cap over the starving row, left of the spine of s; its top plate reaches the spine over
# the plate's upper edge, clear of the bottom plate's own metal4
set r 0
foreach rw $rows {
  incr r
  if {[lsearch -index 0 [lrange $rw 1 end] xsni] >= 0} { set rd $r }
}
set cy [expr {($rowy0($rd) + $rowy1($rd)) / 2.0}]
set yvia [expr {$cy + 2.0}]
set xs_spine [spine s $yvia]
set cx [expr {$xs_spine - 4.0}]
lappend keepout [list [expr {$cx - 1.93 - 1.6}] [expr {$cy - 1.2 - 1.6}] [expr {$cx + 1.93 + 1.6}] [expr {$cy + 1.2 + 1.6}]]
place_device xsc cap_mim_m3_1 [expr {$cx - 1.93}] [expr {$cy - 1.2}] w 2 l 2
lassign [box values] bx0 by0 bx1 by1
set cx [expr {($bx0 + $bx1) / 2.0}]
rect metal4 [expr {$cx - 0.98}] [expr {$cy - 0.5}] [expr {$cx - 0.48}] [expr {$yvia + 0.25}]
rect metal4 [expr {$cx - 0.98}] [expr {$yvia - 0.25}] [expr {$xs_spine + 0.22}] [expr {$yvia + 0.25}]
deferred_via 3 $xs_spine $yvia
set key [keyof $rd down vss]
lappend xs($key) $cx
rect metal3 [expr {$cx - 0.2}] [expr {$track($key) - 0.25}] [expr {$cx + 0.2}] [expr {$by0 + 0.3}]
deferred_via 2 $cx $track($key)

set own_spines {s}
set probes {pm nm}
source [file join [file dirname [info script]] rows_finish.tcl]
