# Stacked cascode pair

source [file join [file dirname [info script]] tech.tcl]
source [file join [file dirname [info script]] buses.tcl]

# Check the cascode parameters

proc grove::cascode_check {polarity W L fingers mult Lc} {
    set device [grove::check_device $polarity $W $L $fingers]
    grove::check_size Lc $Lc L $device
    grove::count mult $mult
    if {$fingers * $mult % 2} {
        error "fingers: $fingers fingers of $mult units give an odd total, so the row would not end on the source"
    }
    return $device
}

# Lay the pair out on one diffusion, two lower and two upper fingers at a time

proc grove::cascode_row {fingers mult L Lc} {
    set row [list s [list s $L] s]
    for {set pair 0} {$pair < $fingers * $mult / 2} {incr pair} {
        lappend row [list g $L] m [list gc $Lc] d [list gc $Lc] m [list g $L] s
    }
    lappend row [list s $L] s
    return $row
}

# Draw the cascode pair
# Tap the body under the source rail where taps is 1, so that the well has a tie of its own besides any ring.
# The buses run from the devices up in the order given, the default g gc m d.

proc grove::cascode {polarity W L fingers mult {Lc ""} {taps 0} {buses {g gc m d}}} {
    if {$Lc eq ""} {
        set Lc $L
    }
    grove::cascode_check $polarity $W $L $fingers $mult $Lc
    if {$taps ni {0 1}} {
        error "taps: '$taps' is neither 0 nor 1"
    }
    grove::bus_order $buses {g gc m d}
    set name [grove::cell_name cascode_$polarity W$W L$L Lc$Lc F$fingers M$mult {*}[expr {$taps ? "T" : ""}] {*}[grove::bus_suffix $buses {g gc m d}]]
    if {[grove::exists $name]} {
        return $name
    }
    set row [grove::cascode_row $fingers $mult $L $Lc]
    grove::new_cell $name
    grove::remember $name [grove::fet_row $polarity $W [list $row] $buses s [dict create taps $taps]]
    return $name
}
