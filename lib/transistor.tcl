# Single transistor with free terminals

source [file join [file dirname [info script]] tech.tcl]
source [file join [file dirname [info script]] buses.tcl]

# Check the transistor parameters

proc grove::transistor_check {polarity W L fingers mult {buses {g s d}}} {
    set device [grove::check_device $polarity $W $L $fingers]
    grove::count mult $mult
    grove::bus_order $buses {g s d}
    return $device
}

# Lay the device out between two dummies on their own diffusions
# A dummy sharing the device's end strip would join b to s, or to d for an odd count, and LVS keeps
# such a device, so each dummy stands apart with its gate and both sides on b, and LVS drops it.

proc grove::transistor_row {fingers mult L} {
    set dummy [list b [list b $L] b]
    set device [grove::finger_row [expr {$fingers * $mult}] $L g s d]
    return [list $dummy $device $dummy]
}

# Draw the transistor
# Give the buses from the devices up, so that two nets that must not couple are kept apart.
# Tap the body under the rail where taps is 1, for a device that stands too far from any ring.

proc grove::transistor {polarity W L fingers mult {buses {g s d}} {taps 0}} {
    grove::transistor_check $polarity $W $L $fingers $mult $buses
    if {$taps ni {0 1}} {
        error "taps: '$taps' is neither 0 nor 1"
    }
    set name [grove::cell_name transistor_$polarity W$W L$L F$fingers M$mult {*}[grove::bus_suffix $buses {g s d}] {*}[expr {$taps ? "T" : ""}]]
    if {[grove::exists $name]} {
        return $name
    }
    set segments [grove::transistor_row $fingers $mult $L]
    grove::new_cell $name
    grove::remember $name [grove::fet_row $polarity $W $segments $buses b [dict create taps $taps]]
    return $name
}
