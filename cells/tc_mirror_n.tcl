# NMOS mirror test cell, 1 to 4

source [file join [file dirname [info script]] .. lib mirror.tcl]
source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw the mirror
set mirror [grove::mirror n 2 2 2 4]
set outline [grove::outline $mirror]

# Ring the mirror
set rings [grove::ringed_cell tc_mirror_n $mirror p]
lassign [lindex $rings end] left bottom right top

# Tie the rail to the ring
grove::tie_rail $mirror [grove::rule ring_clearance]

# Bring the outputs out
lassign [dict get $outline diff] x1 y1 x2 y2
set step [grove::units 1.0]
foreach net {ref out} x [list [expr {$x1 + $step}] [expr {$x2 - $step}]] {
    lassign [dict get $outline buses $net] b1 b2
    grove::exit_pin $net $x [expr {($b1 + $b2) / 2}] $top
}

grove::write_views tc_mirror_n
