# Closed guard ring

source [file join [file dirname [info script]] tech.tcl]

# Size one ring band

proc grove::ring_band {fingers} {
    set contact [grove::rule contact]
    return [expr {2 * [grove::rule tap_surround] + (2 * $fingers - 1) * $contact}]
}

proc grove::ring_gap {} {
    return [expr {2 * [grove::rule contact]}]
}

# Check the ring parameters and return the ring's net
# Leave the net out for the default, vss for p and vdd for n. Only an n ring can stand on another net,
# because every p-tap ring ties the one common substrate.

proc grove::guardring_check {type W L fingers mult args} {
    if {$type ni {p n}} {
        error "type: '$type' is neither p nor n"
    }
    foreach {name value} [list W $W L $L] {
        grove::on_grid $name $value
        if {$value <= 0} {
            error "$name: $value um must be above 0"
        }
    }
    grove::count fingers $fingers
    grove::count mult $mult
    if {[llength $args] > 1} {
        error "net: give one net, not '$args'"
    }
    set net [expr {[llength $args] ? [lindex $args 0] : [grove::ring_default_net $type]}]
    grove::net_name net $net
    if {$type eq "p" && $net ne "vss"} {
        error "net: a p-tap ring ties the common substrate, so it stands on vss, not '$net'"
    }
    return $net
}

# Default net of a ring type

proc grove::ring_default_net {type} {
    return [expr {$type eq "p" ? "vss" : "vdd"}]
}

# Check a net name
# Allow only letters, digits and underscores, because the name also goes into a cell name and a SPICE netlist.

proc grove::net_name {name value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$name: '$value' is not a net name, give letters, digits and underscores beginning with a letter"
    }
    return $value
}

# Split a ring type into type and net
# Take p, n or a pair such as {n sb}.

proc grove::ring_type {type} {
    if {[catch {llength $type} count] || $count < 1 || $count > 2} {
        error "type: '$type' is neither p, n nor a pair of type and net such as {n sb}"
    }
    lassign $type kind net
    if {$count == 1} {
        set net [grove::ring_default_net $kind]
    }
    return [list $kind $net]
}

# Outer size of a ring around an opening, in grid units

proc grove::guardring_width {fingers mult} {
    set band [grove::ring_band $fingers]
    set width [expr {$mult * $band + ($mult - 1) * [grove::ring_gap]}]
    return $width
}

# Paint one band of four sides

proc grove::ring_sides {layer x1 y1 x2 y2 band} {
    grove::paint $layer $x1 $y1 $x2 [expr {$y1 + $band}]
    grove::paint $layer $x1 [expr {$y2 - $band}] $x2 $y2
    grove::paint $layer $x1 $y1 [expr {$x1 + $band}] $y2
    grove::paint $layer [expr {$x2 - $band}] $y1 $x2 $y2
}

# Name a ring after its parameters
# Add the net only where it is not the default, so that the names of existing rings stay.

proc grove::guardring_name {type W L fingers mult args} {
    set net [grove::guardring_check $type $W $L $fingers $mult {*}$args]
    set prefix ring_$type
    if {$net ne [grove::ring_default_net $type]} {
        append prefix _$net
    }
    return [grove::cell_name $prefix W$W L$L F$fingers M$mult]
}

# Draw the guard ring

proc grove::guardring {type W L fingers mult args} {
    set net [grove::guardring_check $type $W $L $fingers $mult {*}$args]
    set name [grove::guardring_name $type $W $L $fingers $mult $net]
    if {[grove::exists $name]} {
        return $name
    }
    grove::new_cell $name

    set types [grove::types [expr {$type eq "p" ? "n" : "p"}]]
    set tap [dict get $types tap]
    set tap_contact [dict get $types tap_contact]
    set width [grove::units $W]
    set length [grove::units $L]
    set band [grove::ring_band $fingers]
    set gap [grove::ring_gap]
    set contact [grove::rule contact]
    set surround [grove::rule tap_surround]
    set outer [grove::guardring_width $fingers $mult]

    # Paint each ring as one loop
    for {set ring 0} {$ring < $mult} {incr ring} {
        set offset [expr {$ring * ($band + $gap) + $band}]
        set x1 [expr {-$offset}]
        set y1 [expr {-$offset}]
        set x2 [expr {$width + $offset}]
        set y2 [expr {$length + $offset}]
        grove::ring_sides $tap $x1 $y1 $x2 $y2 $band
        grove::ring_sides locali $x1 $y1 $x2 $y2 $band

        # Contact rows along the bottom and top, full length
        for {set row 0} {$row < $fingers} {incr row} {
            set inset [expr {$surround + 2 * $row * $contact}]
            grove::paint $tap_contact [expr {$x1 + $surround}] [expr {$y1 + $inset}] \
                [expr {$x2 - $surround}] [expr {$y1 + $inset + $contact}]
            grove::paint $tap_contact [expr {$x1 + $surround}] [expr {$y2 - $inset - $contact}] \
                [expr {$x2 - $surround}] [expr {$y2 - $inset}]
        }

        # Contact rows along the sides, clear of the corners
        set low [expr {$y1 + $band - $surround + $contact}]
        set high [expr {$y2 - $band + $surround - $contact}]
        for {set row 0} {$row < $fingers} {incr row} {
            set inset [expr {$surround + 2 * $row * $contact}]
            grove::paint $tap_contact [expr {$x1 + $inset}] $low [expr {$x1 + $inset + $contact}] $high
            grove::paint $tap_contact [expr {$x2 - $inset - $contact}] $low [expr {$x2 - $inset}] $high
        }

        # One mcon row down the middle of the band
        set middle [expr {$band / 2}]
        set half [expr {[grove::rule mcon] / 2}]
        set mcon_low [expr {$y1 + $middle - $half}]
        set mcon_high [expr {$y2 - $middle + $half}]
        grove::paint mcon [expr {$x1 + $middle - $half}] $mcon_low [expr {$x2 - $middle + $half}] [expr {$mcon_low + 2 * $half}]
        grove::paint mcon [expr {$x1 + $middle - $half}] [expr {$mcon_high - 2 * $half}] [expr {$x2 - $middle + $half}] $mcon_high
        set side_low [expr {$mcon_low + 2 * $half + [grove::rule mcon_space]}]
        set side_high [expr {$mcon_high - 2 * $half - [grove::rule mcon_space]}]
        grove::paint mcon [expr {$x1 + $middle - $half}] $side_low [expr {$x1 + $middle + $half}] $side_high
        grove::paint mcon [expr {$x2 - $middle - $half}] $side_low [expr {$x2 - $middle + $half}] $side_high
    }

    # Join the rings in one met1 loop
    grove::ring_sides metal1 -$outer -$outer [expr {$width + $outer}] [expr {$length + $outer}] $outer

    # Fill the well of an n-tap ring
    if {$type eq "n"} {
        set well [expr {$outer + [grove::rule well_surround]}]
        grove::paint nwell -$well -$well [expr {$width + $well}] [expr {$length + $well}]
    }

    # Label the ring on its left side
    grove::pin $net metal1 -$outer 0 [expr {-$outer + $band}] [expr {min($length, $band)}]
    return $name
}

