# sizes, from the schematic
set finger_w 3.5
set finger_l 0.15
set m1_fingers 90
set m2_fingers 90
set unit_fingers 10
set mb_fingers 2
set cr_count 6
set cr_side 29
set cbyp_count 2
set cbyp_side 25
set cb_count 2
set cb_side 25
set rdeq_w 8
set rdeq_l 1.65
set rg2_w 6.6
set rg2_l 1.65
set rb_l 42
set cin_count 3
set cin_side 29
set sg_finger_w 10
set sg_l 0.5
set sg_fingers 14
set rsg_l 42
set sx_finger_w 5
set sx_fingers 8

# straps that carry the drain current
set strap_ma 5.0
set met2_ma_per_um 2.8
set strap_w [expr {ceil($strap_ma / $met2_ma_per_um * 10) / 10.0}]

# finger pitch that the generator gives at l = 0.15
set pitch 0.48

# floorplan rules
# the straps stand bar_gap clear of the gate bars, because any overlap adds to the capacitance at g1,
# which the input match is sensitive to
set cap_gap 1.2
set ring_w 1.2
set bar_gap 0.5
set contact_rows 3
set row_pitch 0.36
set gate_route_limit 150.0

source layout/procs.tcl

# a row of mim units with their bottom plates joined on metal 3, giving the bounds of each
proc cap_row {prefix count side x y} {
    global cap_gap
    set row {}
    for {set index 1} {$index <= $count} {incr index} {
        set bounds [place sky130_fd_pr__cap_mim_m3_1 $prefix$index $x $y w $side l $side]
        if {$index > 1} {
            rect m3 [lindex $row end 2] $y [lindex $bounds 0] [lindex $bounds 3]
        }
        lappend row $bounds
        set x [expr {[lindex $bounds 2] + $cap_gap}]
    }
    return $row
}

# a tab from the top plate (metal 4) of the unit at bounds to a bar at bar_y, at the plate's centre or right end
proc plate_tab {bounds side bar_y width {end centre}} {
    set x0 [expr {[lindex $bounds 0] + 0.395}]
    set x1 [expr {$x0 + $side + 0.01}]
    set y0 [expr {[lindex $bounds 1] + 0.395}]
    set y1 [expr {$y0 + $side + 0.01}]
    set centre [expr {$end eq "right" ? $x1 - $width / 2.0 - 0.5 : ($x0 + $x1) / 2.0}]
    if {$bar_y > $y1} {
        rect m4 [expr {$centre - $width / 2.0}] [expr {$y1 - 0.5}] [expr {$centre + $width / 2.0}] $bar_y
    } else {
        rect m4 [expr {$centre - $width / 2.0}] $bar_y [expr {$centre + $width / 2.0}] [expr {$y0 + 0.5}]
    }
    return $centre
}

# one finger's source or drain, out on a metal 2 stripe to a strap below or above the row
# via1 sits only on the half of the finger toward its strap. Neighbouring stripes then never run
# side by side, which takes about a third off the drain-source coupling of the fingers.
proc column {x y strap_y half {width ""}} {
    global finger_w
    if {$width eq ""} {
        set width $finger_w
    }
    set middle [expr {$y + 0.44 + $width / 2.0}]
    if {$half eq "lower"} {
        set via_y0 [expr {$y + 0.50}]
        set via_y1 [expr {$middle - 0.1}]
        set stripe_y0 $strap_y
        set stripe_y1 [expr {$via_y1 + 0.06}]
    } else {
        set via_y0 [expr {$middle + 0.1}]
        set via_y1 [expr {$y + 0.38 + $width}]
        set stripe_y0 [expr {$via_y0 - 0.06}]
        set stripe_y1 $strap_y
    }
    rect m1 [expr {$x + 0.015}] [expr {$via_y0 - 0.06}] [expr {$x + 0.275}] [expr {$via_y1 + 0.06}]
    rect via1 [expr {$x + 0.015}] $via_y0 [expr {$x + 0.275}] $via_y1
    rect m2 [expr {$x + 0.015}] $stripe_y0 [expr {$x + 0.275}] $stripe_y1
}

# the generator's poly contact of a finger, below the row for even fingers and above it for odd ones
proc pad {x y finger} {
    global finger_w pitch
    set x0 [expr {$x + 0.24 + $pitch * $finger}]
    if {$finger % 2 == 0} {
        return [list $x0 [expr {$y + 0.05}] [expr {$x0 + 0.29}] [expr {$y + 0.28}]]
    }
    return [list $x0 [expr {$y + $finger_w + 0.60}] [expr {$x0 + 0.29}] [expr {$y + $finger_w + 0.83}]]
}

# pad of one finger tied to one column on metal 1
proc tie {x y finger column} {
    global finger_w pitch
    lassign [pad $x $y $finger] x0 y0 x1 y1
    set cx [expr {$x + $pitch * $column}]
    rect m1 [expr {min($x0, $cx + 0.015)}] $y0 [expr {max($x1, $cx + 0.275)}] $y1
    if {$finger % 2 == 0} {
        rect m1 [expr {$cx + 0.015}] $y0 [expr {$cx + 0.275}] [expr {$y + 0.44}]
    } else {
        rect m1 [expr {$cx + 0.015}] [expr {$y + 0.44 + $finger_w}] [expr {$cx + 0.275}] $y1
    }
}

load lna_core
units microns
drc off
snap internal

