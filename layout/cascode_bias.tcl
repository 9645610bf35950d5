# sizes, from the schematic
set byp_side 29
set cen_side 16
set cenb_side 22
set chold_side 22
set ren_l 21
set rtop_l 3.4
set rbot_l 76

# floorplan rules
set cap_gap 1.2
set row_gap 7.2
set ring_w 1.2
set margin 1.8
set casb_w 6.0
set casb_bar_w 5.0
set tab_w 10.0

source layout/procs.tcl

# a row of mim units with their bottom plates joined on metal 3, giving the bounds of each
proc cap_row {prefix first count side x y} {
    global cap_gap
    set row {}
    for {set index $first} {$index < $first + $count} {incr index} {
        set bounds [place sky130_fd_pr__cap_mim_m3_1 $prefix$index $x $y w $side l $side]
        if {[llength $row] > 0} {
            rect m3 [lindex $row end 2] $y [lindex $bounds 0] [lindex $bounds 3]
        }
        lappend row $bounds
        set x [expr {[lindex $bounds 2] + $cap_gap}]
    }
    return $row
}

# a metal 4 tab from the top plate of the unit at bounds, centred at x, out to y
proc plate_tab {bounds side x y width} {
    set y0 [expr {[lindex $bounds 1] + 0.395}]
    set y1 [expr {$y0 + $side - 0.39}]
    set x0 [expr {$x - $width / 2.0}]
    set x1 [expr {$x + $width / 2.0}]
    if {$y > $y1} {
        rect m4 $x0 [expr {$y1 - 0.5}] $x1 $y
    } else {
        rect m4 $x0 $y $x1 [expr {$y0 + 0.5}]
    }
}

# diffusion edges and gate pad reach of a transistor
# a pfet's own ring moves its diffusion 0.425 um right and 0.39 um up, and its gate pads stand further off
proc mos {device name x y w nf} {
    if {[string match *pfet* $device]} {
        place $device $name $x $y w $w l 0.15 nf $nf guard 1
        set left [expr {$x + 0.425}]
        set bottom [expr {$y + 0.83}]
        set reach 0.435
    } else {
        place $device $name $x $y w $w l 0.15 nf $nf guard 0
        set left $x
        set bottom [expr {$y + 0.44}]
        set reach 0.39
    }
    return [list $left $bottom [expr {$bottom + $w}] $reach]
}

# one source or drain, out on a metal 2 stripe to a strap below or above, via 1 on the half toward it
proc column {device index strap_y half} {
    lassign $device left bottom top
    set x [expr {$left + 0.48 * $index}]
    set middle [expr {($bottom + $top) / 2.0}]
    if {$half eq "lower"} {
        set via_y0 [expr {$bottom + 0.06}]
        set via_y1 [expr {$middle - 0.1}]
        set stripe_y0 $strap_y
        set stripe_y1 [expr {$via_y1 + 0.06}]
    } else {
        set via_y0 [expr {$middle + 0.1}]
        set via_y1 [expr {$top - 0.06}]
        set stripe_y0 [expr {$via_y0 - 0.06}]
        set stripe_y1 $strap_y
    }
    rect m1 [expr {$x + 0.015}] [expr {$via_y0 - 0.06}] [expr {$x + 0.275}] [expr {$via_y1 + 0.06}]
    rect via1 [expr {$x + 0.015}] $via_y0 [expr {$x + 0.275}] $via_y1
    rect m2 [expr {$x + 0.015}] $stripe_y0 [expr {$x + 0.275}] $stripe_y1
    return [list [expr {$x + 0.015}] [expr {$x + 0.275}]]
}

