# PMOS cascode pair test cell, input stage kind

source [file join [file dirname [info script]] .. lib cascode.tcl]
source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw the pair
set pair [grove::cascode p 5 0.5 4 2 1.5]
set outline [grove::outline $pair]

# Ring the pair in its well, then ring the well
set rings [grove::ringed_cell tc_cascode $pair {n p}]
set well_ring [lindex $rings 0]
lassign [lindex $rings end] left bottom right top
set band [grove::ring_band 1]

# Tie the source rail to the well ring
grove::tie_rail $pair [grove::rule ring_clearance]

# Bring the gates, middle and drain out at the bottom
lassign [dict get $outline diff] x1 y1 x2 y2
set step [grove::units 1.0]
foreach net {g gc m d} x [list [expr {$x1 + $step}] [expr {$x1 + 2 * $step}] \
        [expr {$x2 - 2 * $step}] [expr {$x2 - $step}]] {
    lassign [dict get $outline buses $net] b1 b2
    grove::exit_pin $net $x [expr {($b1 + $b2) / 2}] $bottom
}
lassign $well_ring w1 w2 w3 w4
grove::exit_pin vdd [expr {($x1 + $x2) / 2}] [expr {$w4 - $band / 2}] $top

grove::write_views tc_cascode