# floorplan
# cin in a band along the bottom edge, and the sg gate resistor in a strip between it and the mirror bypass
set left_x 3.0
set cin_y 1.5
set cin_top [expr {$cin_y + $cin_side + 1.86}]
set rsg_y [expr {$cin_top + 0.3}]
set cap_y [expr {$rsg_y + 1.6}]
set left_right [expr {$left_x + max($cb_count * ($cb_side + 1.86 + $cap_gap), $cbyp_count * ($cbyp_side + 1.86 + $cap_gap)) - $cap_gap}]
set rdeq_x [expr {$left_right + 1.1}]
set rg2_x [expr {$rdeq_x + $rdeq_w + 1.0}]
set mb_x [expr {$rg2_x + $rg2_w + 3.4}]
set m1_x [expr {$mb_x + $pitch * ($mb_fingers + 4)}]
set m2_x [expr {$m1_x + $pitch}]
set m1_right [expr {$m1_x + $pitch * ($m1_fingers + 1) + 0.29}]
set tank_x [expr {$m1_right + 2.5}]
set tank_height [expr {$cr_side + 0.4}]
set strap_offset [expr {$finger_w + 1.28 + $bar_gap}]
set bar_reach [expr {$row_pitch * ($contact_rows - 1)}]
set m1_bar_low [expr {0.02 - $bar_reach}]
set m1_bar_high [expr {$finger_w + 0.86 + $bar_reach}]
set m1_y [expr {$cap_y + $tank_height + 0.45 - $m1_bar_high - $bar_gap}]
set x_bar_y0 [expr {$m1_y + $m1_bar_high + $bar_gap}]
set x_bar_y1 [expr {$x_bar_y0 + $strap_w}]
set m2_y [expr {$x_bar_y1 + $bar_gap + 0.40}]
set t_y0 [expr {$x_bar_y1 + 0.65}]
set t_y1 [expr {$t_y0 + 3.0}]
set tank_top_y [expr {$t_y1 + 1.2}]
set width [expr {$tank_x + ($cr_count + 1) / 2 * ($cr_side + 1.86 + $cap_gap) - $cap_gap + 1.7 + $ring_w}]
set height [expr {$tank_top_y + $tank_height + 1.5 + $ring_w}]

# input row: mirror with its dummies, then m1 and its end dummy
place sky130_fd_pr__nfet_01v8 mb $mb_x $m1_y w $finger_w l $finger_l nf [expr {$mb_fingers + 2}] guard 0
set unit_count [expr {$m1_fingers / $unit_fingers}]
for {set unit 0} {$unit < $unit_count} {incr unit} {
    set fingers $unit_fingers
    if {$unit == $unit_count - 1} {
        incr fingers
    }
    place sky130_fd_pr__nfet_01v8 m1_$unit [expr {$m1_x + $pitch * $unit_fingers * $unit}] $m1_y \
        w $finger_w l $finger_l nf $fingers guard 0
}

# cascode row, one pitch to the right so that its sources stand over m1's drains
for {set unit 0} {$unit < $m2_fingers / $unit_fingers} {incr unit} {
    place sky130_fd_pr__nfet_01v8 m2_$unit [expr {$m2_x + $pitch * $unit_fingers * $unit}] $m2_y \
        w $finger_w l $finger_l nf $unit_fingers guard 0
}

# s1 strap: met2, 5 mA at 2.8 mA/um (average, Tj 90 C) needs 1.79 um
set s1_y1 [expr {$m1_y + $m1_bar_low - $bar_gap}]
set s1_y0 [expr {$s1_y1 - $strap_w}]
rect m2 [expr {$m1_x + 0.015}] $s1_y0 [expr {$m1_x + $pitch * ($m1_fingers + 1) + 0.275}] $s1_y1

# x strap: met2, 5 mA at 2.8 mA/um (average, Tj 90 C) needs 1.79 um
rect m2 [expr {$m1_x + $pitch + 0.015}] $x_bar_y0 $width $x_bar_y1

# d2 strap: met2, 5 mA at 2.8 mA/um (average, Tj 90 C) needs 1.79 um
set d2_y0 [expr {$m2_y + $strap_offset}]
set d2_y1 [expr {$d2_y0 + $strap_w}]
rect m2 [expr {$m2_x + $pitch + 0.015}] $d2_y0 [expr {$m2_x + $pitch * ($m2_fingers - 1) + 0.275}] $d2_y1

# m1 sources and drains
for {set index 0} {$index <= $m1_fingers + 1} {incr index} {
    set x [expr {$m1_x + $pitch * $index}]
    if {$index % 2 == 0 || $index > $m1_fingers} {
        column $x $m1_y $s1_y0 lower
    } else {
        column $x $m1_y $x_bar_y1 upper
    }
}

# m2 sources and drains
for {set index 0} {$index <= $m2_fingers} {incr index} {
    set x [expr {$m2_x + $pitch * $index}]
    if {$index % 2 == 0} {
        column $x $m2_y $x_bar_y0 lower
    } else {
        column $x $m2_y $d2_y1 upper
    }
}

# gate straps, top and bottom, joined at the left end
foreach {x y fingers low high} [list $m1_x $m1_y $m1_fingers $m1_bar_low $m1_bar_high \
        $m2_x $m2_y $m2_fingers -0.40 [expr {$finger_w + 1.28}]] {
    set link_x0 [expr {$x - 0.485}]
    set link_x1 [expr {$x - 0.185}]
    set last_bottom [expr {$fingers - 2 + $fingers % 2}]
    set last_top [expr {$fingers - 1 - $fingers % 2}]
    rect m1 $link_x0 [expr {$y + $low}] [lindex [pad $x $y $last_bottom] 2] [expr {$y + 0.28}]
    rect m1 $link_x0 [expr {$y + $finger_w + 0.60}] [lindex [pad $x $y $last_top] 2] [expr {$y + $high}]
    rect m1 $link_x0 [expr {$y + $low}] $link_x1 [expr {$y + $high}]
}