# gate bars along both ends of the fingers, joined on metal 1 beside the row, giving the join
# the generator contacts even fingers below the row and odd ones above it
proc gate {device nf side} {
    lassign $device left bottom top reach
    if {$side eq "left"} {
        set join_x0 [expr {$left - 0.40}]
    } else {
        set join_x0 [expr {$left + 0.48 * $nf + 0.43}]
    }
    set join_x1 [expr {$join_x0 + 0.26}]
    set low_y0 [expr {$bottom - $reach}]
    set low_y1 [expr {$low_y0 + 0.23}]
    set high_y1 [expr {$top + $reach}]
    set high_y0 [expr {$high_y1 - 0.23}]
    set pads_x0 [expr {$left + 0.24}]
    set last_low [expr {$left + 0.24 + 0.48 * (($nf - 1) / 2 * 2) + 0.29}]
    rect m1 [expr {min($join_x0, $pads_x0)}] $low_y0 [expr {max($join_x1, $last_low)}] $low_y1
    if {$nf > 1} {
        set first_high [expr {$left + 0.72}]
        set last_high [expr {$left + 0.24 + 0.48 * (($nf - 2) / 2 * 2 + 1) + 0.29}]
        rect m1 [expr {min($join_x0, $first_high)}] $high_y0 [expr {max($join_x1, $last_high)}] $high_y1
    }
    rect m1 $join_x0 $low_y0 $join_x1 $high_y1
    return [list $join_x0 $low_y0 $join_x1 $high_y1]
}

# a pfet's n-tap ring tied to its outer sources
proc well_tie {x nf y} {
    rect locali $x $y [expr {$x + 0.6}] [expr {$y + 0.4}]
    rect locali [expr {$x + 0.48 * $nf + 0.5}] $y [expr {$x + 0.48 * $nf + 1.1}] [expr {$y + 0.4}]
}

load cascode_bias
units microns
drc off
snap internal

# floorplan
set cap_x $margin
set cap_pitch [expr {$byp_side + 1.86 + $cap_gap}]
set row1_y 4.5
set row2_y [expr {$row1_y + $byp_side + 0.4 + $row_gap}]
set bar_y0 [expr {$row1_y + $byp_side + 0.4 + ($row_gap - $casb_bar_w) / 2.0}]
set bar_y1 [expr {$bar_y0 + $casb_bar_w}]
set caps_x1 [expr {$cap_x + 3 * $cap_pitch - $cap_gap}]
set drop_x0 [expr {$caps_x1 + 1.0}]
set drop_x1 [expr {$drop_x0 + $casb_w}]
set column_x [expr {$drop_x1 + 1.5}]
set chold_y 19.4
set cenb_y [expr {$chold_y + $chold_side + 3.6}]
set cen_y [expr {$cenb_y + $cenb_side + 2.5}]
set width [expr {$column_x + $cenb_side + 1.86 + 1.5 + $ring_w}]
# the enable resistor runs past the top of its capacitor and sets the height
set height [expr {$cen_y + $ren_l + 8.72}]

# bypass, two rows of three either side of the casb bar
# the bar and the drop to the pin are wide because they carry the bypass current of the cascode gate loop
set row1 [cap_row cbyp 1 3 $byp_side $cap_x $row1_y]
set row2 [cap_row cbyp 4 3 $byp_side $cap_x $row2_y]
foreach bounds $row1 {
    plate_tab $bounds $byp_side [expr {[lindex $bounds 0] + $byp_side / 2.0}] [expr {$bar_y0 + 0.1}] $tab_w
}
foreach bounds $row2 {
    plate_tab $bounds $byp_side [expr {[lindex $bounds 0] + $byp_side / 2.0}] [expr {$bar_y1 - 0.1}] $tab_w
}
rect m4 [expr {$cap_x + 0.4}] $bar_y0 $drop_x1 $bar_y1
rect m4 $drop_x0 0 $drop_x1 $bar_y1

# lower divider resistor under the first row, its casb end at the drop
set rbot_bounds [place sky130_fd_pr__res_high_po_0p69 rbot 0 0 l $rbot_l guard 0]
select cell rbot
clockwise 90
select clear
set rbot_length [expr {[lindex $rbot_bounds 3] - [lindex $rbot_bounds 1]}]
set rbot_y 2.4
set rbot_x [expr {$caps_x1 + 0.5 - $rbot_length}]
move_cell rbot $rbot_x $rbot_y
set rbot_x1 [expr {$rbot_x + $rbot_length}]
stack [expr {$rbot_x1 - 1.9}] [expr {$rbot_y + 0.12}] [expr {$rbot_x1 - 0.3}] [expr {$rbot_y + 0.57}] m1 m4
rect m4 [expr {$rbot_x1 - 1.96}] [expr {$rbot_y + 0.06}] $drop_x1 [expr {$rbot_y + 0.63}]
rect m1 [expr {$rbot_x + 0.1}] 0.5 [expr {$rbot_x + 1.9}] [expr {$rbot_y + 0.6}]

