# PMOS mirror test cell, two outputs in two rows

source [file join [file dirname [info script]] .. lib mirror.tcl]
source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw the mirror
set mirror [grove::mirror p 2 2 2 {2 4 2} 2]
set outline [grove::outline $mirror]

# Ring the mirror in its well, then ring the well
set rings [grove::ringed_cell tc_mirror_p $mirror {n p}]
set well_ring [lindex $rings 0]
lassign [lindex $rings end] left bottom right top
set band [grove::ring_band 1]

# Tie the rail to the well ring
grove::tie_rail $mirror [grove::rule ring_clearance]

# Bring the nets down from their risers
foreach net {ref out1 out2} {
    lassign [dict get $outline risers $net] x low high
    grove::exit_pin $net $x $low $bottom
}
lassign [dict get $outline diff] x1 y1 x2 y2
lassign $well_ring w1 w2 w3 w4
grove::exit_pin vdd [expr {($x1 + $x2) / 2}] [expr {$w4 - $band / 2}] $top

grove::write_views tc_mirror_p
