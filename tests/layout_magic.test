# Drawn rings and mirrors, run inside Magic

source [file join [file dirname [info script]] setup.tcl]
puts "layout: drawing rings and mirrors"
set scratch [makeDirectory layout_scratch]

# Save a cell and count its tap loops
proc loops {cell type} {
    global scratch
    load $cell
    save [file join $scratch $cell]
    set layers [expr {$type eq "p" ? {mvpsubdiff mvpsubdiffcont} : {mvnsubdiff mvnsubdiffcont}}]
    return [ring_loops [file join $scratch $cell.mag] $layers]
}

# Cut every layer across the bottom side, one grid step wide
proc cut_bottom {cell fingers} {
    load $cell
    set band [grove::ring_band $fingers]
    set x [grove::units 1.0]
    box values ${x}i [expr {-$band - 10}]i [expr {$x + 1}]i 10i
    erase *
}

test ring-p-closed {a p-tap ring is one closed loop} -body {
    loops [grove::guardring p 4 3 1 1] p
} -result 1
test ring-n-closed {an n-tap ring of two rings is two closed loops} -body {
    loops [grove::guardring n 4 3 2 2] n
} -result 2
test ring-p-cut {a p-tap ring cut by one grid step is open} -body {
    set cell [grove::guardring p 5 3 1 1]
    cut_bottom $cell 1
    loops $cell p
} -result 0
test ring-n-cut {an n-tap ring cut by one grid step is open} -body {
    set cell [grove::guardring n 5 3 2 1]
    cut_bottom $cell 2
    loops $cell n
} -result 0

# Count the extracted transistors of a cell
proc transistors {cell} {
    return [regexp -all -line {^device } [extracted $cell]]
}

# Count the extracted transistors of each gate length, in um
proc gate_lengths {cell} {
    set text [extracted $cell]
    if {![regexp -line {^scale \S+ \S+ (\S+)$} $text -> scale]} {
        error "gate_lengths: $cell.ext has no scale line"
    }
    set lengths {}
    foreach {line length} [regexp -all -inline -line {^device .* l=(\d+) .*$} $text] {
        dict incr lengths [format %.3f [expr {$length * $scale * 1e-8}]]
    }
    return [lsort -stride 2 -real $lengths]
}

# List the gate and diffusion nets of each extracted transistor
proc device_nets {cell} {
    set devices {}
    foreach line [regexp -all -inline -line {^device .*$} [extracted $cell]] {
        set nets {}
        foreach {quoted net} [regexp -all -inline {"([^"]*)"} $line] {
            lappend nets $net
        }
        lassign $nets body gate first second
        lappend devices [list $gate {*}[lsort [list $first $second]]]
    }
    return [lsort $devices]
}

for {set mult 1} {$mult <= 8} {incr mult} {
    test mirror-draw-$mult "a 1 to $mult mirror draws every finger and two dummies" -body {
        transistors [grove::mirror n 0.5 0.5 4 [list 1 $mult]]
    } -result [expr {4 * (1 + $mult) + 2}]
}
test mirror-draw-outputs {a mirror with two outputs draws every finger} -body {
    transistors [grove::mirror p 1 1 4 {1 2 1}]
} -result [expr {4 * 4 + 2}]

# Count the extracted transistors of each gate and diffusion nets
proc net_counts {cell} {
    set counts {}
    foreach device [device_nets $cell] {
        dict incr counts $device
    }
    return [lsort -stride 2 $counts]
}

puts "layout: drawing mirrors of several rows"
test mirror-single-rows {units of one finger in three rows join every net and short every dummy} -body {
    net_counts [grove::mirror n 1 1 1 {5 20 4 2} 3]
} -result {{ref out1 vss} 20 {ref out2 vss} 4 {ref out3 vss} 2 {ref ref vss} 5 {vss vss vss} 8}
test mirror-single-pmos {PMOS units of one finger in two rows short every dummy to vdd} -body {
    net_counts [grove::mirror p 1 1 1 {2 4 2} 2]
} -result {{ref out1 vdd} 4 {ref out2 vdd} 2 {ref ref vdd} 2 {vdd vdd vdd} 4}
test mirror-three-fingers {units of three fingers draw every finger} -body {
    net_counts [grove::mirror n 1 0.5 3 {1 2}]
} -result {{ref out vss} 6 {ref ref vss} 3 {vss vss vss} 2}
test mirror-two-finger-rows {units of two fingers in two rows draw every finger and four dummies} -body {
    net_counts [grove::mirror p 2 2 2 {2 4 2} 2]
} -result {{ref out1 vdd} 8 {ref out2 vdd} 4 {ref ref vdd} 4 {vdd vdd vdd} 4}
test mirror-half-rows {an odd reference in two rows is drawn in half units} -body {
    net_counts [grove::mirror n 1 1 4 {1 2} 2]
} -result {{ref out vss} 8 {ref ref vss} 4 {vss vss vss} 4}
test mirror-load-pattern {the load mirror's units in three rows draw every unit} -body {
    net_counts [grove::mirror n 4 8 1 {5 100 4 2} 3]
} -result {{ref out1 vss} 100 {ref out2 vss} 4 {ref out3 vss} 2 {ref ref vss} 5 {vss vss vss} 6}
test mirror-rows-outline {rows of a mirror are reported with a riser for each net} -body {
    set outline [grove::outline [grove::mirror n 1 1 1 {5 20 4 2} 3]]
    list [llength [dict get $outline rows]] [dict keys [dict get $outline risers]]
} -result {3 {vss ref out1 out2 out3}}