# transistor row
set pfet_y 3.2
set nfet_y 3.6
set scasb [mos sky130_fd_pr__nfet_01v8 scasb [expr {$column_x + 0.5}] $nfet_y 2 2]
set rtop_x [expr {$column_x + 3.0}]
place sky130_fd_pr__res_high_po_0p69 rtop $rtop_x 3.0 l $rtop_l guard 0
set sdiv_x [expr {$rtop_x + 2.3}]
set sdiv [mos sky130_fd_pr__pfet_01v8 sdiv $sdiv_x $pfet_y 5 4]
set invp_x [expr {$sdiv_x + 5.1}]
set invp [mos sky130_fd_pr__pfet_01v8 invp $invp_x $pfet_y 4 2]
set invn_x [expr {$invp_x + 3.6}]
set invn [mos sky130_fd_pr__nfet_01v8 invn $invn_x $nfet_y 2 1]
well_tie $sdiv_x 4 [expr {$pfet_y + 3.0}]
well_tie $invp_x 2 [expr {$pfet_y + 3.0}]

# straps below and above the row
set low_y0 1.75
set low_y1 2.25
set vdd_y0 10.5
set vdd_y1 11.0
set band_y0 8.8
set band_y1 10.2
foreach index {0 2} {
    lassign [column $scasb $index 0.29 lower] x0 x1
    stack $x0 0.35 $x1 0.85 m1 m2
}
lassign [column $invn 1 0.29 lower] x0 x1
stack $x0 0.35 $x1 0.85 m1 m2
foreach index {0 2 4} {
    column $sdiv $index $vdd_y1 upper
}
foreach index {1 3} {
    column $sdiv $index $low_y0 lower
}
foreach index {0 2} {
    column $invp $index $vdd_y1 upper
}
lassign [column $invp 1 $low_y0 lower] enb_x0
lassign [column $invn 0 $low_y0 lower] - enb_x1
lassign [column $scasb 1 $band_y1 upper] casb_x0

# sdiv drains to the upper resistor
set sdiv_left [lindex $sdiv 0]
rect m2 [expr {$rtop_x + 0.04}] $low_y0 [expr {$sdiv_left + 1.44 + 0.275}] $low_y1
stack [expr {$rtop_x + 0.1}] 3.3 [expr {$rtop_x + 0.59}] 3.8 m1 m2
rect m2 [expr {$rtop_x + 0.04}] $low_y0 [expr {$rtop_x + 0.65}] 3.86

# vdd strap over the pfets, out to the right edge on metal 3
set vdd_x1 [expr {$invn_x + 1.5}]
rect m2 [expr {$sdiv_left + 0.015}] $vdd_y0 $vdd_x1 $vdd_y1
stack [expr {$vdd_x1 - 0.5}] [expr {$vdd_y0 + 0.06}] [expr {$vdd_x1 - 0.06}] [expr {$vdd_y1 - 0.06}] m2 m3
set vdd_m3_y0 [expr {$vdd_y0 - 0.1}]
set vdd_m3_y1 [expr {$vdd_y1 + 0.4}]
rect m3 [expr {$vdd_x1 - 0.56}] $vdd_m3_y0 $width $vdd_m3_y1

# switch drain and upper resistor to the casb drop
rect m3 [expr {$drop_x0 + 0.44}] $band_y0 [expr {$rtop_x + 0.65}] $band_y1
stack [expr {$drop_x0 + 0.5}] [expr {$band_y0 + 0.1}] [expr {$drop_x1 - 0.5}] [expr {$band_y1 - 0.1}] m3 m4
stack [expr {$rtop_x + 0.1}] [expr {$band_y0 + 0.1}] [expr {$rtop_x + 0.59}] [expr {$band_y1 - 0.1}] m1 m3
stack $casb_x0 [expr {$band_y0 + 0.3}] [expr {$casb_x0 + 0.28}] [expr {$band_y1 - 0.3}] m2 m3

