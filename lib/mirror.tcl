# Common-centroid current mirror

source [file join [file dirname [info script]] tech.tcl]

# Order the slots of a mirror

proc grove::mirror_order {counts} {
    foreach count $counts {
        grove::count mult $count
    }

    # Split every unit in two where two devices have odd counts
    set odd 0
    foreach count $counts {
        incr odd [expr {$count % 2}]
    }
    set split [expr {$odd > 1 ? 2 : 1}]

    # Share each device's slots between the two halves
    set devices [llength $counts]
    set half {}
    set middle {}
    for {set device 0} {$device < $devices} {incr device} {
        set slots [expr {[lindex $counts $device] * $split}]
        lappend half [expr {$slots / 2}]
        if {$slots % 2} {
            lappend middle $device
        }
    }
    set total [tcl::mathop::+ {*}$half]

    # Spread the devices evenly over the left half, the larger first on a tie
    set placed [lrepeat $devices 0]
    set left {}
    for {set slot 1} {$slot <= $total} {incr slot} {
        set best -1
        set lag -1e9
        for {set device 0} {$device < $devices} {incr device} {
            set want [lindex $half $device]
            set done [lindex $placed $device]
            if {$done >= $want} continue
            set behind [expr {double($want) * $slot / $total - $done}]
            set ahead [expr {$behind > $lag + 1e-9}]
            set tied [expr {abs($behind - $lag) <= 1e-9 && $want > [lindex $half $best]}]
            if {$ahead || $tied} {
                set best $device
                set lag $behind
            }
        }
        lappend left $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }

    # Mirror the left half about the centre
    set order [concat $left $middle [lreverse $left]]
    return [dict create split $split order $order]
}

# Check the mirror parameters

proc grove::mirror_check {polarity W L fingers mult} {
    set device [grove::check_device $polarity $W $L $fingers]
    if {[llength $mult] < 1} {
        error "mult: give one output unit count or more"
    }
    foreach count $mult {
        grove::count mult $count
    }
    if {$fingers % 2} {
        error "fingers: $fingers must be even, so each unit begins and ends on the shared source"
    }
    set split [dict get [grove::mirror_order [concat 1 $mult]] split]
    if {$split == 2 && $fingers % 4} {
        error "fingers: $fingers must be a multiple of 4, because outputs of mult {$mult} need half units"
    }
    return $device
}

# Draw the mirror

proc grove::mirror {polarity W L fingers mult} {
    grove::mirror_check $polarity $W $L $fingers $mult
    set name [grove::cell_name mirror_$polarity W$W L$L F$fingers M[join $mult x]]
    if {[grove::exists $name]} {
        return $name
    }

    # Name the outputs
    set devices {ref}
    if {[llength $mult] == 1} {
        lappend devices out
    } else {
        for {set index 1} {$index <= [llength $mult]} {incr index} {
            lappend devices out$index
        }
    }

    # Lay the units out in order
    set plan [grove::mirror_order [concat 1 $mult]]
    set slots {}
    set gates {}
    set drains {}
    foreach slot [dict get $plan order] {
        lappend slots [lindex $devices $slot]
    }
    foreach device $devices {
        dict set gates $device ref
        dict set drains $device $device
    }
    set rail [expr {$polarity eq "n" ? "vss" : "vdd"}]
    set per_slot [expr {$fingers / [dict get $plan split]}]
    set row [grove::unit_row $slots $per_slot $L $gates $drains $rail]

    # Draw the row
    grove::new_cell $name
    grove::remember $name [grove::fet_row $polarity $W [list $row] $devices $rail]
    return $name
}
