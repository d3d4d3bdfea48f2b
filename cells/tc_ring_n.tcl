# N-tap ring around a PMOS

source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw the device
set device [grove::fet_cell p 2 1 2]
set outline [grove::outline $device]

# Ring the device in its well, then ring the well
set rings [grove::ringed_cell tc_ring_n $device {n p}]
set well_ring [lindex $rings 0]
lassign [lindex $rings end] left bottom right top
set band [grove::ring_band 1]

# Bring the terminals out
lassign [dict get $outline diff] x1 y1 x2 y2
set step [grove::units 1.0]
foreach net {g d} x [list [expr {$x1 + $step}] [expr {$x2 - $step}]] {
    lassign [dict get $outline buses $net] b1 b2
    grove::exit_pin $net $x [expr {($b1 + $b2) / 2}] $bottom
}
lassign [dict get $outline rail] r1 r2
grove::exit_pin s [expr {$x1 + $step}] [expr {($r1 + $r2) / 2}] $top
lassign $well_ring w1 w2 w3 w4
grove::exit_pin vdd [expr {$x2 - $step}] [expr {$w4 - $band / 2}] $top

grove::write_views tc_ring_n
