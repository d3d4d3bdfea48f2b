# MIM capacitor array

source [file join [file dirname [info script]] tech.tcl]

namespace eval grove {
    variable plate_min {}

    # MIM drawing rules, um. The plate gap clears capm.2b between bottom plates and keeps
    # Magic's 1.34 um from a mimcap to other metal3. The spine clearance keeps the top
    # plates' wiring 1.5 um from the bottom plates, where Magic's fringe from metal4 to
    # metal3 has fallen to a third of its value at 0.45 um.
    variable mim_rule {
        plate_surround   0.14
        plate_gap        1.20
        spine_clearance  1.50
        contact_inset    0.08
        contact_width    0.72
        contact_depth    0.32
        contact_cover    0.005
        line_width       0.30
        strap_width      0.40
        rail_width       0.40
        via3             0.32
        via3_pad         0.40
        via3_clearance   0.14
    }
}

proc grove::mim_rule {name} {
    variable mim_rule
    return [grove::units [dict get $mim_rule $name]]
}

# Read the minimum plate from Magic's tech file

proc grove::mim_plate_min {} {
    variable plate_min
    set kit [grove::kit_name]
    if {![dict exists $plate_min $kit]} {
        set path [grove::kit_path $kit]
        set channel [open $path]
        set text [read $channel]
        close $channel
        dict set plate_min $kit [grove::mim_plate_rule $text $path]
    }
    return [dict get $plate_min $kit]
}

