# Thick-oxide rules and drawing helpers

namespace eval grove {
    variable grid 0.005
    variable flip 1
    variable lift 0
    variable outlines {}

    # Kit minimum sizes, um
    variable device_min {
        nfet_g5v0d10v5 {W 0.42 L 0.50}
        pfet_g5v0d10v5 {W 0.42 L 0.50}
    }

    # Drawing rules, um. The well ring gap clears diff/tap.20, which keeps an n-tap in its well
    # 0.76 um from a p-tap, the strips leave 0.06 um between contact and gate, and the well space
    # is nwell.8, the spacing of two thick-oxide wells.
    variable rule {
        strip           0.29
        contact         0.17
        contact_surround 0.06
        tap_surround    0.12
        endcap          0.13
        poly_space      0.21
        head_gap        0.30
        head_height     0.33
        li_extension    0.08
        mcon            0.17
        mcon_space      0.19
        metal_width     0.32
        metal_pitch     0.60
        via             0.26
        well_surround   0.33
        ring_clearance  0.50
        well_ring_gap   0.80
        well_space      2.00
        diff_break      0.30
    }
}

# Check the kit

proc grove::kit_path {kit} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "kit: PDK_ROOT is not set"
    }
    set tech [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.tech]
    if {![file exists $tech]} {
        error "kit: '$kit' is not under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $tech
}

# Check parameters

proc grove::number {name value} {
    if {![string is double -strict $value]} {
        error "$name: '$value' is not a number"
    }
    return $value
}

proc grove::count {name value} {
    if {![string is integer -strict $value]} {
        error "$name: '$value' is not a whole number"
    }
    if {$value < 1} {
        error "$name: $value must be 1 or more"
    }
    return $value
}

proc grove::on_grid {name value} {
    variable grid
    grove::number $name $value
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$name: $value um is off the $grid um grid"
    }
    return [expr {int(round($steps))}]
}

proc grove::polarity {value} {
    switch -- $value {
        n { return nfet_g5v0d10v5 }
        p { return pfet_g5v0d10v5 }
        default { error "polarity: '$value' is neither n nor p" }
    }
}

proc grove::check_size {name value kind device} {
    variable device_min
    grove::on_grid $name $value
    set minimum [dict get $device_min $device $kind]
    if {$value < $minimum - 1e-9} {
        error "$name: $value um is below the $minimum um minimum of $device"
    }
    return $value
}

proc grove::check_device {polarity W L fingers} {
    set device [grove::polarity $polarity]
    grove::check_size W $W W $device
    grove::check_size L $L L $device
    grove::count fingers $fingers
    return $device
}

# Convert to internal units

proc grove::units {um} {
    variable grid
    return [expr {int(round($um / $grid))}]
}

proc grove::rule {name} {
    variable rule
    return [grove::units [dict get $rule $name]]
}

# Name a cell after its parameters

proc grove::cell_name {prefix args} {
    set parts [list $prefix]
    foreach value $args {
        lappend parts [string map {. p - m " " _} $value]
    }
    return [join $parts _]
}

# Paint and label

proc grove::set_box {x1 y1 x2 y2} {
    variable flip
    variable lift
    set lower [expr {min($flip * $y1, $flip * $y2) + $lift}]
    set upper [expr {max($flip * $y1, $flip * $y2) + $lift}]
    ::magic::box values ${x1}i ${lower}i ${x2}i ${upper}i
}

proc grove::paint {layer x1 y1 x2 y2} {
    grove::set_box $x1 $y1 $x2 $y2
    ::magic::paint $layer
}

proc grove::pin {name layer x1 y1 x2 y2} {
    grove::set_box $x1 $y1 $x2 $y2
    ::magic::label $name FreeSans 0.1um 0 0 0 c $layer
    ::magic::port make
    ::magic::port class inout
    switch -- $name {
        vdd { ::magic::port use power }
        vss { ::magic::port use ground }
        default { ::magic::port use analog }
    }
}

# Name the kit of PDK

proc grove::kit_name {} {
    if {[info exists ::env(PDK)]} {
        return $::env(PDK)
    }
    return sky130A
}

# Check that Magic holds the kit of PDK

proc grove::kit_check {} {
    set kit [grove::kit_name]
    grove::kit_path $kit
    if {[::magic::tech name] ne $kit} {
        error "kit: Magic has loaded [::magic::tech name], not $kit"
    }
}

