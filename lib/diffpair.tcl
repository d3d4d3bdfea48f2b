# Interdigitated differential pair

source [file join [file dirname [info script]] mirror.tcl]

# Order the slots of a pair

proc grove::pair_order {counts} {
    if {[llength $counts] != 2} {
        error "mult: give two unit counts, not '$counts'"
    }
    foreach count $counts {
        grove::count mult $count
    }
    lassign $counts first second

    # Share the unequal counts about one centroid as a mirror does
    if {$first != $second} {
        return [grove::mirror_order $counts]
    }

    # Repeat A B B A, in half units for an odd count
    set split [expr {$first % 2 ? 2 : 1}]
    set order {}
    for {set group 0} {$group < $first * $split / 2} {incr group} {
        lappend order 0 1 1 0
    }
    return [dict create split $split order $order]
}

# Give both devices one count or their own

proc grove::pair_counts {mult} {
    if {[llength $mult] == 1} {
        return [list $mult $mult]
    }
    return $mult
}

# Check the pair parameters

proc grove::diffpair_check {polarity W L fingers mult} {
    set device [grove::check_device $polarity $W $L $fingers]
    set plan [grove::pair_order [grove::pair_counts $mult]]
    if {$fingers % 2} {
        error "fingers: $fingers must be even, so each unit begins and ends on the shared source"
    }
    if {[dict get $plan split] == 2 && $fingers % 4} {
        error "fingers: $fingers must be a multiple of 4, because mult {$mult} needs half units"
    }
    return $device
}

# Lay the pair out on one diffusion

proc grove::pair_row {fingers L mult} {
    set plan [grove::pair_order [grove::pair_counts $mult]]
    set slots {}
    foreach slot [dict get $plan order] {
        lappend slots [lindex {a b} $slot]
    }
    set per_slot [expr {$fingers / [dict get $plan split]}]
    return [grove::unit_row $slots $per_slot $L {a ga b gb} {a da b db} s]
}

# Draw the pair

proc grove::diffpair {polarity W L fingers mult} {
    grove::diffpair_check $polarity $W $L $fingers $mult
    set name [grove::cell_name diffpair_$polarity W$W L$L F$fingers M[join $mult x]]
    if {[grove::exists $name]} {
        return $name
    }
    set row [grove::pair_row $fingers $L $mult]
    grove::new_cell $name
    grove::remember $name [grove::fet_row $polarity $W [list $row] {ga gb da db} s]
    return $name
}
