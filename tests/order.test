# Common-centroid order of the mirror

source [file join [file dirname [info script]] setup.tcl]
puts "order: checking mirror orders"

# Check one order
proc order_faults {counts} {
    set plan [grove::mirror_order $counts]
    set order [dict get $plan order]
    set split [dict get $plan split]
    set faults {}
    if {$order ne [lreverse $order]} {
        lappend faults "not symmetric: $order"
    }
    set middle [expr {([llength $order] - 1) / 2.0}]
    foreach {device centroid} [centroids $order] {
        if {abs($centroid - $middle) > 1e-9} {
            lappend faults "device $device centred at $centroid, not $middle"
        }
    }
    foreach count $counts device [lsearch -all $counts *] {
        set slots [llength [lsearch -all -exact $order $device]]
        if {$slots != $count * $split} {
            lappend faults "device $device has $slots slots for $count units"
        }
    }
    return $faults
}

for {set mult 1} {$mult <= 8} {incr mult} {
    test order-1-to-$mult "1 to $mult is symmetric with one centroid" -body {
        order_faults [list 1 $mult]
    } -result {}
}
test order-3-5 {3 to 5 is symmetric with one centroid} -body {
    order_faults {3 5}
} -result {}
test order-5-3 {5 to 3 is symmetric with one centroid} -body {
    order_faults {5 3}
} -result {}
test order-swapped {swapped counts give the same pattern with names swapped} -body {
    set forward [dict get [grove::mirror_order {3 5}] order]
    set backward [dict get [grove::mirror_order {5 3}] order]
    expr {[string map {0 1 1 0} $forward] eq $backward}
} -result 1
test order-outputs {a reference with three outputs is symmetric with one centroid} -body {
    order_faults {1 20 1 2}
} -result {}
test order-split {two odd counts split every unit} -body {
    dict get [grove::mirror_order {1 3}] split
} -result 2
test order-whole {one odd count keeps whole units} -body {
    dict get [grove::mirror_order {1 4}] split
} -result 1
test order-1-4 {1 to 4 puts the reference in the middle} -body {
    dict get [grove::mirror_order {1 4}] order
} -result {1 1 0 1 1}
test order-garbled {a garbled count is refused} -body {
    refused {grove::mirror_order {1 x}} "mult: *"
} -result refused

# Check one pair order
proc pair_faults {counts} {
    set plan [grove::pair_order $counts]
    set order [dict get $plan order]
    set split [dict get $plan split]
    set faults {}
    if {$order ne [lreverse $order]} {
        lappend faults "not symmetric: $order"
    }
    lassign [centroids $order] first centroid_a second centroid_b
    if {abs($centroid_a - $centroid_b) > 1e-9} {
        lappend faults "A centred at $centroid_a, B at $centroid_b"
    }
    foreach count $counts device {0 1} {
        set slots [llength [lsearch -all -exact $order $device]]
        if {$slots != $count * $split} {
            lappend faults "device $device has $slots slots for $count units"
        }
    }
    return $faults
}

# Count each pair device's fingers with the source on their left and on their right
proc source_edges {row} {
    set edges {}
    for {set index 1} {$index < [llength $row]} {incr index 2} {
        set net [lindex $row $index 0]
        if {$net eq "s"} continue
        set left [lindex $row [expr {$index - 1}]]
        set right [lindex $row [expr {$index + 1}]]
        dict incr edges $net:left [expr {$left eq "s"}]
        dict incr edges $net:right [expr {$right eq "s"}]
    }
    return $edges
}

proc edge_faults {fingers mult} {
    set edges [source_edges [grove::pair_row $fingers 1 $mult]]
    set faults {}
    foreach gate {ga gb} {
        set left [dict get $edges $gate:left]
        set right [dict get $edges $gate:right]
        if {$left != $right} {
            lappend faults "$gate has $left fingers with the source on the left and $right on the right"
        }
    }
    return $faults
}

