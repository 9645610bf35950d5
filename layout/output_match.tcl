# sizes, from the schematic
set rload_w 2
set rload_l 10
set cout_side 21

# rload carries the signal current only, a few mA, so its leads are as wide as its body
set lead_w 2.0

# floorplan rules
set margin 3.0
set ring_w 1.2
set implant 0.125
set cap_gap 3.0

source layout/procs.tcl

load output_match
units microns
drc off
snap internal

# rload upright at the left, cout to its right
set rload_x $margin
set rload_y $margin
set rload [place sky130_fd_pr__res_generic_po rload $rload_x $rload_y w $rload_w l $rload_l guard 0]
set rload_cy [expr {([lindex $rload 1] + [lindex $rload 3]) / 2.0}]
set head_x0 [expr {$rload_x + $rload_w / 2.0 - 0.95}]
set head_x1 [expr {$rload_x + $rload_w / 2.0 + 0.95}]
set low_head_y0 [expr {$rload_cy - 7.13}]
set low_head_y1 [expr {$rload_cy - 5.025}]
set high_head_y0 [expr {$rload_cy + 5.025}]
set high_head_y1 [expr {$rload_cy + 7.13}]

set cout_x [expr {[lindex $rload 2] + $cap_gap}]
set cout [place sky130_fd_pr__cap_mim_m3_1 cout $cout_x $margin w $cout_side l $cout_side]
set plate_x0 [expr {[lindex $cout 0] + 0.395}]
set plate_y0 [expr {[lindex $cout 1] + 0.395}]

set width [expr {[lindex $cout 2] + 1.7 + $ring_w}]
set height [expr {[lindex $cout 3] + 1.5 + $ring_w}]

# d2: low head of rload up to metal 4, down to the bottom edge and over to the top plate
stack [expr {$head_x0 + 0.1}] [expr {$low_head_y0 + 0.1}] [expr {$head_x1 - 0.1}] [expr {$low_head_y1 - 0.1}] m1 m4
set d2_x0 $rload_x
set d2_x1 [expr {$rload_x + $lead_w}]
rect m4 $d2_x0 0 $d2_x1 $low_head_y1
set link_y0 [expr {$plate_y0 + 0.2}]
rect m4 $d2_x0 $link_y0 [expr {$plate_x0 + 2.0}] [expr {$link_y0 + $lead_w}]

# vdd: high head of rload out to the top edge on metal 2
stack [expr {$head_x0 + 0.1}] [expr {$high_head_y0 + 0.1}] [expr {$head_x1 - 0.1}] [expr {$high_head_y1 - 0.1}] m1 m2
set vdd_x0 $rload_x
set vdd_x1 [expr {$rload_x + $lead_w}]
rect m2 $vdd_x0 $high_head_y0 $vdd_x1 $height

# rfout: bottom plate out to the right edge on metal 3
set rfout_y0 [expr {([lindex $cout 1] + [lindex $cout 3]) / 2.0 - $lead_w / 2.0}]
set rfout_y1 [expr {$rfout_y0 + $lead_w}]
rect m3 [expr {[lindex $cout 2] - 0.5}] $rfout_y0 $width $rfout_y1

# substrate ring on vss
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

# ports, in the schematic's order, each on the edge toward what it meets
pin VDD 1 metal2 $vdd_x0 [expr {$height - 0.3}] $vdd_x1 $height n inout power
pin D2 2 metal4 $d2_x0 0 $d2_x1 0.3 s inout signal
pin RFOUT 3 metal3 [expr {$width - 0.3}] $rfout_y0 $width $rfout_y1 e output signal
pin VSS 4 metal1 [expr {$implant + 0.2}] [expr {$height / 2.0 - 2.0}] [expr {$implant + 1.0}] [expr {$height / 2.0 + 2.0}] w inout ground

# abstract from the outer edge of the implant
box 0um 0um [fmt $width]um [fmt $height]um
units internal
property FIXED_BBOX [box values]
units microns

select top cell
gds write build/layout/output_match.gds
lef write build/layout/output_match.lef -hide
quit -noprompt
