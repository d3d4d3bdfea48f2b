# PMOS transistor test cell, feedback device kind

source [file join [file dirname [info script]] .. lib transistor.tcl]
source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw the transistor with its gate bus between source and drain, as Mf takes it
set device [grove::transistor p 0.42 4 1 1 {s g d}]
set outline [grove::outline $device]

# Ring the transistor in its well, then ring the well
set rings [grove::ringed_cell tc_transistor $device {n p}]
set well_ring [lindex $rings 0]
lassign [lindex $rings end] left bottom right top
set band [grove::ring_band 1]

# Tie the body rail to the well ring
grove::tie_rail $device [grove::rule ring_clearance]

# Bring the terminals out at the bottom
lassign [dict get $outline diff] x1 y1 x2 y2
set step [grove::units 1.0]
foreach net {g s d} x [list [expr {$x1 + $step}] [expr {($x1 + $x2) / 2}] [expr {$x2 - $step}]] {
    lassign [dict get $outline buses $net] b1 b2
    grove::exit_pin $net $x [expr {($b1 + $b2) / 2}] $bottom
}
lassign $well_ring w1 w2 w3 w4
grove::exit_pin vdd [expr {($x1 + $x2) / 2}] [expr {$w4 - $band / 2}] $top

grove::write_views tc_transistor
