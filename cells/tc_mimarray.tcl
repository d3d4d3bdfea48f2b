# MIM array test cell, two units

source [file join [file dirname [info script]] .. lib mimarray.tcl]
source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw the array
set array [grove::mimarray 2.4 2.4 2 1]
set outline [grove::outline $array]

# Ring the array
set rings [grove::ringed_cell tc_mimarray $array p]
lassign [lindex $rings end] left bottom right top

# Bring the top plates out over the ring on metal4
lassign [dict get $outline exit] x1 x2
set width [expr {$x2 - $x1}]
grove::paint metal4 $x1 [dict get $outline top] $x2 $top
grove::pin top metal4 $x1 [expr {$top - $width}] $x2 $top

# Bring the bottom plates out over the ring on metal3
lassign [dict get $outline rail] x1 x2
set width [expr {$x2 - $x1}]
grove::paint metal3 $x1 $bottom $x2 [dict get $outline bottom]
grove::pin bottom metal3 $x1 $bottom $x2 [expr {$bottom + $width}]

grove::write_views tc_mimarray