# enb from the inverter to its pin and up to the switch gates
rect m2 $enb_x0 $low_y0 $enb_x1 $low_y1
set enb_x [expr {$invp_x + 2.4}]
rect m2 $enb_x 0 [expr {$enb_x + 0.6}] $low_y1
set enb_y0 12.3
set enb_y1 13.3
rect m3 [expr {$enb_x - 0.1}] [expr {$low_y0 - 0.05}] [expr {$enb_x + 0.7}] $enb_y1
stack $enb_x [expr {$low_y0 + 0.06}] [expr {$enb_x + 0.6}] [expr {$low_y1 - 0.06}] m2 m3
set scasb_gate [gate $scasb 2 left]
set sdiv_gate [gate $sdiv 4 left]
rect m3 [expr {[lindex $scasb_gate 0] - 0.06}] $enb_y0 [expr {$enb_x + 0.7}] $enb_y1
foreach join [list $scasb_gate $sdiv_gate] {
    lassign $join x0 - x1 y1
    rect m1 $x0 [expr {$y1 - 0.32}] $x1 [expr {$y1 + 0.06}]
    rect via1 $x0 [expr {$y1 - 0.26}] $x1 $y1
    rect m2 $x0 [expr {$y1 - 0.32}] $x1 [expr {$enb_y0 + 0.5}]
    stack $x0 [expr {$enb_y0 + 0.2}] [expr {$x0 + 0.28}] [expr {$enb_y1 - 0.2}] m2 m3
}

# hold inverter above the row, its gates on a short lead from the casb drop
set holdn_x [expr {$column_x + 0.5}]
set holdp_x [expr {$holdn_x + 1.4}]
set holdp_y 14.2
set holdn_y [expr {$holdp_y + 0.345}]
set holdn [mos sky130_fd_pr__nfet_01v8 holdn $holdn_x $holdn_y 1 1]
set holdp [mos sky130_fd_pr__pfet_01v8 holdp $holdp_x $holdp_y 2 1]
rect locali $holdp_x [expr {$holdp_y + 1.6}] [expr {$holdp_x + 0.6}] [expr {$holdp_y + 2.0}]
set holdn_gate [gate $holdn 1 left]
set holdp_gate [gate $holdp 1 left]
foreach {join pad_x} [list $holdn_gate [expr {$holdn_x + 0.51}] $holdp_gate [expr {$holdp_x + 0.935}]] {
    lassign $join x0 - - y1
    rect m1 $x0 [expr {$y1 - 0.23}] $pad_x $y1
}
set lead_y0 [lindex $holdn_gate 1]
rect m1 [expr {$drop_x1 - 0.64}] $lead_y0 [lindex $holdp_gate 0] [expr {$lead_y0 + 0.23}]
stack [expr {$drop_x1 - 0.58}] [expr {$lead_y0 - 0.05}] [expr {$drop_x1 - 0.18}] [expr {$lead_y0 + 0.35}] m1 m4

# substrate tap for the hold nfet, tied to its source under the gate join
# the ring is more than 15 um away, beyond the latch-up limit
set tap_x [expr {$holdn_x - 1.3}]
set tap_y [expr {$holdn_y + 0.6}]
rect psd $tap_x $tap_y [expr {$tap_x + 0.6}] [expr {$tap_y + 0.8}]
rect psc [expr {$tap_x + 0.215}] [expr {$tap_y + 0.3}] [expr {$tap_x + 0.385}] [expr {$tap_y + 0.47}]
rect locali $tap_x [expr {$tap_y + 0.2}] [expr {$holdn_x + 0.2}] [expr {$tap_y + 0.6}]

