proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    paint $layer
}

proc place {device name x y args} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

proc move_cell {name x y} {
    select cell $name
    move to [fmt $x]um [fmt $y]um
    set bounds [box values]
    select clear
    return $bounds
}

# cuts from one metal up to another over a box, with each metal 0.06 um past the cuts
proc stack {x0 y0 x1 y1 from to} {
    set metals {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set level $first} {$level < $last} {incr level} {
        foreach metal [list [lindex $metals $level] [lindex $metals [expr {$level + 1}]]] {
            rect $metal [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
        }
        rect [lindex $cuts $level] $x0 $y0 $x1 $y1
    }
}

proc pin {name index layer x0 y0 x1 y1 side class use} {
    box [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    label $name $side $layer
    port make $index
    port class $class
    port use $use
}
