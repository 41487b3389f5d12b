drc off
cellname create pulser
load pulser
source [file join [file dirname [info script]] shapes.tcl]

# two-metal strap sized for the 4 mA peak: 2 um each of metal1 and metal2 at the
# 1 mA/um they take for dc at 85 C, though the lobe lasts under 1 ns in 100 ns
proc strap {x0 y0 x1 y1} {
    rect metal1 $x0 $y0 $x1 $y1
    rect metal2 $x0 $y0 $x1 $y1
    cut_array via1 0.26 0.6 $x0 $y0 $x1 $y1
}

# stripe to the bus above or below
proc tooth {cx yc dir {reach 1.8}} {
    rect metal1 [expr {$cx - 0.13}] [expr {$yc - 0.5}] [expr {$cx + 0.13}] [expr {$yc + 0.5}]
    rect via1 [expr {$cx - 0.13}] [expr {$yc - 0.43}] [expr {$cx + 0.13}] [expr {$yc - 0.17}]
    rect via1 [expr {$cx - 0.13}] [expr {$yc + 0.17}] [expr {$cx + 0.13}] [expr {$yc + 0.43}]
    if {$dir > 0} {
        rect metal2 [expr {$cx - 0.13}] [expr {$yc - 0.6}] [expr {$cx + 0.13}] [expr {$yc + $reach}]
    } else {
        rect metal2 [expr {$cx - 0.13}] [expr {$yc - $reach}] [expr {$cx + 0.13}] [expr {$yc + 0.6}]
    }
}

# gate bar up to metal3
proc gatevia {xc yc} {
    rect metal1 [expr {$xc - 0.3}] [expr {$yc - 1.14}] [expr {$xc + 0.3}] [expr {$yc + 1.14}]
    rect metal2 [expr {$xc - 0.3}] [expr {$yc - 0.9}] [expr {$xc + 0.3}] [expr {$yc + 0.9}]
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.73}] [expr {$xc + 0.13}] [expr {$yc - 0.47}]
    rect via2 [expr {$xc - 0.14}] [expr {$yc + 0.46}] [expr {$xc + 0.14}] [expr {$yc + 0.74}]
}

# row of 1.5 um fingers; even stripes go to the bus on side ends
# generator pitch 0.48 um at l 0.15, 0.79 um at l 0.5
proc row {name nf l pitch xmid yc ends xc both {gap 0}} {
    set width [expr {$nf * $pitch + 0.29}]
    set x0 [on_grid [expr {$xmid - $width / 2}]]
    place_device $name nfet_01v8 $x0 [expr {$yc - 1.19}] w 1.5 l $l nf $nf guard 0
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x0 + 0.145 + $k * $pitch}]
        set reach [expr {1.8 + $gap}]
        if {$k % 2 == 0} { tooth $cx $yc $ends $reach } else { tooth $cx $yc [expr {-$ends}] $reach }
    }
    # gate straps; a mirror row's vss-side strap stops short of its dummies
    if {$both} {
        rect metal1 $x0 [expr {$yc + 0.91}] $xc [expr {$yc + 1.14}]
        rect metal1 $x0 [expr {$yc - 1.14}] $xc [expr {$yc - 0.91}]
    } elseif {$ends < 0} {
        rect metal1 $x0 [expr {$yc + 0.91}] $xc [expr {$yc + 1.14}]
        rect metal1 $x0 [expr {$yc - 1.14}] [expr {$x0 + $width}] [expr {$yc - 0.91}]
    } else {
        rect metal1 $x0 [expr {$yc - 1.14}] $xc [expr {$yc - 0.91}]
        rect metal1 $x0 [expr {$yc + 0.91}] [expr {$x0 + $width}] [expr {$yc + 1.14}]
    }
    gatevia $xc $yc
    return [list $x0 [expr {$x0 + $width}]]
}

# end dummy, every terminal on vss
proc dummy {name x0 yc side} {
    if {$side < 0} {
        place_device $name nfet_01v8 $x0 [expr {$yc - 1.19}] w 1.5 l 0.5 nf 2 topc 0 guard 0
    } else {
        place_device $name nfet_01v8 $x0 [expr {$yc - 0.88}] w 1.5 l 0.5 nf 2 botc 0 guard 0
    }
    for {set k 0} {$k <= 2} {incr k} {
        tooth [expr {$x0 + 0.145 + $k * 0.79}] $yc $side
    }
    for {set j 0} {$j < 2} {incr j} {
        set px [expr {$x0 + 0.145 + ($j + 0.5) * 0.79}]
        if {$side < 0} {
            rect metal1 [expr {$px - 0.23}] [expr {$yc - 1.5}] [expr {$px + 0.23}] [expr {$yc - 0.91}]
        } else {
            rect metal1 [expr {$px - 0.23}] [expr {$yc + 0.91}] [expr {$px + 0.23}] [expr {$yc + 1.5}]
        }
    }
}