# Enclose a box in a ring, in grid units
# Give the type as p, n or a pair of type and net such as {n sb}.

proc grove::ring_around {type box fingers mult clearance} {
    lassign [grove::ring_type $type] kind net
    lassign $box x1 y1 x2 y2
    set grid $grove::grid
    set width [expr {($x2 - $x1 + 2 * $clearance) * $grid}]
    set length [expr {($y2 - $y1 + 2 * $clearance) * $grid}]
    set current [::magic::cellname list self]
    set ring [grove::guardring $kind [format %.3f $width] [format %.3f $length] $fingers $mult $net]
    ::magic::load $current
    grove::place $ring [expr {$x1 - $clearance}] [expr {$y1 - $clearance}]
    set outer [grove::guardring_width $fingers $mult]
    return [list [expr {$x1 - $clearance - $outer}] [expr {$y1 - $clearance - $outer}] \
        [expr {$x2 + $clearance + $outer}] [expr {$y2 + $clearance + $outer}]]
}

# Place a primitive in a new cell inside its rings
# Give the ring types from the inside out, n then p for a PMOS in its well, and a well ring on its own
# net as a pair, {{n sb} p}.

proc grove::ringed_cell {name primitive types} {
    # Refuse a cell without a substrate ring outside
    # The vss label goes on the outer ring, which would short another net to vss.
    if {[lindex $types end] ne "p"} {
        error "types: the outer ring of '$types' must be p, the substrate tie that carries the vss label"
    }
    grove::new_cell $name
    grove::place $primitive 0 0
    set box [grove::outline_box $primitive]
    set gap [grove::rule ring_clearance]
    set boxes {}
    foreach type $types {
        set box [grove::ring_around $type $box 1 1 $gap]
        lappend boxes $box
        set gap [grove::rule well_ring_gap]
    }
    grove::substrate_pin $box
    return $boxes
}

# Label the substrate tie on an outer ring

proc grove::substrate_pin {box} {
    lassign $box left bottom
    set band [grove::ring_band 1]
    grove::pin vss metal1 $left $bottom [expr {$left + $band}] [expr {$bottom + $band}]
}

# Space between the outer edges of two well rings whose wells stand at the HV well spacing, in grid units

proc grove::well_ring_space {} {
    return [expr {[grove::rule well_space] + 2 * [grove::rule well_surround]}]
}

# Join a primitive's rail to the ring around it
# Give the primitive's offset in grid units where it is not placed at the origin.

proc grove::tie_rail {name clearance {x 0}} {
    set outline [grove::outline $name]
    grove::tie_span $outline [dict get $outline rail] $clearance $x
}

# Join one of a primitive's buses to the ring around it

proc grove::tie_bus {name bus clearance {x 0}} {
    set outline [grove::outline $name]
    if {![dict exists $outline buses $bus]} {
        error "bus: '$bus' is not a bus of $name, give one of [join [dict keys [dict get $outline buses]] {, }]"
    }
    grove::tie_span $outline [dict get $outline buses $bus] $clearance $x
}

# Carry a met1 line across the clearance on both sides

proc grove::tie_span {outline span clearance x} {
    lassign $span bottom top
    set left [expr {[dict get $outline left] + $x}]
    set right [expr {[dict get $outline right] + $x}]
    grove::paint metal1 [expr {$left - $clearance}] $bottom $left $top
    grove::paint metal1 $right $bottom [expr {$right + $clearance}] $top
}