proc grove::mim_plate_rule {text source} {

    # Find the units of the drc section
    if {![regexp -line {^\s*scalefactor\s+(\d+)\s+nanometers} $text -> nanometers]} {
        error "kit: no cifoutput scalefactor in $source"
    }
    set drc [string first "\ndrc\n" $text]
    if {$drc < 0 || ![regexp -line -start $drc {^\s*scalefactor\s+(\d+)\s*$} $text -> drc_scale]} {
        error "kit: no drc scalefactor in $source"
    }

    # Read the width rule of the MiM cap section
    set section [string first "MiM CAP" $text $drc]
    if {$section < 0} {
        error "kit: no 'MiM CAP' section in the drc rules of $source"
    }
    if {![regexp -line -start $section {^\s*width\s+\*mimcap\s+(\S+)\s+"[^"]*\(capm\.1\)"} $text -> width]} {
        error "kit: no capm.1 width rule for mimcap in $source"
    }
    if {![string is integer -strict $width] || $width <= 0} {
        error "kit: the capm.1 width '$width' in $source is not a positive whole number"
    }
    return [expr {$width * $nanometers / double($drc_scale) / 1000.0}]
}

# Check the array parameters

proc grove::mimarray_check {W L fingers mult} {
    set minimum [grove::mim_plate_min]
    foreach {name value} [list W $W L $L] {
        grove::on_grid $name $value
        if {$value < $minimum - 1e-9} {
            error "$name: $value um is below the $minimum um minimum plate of cap_mim_m3_1 (capm.1)"
        }
    }
    grove::count fingers $fingers
    grove::count mult $mult
    return cap_mim_m3_1
}

# Place the units, active ones inside a ring of dummies

proc grove::mimarray_units {fingers mult} {
    grove::count fingers $fingers
    grove::count mult $mult
    set units {}
    for {set row 0} {$row <= $mult + 1} {incr row} {
        for {set column 0} {$column <= $fingers + 1} {incr column} {
            set inside [expr {$row >= 1 && $row <= $mult && $column >= 1 && $column <= $fingers}]
            lappend units [list $column $row [expr {$inside ? "active" : "dummy"}]]
        }
    }
    return $units
}

proc grove::mimarray_dummies {fingers mult} {
    set count 0
    foreach unit [grove::mimarray_units $fingers $mult] {
        if {[lindex $unit 2] eq "dummy"} {
            incr count
        }
    }
    return $count
}

# Tell a spine gap from a strap gap
# Gap j lies between columns j and j+1. Active columns pair up across the odd gaps, which
# carry the top plates' spines, and an odd last column faces a spine of its own.

proc grove::mimarray_spine_gap {gap fingers} {
    return [expr {$gap % 2 == 1 && $gap <= $fingers}]
}

# Pick the side that a unit's contact faces, east or west

proc grove::mimarray_facing {column row fingers mult} {
    if {$column == 0} {
        return west
    }
    if {$column == $fingers + 1} {
        return east
    }
    set odd [expr {$column % 2 == 1}]
    if {$row >= 1 && $row <= $mult} {
        return [expr {$odd ? "east" : "west"}]
    }
    return [expr {$odd ? "west" : "east"}]
}

# Draw a via3 between metal3 and metal4

proc grove::via3 {x y} {
    set half [expr {[grove::mim_rule via3] / 2}]
    set pad [expr {[grove::mim_rule via3_pad] / 2}]
    grove::paint metal4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    grove::paint via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw the array

proc grove::mimarray {W L fingers mult} {
    grove::mimarray_check $W $L $fingers $mult
    set name [grove::cell_name mimarray W$W L$L F$fingers M$mult]
    if {[grove::exists $name]} {
        return $name
    }
    grove::new_cell $name

    set width [grove::units $W]
    set length [grove::units $L]
    set surround [grove::mim_rule plate_surround]
    set gap [grove::mim_rule plate_gap]
    set line [grove::mim_rule line_width]
    set spine_gap [expr {2 * [grove::mim_rule spine_clearance] + $line}]
    set inset [grove::mim_rule contact_inset]
    set contact_half [expr {[grove::mim_rule contact_width] / 2}]
    set contact_depth [grove::mim_rule contact_depth]
    set cover [grove::mim_rule contact_cover]
    set strap_half [expr {[grove::mim_rule strap_width] / 2}]
    set rail [grove::mim_rule rail_width]
    set pitch_y [expr {$length + 2 * $surround + $gap}]
    set last_column [expr {$fingers + 1}]
    set last_row [expr {$mult + 1}]

    # Place the columns, with wide gaps for the spines
    set column_x {0}
    for {set column 0} {$column < $last_column} {incr column} {
        set step [expr {[grove::mimarray_spine_gap $column $fingers] ? $spine_gap : $gap}]
        lappend column_x [expr {[lindex $column_x end] + $width + 2 * $surround + $step}]
    }
    set left_rail [expr {-$surround - $gap - $rail}]
    set right_rail [expr {[lindex $column_x end] + $width + $surround + $gap}]
    set bottom [expr {-$surround}]
    set plates_top [expr {$last_row * $pitch_y + $length + $surround}]
    set top [expr {$plates_top + [grove::mim_rule spine_clearance] + $line}]

    # Draw every unit with its contact at the middle of the side it faces
    set placed {}
    foreach unit [grove::mimarray_units $fingers $mult] {
        lassign $unit column row role
        set x [lindex $column_x $column]
        set y [expr {$row * $pitch_y}]
        set middle [expr {$y + $length / 2}]
        grove::paint metal3 [expr {$x - $surround}] [expr {$y - $surround}] \
            [expr {$x + $width + $surround}] [expr {$y + $length + $surround}]
        grove::paint mimcap $x $y [expr {$x + $width}] [expr {$y + $length}]
        set facing [grove::mimarray_facing $column $row $fingers $mult]
        lappend placed [list $column $row $role $facing $x $y [expr {$x + $width}] [expr {$y + $length}]]
        if {$facing eq "east"} {
            set edge [expr {$x + $width}]
            set sign 1
        } else {
            set edge $x
            set sign -1
        }
        set inner [expr {$edge - $sign * ($inset + $contact_depth)}]
        set outer [expr {$edge - $sign * $inset}]

        # Reach the spine, or tie a dummy's top plate to the strap beside it
        if {$role eq "active"} {
            set reach [expr {$edge + $sign * ($surround + ($spine_gap + $line) / 2)}]
        } else {
            set via_x [expr {$edge + $sign * ([grove::mim_rule via3_clearance] + [grove::mim_rule via3] / 2)}]
            set reach $via_x
            grove::via3 $via_x $middle
        }
        set riser_half [expr {$contact_half + $cover}]
        grove::paint metal4 [expr {min($inner - $sign * $cover, $reach)}] [expr {$middle - $riser_half}] \
            [expr {max($inner - $sign * $cover, $reach)}] [expr {$middle + $riser_half}]
        grove::paint mimcc [expr {min($inner, $outer)}] [expr {$middle - $contact_half}] \
            [expr {max($inner, $outer)}] [expr {$middle + $contact_half}]
    }

    # Join the bottom plates of each row on metal3, apart from the spines' gaps
    for {set row 0} {$row <= $last_row} {incr row} {
        set middle [expr {$row * $pitch_y + $length / 2}]
        for {set column -1} {$column <= $last_column} {incr column} {
            if {$row >= 1 && $column >= 0 && [grove::mimarray_spine_gap $column $fingers]} continue
            set x1 [expr {$column < 0 ? $left_rail : [lindex $column_x $column] + $width}]
            set x2 [expr {$column == $last_column ? $right_rail + $rail : [lindex $column_x [expr {$column + 1}]]}]
            grove::paint metal3 $x1 [expr {$middle - $strap_half}] $x2 [expr {$middle + $strap_half}]
        }
    }

    # Join the rows on metal3 at the middle of each column
    for {set row 0} {$row < $last_row} {incr row} {
        set y1 [expr {$row * $pitch_y + $length}]
        set y2 [expr {($row + 1) * $pitch_y}]
        foreach x $column_x {
            set middle [expr {$x + $width / 2}]
            grove::paint metal3 [expr {$middle - $strap_half}] $y1 [expr {$middle + $strap_half}] $y2
        }
    }
    grove::paint metal3 $left_rail $bottom [expr {$left_rail + $rail}] $plates_top
    grove::paint metal3 $right_rail $bottom [expr {$right_rail + $rail}] $plates_top

    # Run the spines from the gap below the first active row to the top
    set spines {}
    for {set column 1} {$column <= $fingers} {incr column 2} {
        set middle [expr {[lindex $column_x $column] + $width + $surround + $spine_gap / 2}]
        lappend spines $middle
        grove::paint metal4 [expr {$middle - $line / 2}] [expr {$pitch_y - $surround - $gap / 2}] \
            [expr {$middle + $line / 2}] $top
    }

    # Join the spines above the top dummy row
    set first [lindex $spines 0]
    set last [lindex $spines end]
    grove::paint metal4 [expr {$first - $line / 2}] [expr {$top - $line}] [expr {$last + $line / 2}] $top

    # Label the plates
    set exit [lindex $spines [expr {([llength $spines] - 1) / 2}]]
    grove::pin top metal4 [expr {$exit - $line / 2}] [expr {$top - $line}] [expr {$exit + $line / 2}] $top
    grove::pin bottom metal3 $left_rail $bottom [expr {$left_rail + $rail}] [expr {$bottom + $rail}]

    grove::remember $name [dict create left $left_rail right [expr {$right_rail + $rail}] \
        bottom $bottom top $top exit [list [expr {$exit - $line / 2}] [expr {$exit + $line / 2}]] \
        rail [list $left_rail [expr {$left_rail + $rail}]] units $placed]
    return $name
}
