# PMOS gate-capacitor test cell, bias bypass kind

source [file join [file dirname [info script]] .. lib gatecap.tcl]
source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw 8 fingers of 4/8 um in 2 rows, one unit of 4 fingers a row
set capacitor [grove::gatecap p 4 8 4 2 2]
set outline [grove::outline $capacitor]

# Ring the capacitor in a p-tap ring alone
# The row's taps tie the well to b under every rail, so an n-tap ring would only tie the same net again.
set rings [grove::ringed_cell tc_gatecap $capacitor p]
lassign [lindex $rings end] left bottom right top

# Bring g down and b up as vdd from their risers
lassign [dict get $outline risers g] x low high
grove::exit_pin g $x $low $bottom
lassign [dict get $outline risers b] x low high
grove::exit_pin vdd $x $high $top

grove::write_views tc_gatecap