# hold inverter supplies and output
set hold_strap_y0 17.6
set hold_strap_y1 18.0
lassign [column $holdn 0 $hold_strap_y1 upper] vss_x0
stack $vss_x0 [expr {$hold_strap_y0 - 0.3}] [expr {$vss_x0 + 0.28}] $hold_strap_y1 m2 m3
rect m3 [expr {$vss_x0 - 0.06}] $hold_strap_y0 [expr {$vss_x0 + 0.34}] [expr {$chold_y + 0.5}]
lassign [column $holdn 1 $hold_strap_y1 upper] hold_x0
column $holdp 1 $hold_strap_y1 upper
set hold_stack_x [expr {$holdp_x + 1.4}]
rect m2 $hold_x0 $hold_strap_y0 [expr {$hold_stack_x + 0.46}] $hold_strap_y1
stack $hold_stack_x $hold_strap_y0 [expr {$hold_stack_x + 0.4}] $hold_strap_y1 m2 m4
set supply_y0 13.6
set supply_y1 14.0
lassign [column $holdp 0 $supply_y0 lower] supply_x0
set sdiv_vdd_x [expr {$sdiv_left + 0.975}]
rect m2 $supply_x0 $supply_y0 [expr {$sdiv_vdd_x + 0.26}] $supply_y1
rect m2 $sdiv_vdd_x $vdd_y0 [expr {$sdiv_vdd_x + 0.26}] $supply_y1

# hold capacitor above the inverter, its plate down to the pin on metal 4
set chold_bounds [place sky130_fd_pr__cap_mim_m3_1 chold $column_x $chold_y w $chold_side l $chold_side]
set hold_pin_x [expr {$enb_x + 3.4}]
rect m4 [expr {$hold_stack_x - 0.06}] [expr {$hold_strap_y0 - 0.06}] [expr {$hold_pin_x + 0.6}] [expr {$hold_strap_y1 + 0.06}]
plate_tab $chold_bounds $chold_side [expr {$hold_pin_x + 0.3}] 1.4 0.6
stack [expr {$hold_pin_x + 0.06}] 1.46 [expr {$hold_pin_x + 0.54}] 1.94 m2 m4
rect m2 $hold_pin_x 0 [expr {$hold_pin_x + 0.6}] 2.0

# enb hold capacitor, reached by a riser from the enb bus under the hold capacitor
set cenb_bounds [place sky130_fd_pr__cap_mim_m3_1 cenb $column_x $cenb_y w $cenb_side l $cenb_side]
set riser_x [expr {$sdiv_x + 2.0}]
set riser_y0 [expr {[lindex $chold_bounds 3] + 1.36}]
set riser_y1 [expr {$cenb_y - 1.36}]
stack $riser_x [expr {$enb_y0 + 0.2}] [expr {$riser_x + 0.28}] [expr {$enb_y1 - 0.2}] m2 m3
rect m2 [expr {$riser_x - 0.06}] [expr {$enb_y0 + 0.14}] [expr {$riser_x + 0.34}] $riser_y1
stack $riser_x $riser_y0 [expr {$riser_x + 0.4}] $riser_y1 m2 m4
plate_tab $cenb_bounds $cenb_side [expr {$riser_x + 0.2}] $riser_y0 2.0

# enable filter
# the capacitor's plate leaves from below, since its bottom plate contact runs up the side toward the resistor
set cen_bounds [place sky130_fd_pr__cap_mim_m3_1 cen $column_x $cen_y w $cen_side l $cen_side]
set ren_x [expr {[lindex $cen_bounds 2] + 2.5}]
set ren_y [expr {$cen_y + 0.5}]
set ren_bounds [place sky130_fd_pr__res_high_po_0p69 ren $ren_x $ren_y l $ren_l guard 0]
set filter_y0 [expr {$cen_y - 1.3}]
set filter_y1 [expr {$cen_y - 0.3}]
set filter_x [expr {$column_x + $cen_side - 3.0}]
plate_tab $cen_bounds $cen_side $filter_x $filter_y0 3.0
rect m4 [expr {$filter_x - 1.5}] $filter_y0 [expr {$ren_x + 0.65}] $filter_y1
rect m4 [expr {$ren_x + 0.04}] $filter_y0 [expr {$ren_x + 0.65}] [expr {$ren_y + 1.66}]
stack [expr {$ren_x + 0.1}] [expr {$ren_y + 0.6}] [expr {$ren_x + 0.59}] [expr {$ren_y + 1.6}] m1 m4
set en_top [lindex $ren_bounds 3]
stack [expr {$ren_x + 0.1}] [expr {$en_top - 1.6}] [expr {$ren_x + 0.59}] [expr {$en_top - 0.6}] m1 m2
rect m2 [expr {$ren_x + 0.04}] [expr {$en_top - 1.66}] [expr {$ren_x + 0.65}] $height