# m1 fingers contacted at both ends
# the generator contacts one end of a finger at this length. poly strips along both ends of the row take
# every finger to three rows of contacts under the gate bars, and stop short of the dummies
set strip_x0 [expr {$m1_x + 0.22}]
set bottom_x1 [expr {$m1_x + $pitch * ($m1_fingers - 1) + 0.46}]
set top_x1 [expr {$m1_x + $pitch * ($m1_fingers - 1) + 0.55}]
set bottom_rows {}
set top_rows {}
for {set row 0} {$row < $contact_rows} {incr row} {
    lappend bottom_rows [expr {$m1_y + 0.08 - $row_pitch * $row}]
    lappend top_rows [expr {$m1_y + $finger_w + 0.63 + $row_pitch * $row}]
}
rect poly $strip_x0 [expr {[lindex $bottom_rows end] - 0.08}] $bottom_x1 [expr {$m1_y + 0.365}]
rect poly $strip_x0 [expr {$m1_y + $finger_w + 0.515}] $top_x1 [expr {[lindex $top_rows end] + 0.25}]
rect locali $strip_x0 [lindex $bottom_rows end] [expr {$bottom_x1 - 0.13}] [expr {[lindex $bottom_rows 0] + 0.17}]
rect locali $strip_x0 [lindex $top_rows 0] $top_x1 [expr {[lindex $top_rows end] + 0.17}]
foreach rows [list $bottom_rows $top_rows] side {bottom top} {
    set row_x1 [expr {$side eq "bottom" ? $bottom_x1 : $top_x1}]
    for {set finger 0} {$finger < $m1_fingers} {incr finger} {
        set x0 [expr {$m1_x + 0.30 + $pitch * $finger}]
        if {$x0 + 0.25 > $row_x1} {
            continue
        }
        set headed [expr {($finger % 2 == 0) == ($side eq "bottom") ? 1 : 0}]
        foreach y0 [lrange $rows $headed end] {
            rect mcon $x0 $y0 [expr {$x0 + 0.17}] [expr {$y0 + 0.17}]
        }
        if {!$headed} {
            rect pc $x0 [lindex $rows 0] [expr {$x0 + 0.17}] [expr {[lindex $rows 0] + 0.17}]
        }
    }
    foreach y0 [lrange $rows 1 end] {
        for {set x0 [expr {$m1_x + 0.30}]} {$x0 + 0.25 <= $row_x1} {set x0 [expr {$x0 + 0.34}]} {
            rect pc $x0 $y0 [expr {$x0 + 0.17}] [expr {$y0 + 0.17}]
        }
    }
}

# m1 gate ring on metal 3 and 4, fed from the g1 lead
# the bars are strapped up through every other gap between the finger stripes, since each stack beside
# a stripe adds to the capacitance at g1
set ring_x0 [expr {$m1_x - 0.6}]
set ring_x1 [expr {$m1_right + 0.9}]
set bottom_y0 [expr {$m1_y + $m1_bar_low}]
set bottom_y1 [expr {$m1_y + 0.28}]
set top_y0 [expr {$m1_y + $finger_w + 0.60}]
set top_y1 [expr {$m1_y + $m1_bar_high}]
for {set index 0} {$index < $m1_fingers - 2} {incr index} {
    if {$index % 4 > 1} {
        continue
    }
    set x [expr {$m1_x + $pitch * $index + 0.485}]
    if {$index % 2 == 0} {
        stack $x [expr {$bottom_y0 + 0.12}] [expr {$x + 0.28}] [expr {$bottom_y1 - 0.12}] m1 m3
    } else {
        stack $x [expr {$top_y0 + 0.12}] [expr {$x + 0.28}] [expr {$top_y1 - 0.12}] m1 m3
    }
}
foreach {x0 y0 x1 y1} [list $ring_x0 $bottom_y0 $ring_x1 $bottom_y1 $ring_x0 $top_y0 $ring_x1 $top_y1 \
        $ring_x0 $bottom_y0 [expr {$ring_x0 + 0.8}] $top_y1 [expr {$ring_x1 - 0.7}] $bottom_y0 $ring_x1 $top_y1] {
    rect m3 $x0 $y0 $x1 $y1
    stack [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] m3 m4
}
rect m3 $ring_x0 [expr {$m1_y - 1.0}] [expr {$ring_x0 + 0.8}] $bottom_y1

# m1 end dummy, wholly on s1
tie $m1_x $m1_y $m1_fingers [expr {$m1_fingers + 1}]

# mirror: outer fingers are dummies on vss, the inner two are the diode
set mb_count [expr {$mb_fingers + 2}]
tie $mb_x $m1_y 0 0
tie $mb_x $m1_y [expr {$mb_count - 1}] $mb_count
for {set finger 1} {$finger <= $mb_fingers} {incr finger} {
    tie $mb_x $m1_y $finger [expr {1 + $mb_fingers / 2}]
}

# mirror sources up to the ring
set vss_bar_y0 [expr {$m1_y + $m1_bar_high - 0.08}]
set vss_bar_y1 [expr {$vss_bar_y0 + 1.0}]
for {set index 0} {$index <= $mb_count} {incr index} {
    if {$index != 1 + $mb_fingers / 2} {
        column [expr {$mb_x + $pitch * $index}] $m1_y $vss_bar_y1 upper
    }
}
rect m2 [expr {$mb_x - 0.3}] $vss_bar_y0 [expr {$mb_x + $pitch * $mb_count + 0.275}] $vss_bar_y1
rect m2 [expr {$mb_x - 0.3}] $vss_bar_y0 [expr {$mb_x + 1.2}] [expr {$height - 0.2}]
stack [expr {$mb_x - 0.2}] [expr {$height - 0.85}] [expr {$mb_x + 1.1}] [expr {$height - 0.35}] m1 m2

