# NMOS differential pair test cell

source [file join [file dirname [info script]] .. lib diffpair.tcl]
source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw the pair
set pair [grove::diffpair n 2 1 2 2]
set outline [grove::outline $pair]

# Ring the pair
set rings [grove::ringed_cell tc_diffpair $pair p]
lassign [lindex $rings end] left bottom right top

# Bring the gates and drains out at the top
lassign [dict get $outline diff] x1 y1 x2 y2
set step [grove::units 1.0]
foreach net {ga gb da db} x [list [expr {$x1 + $step}] [expr {$x1 + 2 * $step}] \
        [expr {$x2 - 2 * $step}] [expr {$x2 - $step}]] {
    lassign [dict get $outline buses $net] b1 b2
    grove::exit_pin $net $x [expr {($b1 + $b2) / 2}] $top
}

# Bring the source out at the bottom
lassign [dict get $outline rail] r1 r2
grove::exit_pin s [expr {($x1 + $x2) / 2}] [expr {($r1 + $r2) / 2}] $bottom

grove::write_views tc_diffpair
