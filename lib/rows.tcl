# Stacked rows

source [file join [file dirname [info script]] tech.tcl]

# Place the next row of a stack
# Lift it onto this row's rail, or clear of this row's buses, and return its base and the way it faces.

proc grove::next_row {base facing levels} {
    if {$facing > 0} {
        set gap [expr {[grove::rule metal_pitch] - [grove::rule metal_width]}]
        set base [expr {$base + 2 * [dict get $levels top] + $gap}]
    } else {
        set base [expr {$base - [dict get $levels rail_bottom] - [dict get $levels rail_top]}]
    }
    return [list $base [expr {-$facing}]]
}

# Join each net across the rows on a met2 riser
# Put the risers right of the rows in the order of the nets, and return each as {x low high}.
# The rail's riser also takes a bus on the rail's net, a shield, where a row has one.

proc grove::row_risers {outlines nets rail right} {
    set pitch [grove::rule metal_pitch]
    set half [expr {[grove::rule via] / 2}]
    set risers {}
    foreach net $nets index [lsearch -all $nets *] {
        set x [expr {$right + $index * $pitch + $pitch / 2}]
        set low {}
        set high {}
        foreach row_outline $outlines {
            set spans {}
            if {$net eq $rail} {
                lappend spans [dict get $row_outline rail]
            }
            if {[dict exists $row_outline buses $net]} {
                lappend spans [dict get $row_outline buses $net]
            }
            foreach span $spans {
                lassign $span y1 y2
                grove::paint metal1 $right $y1 [expr {$right + [llength $nets] * $pitch}] $y2
                set y [expr {($y1 + $y2) / 2}]
                grove::via1 $x $y
                set low [expr {$low eq "" ? $y : min($low, $y)}]
                set high [expr {$high eq "" ? $y : max($high, $y)}]
            }
        }
        grove::paint metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
        dict set risers $net [list $x $low $high]
    }
    return $risers
}

# Find the extent of stacked rows and of their diffusion
# Return bottom, top and the diffusion's box.

proc grove::rows_extent {outlines} {
    set first [lindex $outlines 0]
    set bottom [dict get $first bottom]
    set top [dict get $first top]
    lassign [dict get $first diff] x1 y1 x2 y2
    foreach row_outline $outlines {
        set bottom [expr {min($bottom, [dict get $row_outline bottom])}]
        set top [expr {max($top, [dict get $row_outline top])}]
        lassign [dict get $row_outline diff] dx1 dy1 dx2 dy2
        set y1 [expr {min($y1, $dy1)}]
        set y2 [expr {max($y2, $dy2)}]
    }
    return [list $bottom $top $x1 $y1 $x2 $y2]
}
