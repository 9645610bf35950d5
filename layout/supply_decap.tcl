# sizes, from the schematic
set rdamp_w 60
set rdamp_l 1.65
set unit_count 44
set unit_side 30

# floorplan: seven columns, with two units and rdamp in the bottom row
set columns 7
set rows 7
set first_row_columns {5 6}

# floorplan rules
set ring_w 1.2
set implant 0.125
set margin 3.0
set cap_gap 1.2
set bar_gap 1.0
set bar_w 8.0
set spine_w 6.0
set tab_inset 2.0

source layout/procs.tcl

load supply_decap
units microns
drc off
snap internal

set unit_w [expr {$unit_side + 1.86}]
set unit_h [expr {$unit_side + 0.4}]
set pitch [expr {$unit_w + $cap_gap}]
set spine_x0 [expr {$ring_w + 1.2}]
set column_x0 [expr {$spine_x0 + $spine_w + 1.2}]
set column_x1 [expr {$column_x0 + ($columns - 1) * $pitch + $unit_w}]
set right_spine_x0 [expr {$column_x1 + 1.2}]
set width [expr {$right_spine_x0 + $spine_w + 1.2 + $ring_w}]

# rows in pairs about a shared mid bar, the top row alone under its own bar
set full_row {}
for {set column 0} {$column < $columns} {incr column} {
    lappend full_row $column
}
set placed 0
set bars {}
set y $margin
for {set row 0} {$row < $rows} {incr row} {
    set tab_up [expr {$row % 2 == 0}]
    if {$tab_up} {
        set bar_y0 [expr {$y + $unit_h + $bar_gap}]
        lappend bars $bar_y0
    }
    set row_columns [expr {$row == 0 ? $first_row_columns : $full_row}]
    foreach column $row_columns {
        incr placed
        set x [expr {$column_x0 + $column * $pitch}]
        place sky130_fd_pr__cap_mim_m3_1 c$placed $x $y w $unit_side l $unit_side
        set tab_x0 [expr {$x + 0.395 + $tab_inset}]
        set tab_x1 [expr {$x + 0.395 + $unit_side + 0.01 - $tab_inset}]
        if {$tab_up} {
            rect m4 $tab_x0 [expr {$y + $unit_h - 0.895}] $tab_x1 $bar_y0
        } else {
            rect m4 $tab_x0 [expr {$bar_y0 + $bar_w}] $tab_x1 [expr {$y + 0.895}]
        }
    }
    if {$tab_up} {
        set y [expr {$bar_y0 + $bar_w + $bar_gap}]
    } else {
        set y [expr {$y + $unit_h + $cap_gap}]
    }
}
if {$placed != $unit_count} {
    puts "error: $placed units placed of $unit_count, so no layout is written"
    quit -noprompt
}
set top_y [expr {[lindex $bars end] + $bar_w}]
set height [expr {$top_y + 1.2 + $ring_w}]
set first_bar_y0 [lindex $bars 0]

# mid bars, joined by a spine at each side
foreach bar_y0 $bars {
    rect m4 $spine_x0 $bar_y0 [expr {$right_spine_x0 + $spine_w}] [expr {$bar_y0 + $bar_w}]
}
foreach x0 [list $spine_x0 $right_spine_x0] {
    rect m4 $x0 $first_bar_y0 [expr {$x0 + $spine_w}] $top_y
}

# rdamp in the bottom row under the first bar, vdd head down and mid head up
set rdamp_x $column_x0
set rdamp_y [expr {$first_bar_y0 - 2.0 - 5.95}]
set rdamp [place sky130_fd_pr__res_generic_po rdamp $rdamp_x $rdamp_y w $rdamp_w l $rdamp_l guard 0]
set rdamp_cx [expr {([lindex $rdamp 0] + [lindex $rdamp 2]) / 2.0}]
set rdamp_cy [expr {([lindex $rdamp 1] + [lindex $rdamp 3]) / 2.0}]
set head_x0 [expr {$rdamp_cx - $rdamp_w / 2.0 + 0.12}]
set head_x1 [expr {$rdamp_cx + $rdamp_w / 2.0 - 0.12}]
stack $head_x0 [expr {$rdamp_cy + 0.98}] $head_x1 [expr {$rdamp_cy + 2.825}] m1 m4
rect m4 [expr {$head_x0 - 0.06}] [expr {$rdamp_cy + 0.92}] [expr {$head_x1 + 0.06}] $first_bar_y0
stack $head_x0 [expr {$rdamp_cy - 2.825}] $head_x1 [expr {$rdamp_cy - 0.98}] m1 m2
set vdd_x0 [expr {$head_x0 - 0.06}]
set vdd_x1 [expr {$head_x1 + 0.06}]
rect m2 $vdd_x0 0 $vdd_x1 [expr {$rdamp_cy - 0.92}]

# bottom plates in one sheet on metal 3, down to the bottom edge beside rdamp
set vss_x0 [expr {$column_x0 + 2 * $pitch}]
rect m3 $column_x0 $first_bar_y0 $column_x1 [expr {[lindex $bars end] - $bar_gap}]
rect m3 $vss_x0 0 $column_x1 $first_bar_y0

# substrate ring on vss, tied to the sheet along the bottom edge
# the ring stands in from the edge by the implant's overhang, so that the implant ends on the abstract's side
set inner_x [expr {$width - $implant}]
set inner_y [expr {$height - $implant}]
foreach {x0 y0 x1 y1} [list $implant $implant $inner_x [expr {$implant + $ring_w}] \
        $implant [expr {$inner_y - $ring_w}] $inner_x $inner_y \
        $implant $implant [expr {$implant + $ring_w}] $inner_y [expr {$inner_x - $ring_w}] $implant $inner_x $inner_y] {
    rect psd $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.27}] [expr {$y0 + 0.27}] [expr {$x1 - 0.27}] [expr {$y1 - 0.27}]
    rect psc [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}]
    rect mcon [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}]
    rect m1 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}
stack [expr {$vss_x0 + 0.5}] [expr {$implant + 0.35}] [expr {$column_x1 - 0.5}] [expr {$implant + 0.85}] m1 m3

# ports, in the schematic's order, both on the bottom edge toward the supply pads
pin VDD 1 metal2 $vdd_x0 0 $vdd_x1 0.3 s inout power
pin VSS 2 metal3 $vss_x0 0 [expr {$vss_x0 + $rdamp_w}] 0.3 s inout ground

# abstract from the outer edge of the implant
box 0um 0um [fmt $width]um [fmt $height]um
units internal
property FIXED_BBOX [box values]
units microns

select top cell
gds write build/layout/supply_decap.gds
lef write build/layout/supply_decap.lef -hide
quit -noprompt