# filtered enable down under the hold capacitor to the inverter gates
set invp_gate [gate $invp 2 right]
set filter_bus_y0 7.84
set filter_bus_y1 8.22
rect m2 [expr {$ren_x + 0.04}] $filter_bus_y0 [expr {$ren_x + 0.65}] [expr {$ren_y + 1.0}]
rect m2 [lindex $invp_gate 0] $filter_bus_y0 [expr {$ren_x + 0.65}] $filter_bus_y1
rect via1 [lindex $invp_gate 0] [expr {$filter_bus_y0 + 0.06}] [lindex $invp_gate 2] [expr {$filter_bus_y1 - 0.06}]
set invn_pad_x [expr {$invn_x + 0.22}]
rect m1 $invn_pad_x [expr {$nfet_y - 0.05}] [expr {$invn_pad_x + 0.29}] [expr {$nfet_y + 0.28}]
rect m1 $invn_pad_x [expr {$nfet_y + 2.6}] [expr {$invn_pad_x + 0.29}] $filter_bus_y1
stack $invn_pad_x [expr {$filter_bus_y0 + 0.06}] [expr {$invn_pad_x + 0.26}] [expr {$filter_bus_y1 - 0.06}] m1 m2

# substrate ring on vss
foreach {x0 y0 x1 y1} [list 0 0 $width $ring_w 0 [expr {$height - $ring_w}] $width $height \
        0 0 $ring_w $height [expr {$width - $ring_w}] 0 $width $height] {
    rect psd $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.27}] [expr {$y0 + 0.27}] [expr {$x1 - 0.27}] [expr {$y1 - 0.27}]
    rect psc [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}]
    rect mcon [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}]
    rect m1 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# bottom plates to the ring and to each other under the drop
set row1_x1 [lindex $row1 1 2]
rect m3 $cap_x 0.29 $row1_x1 $row1_y
stack [expr {$cap_x + 0.5}] 0.35 [expr {$row1_x1 - 0.5}] 0.85 m1 m3
set row2_y1 [lindex $row2 0 3]
rect m3 0.29 [expr {$row2_y + 1.0}] [expr {$cap_x + 1.0}] [expr {$row2_y1 - 1.0}]
stack 0.35 [expr {$row2_y + 1.5}] 0.85 [expr {$row2_y1 - 1.5}] m1 m3
rect m3 $caps_x1 [expr {$chold_y + 1.0}] $column_x [expr {$row1_y + $byp_side - 1.0}]
rect m3 $caps_x1 [expr {$cenb_y + 1.0}] $column_x [expr {$cenb_y + $cenb_side - 1.0}]
rect m3 $column_x [lindex $cenb_bounds 3] [expr {$column_x + 2.0}] [expr {$cen_y + 1.0}]

# ports, in the schematic's order
pin VDD 1 metal3 [expr {$width - 0.3}] $vdd_m3_y0 $width $vdd_m3_y1 e inout power
pin CASB 2 metal4 $drop_x0 0 $drop_x1 0.3 s output signal
pin EN 3 metal2 [expr {$ren_x + 0.04}] [expr {$height - 0.3}] [expr {$ren_x + 0.65}] $height n input signal
pin ENB 4 metal2 $enb_x 0 [expr {$enb_x + 0.6}] 0.3 s output signal
pin HOLD 5 metal2 $hold_pin_x 0 [expr {$hold_pin_x + 0.6}] 0.3 s output signal
pin VSS 6 metal1 [expr {$width - 1.0}] 20.0 [expr {$width - 0.2}] 30.0 e inout ground

select top cell
puts "cascode_bias: [fmt $width] x [fmt $height] um"
gds write build/layout/cascode_bias.gds
lef write build/layout/cascode_bias.lef -hide
quit -noprompt
