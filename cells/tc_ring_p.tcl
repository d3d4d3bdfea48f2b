# P-tap ring around an NMOS

source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw the device
set device [grove::fet_cell n 2 1 2]
set outline [grove::outline $device]

# Ring the device
set rings [grove::ringed_cell tc_ring_p $device p]
lassign [lindex $rings end] left bottom right top

# Bring the terminals out
lassign [dict get $outline diff] x1 y1 x2 y2
set step [grove::units 1.0]
foreach net {g d} x [list [expr {$x1 + $step}] [expr {$x2 - $step}]] {
    lassign [dict get $outline buses $net] b1 b2
    grove::exit_pin $net $x [expr {($b1 + $b2) / 2}] $top
}
lassign [dict get $outline rail] r1 r2
grove::exit_pin s [expr {($x1 + $x2) / 2}] [expr {($r1 + $r2) / 2}] $bottom

grove::write_views tc_ring_p