proc mirror {name yc side xmid xc} {
    set ends [row $name 50 0.5 0.79 $xmid $yc $side $xc 0]
    dummy ${name}_dl [expr {[lindex $ends 0] - 0.3 - 1.87}] $yc $side
    dummy ${name}_dr [expr {[lindex $ends 1] + 0.3}] $yc $side
}

# substrate tap strip
proc tap {x0 y0 x1 y1} {
    rect psubdiff $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.12}] [expr {$y0 + 0.07}] [expr {$x1 - 0.12}] [expr {$y0 + 0.24}]
}

# column, top to bottom: bus x, cascode, bus d, cascode, bus x, switch, bus y,
# then four mirror rows between buses y, vss, y, vss, y
set xmid 26.75
set xc1 51.8
set xc2 53.3
set xbus 51.0
# switch row 0.5 um further from its buses, because g loads the pulse
# generator's slew-limited edge
array set gap {1 0 2 0 3 0.5 4 0 5 0 6 0 7 0}
set bus(0) 32.2
for {set k 1} {$k <= 7} {incr k} {
    set yr($k) [expr {$bus([expr {$k - 1}]) - 2.3 - $gap($k)}]
    set bus($k) [expr {$yr($k) - 2.3 - $gap($k)}]
}
set ybot [expr {$bus(7) - 1}]

# cascode, two rows of 100
row xmc_a 100 0.15 0.48 $xmid $yr(1) 1 $xc1 1
row xmc_b 100 0.15 0.48 $xmid $yr(2) -1 $xc1 1
# switch, 40 fingers beside its gate bar
row xms 40 0.15 0.48 41.15 $yr(3) -1 $xc2 1 $gap(3)
# mirror, four rows of 50, end dummies
mirror xmm_a $yr(4) -1 $xmid $xc1
mirror xmm_b $yr(5) 1 $xmid $xc1
mirror xmm_c $yr(6) -1 $xmid $xc1
mirror xmm_d $yr(7) 1 $xmid $xc1

# buses, x and y to the left strap
foreach k {0 2 3 5 7} {
    strap 2 [expr {$bus($k) - 1}] $xbus [expr {$bus($k) + 1}]
}
strap 2.6 [expr {$bus(1) - 1}] 56.4 [expr {$bus(1) + 1}]
foreach k {4 6} {
    strap 2.6 [expr {$bus($k) - 1}] 54.4 [expr {$bus($k) + 1}]
}
strap 0 [expr {$bus(2) - 1}] 2 [expr {$bus(0) + 1}]
strap 0 [expr {$bus(7) - 1}] 2 [expr {$bus(3) + 1}]
strap 54.4 [expr {$bus(6) - 1}] 56.4 [expr {$bus(4) + 1}]

# substrate taps under the vss buses
foreach k {4 6} {
    tap 2.6 [expr {$bus($k) - 0.4}] $xbus [expr {$bus($k) + 0.4}]
    rect mcon 2.72 [expr {$bus($k) + 0.12}] [expr {$xbus - 0.12}] [expr {$bus($k) + 0.29}]
}

# tap ring, tied under the vss strap
set ringy [expr {$ybot - 1.2}]
tap -1.2 $ringy 57.6 [expr {$ringy + 0.6}]
tap -1.2 33.8 57.6 34.4
tap -1.2 $ringy -0.6 34.4
tap 55.1 $ringy 55.7 34.4
rect psc -1.08 [expr {$ringy + 0.07}] -0.91 34.04
rect psc 55.22 [expr {$ringy + 0.07}] 55.39 34.04
rect mcon 55.46 [expr {$bus(6) - 0.8}] 55.63 [expr {$bus(4) + 0.8}]

# gate lines on metal3
rect metal3 [expr {$xc1 - 0.3}] $yr(2) [expr {$xc1 + 0.3}] 34.9
rect metal3 [expr {$xc1 - 0.3}] [expr {$ringy - 0.5}] [expr {$xc1 + 0.3}] [expr {$yr(4) + 0.9}]

# ports in schematic order
# vdd strap over the cell, unused
pin vdd metal4 -1.2 30.2 57.6 32.2
pin vss metal2 54.4 [expr {$bus(5) - 1}] 56.4 [expr {$bus(5) + 1}]
pin g metal3 [expr {$xc2 - 0.3}] [expr {$yr(3) + 0.3}] 57.6 [expr {$yr(3) + 0.9}]
pin d metal2 54.4 [expr {$bus(1) - 1}] 56.4 [expr {$bus(1) + 1}]
pin vpg metal3 [expr {$xc1 - 0.3}] [expr {$ringy - 0.5}] [expr {$xc1 + 0.3}] [expr {$ringy + 0.1}]
pin vpc metal3 [expr {$xc1 - 0.3}] 34.3 [expr {$xc1 + 0.3}] 34.9
# mirror drain, named for the benches' probes
node_label y metal2 10 [expr {$bus(3) - 0.5}] 11 [expr {$bus(3) + 0.5}]

gds write build/gds/pulser.gds
quit -noprompt
