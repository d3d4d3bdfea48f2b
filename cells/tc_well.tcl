# Two PMOS wells on their own nets

source [file join [file dirname [info script]] .. lib transistor.tcl]
source [file join [file dirname [info script]] .. lib guardring.tcl]

# Draw the level shift's device size
set device [grove::transistor p 4 1 4 1]
set outline [grove::outline $device]
lassign [grove::outline_box $device] x1 y1 x2 y2
set clearance [grove::rule ring_clearance]

# Ring device a in a well on vdd
grove::new_cell tc_well
grove::place $device 0 0
set ring_a [grove::ring_around {n vdd} [list $x1 $y1 $x2 $y2] 1 1 $clearance]

# Ring device b in a well on sb, the wells at the HV well spacing
set shift [expr {[lindex $ring_a 2] - [lindex $ring_a 0] + [grove::well_ring_space]}]
grove::place $device $shift 0
set ring_b [grove::ring_around {n sb} [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2] 1 1 $clearance]

# Ring both wells in the substrate ring
set box [list [lindex $ring_a 0] [lindex $ring_a 1] [lindex $ring_b 2] [lindex $ring_b 3]]
lassign [grove::ring_around p $box 1 1 [grove::rule well_ring_gap]] left bottom right top
grove::substrate_pin [list $left $bottom $right $top]

# Tie each body rail to its well ring, and b's source to its ring too
grove::tie_rail $device $clearance
grove::tie_rail $device $clearance $shift
grove::tie_bus $device s $clearance $shift

# Bring the terminals of both devices out at the bottom
lassign [dict get $outline diff] d1 d2 d3 d4
set step [grove::units 1.0]
foreach suffix {a b} offset [list 0 $shift] {
    foreach net {g s d} x [list [expr {$d1 + $step}] [expr {($d1 + $d3) / 2}] [expr {$d3 - $step}]] {
        lassign [dict get $outline buses $net] b1 b2
        grove::exit_pin $net$suffix [expr {$x + $offset}] [expr {($b1 + $b2) / 2}] $bottom
    }
}

# Bring the vdd well out at the top
set band [grove::ring_band 1]
grove::exit_pin vdd [expr {($d1 + $d3) / 2}] [expr {[lindex $ring_a 3] - $band / 2}] $top

grove::write_views tc_well