# tap strip between the rows, tied to vss at the mirror end
set tap_y0 [expr {$m1_y + $m1_bar_high + 0.27}]
set tap_y1 [expr {$tap_y0 + 0.7}]
rect psd $mb_x $tap_y0 $m1_right $tap_y1
rect locali $mb_x [expr {$tap_y0 + 0.09}] $m1_right [expr {$tap_y1 - 0.09}]
rect psc [expr {$mb_x + 0.12}] [expr {$tap_y0 + 0.17}] [expr {$m1_right - 0.12}] [expr {$tap_y1 - 0.17}]
stack [expr {$mb_x + 0.2}] [expr {$tap_y0 + 0.17}] [expr {$mb_x + 1.8}] [expr {$tap_y1 - 0.17}] li m2

# mirror gate and drain, out over the top of the row to the bypass
set mirror_x [expr {$mb_x + $pitch * (1 + $mb_fingers / 2)}]
set mirror_y0 [expr {$cap_y + $cb_side + 1.6}]
set mirror_y1 [expr {$mirror_y0 + 1.2}]
rect m1 [expr {$mb_x - 1.5}] [expr {$m1_y + $finger_w + 0.60}] [expr {$mirror_x + 0.275}] [expr {$m1_y + $finger_w + 1.0}]
rect m1 [expr {$mb_x - 1.5}] [expr {$mirror_y1 - 0.1}] [expr {$mb_x - 1.2}] [expr {$m1_y + $finger_w + 1.0}]
stack [expr {$mb_x - 2.2}] [expr {$mirror_y0 + 0.1}] [expr {$mb_x - 1.0}] [expr {$mirror_y1 - 0.1}] m1 m4
rect m4 $left_x $mirror_y0 [expr {$mb_x - 0.94}] $mirror_y1

# mirror bypass under the feed resistor
set cb_row [cap_row cb $cb_count $cb_side $left_x $cap_y]
foreach bounds $cb_row {
    plate_tab $bounds $cb_side [expr {$mirror_y0 + 0.3}] 4.0
}

# feed resistor from the mirror bypass to m1's gate strap
set rb_y [expr {$mirror_y0 + 0.25}]
set rb_bounds [place sky130_fd_pr__res_high_po_0p69 rb 0 0 l $rb_l guard 0]
select cell rb
clockwise 90
select clear
set rb_x [expr {$mb_x - 2.6 - ([lindex $rb_bounds 3] - [lindex $rb_bounds 1])}]
move_cell rb $rb_x $rb_y
stack [expr {$rb_x + 0.3}] [expr {$rb_y + 0.12}] [expr {$rb_x + 1.9}] [expr {$rb_y + 0.57}] m1 m4
rect m1 [expr {$mb_x - 3.0}] [expr {$m1_y - 1.9}] [expr {$mb_x - 2.6}] [expr {$rb_y + 0.64}]
rect m1 [expr {$mb_x - 3.0}] [expr {$m1_y - 1.9}] [expr {$m1_x - 0.3}] [expr {$m1_y - 1.4}]

# input coupling
# the units are turned so that the bottom plate's metal 4 contact lies along their lower edge, which
# leaves the top plates free to be joined on metal 4 across the gaps
set cin_row {}
set x $left_x
for {set index 1} {$index <= $cin_count} {incr index} {
    place sky130_fd_pr__cap_mim_m3_1 cin$index 0 0 w $cin_side l $cin_side
    select cell cin$index
    clockwise 90
    select clear
    set bounds [move_cell cin$index $x $cin_y]
    if {$index > 1} {
        set previous [lindex $cin_row end]
        rect m3 [lindex $previous 2] $cin_y [lindex $bounds 0] [lindex $bounds 3]
        rect m4 [expr {[lindex $previous 2] - 1.0}] [expr {$cin_y + 10.0}] [expr {[lindex $bounds 0] + 1.0}] [expr {$cin_y + 20.0}]
    }
    lappend cin_row $bounds
    set x [expr {[lindex $bounds 2] + $cap_gap}]
}

# m1 gate down to the top plate of the cin unit below it
set g1_x0 [expr {$mb_x + 0.2}]
set g1_x1 [expr {$m1_x - 0.36}]
set g1_y0 [expr {$cin_top + 1.3}]
stack $g1_x0 [expr {$m1_y - 1.84}] $g1_x1 [expr {$m1_y - 1.0}] m1 m3
rect m1 [expr {$m1_x - 0.485}] [expr {$m1_y - 1.84}] [expr {$m1_x - 0.185}] [expr {$m1_y - 0.40}]
rect m3 [expr {$g1_x0 - 0.06}] [expr {$g1_y0 - 0.06}] [expr {$g1_x1 + 0.06}] [expr {$m1_y - 0.94}]
stack $g1_x0 $g1_y0 $g1_x1 [expr {$g1_y0 + 0.8}] m3 m4
rect m4 [expr {$g1_x0 - 0.06}] [expr {$cin_top - 1.0}] [expr {$g1_x1 + 0.06}] [expr {$g1_y0 + 0.86}]

