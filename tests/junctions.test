# Junction terms of the primitives' schematics

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join $root sizing models.tcl]
puts "junctions: checking the drain and source areas that the primitives' schematics give the kit's devices"

# Read one device's terms from ngspice's show table
# Each line of the table gives a term's name and then one value for each device, in the order of the devices line.
proc junction_terms {text device} {
    set column -1
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "device"} {
            set column [lsearch -glob [lrange $words 1 end] "*$device*"]
            continue
        }
        if {$column < 0 || [lindex $words 0] ni {ad as pd ps}} continue
        set value [lindex $words [expr {$column + 1}]]
        if {![string is double -strict $value]} {
            error "junctions: $device's [lindex $words 0] reads '$value', not a number"
        }
        dict set found [lindex $words 0] $value
    }
    foreach term {ad as pd ps} {
        if {![dict exists $found $term]} {
            error "junctions: ngspice printed no $term for $device"
        }
    }
    return $found
}

# Hand values of one device of nf strips of 0.29 um, in m2 and m
proc junction_hand {width fingers} {
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    return [dict create \
        ad [expr {$drains * $width * 0.29e-12}] as [expr {$sources * $width * 0.29e-12}] \
        pd [expr {2 * $drains * ($width + 0.29) * 1e-6}] ps [expr {2 * $sources * ($width + 0.29) * 1e-6}]]
}

# Compare within 0.1 %
proc junction_agrees {got wanted} {
    set wrong {}
    dict for {term value} $wanted {
        if {abs([dict get $got $term] - $value) > 1e-3 * $value} {
            lappend wrong "$term [dict get $got $term] against $value"
        }
    }
    return $wrong
}

# Run the three primitives of the CSA netlist once
proc junction_run {} {
    global root
    set netlist [file join $root build netlist csa.spice]
    if {![file readable $netlist]} {
        error "junctions: no CSA netlist at $netlist, run make netlists"
    }
    set deck [join [list "junction terms" [grove::model_cards tt] ".include $netlist" \
        "xt d g 0 0 transistor_n W=4 L=2 nf=13 mult=1" \
        "xc 0 g m g d 0 cascode_p W=4 L=0.5 Lc=4 nf=10 mult=1" \
        "xm g d d d 0 mirror3_n W=4 L=8 nf=1 units0=5 units1=100 units2=2 units3=1" \
        "vd d 0 1" "vg g 0 1" ".control" "op" "show m : ad as pd ps" ".endc" ".end"] \n]
    return [spice_run [file join $root build tests junctions] $deck]
}

set output [junction_run]

test junctions-transistor {a transistor of 13 fingers of 4 um has 7 drain and 7 source strips} -body {
    junction_agrees [junction_terms $output m.xt.xm1.] [junction_hand 4 13]
} -result {}
test junctions-cascode {the lower device of a 10-finger cascode has 5 drain and 6 source strips} -body {
    junction_agrees [junction_terms $output m.xc.xm1.] [junction_hand 4 10]
} -result {}
test junctions-mirror-unit {a one-finger mirror unit has one strip each side} -body {
    junction_agrees [junction_terms $output m.xm.xm1.] [junction_hand 4 1]
} -result {}

# Reader and comparison cases
test junctions-hand {the hand values of 13 fingers of 4 um} -body {
    dict get [junction_hand 4 13] ad
} -result 8.12e-12
test junctions-whole-width {terms taken over the whole width, as the kit's scope would give them, differ} -body {
    llength [junction_agrees [junction_hand 52 13] [junction_hand 4 13]]
} -result 4
test junctions-missing-term {a table without pd fails} -body {
    refused {junction_terms "device m.xt.xm1.x\nad 1e-12\nas 1e-12\nps 1e-6\n" m.xt.xm1.} "junctions: ngspice printed no pd for *"
} -result refused
test junctions-garbled {a garbled value fails} -body {
    refused {junction_terms "device m.xt.xm1.x\nad 1e-12x\n" m.xt.xm1.} "junctions: * reads '1e-12x', not a number"
} -result refused

cleanupTests
