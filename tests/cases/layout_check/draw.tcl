# Small layouts for the layout check

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
foreach library [lsort [glob [file join $root lib *.tcl]]] {
    source $library
}
set variant $::env(LAYOUT_VARIANT)
set out $::env(LAYOUT_OUT)

# Draw an input PMOS and a mirror of one row
set input [grove::transistor p 1 0.5 2 1]
set mirror [grove::mirror n 1 1 2 {1 2} 1]
grove::new_cell draft

# Ring the input in a well on vdd inside a ring on vss
grove::place $input 0 0
set clearance [grove::rule ring_clearance]
set well [grove::ring_around n [grove::outline_box $input] 1 1 $clearance]
set outer [grove::ring_around p $well 1 1 [grove::rule well_ring_gap]]
grove::tie_rail $input $clearance
set band [grove::ring_band 1]
lassign $well w1 w2 w3 w4
lassign $outer o1 o2 o3 o4
grove::pin vdd metal1 $w1 $w2 [expr {$w1 + $band}] [expr {$w2 + $band}]
grove::pin vss metal1 $o1 $o2 [expr {$o1 + $band}] [expr {$o2 + $band}]

# Label the input's gate bus
set outline [grove::outline $input]
lassign [dict get $outline buses g] g1 g2
set gate [expr {$variant eq "input_other_net" ? "inp" : "in"}]
grove::pin $gate metal1 [dict get $outline left] $g1 [expr {[dict get $outline left] + 20}] $g2

# Place the mirror beside the rings and label its gate bus and rail
set shift [expr {$o3 + [grove::units 3.0]}]
grove::place $mirror $shift 0
set mirror_outline [grove::outline $mirror]
lassign [dict get $mirror_outline buses ref] r1 r2
set left [expr {[dict get $mirror_outline left] + $shift}]
grove::pin ibias metal1 $left $r1 [expr {$left + 20}] $r2
lassign [dict get $mirror_outline rail] r1 r2
grove::pin vss metal1 $left $r1 [expr {$left + 20}] $r2

# Flatten the draft into csa, so that cuts and erasures reach the primitives' paint
select top cell
flatten csa
load csa

# Cut a ring by one grid step on one side
set middle [expr {($w2 + $w4) / 2}]
switch -- $variant {
    n_cut_left {
        box values [expr {$w1 - 10}]i ${middle}i [expr {$w1 + $band + 10}]i [expr {$middle + 1}]i
        erase *
    }
    n_cut_right {
        box values [expr {$w3 - $band - 10}]i ${middle}i [expr {$w3 + 10}]i [expr {$middle + 1}]i
        erase *
    }
    p_cut_left {
        box values [expr {$o1 - 10}]i ${middle}i [expr {$o1 + $band + 10}]i [expr {$middle + 1}]i
        erase *
    }
}

# Leave out one end dummy of the mirror row by erasing its gate
lassign [dict get $mirror_outline diff] d1 d2 d3 d4
set strip [grove::rule strip]
set length [grove::units 1]
switch -- $variant {
    no_left_dummy {
        box values [expr {$shift + $d1 + $strip}]i [expr {$d2 - 100}]i [expr {$shift + $d1 + $strip + $length}]i [expr {$d4 + 100}]i
        erase poly
    }
    no_right_dummy {
        box values [expr {$shift + $d3 - $strip - $length}]i [expr {$d2 - 100}]i [expr {$shift + $d3 - $strip}]i [expr {$d4 + 100}]i
        erase poly
    }
    dummy_wrong_net {
        # Cut the left dummy's gate from the rail under the row and name it apart
        set rail_top [dict get [grove::row_levels 1 {ref out}] rail_top]
        set foot [expr {$rail_top + [grove::rule poly_space]}]
        set x1 [expr {$shift + $d1 + $strip}]
        set x2 [expr {$x1 + $length}]
        box values ${x1}i [expr {$rail_top + 2}]i ${x2}i [expr {$foot - 2}]i
        erase locali
        box values [expr {$x1 + 10}]i [expr {$d2 + 10}]i [expr {$x1 + 20}]i [expr {$d2 + 20}]i
        label other FreeSans 0.1um 0 0 0 c poly
    }
}

# Write the GDS
select top cell
gds write [file join $out csa.gds]
puts "draw: wrote $variant"
quit -noprompt