# cascode gate: bypass, de-q resistor and the 12 ohm feed
set cbyp_y [expr {$mirror_y1 + 2.2}]
set cbyp_row [cap_row cbyp $cbyp_count $cbyp_side $left_x $cbyp_y]
set bypass_y0 [expr {$cbyp_y - 1.5}]
set bypass_y1 [expr {$cbyp_y - 0.5}]
set tab_centres {}
foreach bounds $cbyp_row {
    lappend tab_centres [plate_tab $bounds $cbyp_side $bypass_y1 4.0 right]
}
set rg2_y [expr {$m2_y - 1.0}]
place sky130_fd_pr__res_generic_po rdeq $rdeq_x $rg2_y w $rdeq_w l $rdeq_l guard 0
place sky130_fd_pr__res_generic_po rg2 $rg2_x $rg2_y w $rg2_w l $rg2_l guard 0
set head_y1 [expr {$rg2_y + 2.095}]
set top_head_y0 [expr {$rg2_y + 2.2 + $rdeq_l}]
set rdeq_centre [expr {$rdeq_x + $rdeq_w / 2.0}]
rect m4 [lindex $cbyp_row 0 0] $bypass_y0 [expr {$rdeq_x + $rdeq_w - 0.44}] $bypass_y1
rect m4 [expr {$rdeq_x + 0.44}] $bypass_y0 [expr {$rdeq_x + $rdeq_w - 0.44}] [expr {$head_y1 - 0.08}]
stack [expr {$rdeq_x + 0.5}] [expr {$rg2_y + 0.15}] [expr {$rdeq_x + $rdeq_w - 0.5}] [expr {$head_y1 - 0.14}] m1 m4
rect m1 [expr {$rdeq_x + $rdeq_w - 0.1}] [expr {$rg2_y + 0.1}] [expr {$rg2_x + 0.1}] [expr {$head_y1 - 0.1}]
set g2_link_x [expr {$m2_x - 0.185}]
rect m1 [expr {$rg2_x + $rg2_w - 0.1}] [expr {$m2_y + $finger_w + 0.60}] $g2_link_x [expr {$m2_y + $finger_w + 1.28}]

# casb up to its port
stack [expr {$rdeq_x + 0.5}] [expr {$top_head_y0 + 0.1}] [expr {$rdeq_x + $rdeq_w - 0.5}] [expr {$top_head_y0 + 1.95}] m1 m2
rect m2 [expr {$rdeq_x + 0.44}] [expr {$top_head_y0 + 0.04}] [expr {$rdeq_x + $rdeq_w - 0.44}] $height

# power-down switches between the cascode gate parts and the mirror's vss rail
set spd_x [expr {$mb_x - 2.0}]
set spd_y [expr {$m1_y + $finger_w + 2.6}]
set sref_x [expr {$rg2_x + $rg2_w - 2.3}]
set sref_y [expr {$rg2_y + 7.0}]
place sky130_fd_pr__nfet_01v8 spd $spd_x $spd_y w 1 l $finger_l nf 1 guard 0
place sky130_fd_pr__pfet_01v8 sref $sref_x $sref_y w 5 l $finger_l nf 2 guard 1

# sref well ring tied to its sources, and the sources joined on metal 2
rect locali $sref_x [expr {$sref_y + 3.0}] [expr {$sref_x + 0.6}] [expr {$sref_y + 3.4}]
rect locali [expr {$sref_x + 1.5}] [expr {$sref_y + 3.0}] [expr {$sref_x + 2.1}] [expr {$sref_y + 3.4}]
foreach offset {0.44 1.40} {
    stack [expr {$sref_x + $offset}] [expr {$sref_y + 1.5}] [expr {$sref_x + $offset + 0.26}] [expr {$sref_y + 1.76}] m1 m2
}
set iref_x0 [expr {$sref_x - 1.8}]
set iref_x1 [expr {$iref_x0 + 0.4}]
rect m2 $iref_x0 [expr {$sref_y + 1.44}] [expr {$sref_x + 1.72}] [expr {$sref_y + 1.82}]

# iref up past the cascode gate bypass and out to the left edge on metal 3
set iref_y0 [expr {[lindex $cbyp_row 0 3] + 1.6}]
set iref_y1 [expr {$iref_y0 + 1.2}]
rect m2 $iref_x0 [expr {$sref_y + 1.44}] $iref_x1 $iref_y1
stack [expr {$iref_x0 + 0.06}] [expr {$iref_y0 + 0.1}] [expr {$iref_x1 - 0.06}] [expr {$iref_y1 - 0.1}] m2 m3
rect m3 0 $iref_y0 $iref_x1 $iref_y1

# enb: gate loop of sref, on to the top edge and down to spd
set loop_x0 [expr {$sref_x - 0.68}]
set loop_x1 [expr {$sref_x - 0.30}]
rect m1 $loop_x0 [expr {$sref_y + 0.395}] [expr {$sref_x + 0.955}] [expr {$sref_y + 0.625}]
rect m1 $loop_x0 [expr {$sref_y + 6.035}] [expr {$sref_x + 1.435}] [expr {$sref_y + 6.265}]
rect m1 $loop_x0 [expr {$sref_y + 0.395}] $loop_x1 [expr {$sref_y + 6.265}]
set enb_x0 [expr {$loop_x0 + 0.06}]
set enb_x1 [expr {$loop_x1 - 0.06}]
stack $enb_x0 [expr {$sref_y + 5.95}] $enb_x1 [expr {$sref_y + 6.21}] m1 m2
rect m2 [expr {$enb_x0 - 0.06}] [expr {$sref_y + 5.89}] [expr {$enb_x1 + 0.06}] $height
stack $enb_x0 [expr {$sref_y + 0.45}] $enb_x1 [expr {$sref_y + 0.71}] m1 m2
set spd_gate_x [expr {$spd_x + 0.235}]
stack $spd_gate_x [expr {$spd_y + 1.65}] [expr {$spd_gate_x + 0.26}] [expr {$spd_y + 1.91}] m1 m2
rect m2 [expr {$enb_x0 - 0.06}] [expr {$sref_y + 0.39}] [expr {$spd_gate_x + 0.32}] [expr {$sref_y + 0.77}]
rect m2 [expr {$spd_gate_x - 0.06}] [expr {$spd_y + 1.59}] [expr {$spd_gate_x + 0.32}] [expr {$sref_y + 0.77}]
rect m1 [expr {$spd_x + 0.22}] [expr {$spd_y - 0.10}] [expr {$spd_x + 0.51}] [expr {$spd_y + 0.28}]