puts "order: checking pair orders"
test pair-abba-1 {one unit each is A B B A in half units} -body {
    grove::pair_order {1 1}
} -result {split 2 order {0 1 1 0}}
test pair-abba-2 {two units each are A B B A} -body {
    grove::pair_order {2 2}
} -result {split 1 order {0 1 1 0}}
test pair-abba-3 {three units each are A B B A three times in half units} -body {
    grove::pair_order {3 3}
} -result {split 2 order {0 1 1 0 0 1 1 0 0 1 1 0}}
test pair-abba-4 {four units each are A B B A twice} -body {
    grove::pair_order {4 4}
} -result {split 1 order {0 1 1 0 0 1 1 0}}
foreach counts {{1 1} {2 2} {3 3} {4 4} {2 4} {4 2} {1 3} {3 1} {2 3} {3 2} {1 6}} {
    test pair-[join $counts -] "a pair of $counts units is symmetric with one centroid" -body {
        pair_faults $counts
    } -result {}
}
test pair-swapped {swapped unequal counts give the same pattern with names swapped} -body {
    set forward [dict get [grove::pair_order {2 4}] order]
    set backward [dict get [grove::pair_order {4 2}] order]
    expr {[string map {0 1 1 0} $forward] eq $backward}
} -result 1
test pair-swapped-odd {swapped odd counts give the same pattern with names swapped} -body {
    set forward [dict get [grove::pair_order {1 3}] order]
    set backward [dict get [grove::pair_order {3 1}] order]
    expr {[string map {0 1 1 0} $forward] eq $backward}
} -result 1
test pair-split-odd {two unequal odd counts split every unit} -body {
    dict get [grove::pair_order {1 3}] split
} -result 2
test pair-garbled {a garbled count is refused} -body {
    refused {grove::pair_order {2 x}} "mult: *"
} -result refused
test pair-zero {a count of zero is refused} -body {
    refused {grove::pair_order {0 2}} "mult: *"
} -result refused
test pair-one-count {a single count is refused} -body {
    refused {grove::pair_order 2} "mult: give two unit counts*"
} -result refused
test pair-three-counts {three counts are refused} -body {
    refused {grove::pair_order {2 2 2}} "mult: give two unit counts*"
} -result refused

foreach {fingers mult} {2 2 4 1 4 3 2 {2 4} 2 {4 2} 4 {1 3} 4 {3 1} 6 {2 2}} {
    test pair-edges-$fingers-[join $mult -] "each device of $fingers fingers and mult $mult has balanced source edges" -body {
        edge_faults $fingers $mult
    } -result {}
}
test pair-edges-odd-unit {the edge count sees a unit that ends on a drain} -body {
    source_edges {s {s 1} s {ga 1} da {ga 1} s {ga 1} da {gb 1} s {s 1} s}
} -result {ga:left 2 ga:right 1 gb:left 0 gb:right 1}

# Cascode rows
test cascode-row {a cascode row runs s g m gc d gc m g s between two dummies} -body {
    grove::cascode_row 1 2 0.5 1.5
} -result {s {s 0.5} s {g 0.5} m {gc 1.5} d {gc 1.5} m {g 0.5} s {s 0.5} s}
test cascode-row-count {each cascode device has fingers times mult fingers} -body {
    set row [grove::cascode_row 4 3 0.5 1.5]
    list [llength [lsearch -all -exact $row {g 0.5}]] [llength [lsearch -all -exact $row {gc 1.5}]]
} -result {12 12}

# Transistor rows
test transistor-row-one {one finger stands between two dummies on their own diffusions} -body {
    grove::transistor_row 1 1 4
} -result {{b {b 4} b} {s {g 4} d} {b {b 4} b}}
test transistor-row-odd {an odd count ends on the drain and leaves the dummies on b} -body {
    grove::transistor_row 3 1 1
} -result {{b {b 1} b} {s {g 1} d {g 1} s {g 1} d} {b {b 1} b}}

cleanupTests
