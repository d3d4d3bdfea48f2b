# NMOS mirror test cell, 1 to 4

source [file join [file dirname [info script]] .. lib mirror.tcl]
source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw the mirror
set mirror [grove::mirror n 2 2 2 4]
set outline [grove::outline $mirror]

# Ring the mirror
grove::new_cell tc_mirror_n
grove::place $mirror 0 0
set clearance [grove::rule ring_clearance]
lassign [grove::ring_around p [grove::outline_box $mirror] 1 1 $clearance] left bottom right top
set band [grove::ring_band 1]

# Tie the rail to the ring
grove::tie_rail $mirror $clearance

# Bring the outputs out
lassign [dict get $outline diff] x1 y1 x2 y2
set step [grove::units 1.0]
foreach net {ref out} x [list [expr {$x1 + $step}] [expr {$x2 - $step}]] {
    lassign [dict get $outline buses $net] b1 b2
    grove::exit_pin $net $x [expr {($b1 + $b2) / 2}] $top
}
grove::pin vss metal1 $left $bottom [expr {$left + $band}] [expr {$bottom + $band}]

grove::write_views tc_mirror_n