# spd source to the mirror's vss rail
stack [expr {$spd_x + 0.50}] [expr {$spd_y + 1.0}] [expr {$spd_x + 0.76}] [expr {$spd_y + 1.26}] m1 m2
rect m2 [expr {$spd_x + 0.44}] [expr {$spd_y + 0.94}] [expr {$mb_x - 0.1}] [expr {$spd_y + 1.32}]

# mirror drains of spd and sref up from the mirror's stack on metal 3
set drop_x0 [expr {$mb_x - 2.2}]
set drop_x1 [expr {$mb_x - 1.4}]
stack [expr {$spd_x - 0.12}] [expr {$spd_y + 0.50}] [expr {$spd_x + 0.16}] [expr {$spd_y + 0.78}] m1 m3
stack [expr {$sref_x + 0.91}] [expr {$sref_y + 4.5}] [expr {$sref_x + 1.19}] [expr {$sref_y + 4.78}] m1 m3
rect m3 $drop_x0 $mirror_y0 $drop_x1 [expr {$sref_y + 4.84}]
rect m3 [expr {$sref_x + 0.85}] [expr {$sref_y + 4.44}] $drop_x1 [expr {$sref_y + 4.84}]
rect m3 [expr {$spd_x - 0.18}] [expr {$spd_y + 0.44}] $drop_x1 [expr {$spd_y + 0.84}]

# input switch under the s1 strap, sources up to the strap and drains down to the g1 lead
# drains take the inner stripes, which have the least junction at g1
set sg_pitch 0.79
set sg_x [expr {$m1_x + 0.4}]
set sg_y [expr {$s1_y0 - 13.3}]
set sg_middle [expr {$sg_y + 0.965 + $sg_finger_w / 2.0}]
set sg_drain_y0 [expr {$sg_y - 1.3}]
set sg_drain_y1 [expr {$sg_y - 0.5}]
place sky130_fd_pr__nfet_g5v0d10v5 sg $sg_x $sg_y w $sg_finger_w l $sg_l nf $sg_fingers guard 1
for {set index 0} {$index <= $sg_fingers} {incr index} {
    set x [expr {$sg_x + 0.54 + $sg_pitch * $index}]
    if {$index % 2 == 0} {
        set via_y0 [expr {$sg_middle + 0.1}]
        set via_y1 [expr {$sg_y + 10.85}]
        rect m2 $x [expr {$via_y0 - 0.06}] [expr {$x + 0.26}] [expr {$s1_y0 + 0.5}]
    } else {
        set via_y0 [expr {$sg_y + 1.1}]
        set via_y1 [expr {$sg_middle - 0.1}]
        rect m2 $x $sg_drain_y0 [expr {$x + 0.26}] [expr {$via_y1 + 0.06}]
    }
    rect m1 $x [expr {$via_y0 - 0.06}] [expr {$x + 0.26}] [expr {$via_y1 + 0.06}]
    rect via1 $x $via_y0 [expr {$x + 0.26}] $via_y1
}
set sg_drain_x1 [expr {$sg_x + 0.80 + $sg_pitch * ($sg_fingers - 1)}]
rect m2 [expr {$g1_x0 - 0.06}] $sg_drain_y0 $sg_drain_x1 $sg_drain_y1
stack $g1_x0 [expr {$sg_drain_y0 + 0.06}] $g1_x1 [expr {$sg_drain_y1 - 0.06}] m2 m3

# sg guard ring down to the substrate ring
set sg_tie_x [expr {$sg_x + 1.1 + $sg_pitch * $sg_fingers}]
stack $sg_tie_x [expr {$sg_y - 0.085}] [expr {$sg_tie_x + 0.17}] [expr {$sg_y + 0.085}] li m1
rect m1 [expr {$sg_tie_x - 0.06}] 1.0 [expr {$sg_tie_x + 0.23}] [expr {$sg_y + 0.145}]

# sg gate resistor, enb at its left end
set rsg_bounds [place sky130_fd_pr__res_high_po_0p69 rsg 0 0 l $rsg_l guard 0]
select cell rsg
clockwise 90
select clear
set rsg_x [expr {$enb_x0 - 0.4}]
set rsg_x1 [expr {$rsg_x + [lindex $rsg_bounds 3] - [lindex $rsg_bounds 1]}]
move_cell rsg $rsg_x $rsg_y
stack $enb_x0 [expr {$rsg_y + 0.4}] $enb_x1 [expr {$rsg_y + 0.87}] m1 m2
rect m2 [expr {$enb_x0 - 0.06}] [expr {$rsg_y + 0.34}] [expr {$enb_x1 + 0.06}] [expr {$sref_y + 0.77}]