# Ring a mirror and count Magic's full DRC errors by rule
proc ringed_errors {name mirror types} {
    grove::ringed_cell $name $mirror $types
    grove::tie_rail $mirror [grove::rule ring_clearance]
    load $name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors {}
    foreach {why boxes} [drc listall why] {
        dict incr errors $why [llength $boxes]
    }
    return $errors
}

puts "layout: checking ringed mirrors with Magic's full rules"
foreach {name polarity W L fingers units rows types} {
    drc_single n 1 1 1 {5 20 4 2} 3 p
    drc_odd p 1 0.5 3 {1 2 3} 2 {n p}
    drc_narrow p 0.42 0.5 2 {2 4 2 6} 3 {n p}
    drc_halves n 1 1 4 {1 2} 2 p
    drc_load n 4 8 1 {5 100 4 2} 3 p
    drc_seven p 0.42 0.5 1 {1 1 1 1 1 1 1} 4 {n p}
    drc_tall n 4 8 1 {5 100 4 2} 5 p
    drc_tall_p p 4 8 1 {5 100 4 2} 7 {n p}
    drc_single_row n 1 1 1 {1 2} 1 p
} {
    test mirror-$name "a ringed mirror of [join $units :] in $rows rows of $fingers fingers is clean" -body {
        ringed_errors tc_$name [grove::mirror $polarity $W $L $fingers $units $rows] $types
    } -result {}
}
test ringed-errors-seen {the ringed check sees a diffusion out of the ring's reach} -body {
    dict keys [ringed_errors tc_drc_wide [grove::transistor n 40 1 40 1] p]
} -result {{N-diff distance to P-tap must be < 15.0um (LU.2)}}

puts "layout: drawing pairs, cascodes and transistors"
foreach {polarity fingers mult} {n 2 2 p 4 1 n 4 {1 3} p 2 {4 2}} {
    set counts [grove::pair_counts $mult]
    test pair-draw-$polarity-$fingers-[join $mult -] "a pair of $fingers fingers and mult $mult draws every finger and two dummies" -body {
        transistors [grove::diffpair $polarity 0.5 0.5 $fingers $mult]
    } -result [expr {$fingers * ([lindex $counts 0] + [lindex $counts 1]) + 2}]
}
test pair-dummies-shorted {a pair's end dummies are shorted to the source} -body {
    set devices [device_nets [grove::diffpair n 1 1 2 2]]
    llength [lsearch -all -exact $devices {s s s}]
} -result 2

foreach {polarity fingers mult} {n 2 1 p 4 2 n 3 2 p 1 4} {
    test cascode-draw-$polarity-$fingers-$mult "a cascode of $fingers fingers and mult $mult draws both devices and two dummies" -body {
        transistors [grove::cascode $polarity 1 0.5 $fingers $mult 1]
    } -result [expr {2 * $fingers * $mult + 2}]
}
test cascode-lengths {a cascode draws its lower device and dummies at L and its upper device at Lc} -body {
    gate_lengths [grove::cascode p 5 0.5 4 2 1.5]
} -result {0.500 10 1.500 8}
test cascode-lengths-default {a cascode without Lc draws every gate at L} -body {
    gate_lengths [grove::cascode n 2 0.8 2 1]
} -result {0.800 6}

foreach {polarity W L fingers mult} {p 0.42 4 1 1 n 0.42 0.5 1 1 n 1 1 3 1 p 2 1 2 3} {
    test transistor-draw-$polarity-$fingers-$mult "a transistor of $fingers fingers and mult $mult draws every finger and two dummies" -body {
        transistors [grove::transistor $polarity $W $L $fingers $mult]
    } -result [expr {$fingers * $mult + 2}]
}
test transistor-dummies-one {a one-finger transistor's dummies are shorted to b} -body {
    device_nets [grove::transistor p 0.42 4 1 1]
} -result {{b b b} {b b b} {g d s}}
test transistor-dummies-odd {a three-finger transistor's dummies are shorted to b} -body {
    device_nets [grove::transistor n 1 1 3 1]
} -result {{b b b} {b b b} {g d s} {g d s} {g d s}}

test draw-again {a second call with the same sizes returns the drawn cell} -body {
    set first [grove::mirror n 0.5 0.5 4 {1 1}]
    expr {[grove::mirror n 0.5 0.5 4 {1 1}] eq $first}
} -result 1
test draw-rows-apart {the same units in other rows make another cell} -body {
    expr {[grove::mirror n 0.5 0.5 4 {1 1} 2] ne [grove::mirror n 0.5 0.5 4 {1 1}]}
} -result 1

test kit-magic-absent {drawing under a kit name not on this machine is refused} -body {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    set result [refused {grove::guardring p 4 4 1 1} "kit: 'nokit' is not under PDK_ROOT*"]
    set ::env(PDK) $saved
    set result
} -result refused

cleanupTests