# Tell whether Magic holds a cell
# Compare with 0, because Magic answers with the cell's name rather than 1 when it exists.

proc grove::exists {name} {
    return [expr {[::magic::cellname list exists $name] ne "0"}]
}

# Start a new cell

proc grove::new_cell {name} {
    grove::kit_check
    if {![grove::exists $name]} {
        ::magic::cellname create $name
    }
    ::magic::load $name
    ::magic::box values 0 0 0 0
    ::magic::select top cell
    ::magic::erase *
    ::magic::select clear
}

# Draw a contact square

proc grove::contact {type x y} {
    set half [expr {[grove::rule contact] / 2}]
    grove::paint $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc grove::mcon {x y} {
    set half [expr {[grove::rule mcon] / 2}]
    grove::paint mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a via1 between met1 and met2

proc grove::via1 {x y} {
    set half [expr {[grove::rule via] / 2}]
    set pad [expr {$half + [grove::units 0.03]}]
    grove::paint metal2 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    grove::paint via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Types of each polarity

proc grove::types {polarity} {
    if {$polarity eq "n"} {
        return {diff mvndiff diff_contact mvndc tap mvpsd tap_contact mvpsc}
    }
    return {diff mvpdiff diff_contact mvpdc tap mvnsd tap_contact mvnsc}
}

# Build a row of units that begin and end on the rail, a dummy at each end

proc grove::unit_row {slots fingers L gates drains rail} {
    set row [list $rail [list $rail $L] $rail]
    foreach slot $slots {
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            lappend row [list [dict get $gates $slot] $L]
            lappend row [expr {$finger % 2 ? [dict get $drains $slot] : $rail}]
        }
    }
    lappend row [list $rail $L] $rail
    return $row
}

# Build a row of fingers from source to drain and back

proc grove::finger_row {count L gate source drain} {
    set row [list $source]
    for {set finger 1} {$finger <= $count} {incr finger} {
        lappend row [list $gate $L] [expr {$finger % 2 ? $drain : $source}]
    }
    return $row
}

# Place the rail, gate heads and buses of a row of width W
# Levels are in grid units from the bottom of the diffusion, for a row with its rail below.

proc grove::row_levels {W buses} {
    set width [grove::units $W]
    set pitch [grove::rule metal_pitch]
    set metal [grove::rule metal_width]
    set head_bottom [expr {$width + [grove::rule head_gap]}]
    set head_top [expr {$head_bottom + [grove::rule head_height]}]
    set foot_bottom [expr {-[grove::rule head_gap] - [grove::rule head_height]}]
    set rail_top [expr {$foot_bottom - [grove::rule poly_space]}]
    set rail_bottom [expr {$rail_top - $metal}]
    set bus_y {}
    set y [expr {$head_top + $pitch - $metal}]
    foreach bus $buses {
        dict set bus_y $bus [list $y [expr {$y + $metal}]]
        set y [expr {$y + $pitch}]
    }
    set top [expr {$y - $pitch + $metal}]
    return [dict create width $width head_bottom $head_bottom head_top $head_top foot_bottom $foot_bottom \
        rail_bottom $rail_bottom rail_top $rail_top buses $bus_y top $top]
}

# Draw a row of fingers
# Each segment is one diffusion, its strip nets alternating with gates of the form {net L}.
# A strip or gate on the rail net goes down to the rail, any other goes up to its bus.
# The placement may lift the row by base grid units, turn it upside down, leave its pins unlabelled and
# tap the body under the rail, which only a row whose rail is also its body may ask for.

proc grove::fet_row {polarity W segments buses rail {placement {}}} {
    variable flip
    variable lift
    set placement [dict merge {base 0 turned 0 labels 1 taps 0} $placement]
    set types [grove::types $polarity]
    set levels [grove::row_levels $W $buses]
    set width [dict get $levels width]
    set strip [grove::rule strip]
    set contact [grove::rule contact]
    set surround [grove::rule contact_surround]
    set extension [grove::rule li_extension]
    set endcap [grove::rule endcap]
    set head_bottom [dict get $levels head_bottom]
    set head_top [dict get $levels head_top]
    set pitch [grove::rule metal_pitch]
    set metal [grove::rule metal_width]

    # Check that every net reaches the rail or a bus
    foreach segment $segments {
        if {[llength $segment] < 3 || [llength $segment] % 2 == 0} {
            error "row: '$segment' does not run strip, gate, strip"
        }
        foreach {net gate} $segment {
            foreach name [list $net [lindex $gate 0]] {
                if {$name ne "" && $name ne $rail && $name ni $buses} {
                    error "row: net '$name' is neither the rail nor a bus"
                }
            }
        }
    }
    set flip [expr {$polarity eq "p" ? -1 : 1}]
    if {[dict get $placement turned]} {
        set flip [expr {-$flip}]
    }
    set lift [dict get $placement base]

    # Place strips and gates, with a break between diffusions
    set x 0
    set strip_spans {}
    set gate_spans {}
    set diff_spans {}
    foreach segment $segments {
        if {[llength $diff_spans]} {
            incr x [grove::rule diff_break]
        }
        set start $x
        foreach {net gate} $segment {
            lappend strip_spans [list $x [expr {$x + $strip}] $net]
            incr x $strip
            if {$gate ne ""} {
                lassign $gate gate_net length
                set length [grove::units $length]
                lappend gate_spans [list $x [expr {$x + $length}] $gate_net]
                incr x $length
            }
        }
        lappend diff_spans [list $start $x]
    }
    set right $x

    # Place the rail below and the buses above
    set foot_bottom [dict get $levels foot_bottom]
    set rail_top [dict get $levels rail_top]
    set rail_bottom [dict get $levels rail_bottom]
    set rail_middle [expr {($rail_bottom + $rail_top) / 2}]
    set tap_half [expr {$contact / 2 + [grove::rule tap_surround]}]
    set bus_y [dict get $levels buses]
    set top [dict get $levels top]
    set left_edge [expr {-$pitch}]
    set right_edge [expr {$right + $pitch}]

    # Paint diffusions and well
    foreach span $diff_spans {
        lassign $span x1 x2
        grove::paint [dict get $types diff] $x1 0 $x2 $width
    }
    if {$polarity eq "p"} {
        set well [grove::rule well_surround]
        set well_bottom [expr {[dict get $placement taps] ? $rail_middle - $tap_half - $well : -$well}]
        grove::paint nwell -$well $well_bottom [expr {$right + $well}] [expr {$width + $well}]
    }

    # Paint each gate and contact it to the rail or its bus
    foreach span $gate_spans {
        lassign $span x1 x2 net
        set middle [expr {($x1 + $x2) / 2}]
        set c1 [expr {$middle - $contact / 2}]
        set c2 [expr {$c1 + $contact}]
        if {$net eq $rail} {
            set pc_y [expr {$foot_bottom + [grove::rule head_height] / 2}]
            set mcon_y $rail_middle
            grove::paint poly $x1 $foot_bottom $x2 [expr {$width + $endcap}]
            grove::paint locali $c1 [expr {$mcon_y - $contact / 2}] $c2 [expr {$pc_y + $contact / 2 + $extension}]
        } else {
            set pc_y [expr {($head_bottom + $head_top) / 2}]
            lassign [dict get $bus_y $net] b1 b2
            set mcon_y [expr {($b1 + $b2) / 2}]
            grove::paint poly $x1 [expr {-$endcap}] $x2 $head_top
            grove::paint locali $c1 [expr {$pc_y - $contact / 2 - $extension}] $c2 [expr {$mcon_y + $contact / 2}]
        }
        grove::contact pc $middle $pc_y
        grove::mcon $middle $mcon_y
    }

    # Contact each strip to the rail or its bus
    foreach span $strip_spans {
        lassign $span x1 x2 net
        set middle [expr {($x1 + $x2) / 2}]
        set c1 [expr {$middle - $contact / 2}]
        set c2 [expr {$c1 + $contact}]
        if {$net eq $rail} {
            set mcon_y $rail_middle
            grove::paint locali $c1 [expr {$mcon_y - $contact / 2}] $c2 [expr {$width - $surround + $extension}]
        } else {
            lassign [dict get $bus_y $net] b1 b2
            set mcon_y [expr {($b1 + $b2) / 2}]
            grove::paint locali $c1 [expr {$surround - $extension}] $c2 [expr {$mcon_y + $contact / 2}]
        }
        grove::paint [dict get $types diff_contact] $c1 $surround $c2 [expr {$width - $surround}]
        grove::mcon $middle $mcon_y
    }

    # Paint rail and buses
    set labels [dict get $placement labels]
    grove::paint metal1 $left_edge $rail_bottom $right_edge $rail_top
    if {$labels} {
        grove::pin $rail metal1 $left_edge $rail_bottom [expr {$left_edge + $metal}] $rail_top
    }
    dict for {bus span} $bus_y {
        lassign $span b1 b2
        grove::paint metal1 $left_edge $b1 $right_edge $b2
        if {$labels} {
            grove::pin $bus metal1 $left_edge $b1 [expr {$left_edge + $metal}] $b2
        }
    }

    # Tap the body under the rail
    if {[dict get $placement taps]} {
        set tap_surround [grove::rule tap_surround]
        set tap_bottom [expr {$rail_middle - $tap_half}]
        set tap_top [expr {$rail_middle + $tap_half}]
        grove::paint [dict get $types tap] 0 $tap_bottom $right $tap_top
        grove::paint locali 0 $tap_bottom $right $tap_top
        grove::paint [dict get $types tap_contact] $tap_surround [expr {$rail_middle - $contact / 2}] \
            [expr {$right - $tap_surround}] [expr {$rail_middle + $contact / 2}]
    }

    # Report the outline in drawn coordinates
    set outline [dict create left $left_edge right $right_edge \
        bottom [grove::flipped $rail_bottom $top 0] top [grove::flipped $rail_bottom $top 1] \
        diff [concat 0 [grove::flipped 0 $width 0] $right [grove::flipped 0 $width 1]] \
        rail [grove::flipped $rail_bottom $rail_top] buses {}]
    dict for {bus span} $bus_y {
        dict set outline buses $bus [grove::flipped {*}$span]
    }
    set flip 1
    set lift 0
    return $outline
}

# Keep the outline of a drawn cell

proc grove::remember {name outline} {
    variable outlines
    dict set outlines $name $outline
}

proc grove::outline {name} {
    variable outlines
    return [dict get $outlines $name]
}

# Order a span after flipping

proc grove::flipped {y1 y2 {end ""}} {
    variable flip
    variable lift
    set span [lsort -integer [list [expr {$flip * $y1 + $lift}] [expr {$flip * $y2 + $lift}]]]
    if {$end eq ""} {
        return $span
    }
    return [lindex $span $end]
}

# Find the bounding box of a cell

proc grove::bbox {name} {
    set current [::magic::cellname list self]
    ::magic::load $name
    ::magic::select top cell
    set box [::magic::box values]
    ::magic::select clear
    ::magic::load $current
    return $box
}

# Place a cell with its origin at x y

proc grove::place {name x y} {
    lassign [grove::bbox $name] x1 y1
    set x [expr {$x + $x1}]
    set y [expr {$y + $y1}]
    ::magic::box values ${x}i ${y}i ${x}i ${y}i
    ::magic::getcell $name
    ::magic::select clear
}

# Bring a met1 wire out to an edge on met2

proc grove::exit_pin {name x y edge} {
    set half [expr {[grove::rule via] / 2}]
    grove::via1 $x $y
    grove::paint metal2 [expr {$x - $half}] [expr {min($y, $edge)}] [expr {$x + $half}] [expr {max($y, $edge)}]
    set inside [expr {$edge > $y ? $edge - 2 * $half : $edge + 2 * $half}]
    grove::pin $name metal2 [expr {$x - $half}] [expr {min($inside, $edge)}] [expr {$x + $half}] [expr {max($inside, $edge)}]
}

# Draw one device as a row of fingers

proc grove::fet_cell {polarity W L fingers} {
    grove::check_device $polarity $W $L $fingers
    set name [grove::cell_name fet_$polarity W$W L$L F$fingers]
    if {[grove::exists $name]} {
        return $name
    }
    grove::new_cell $name
    set row [grove::finger_row $fingers $L g s d]
    grove::remember $name [grove::fet_row $polarity $W [list $row] {g d} s]
    return $name
}

# Write the GDS and LEF of a cell

proc grove::write_views {name} {
    set build build
    if {[info exists ::env(GROVE_BUILD)]} {
        set build $::env(GROVE_BUILD)
    }
    file mkdir [file join $build gds] [file join $build lef]
    ::magic::load $name
    ::magic::select top cell
    ::magic::gds write [file join $build gds $name.gds]
    ::magic::lef write [file join $build lef $name.lef]
    puts "grove: wrote $name to $build"
}

# Box of an outline

proc grove::outline_box {name} {
    set outline [grove::outline $name]
    return [list [dict get $outline left] [dict get $outline bottom] [dict get $outline right] [dict get $outline top]]
}
