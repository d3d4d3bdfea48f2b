# Drawn gate capacitors, run inside Magic

source [file join [file dirname [info script]] setup.tcl]
puts "gatecap: drawing gate capacitors"
set scratch [makeDirectory gatecap_scratch]

# Count the extracted devices of each body, gate, source and drain
proc terminal_counts {cell} {
    set counts {}
    foreach line [regexp -all -inline -line {^device .*$} [extracted $cell]] {
        set nets {}
        foreach {quoted net} [regexp -all -inline {"([^"]*)"} $line] {
            lappend nets $net
        }
        dict incr counts $nets
    }
    return $counts
}

# Count the drawn strips and sum their area in um2
# Read the saved cell, where each strip is one contact and the diffusion around it, under the long
# type names that Magic writes.
proc strips {cell polarity} {
    global scratch
    load $cell
    save [file join $scratch $cell]
    set path [file join $scratch $cell.mag]
    set diff mv${polarity}diff
    set contacts [ring_rects $path [list ${diff}c]]
    set area 0
    foreach rect [ring_rects $path [list $diff ${diff}c]] {
        lassign $rect x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
    }
    set unit [expr {$grove::grid}]
    return [list [llength $contacts] [format %.4f [expr {$area * $unit * $unit}]]]
}

foreach {polarity W L fingers mult rows} {
    p 4 8 4 2 2
    n 4 8 4 2 2
    p 0.42 0.5 1 1 1
    n 1 1 3 1 1
    n 4 8 6 1 3
    p 2 1 2 3 3
} {
    set gates [expr {$fingers * $mult}]
    set label $polarity-$W-$L-$fingers-$mult-$rows
    test gatecap-draw-$label "a gate capacitor of $fingers fingers, mult $mult, in $rows rows has $gates devices, each with drain, source and body on b and gate on g" -body {
        terminal_counts [grove::gatecap $polarity $W $L $fingers $mult $rows]
    } -result [list {b g b b} $gates]
    test gatecap-strips-$label "each of the $rows rows of $W um fingers draws one strip of 0.29 um more than its gates" -body {
        strips [grove::gatecap $polarity $W $L $fingers $mult $rows] $polarity
    } -result [list [expr {$gates + $rows}] [format %.4f [expr {($gates + $rows) * $W * 0.29}]]]
}

test gatecap-rows-outline {rows of a gate capacitor are reported with a riser for b and g} -body {
    set outline [grove::outline [grove::gatecap n 4 8 6 1 3]]
    list [llength [dict get $outline rows]] [dict keys [dict get $outline risers]]
} -result {3 {b g}}
test gatecap-one-row-outline {a single row reports no rows and no risers} -body {
    set outline [grove::outline [grove::gatecap n 1 1 3 1 1]]
    list [dict exists $outline rows] [dict exists $outline risers]
} -result {0 0}
test gatecap-well-outline {a PMOS row's outline covers its well beyond the tap under the rail} -body {
    set outline [grove::outline [grove::gatecap p 0.42 0.5 1 1 1]]
    lassign [dict get $outline rail] r1 r2
    set tap_top [expr {($r1 + $r2) / 2 + [grove::rule contact] / 2 + [grove::rule tap_surround]}]
    expr {[dict get $outline top] - $tap_top == [grove::rule well_surround]}
} -result 1
test gatecap-again {a second call with the same sizes returns the drawn cell} -body {
    expr {[grove::gatecap p 4 8 4 2 2] eq [grove::gatecap_name p 4 8 4 2 2]}
} -result 1

# Ring a gate capacitor and count Magic's full DRC errors by rule
# Tie b to an NMOS row's p-tap ring or a PMOS row's n-tap ring, the same net, and never to the
# p-tap ring around a PMOS row, which is vss.
proc ringed_errors {name capacitor types} {
    grove::ringed_cell $name $capacitor $types
    if {[string match gatecap_n* $capacitor] || [lindex $types 0] eq "n"} {
        grove::tie_rail $capacitor [grove::rule ring_clearance]
    }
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

puts "gatecap: checking ringed gate capacitors with Magic's full rules"
foreach {name polarity W L fingers mult rows types} {
    n_one n 4 8 8 1 1 p
    n_two n 4 8 4 2 2 p
    n_three n 0.42 0.5 6 1 3 p
    p_one p 4 8 8 1 1 p
    p_two p 4 8 4 2 2 p
    p_three p 0.42 0.5 3 1 3 p
    p_four p 1 1 4 2 4 p
    p_well p 4 8 4 2 2 {n p}
    p_bypass p 4 8 22 1 2 p
    p_bypass_large p 4 8 44 1 2 p
} {
    test gatecap-drc-$name "a ringed $polarity gate capacitor of $fingers fingers of $W/$L um, mult $mult, in $rows rows inside rings $types is clean" -body {
        ringed_errors tc_gatecap_$name [grove::gatecap $polarity $W $L $fingers $mult $rows] $types
    } -result {}
}

# Ring a row by the rail and bus alone, as fet_row reports them, to see the well's part in the outline
test gatecap-drc-well-seen {a p-tap ring at the clearance from the rail rather than the well breaks diff/tap.20 and diff/tap.11} -body {
    set capacitor [grove::gatecap p 1 0.5 2 1 1]
    set outline [grove::outline $capacitor]
    lassign [dict get $outline rail] r1 r2
    dict set outline top $r2
    grove::remember $capacitor $outline
    lsort [dict keys [ringed_errors tc_gatecap_rail_only $capacitor p]]
} -result {{MV Diffusion in N-well to P-tap spacing < 0.76um (diff/tap.20 + diff/tap.17,19)} {P-tap spacing to N-well < 0.13um (diff/tap.11)}}

# Area of the CSA's bypass capacitors
# Draw 44, 22 and 22 fingers of 4/8 um as gate-capacitor rows in 2 rows and as single transistors, and compare the boxes.
proc box_area {cell} {
    lassign [grove::bbox $cell] x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1) * $grove::grid * $grove::grid}]
}
test gatecap-bypass-area {the CSA's bypass capacitors take less area as gate-capacitor rows than as transistors} -body {
    set rows 0.0
    set transistors 0.0
    foreach fingers {44 22 22} {
        set capacitor [box_area [grove::gatecap p 4 8 [expr {$fingers / 2}] 2 2]]
        set transistor [box_area [grove::transistor p 4 8 $fingers 1]]
        puts [format "gatecap: %d fingers of 4/8 um take %.1f um2 in 2 gate-capacitor rows and %.1f um2 as a transistor" $fingers $capacitor $transistor]
        set rows [expr {$rows + $capacitor}]
        set transistors [expr {$transistors + $transistor}]
    }
    puts [format "gatecap: the bypass capacitors take %.1f um2 against %.1f um2, %.1f %% less" $rows $transistors [expr {100.0 * (1 - $rows / $transistors)}]]
    expr {$rows < $transistors}
} -result 1

cleanupTests
