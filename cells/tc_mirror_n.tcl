# NMOS mirror test cell, the load mirror's pattern in small

source [file join [file dirname [info script]] .. lib mirror.tcl]
source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw the mirror with the load mirror's bus order, the reference nearest the devices and out1 outermost behind a vss shield
set mirror [grove::mirror n 4 8 1 {5 20 4 2} 3 {ref out2 out3 vss out1}]
set outline [grove::outline $mirror]

# Ring the mirror
set rings [grove::ringed_cell tc_mirror_n $mirror p]
lassign [lindex $rings end] left bottom right top

# Tie the rail to the ring
grove::tie_rail $mirror [grove::rule ring_clearance]

# Bring the nets up from their risers
foreach net {ref out1 out2 out3} {
    lassign [dict get $outline risers $net] x low high
    grove::exit_pin $net $x $high $top
}

grove::write_views tc_mirror_n
