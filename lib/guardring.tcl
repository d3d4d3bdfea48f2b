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

# Check the ring parameters

proc grove::guardring_check {type W L fingers mult} {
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

# Draw the guard ring

proc grove::guardring {type W L fingers mult} {
    grove::guardring_check $type $W $L $fingers $mult
    set name [grove::cell_name ring_$type W$W L$L F$fingers M$mult]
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
    set net [expr {$type eq "p" ? "vss" : "vdd"}]
    grove::pin $net metal1 -$outer 0 [expr {-$outer + $band}] [expr {min($length, $band)}]
    return $name
}

# Enclose a box in a ring, in grid units

proc grove::ring_around {type box fingers mult clearance} {
    lassign $box x1 y1 x2 y2
    set grid $grove::grid
    set width [expr {($x2 - $x1 + 2 * $clearance) * $grid}]
    set length [expr {($y2 - $y1 + 2 * $clearance) * $grid}]
    set current [::magic::cellname list self]
    set ring [grove::guardring $type [format %.3f $width] [format %.3f $length] $fingers $mult]
    ::magic::load $current
    grove::place $ring [expr {$x1 - $clearance}] [expr {$y1 - $clearance}]
    set outer [grove::guardring_width $fingers $mult]
    return [list [expr {$x1 - $clearance - $outer}] [expr {$y1 - $clearance - $outer}] \
        [expr {$x2 + $clearance + $outer}] [expr {$y2 + $clearance + $outer}]]
}

# Place a primitive in a new cell inside its rings
# Give the ring types from the inside out, n then p for a PMOS in its well.

proc grove::ringed_cell {name primitive types} {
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

    # Label the substrate tie on the outer ring
    lassign $box left bottom
    set band [grove::ring_band 1]
    grove::pin vss metal1 $left $bottom [expr {$left + $band}] [expr {$bottom + $band}]
    return $boxes
}

# Join a primitive's rail to the ring around it

proc grove::tie_rail {name clearance} {
    set outline [grove::outline $name]
    lassign [dict get $outline rail] bottom top
    set left [dict get $outline left]
    set right [dict get $outline right]
    grove::paint metal1 [expr {$left - $clearance}] $bottom $left $top
    grove::paint metal1 $right $bottom [expr {$right + $clearance}] $top
}