# sg gate pads out to the far end of its resistor
set sg_gate_y0 [expr {$sg_y + 0.575}]
set sg_gate_y1 [expr {$sg_y + 0.805}]
rect m1 [expr {$sg_x + 0.835}] $sg_gate_y0 $rsg_x1 $sg_gate_y1
rect m1 [expr {$rsg_x1 - 0.4}] [expr {$rsg_y + 0.34}] $rsg_x1 $sg_gate_y1

# tank clamp above the right end of m2, drains down to an x riser past the end of the row
set sx_riser_x0 [expr {$m1_right + 0.5}]
set sx_riser_x1 [expr {$sx_riser_x0 + 0.8}]
set sx_x [expr {$sx_riser_x0 - 1.0 - $pitch * $sx_fingers - 0.29}]
set sx_y [expr {$d2_y1 + 1.5}]
set sx_bar_y0 [expr {$d2_y1 + 0.35}]
set sx_bar_y1 [expr {$d2_y1 + 0.95}]
set sx_top [expr {$sx_y + $sx_finger_w + 1.28}]
set sx_tap_y0 [expr {$sx_top + 0.4}]
set sx_tap_y1 [expr {$sx_tap_y0 + 0.7}]
place sky130_fd_pr__nfet_01v8 sx $sx_x $sx_y w $sx_finger_w l $finger_l nf $sx_fingers guard 0
for {set index 0} {$index <= $sx_fingers} {incr index} {
    set x [expr {$sx_x + $pitch * $index}]
    if {$index % 2 == 0} {
        column $x $sx_y $sx_tap_y1 upper $sx_finger_w
    } else {
        column $x $sx_y $sx_bar_y0 lower $sx_finger_w
    }
}
rect m2 [expr {$sx_x + $pitch + 0.015}] $sx_bar_y0 $sx_riser_x1 $sx_bar_y1
rect m2 $sx_riser_x0 $x_bar_y0 $sx_riser_x1 $sx_bar_y1

# sx gate bars, joined at the left end
set sx_link_x0 [expr {$sx_x - 0.485}]
set sx_link_x1 [expr {$sx_x - 0.185}]
rect m1 $sx_link_x0 [expr {$sx_y - 0.40}] [lindex [pad $sx_x $sx_y [expr {$sx_fingers - 2}]] 2] [expr {$sx_y + 0.28}]
rect m1 $sx_link_x0 [expr {$sx_y + $sx_finger_w + 0.60}] [lindex [pad $sx_x $sx_y [expr {$sx_fingers - 1}]] 2] $sx_top
rect m1 $sx_link_x0 [expr {$sx_y - 0.40}] $sx_link_x1 $sx_top

# sx sources on a tap strip, which also holds its body within the latch-up distance
set sx_right [expr {$sx_x + $pitch * $sx_fingers + 0.29}]
rect psd $sx_x $sx_tap_y0 $sx_right $sx_tap_y1
rect locali $sx_x [expr {$sx_tap_y0 + 0.09}] $sx_right [expr {$sx_tap_y1 - 0.09}]
rect psc [expr {$sx_x + 0.12}] [expr {$sx_tap_y0 + 0.17}] [expr {$sx_right - 0.12}] [expr {$sx_tap_y1 - 0.17}]
stack [expr {$sx_x + 1.0}] [expr {$sx_tap_y0 + 0.17}] [expr {$sx_right - 0.2}] [expr {$sx_tap_y1 - 0.17}] li m2
rect m2 [expr {$sx_x + 0.015}] $sx_tap_y0 [expr {$sx_right - 0.015}] $sx_tap_y1
rect m2 [expr {$sx_x + 2.0}] $sx_tap_y0 [expr {$sx_x + 3.0}] [expr {$height - 0.29}]
stack [expr {$sx_x + 2.1}] [expr {$height - 0.85}] [expr {$sx_x + 2.9}] [expr {$height - 0.35}] m1 m2

# hold from its pin along the top to the sx gate
# the run is on metal 1, two levels under the d2 lead that it has to cross
set hold_x0 [expr {$enb_x0 + 3.0}]
set hold_x1 [expr {$hold_x0 + 0.26}]
set hold_y0 [expr {$height - 2.6}]
set hold_y1 [expr {$height - 2.3}]
rect m2 [expr {$hold_x0 - 0.06}] [expr {$hold_y0 - 0.04}] [expr {$hold_x1 + 0.06}] $height
stack $hold_x0 [expr {$hold_y0 + 0.02}] $hold_x1 [expr {$hold_y1 - 0.02}] m1 m2
rect m1 [expr {$hold_x0 - 0.06}] $hold_y0 $sx_link_x1 $hold_y1
rect m1 $sx_link_x0 [expr {$sx_top - 0.1}] $sx_link_x1 $hold_y1

# drawn length of the route from the bypass to the farthest m2 finger
set gate_route [expr {$rdeq_centre - [lindex $tab_centres 0]}]
set gate_route [expr {$gate_route + ($rg2_y + 1.0) - ($bypass_y0 + $bypass_y1) / 2.0}]
set gate_route [expr {$gate_route + ($rg2_x + $rg2_w / 2.0) - $rdeq_centre}]
set gate_route [expr {$gate_route + $rg2_l + 2.16}]
set gate_route [expr {$gate_route + $g2_link_x - ($rg2_x + $rg2_w / 2.0)}]
set gate_route [expr {$gate_route + $finger_w + 1.0}]
set gate_route [expr {$gate_route + [lindex [pad $m2_x $m2_y [expr {$m2_fingers - 1}]] 2] - $g2_link_x}]
puts "m2 gate route: [format %.1f $gate_route] um of [format %.0f $gate_route_limit] um"
if {$gate_route >= $gate_route_limit} {
    puts "error: the m2 gate route is too long, so no layout is written"
    quit -noprompt
}

