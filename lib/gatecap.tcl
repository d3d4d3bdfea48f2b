# Gate-capacitor row

source [file join [file dirname [info script]] tech.tcl]
source [file join [file dirname [info script]] rows.tcl]

# Check the gate-capacitor parameters

proc grove::gatecap_check {polarity W L fingers mult {rows 1}} {
    set device [grove::check_device $polarity $W $L $fingers]
    grove::count mult $mult
    grove::count rows $rows
    set gates [expr {$fingers * $mult}]
    if {$gates % $rows} {
        error "rows: $rows rows do not divide $gates gates evenly"
    }
    return $device
}

# Name a gate capacitor after its parameters

proc grove::gatecap_name {polarity W L fingers mult {rows 1}} {
    grove::gatecap_check $polarity $W $L $fingers $mult $rows
    return [grove::cell_name gatecap_$polarity W$W L$L F$fingers M$mult R$rows]
}

# Build one row of gates on g between strips on b
# Draw no end dummies, because a capacitor has no matching that the outer gates' other surroundings
# could spoil. Neither Magic's full rules nor the kit's KLayout deck checks poly density in a cell,
# Magic's density style serving only the fill scripts, so no rule asks for them either.

proc grove::gatecap_row {gates L} {
    return [list [grove::finger_row $gates $L g b b]]
}

# Draw the gate capacitor
# Rows are stacked upwards as the mirror stacks them, each turned against the one below, with a tap
# under every rail so that the cell ties its own well or substrate to b. An NMOS row therefore puts b
# on the substrate, and you give it the substrate's net.

proc grove::gatecap {polarity W L fingers mult {rows 1}} {
    set name [grove::gatecap_name $polarity $W $L $fingers $mult $rows]
    if {[grove::exists $name]} {
        return $name
    }
    set per_row [expr {$fingers * $mult / $rows}]
    set segments [grove::gatecap_row $per_row $L]

    # Draw the rows
    set levels [grove::row_levels $W {g}]
    set facing [expr {$polarity eq "n" ? 1 : -1}]
    set base 0
    set outlines {}
    grove::new_cell $name
    for {set row 0} {$row < $rows} {incr row} {
        set placement [dict create base $base turned [expr {$row % 2}] labels [expr {$row == 0}] taps 1]
        lappend outlines [grove::fet_row $polarity $W $segments {g} b $placement]

        lassign [grove::next_row $base $facing $levels] base facing
    }
    set outline [lindex $outlines 0]
    set right [dict get $outline right]

    # Join each net across the rows on a met2 riser
    set risers {}
    if {$rows > 1} {
        set nets {b g}
        set risers [grove::row_risers $outlines $nets b $right]
        set right [expr {$right + [llength $nets] * [grove::rule metal_pitch]}]
    }

    # Find the extent of the rows, their diffusion and their well
    # Each tapped row's n-well reaches past its rail to enclose the tap, so count it in the outline. A
    # p-tap ring at the ring clearance from the outline then keeps the 0.76 um of diff/tap.20 from the n-tap.
    set well [grove::rule well_surround]
    set tap_half [expr {[grove::rule contact] / 2 + [grove::rule tap_surround]}]
    lassign [grove::rows_extent $outlines] bottom top x1 y1 x2 y2
    set well_low {}
    set well_high {}
    foreach row_outline $outlines {
        lassign [dict get $row_outline diff] dx1 dy1 dx2 dy2
        lassign [dict get $row_outline rail] r1 r2
        set middle [expr {($r1 + $r2) / 2}]
        set row_low [expr {min($dy1, $middle - $tap_half) - $well}]
        set row_high [expr {max($dy2, $middle + $tap_half) + $well}]
        set well_low [expr {$well_low eq "" ? $row_low : min($well_low, $row_low)}]
        set well_high [expr {$well_high eq "" ? $row_high : max($well_high, $row_high)}]
    }

    # Put every PMOS row in one well
    if {$polarity eq "p"} {
        grove::paint nwell [expr {$x1 - $well}] $well_low [expr {$x2 + $well}] $well_high
        set bottom [expr {min($bottom, $well_low)}]
        set top [expr {max($top, $well_high)}]
    }

    # Report the whole array
    dict set outline right $right
    dict set outline bottom $bottom
    dict set outline top $top
    dict set outline diff [list $x1 $y1 $x2 $y2]
    if {$rows > 1} {
        dict set outline rows $outlines
        dict set outline risers $risers
    }
    grove::remember $name $outline
    return $name
}
