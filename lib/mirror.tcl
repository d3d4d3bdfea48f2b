# Common-centroid current mirror

source [file join [file dirname [info script]] tech.tcl]
source [file join [file dirname [info script]] buses.tcl]
source [file join [file dirname [info script]] rows.tcl]

# Spread devices evenly over a run of slots, the larger first on a tie

proc grove::spread {counts} {
    set devices [llength $counts]
    set total [tcl::mathop::+ {*}$counts]
    set placed [lrepeat $devices 0]
    set run {}
    for {set slot 1} {$slot <= $total} {incr slot} {
        set best -1
        set lag -1e9
        for {set device 0} {$device < $devices} {incr device} {
            set want [lindex $counts $device]
            set done [lindex $placed $device]
            if {$done >= $want} continue
            set behind [expr {double($want) * $slot / $total - $done}]
            set ahead [expr {$behind > $lag + 1e-9}]
            set tied [expr {abs($behind - $lag) <= 1e-9 && $want > [lindex $counts $best]}]
            if {$ahead || $tied} {
                set best $device
                set lag $behind
            }
        }
        lappend run $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $run
}

# Tell whether a palindrome of rows by columns centres every count

proc grove::centred_fit {counts rows columns} {
    set size [expr {$rows * $columns}]
    set fillers [expr {$size - [tcl::mathop::+ {*}$counts]}]
    set odd [expr {$fillers % 2}]
    foreach count $counts {
        incr odd [expr {$count % 2}]
    }
    return [expr {$odd <= $size % 2}]
}

# Order the slots of a mirror
# The order is read row by row and reads the same backwards, so the array is point-symmetric and
# every device with an even number of slots is centred. A palindrome has one middle slot at most, so
# a second odd count splits every unit in two where halves allows it, and otherwise takes a pair of
# slots nearest the centre and misses it by a fraction of a slot, while the reference keeps the middle. Fillers, marked d, pad the array
# at its first and last slots.

proc grove::mirror_order {counts {rows 1} {halves 1}} {
    foreach count $counts {
        grove::count units $count
    }
    grove::count rows $rows
    set units [tcl::mathop::+ 0 {*}$counts]
    if {$rows > $units} {
        error "rows: $rows rows need at least $rows units, not $units"
    }

    # Split every unit in two where whole units cannot all be centred
    set odd 0
    foreach count $counts {
        incr odd [expr {$count % 2}]
    }
    set split 1
    if {$halves && ($odd > 1 || ($odd == 1 && $rows % 2 == 0))} {
        set split 2
    }
    set slots [lmap count $counts {expr {$count * $split}}]
    set total [expr {$units * $split}]

    # Take one more column where that centres every device
    set columns [expr {($total + $rows - 1) / $rows}]
    if {![grove::centred_fit $slots $rows $columns] && [grove::centred_fit $slots $rows [expr {$columns + 1}]]} {
        incr columns
    }
    set size [expr {$rows * $columns}]
    set fillers [expr {$size - $total}]
    set middle [expr {$size / 2}]
    set order [lrepeat $size {}]

    # Put the fillers at the ends
    for {set slot 0} {$slot < $fillers / 2} {incr slot} {
        lset order $slot d
        lset order end-$slot d
    }

    # List the odd counts, the reference first, then the smallest, and an odd filler last
    # The reference goes first because every output copies it, so an offset there moves them all.
    set odd_devices {}
    foreach count $slots device [lsearch -all $slots *] {
        if {$count % 2} {
            lappend odd_devices [list $device $count]
        }
    }
    set leftovers [lmap pair [lsort -integer -index 1 $odd_devices] {lindex $pair 0}]
    if {[set reference [lsearch -exact $leftovers 0]] > 0} {
        set leftovers [concat 0 [lreplace $leftovers $reference $reference]]
    }
    if {$fillers % 2} {
        lappend leftovers d
    }

    # Rank the free slots of the first half by their distance from the centre
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set ranked {}
    for {set slot [expr {$middle - 1}]} {$slot >= $fillers / 2} {incr slot -1} {
        set row [expr {$slot / $columns}]
        set column [expr {$slot % $columns}]
        set distance [expr {($row - $centre_row) ** 2 + ($column - $centre_column) ** 2}]
        lappend ranked [list $slot $distance]
    }
    set ranked [lmap pair [lsort -real -index 1 $ranked] {lindex $pair 0}]

    # Give the middle slot to the smallest odd count and pair the rest about the centre
    if {$size % 2} {
        lset order $middle [lindex $leftovers 0]
        set leftovers [lrange $leftovers 1 end]
    }
    foreach {first second} $leftovers slot [lrange $ranked 0 [expr {[llength $leftovers] / 2 - 1}]] {
        lset order $slot $first
        lset order end-$slot $second
    }

    # Spread the devices over the first half's other slots and mirror them
    set run [grove::spread [lmap count $slots {expr {$count / 2}}]]
    set index 0
    for {set slot 0} {$slot < $middle} {incr slot} {
        if {[lindex $order $slot] ne ""} continue
        lset order $slot [lindex $run $index]
        lset order end-$slot [lindex $run $index]
        incr index
    }
    return [dict create split $split columns $columns order $order]
}

# Check the mirror parameters

proc grove::mirror_check {polarity W L fingers units {rows 1} {buses {}}} {
    set device [grove::check_device $polarity $W $L $fingers]
    if {[catch {llength $units} length] || $length < 2} {
        error "units: give the reference's unit count and one for each output, not '$units'"
    }
    grove::mirror_order $units $rows [grove::mirror_halves $fingers]
    if {$buses ne ""} {
        grove::shielded_order $buses [grove::mirror_devices $units] [grove::rail_net $polarity]
    }
    return $device
}

# Name the mirror's devices, the reference first

proc grove::mirror_devices {units} {
    if {[llength $units] == 2} {
        return {ref out}
    }
    set devices {ref}
    for {set index 1} {$index < [llength $units]} {incr index} {
        lappend devices out$index
    }
    return $devices
}

# Name the rail's net

proc grove::rail_net {polarity} {
    return [expr {$polarity eq "n" ? "vss" : "vdd"}]
}

# Allow half units where each half begins and ends on the source

proc grove::mirror_halves {fingers} {
    return [expr {$fingers % 4 == 0}]
}

# Build a row of units of odd fingers, each on its own diffusion, between two dummies
# A unit of odd fingers ends on its drain, so it cannot share an end strip with the next unit.
# Turn each unit of the order's second half drain first, so that the array stays point-symmetric
# and every device with an even count has as many units of each orientation.

proc grove::single_units {slots fingers L gates drains rail first size} {
    set dummy [list $rail [list $rail $L] $rail]
    set segments [list $dummy]
    foreach slot $slots position [lsearch -all $slots *] {
        set unit [grove::finger_row $fingers $L [dict get $gates $slot] $rail [dict get $drains $slot]]
        if {2 * ($first + $position) > $size - 1} {
            set unit [lreverse $unit]
        }
        lappend segments $unit
    }
    lappend segments $dummy
    return $segments
}

# Draw the mirror
# Rows are stacked upwards, each turned against the one below, so that neighbouring rows share a
# rail or face each other with their buses. Met2 risers at the right join each net across rows.
# A tap under every rail ties the body to the source rail, so that no row is out of a tap's reach
# for the latch-up rules however many rows there are. The bus order may name the rail's net once,
# which draws a shield bus there between the buses on either side.

proc grove::mirror {polarity W L fingers units {rows 1} {buses {}}} {
    grove::mirror_check $polarity $W $L $fingers $units $rows $buses
    set devices [grove::mirror_devices $units]
    if {$buses eq ""} {
        set buses $devices
    }
    set name [grove::cell_name mirror_$polarity W$W L$L F$fingers U[join $units x] R$rows {*}[grove::bus_suffix $buses $devices]]
    if {[grove::exists $name]} {
        return $name
    }
    set rail [grove::rail_net $polarity]
    set gates [dict create d $rail]
    set drains [dict create d $rail]
    foreach device $devices {
        dict set gates $device ref
        dict set drains $device $device
    }

    # Order the slots
    set plan [grove::mirror_order $units $rows [grove::mirror_halves $fingers]]
    set columns [dict get $plan columns]
    set order [dict get $plan order]
    set size [llength $order]
    set per_slot [expr {$fingers / [dict get $plan split]}]

    # Draw the rows
    set levels [grove::row_levels $W $buses]
    set facing [expr {$polarity eq "n" ? 1 : -1}]
    set base 0
    set outlines {}
    grove::new_cell $name
    for {set row 0} {$row < $rows} {incr row} {
        set first [expr {$row * $columns}]
        set slots {}
        foreach slot [lrange $order $first [expr {$first + $columns - 1}]] {
            lappend slots [expr {$slot eq "d" ? "d" : [lindex $devices $slot]}]
        }
        if {$fingers % 2} {
            set segments [grove::single_units $slots $fingers $L $gates $drains $rail $first $size]
        } else {
            set segments [list [grove::unit_row $slots $per_slot $L $gates $drains $rail]]
        }
        set placement [dict create base $base turned [expr {$row % 2}] labels [expr {$row == 0}] taps 1]
        lappend outlines [grove::fet_row $polarity $W $segments $buses $rail $placement]

        lassign [grove::next_row $base $facing $levels] base facing
    }
    set outline [lindex $outlines 0]
    if {$rows == 1 && $rail ni $buses} {
        grove::remember $name $outline
        return $name
    }

    # Join each net across the rows on a met2 riser
    # A shield bus shares the rail's riser, so even a single row with a shield has risers.
    set pitch [grove::rule metal_pitch]
    set right [dict get $outline right]
    set nets [concat $rail [lsearch -all -inline -not -exact $buses $rail]]
    set risers [grove::row_risers $outlines $nets $rail $right]

    # Put every PMOS row in one well
    lassign [grove::rows_extent $outlines] bottom top x1 y1 x2 y2
    if {$polarity eq "p"} {
        set well [grove::rule well_surround]
        grove::paint nwell [expr {$x1 - $well}] [expr {$y1 - $well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
    }

    # Report the whole array
    dict set outline right [expr {$right + [llength $nets] * $pitch}]
    dict set outline bottom $bottom
    dict set outline top $top
    dict set outline diff [list $x1 $y1 $x2 $y2]
    dict set outline rows $outlines
    dict set outline risers $risers
    grove::remember $name $outline
    return $name
}