# tank: two rows of units either side of the x and t straps
set bottom_count [expr {($cr_count + 1) / 2}]
set cr_bottom [cap_row cr $bottom_count $cr_side $tank_x $cap_y]
set cr_top {}
for {set index [expr {$bottom_count + 1}]} {$index <= $cr_count} {incr index} {
    set x [expr {$tank_x + ($index - $bottom_count - 1) * ($cr_side + 1.86 + $cap_gap)}]
    set bounds [place sky130_fd_pr__cap_mim_m3_1 cr$index $x $tank_top_y w $cr_side l $cr_side]
    if {[llength $cr_top] > 0} {
        rect m3 [lindex $cr_top end 2] $tank_top_y [lindex $bounds 0] [lindex $bounds 3]
    }
    lappend cr_top $bounds
}
foreach bounds $cr_bottom {
    plate_tab $bounds $cr_side [expr {$t_y0 + 0.5}] 4.0
}
foreach bounds $cr_top {
    plate_tab $bounds $cr_side [expr {$t_y1 - 0.5}] 4.0
}
rect m4 [lindex $cr_bottom 0 0] $t_y0 $width $t_y1

# substrate ring on vss
foreach {x0 y0 x1 y1} [list 0 0 $width $ring_w 0 [expr {$height - $ring_w}] $width $height \
        0 0 $ring_w $height [expr {$width - $ring_w}] 0 $width $height] {
    rect psd $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.27}] [expr {$y0 + 0.27}] [expr {$x1 - 0.27}] [expr {$y1 - 0.27}]
    rect psc [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}]
    rect mcon [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}]
    rect m1 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# bottom plates out to the ring
set cb_y1 [lindex $cb_row 0 3]
rect m3 0.29 $cap_y $left_x $cb_y1
stack 0.35 [expr {$cap_y + 0.5}] 0.85 [expr {$cb_y1 - 0.5}] m1 m3
set cbyp_y1 [lindex $cbyp_row 0 3]
rect m3 0.29 $cbyp_y $left_x $cbyp_y1
stack 0.35 [expr {$cbyp_y + 0.5}] 0.85 [expr {$cbyp_y1 - 0.5}] m1 m3
set cr_x1 [lindex $cr_bottom end 2]
set cr_y1 [lindex $cr_bottom 0 3]
rect m3 $cr_x1 $cap_y [expr {$width - 0.29}] $cr_y1
stack [expr {$width - 0.85}] [expr {$cap_y + 0.5}] [expr {$width - 0.35}] [expr {$cr_y1 - 0.5}] m1 m3
set cr_top_x1 [lindex $cr_top end 2]
set cr_top_y1 [lindex $cr_top 0 3]
rect m3 $tank_x $cr_top_y1 $cr_top_x1 [expr {$height - 0.29}]
stack [expr {$tank_x + 0.5}] [expr {$height - 0.85}] [expr {$cr_top_x1 - 0.5}] [expr {$height - 0.35}] m1 m3

# s1 and d2 leads on metal 3, since a wide metal 2 lead would bring the finger stripes under the wide-metal spacing
set s1_x0 [expr {$m1_x + 18.0}]
set s1_x1 [expr {$m1_x + 43.9}]
rect m3 $s1_x0 0 $s1_x1 $s1_y1
stack [expr {$s1_x0 + 0.1}] [expr {$s1_y0 + 0.2}] [expr {$s1_x1 - 0.1}] [expr {$s1_y1 - 0.2}] m2 m3
set d2_x0 [expr {$m2_x + 12.0}]
set d2_x1 [expr {$m2_x + 32.0}]
rect m3 $d2_x0 $d2_y0 $d2_x1 $height
stack [expr {$d2_x0 + 0.1}] [expr {$d2_y0 + 0.2}] [expr {$d2_x1 - 0.1}] [expr {$d2_y1 - 0.2}] m2 m3

# ports, in the schematic's order, each on the edge toward what it meets
set in_centre [expr {([lindex $cin_row 1 0] + [lindex $cin_row 1 2]) / 2.0}]
rect m3 [expr {$in_centre - 3.0}] 0 [expr {$in_centre + 3.0}] [expr {$cin_y + 0.5}]
pin IN 1 metal3 [expr {$in_centre - 3.0}] 0 [expr {$in_centre + 3.0}] 0.3 s input signal
pin S1 2 metal3 $s1_x0 0 $s1_x1 0.3 s inout signal
pin X 3 metal2 [expr {$width - 0.3}] $x_bar_y0 $width $x_bar_y1 e inout signal
pin T 4 metal4 [expr {$width - 0.3}] $t_y0 $width $t_y1 e inout signal
pin D2 5 metal3 $d2_x0 [expr {$height - 0.3}] $d2_x1 $height n output signal
pin CASB 6 metal2 [expr {$rdeq_x + 0.44}] [expr {$height - 0.3}] [expr {$rdeq_x + $rdeq_w - 0.44}] $height n input signal
pin IREF 7 metal3 0 $iref_y0 0.3 $iref_y1 w input signal
pin ENB 8 metal2 $enb_x0 [expr {$height - 0.3}] $enb_x1 $height n input signal
pin HOLD 9 metal2 $hold_x0 [expr {$height - 0.3}] $hold_x1 $height n input signal
pin VSS 10 metal1 0.2 [expr {$cap_y + 2.0}] 1.0 [expr {$cap_y + 6.0}] w inout ground

select top cell
gds write build/layout/lna_core.gds
lef write build/layout/lna_core.lef -hide
quit -noprompt
