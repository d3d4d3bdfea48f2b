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
    refused {grove::mirror_order {1 x}} "units: 'x' is not a whole number"
} -result refused
test order-zero {a count of zero is refused} -body {
    refused {grove::mirror_order {5 0 2}} "units: 0 must be 1 or more"
} -result refused
test order-rows-zero {zero rows are refused} -body {
    refused {grove::mirror_order {5 20} 0} "rows: 0 must be 1 or more"
} -result refused
test order-rows-word {a word for rows is refused} -body {
    refused {grove::mirror_order {5 20} two} "rows: 'two' is not a whole number"
} -result refused
test order-rows-over {more rows than units are refused} -body {
    refused {grove::mirror_order {1 1} 3} "rows: 3 rows need at least 3 units, not 2"
} -result refused
test order-rows-at {as many rows as units are taken} -body {
    dict get [grove::mirror_order {1 1} 2 0] columns
} -result 1

# Check an array read row by row
# Every slot must hold what the slot opposite it through the centre holds, and every device its slots
# with its centroid at the centre.
proc array_faults {counts rows {halves 1}} {
    set plan [grove::mirror_order $counts $rows $halves]
    return [order_faults_2d [dict get $plan order] [dict get $plan columns] $counts [dict get $plan split] $rows]
}

proc order_faults_2d {order columns counts split rows} {
    set faults {}
    if {[llength $order] != $rows * $columns} {
        lappend faults "[llength $order] slots for $rows rows of $columns"
    }
    foreach device $order slot [lsearch -all $order *] {
        set row [expr {$slot / $columns}]
        set column [expr {$slot % $columns}]
        set opposite [lindex $order [expr {($rows - 1 - $row) * $columns + $columns - 1 - $column}]]
        if {$opposite ne $device} {
            lappend faults "slot $row,$column holds $device and its opposite $opposite"
        }
    }
    foreach {device offset} [centroid_offsets $order $columns] {
        if {$device ne "d" && (abs([lindex $offset 0]) > 1e-9 || abs([lindex $offset 1]) > 1e-9)} {
            lappend faults "device $device is off the centre by $offset"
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

# Offset of each device's centroid from the array's centre, in rows and columns
proc centroid_offsets {order columns} {
    set rows [expr {[llength $order] / $columns}]
    foreach device $order slot [lsearch -all $order *] {
        dict incr counts $device
        dict lappend rows_of $device [expr {$slot / $columns}]
        dict lappend columns_of $device [expr {$slot % $columns}]
    }
    set offsets {}
    foreach device [lsort [dict keys $counts]] {
        set count [dict get $counts $device]
        set row [expr {double([tcl::mathop::+ {*}[dict get $rows_of $device]]) / $count - ($rows - 1) / 2.0}]
        set column [expr {double([tcl::mathop::+ {*}[dict get $columns_of $device]]) / $count - ($columns - 1) / 2.0}]
        lappend offsets $device [list $row $column]
    }
    return $offsets
}

puts "order: checking mirror arrays of several rows"
test array-check-repeated {the array check sees rows that repeat rather than turn about the centre} -body {
    order_faults_2d {0 1 1 0 1 1} 3 {2 4} 1 2
} -result {{slot 0,0 holds 0 and its opposite 1} {slot 0,2 holds 1 and its opposite 0} {slot 1,0 holds 0 and its opposite 1} {slot 1,2 holds 1 and its opposite 0} {device 0 is off the centre by 0.0 -1.0} {device 1 is off the centre by 0.0 0.5}}
foreach {counts rows} {
    {5 20 4 2} 1  {5 20 4 2} 3  {5 20 4 2} 5  {2 4 20 5} 3  {5 100 4 2} 3  {5 100 4 2} 5
    {2 4 2} 2  {1 4} 2  {3 5} 2  {1 1 1} 3  {4 6 2 8} 4  {7 2} 3  {1 2 3 4 5 6 7} 4
} {
    test array-[join $counts -]-rows-$rows "units $counts in $rows rows are point-symmetric and centred" -body {
        array_faults $counts $rows
    } -result {}
}
test array-reference-units {a reference of five units takes its five slots in the load mirror's pattern} -body {
    set order [dict get [grove::mirror_order {5 100 4 2} 3] order]
    llength [lsearch -all -exact $order 0]
} -result 5
test array-both-orders {counts given backwards give the same array with the names swapped} -body {
    set forward [dict get [grove::mirror_order {7 20 4 2} 3] order]
    set backward [dict get [grove::mirror_order {2 4 20 7} 3] order]
    expr {[string map {0 3 1 2 2 1 3 0} $forward] eq $backward}
} -result 1
test array-fillers-ends {fillers take the array's first and last slots} -body {
    set plan [grove::mirror_order {5 20 4 2} 3]
    list [dict get $plan columns] [lindex [dict get $plan order] 0] [lindex [dict get $plan order] end] \
        [llength [lsearch -all -exact [dict get $plan order] d]]
} -result {11 d d 2}
test array-odd-column {an odd count in an odd number of rows takes an odd number of columns} -body {
    dict get [grove::mirror_order {5 20 4 2} 3] columns
} -result 11
test array-even-rows-halves {an odd count in two rows splits every unit where halves are allowed} -body {
    dict get [grove::mirror_order {5 20 4 2} 2] split
} -result 2
test array-whole-units {without halves two odd counts keep whole units} -body {
    dict get [grove::mirror_order {1 3 5} 1 0] split
} -result 1

# Without halves, the counts that the middle cannot take miss the centre by a fraction of a slot
proc missed {counts rows} {
    set plan [grove::mirror_order $counts $rows 0]
    set result {}
    foreach {device offset} [centroid_offsets [dict get $plan order] [dict get $plan columns]] {
        if {$device eq "d"} continue
        lassign $offset row column
        set distance [expr {hypot($row, $column)}]
        if {$distance > 1e-9} {
            lappend result $device [format %.3f $distance]
        }
    }
    return $result
}
test array-missed-two-rows {an odd count in two rows misses the centre by under a fifth of a slot} -body {
    missed {5 20 4 2} 2
} -result {0 0.141}
test array-missed-one-row {of three odd counts in one row, the smallest takes the middle and the others miss by one slot over their count} -body {
    missed {1 3 5} 1
} -result {1 0.333 2 0.200}
test array-missed-reference-middle {the reference, not the smallest odd count, takes the middle slot, and the two others share the slots beside it} -body {
    missed {5 21 1} 1
} -result {1 0.048 2 1.000}
test array-missed-reference-middle-reversed {the reference takes the middle slot with the outputs in the other order} -body {
    missed {5 1 21} 1
} -result {1 1.000 2 0.048}
test array-missed-even-size {an even array has no middle, so the reference misses by less than the smaller odd count} -body {
    missed {5 100 2 1} 3
} -result {0 0.100 3 0.500}

# Units of odd fingers
test single-units-row {units of one finger stand on their own diffusions between two dummies} -body {
    grove::single_units {ref out d} 1 8 {ref ref out ref d vss} {ref ref out out d vss} vss 0 3
} -result {{vss {vss 8} vss} {vss {ref 8} ref} {vss {ref 8} out} {vss {vss 8} vss} {vss {vss 8} vss}}
test single-units-turned {units of the order's second half start on the drain} -body {
    grove::single_units {ref out} 3 1 {ref ref out ref} {ref ref out out} vss 4 6
} -result {{vss {vss 1} vss} {ref {ref 1} vss {ref 1} ref {ref 1} vss} {out {ref 1} vss {ref 1} out {ref 1} vss} {vss {vss 1} vss}}

# Count each device's units that start on the source and on the drain
proc orientations {counts rows} {
    set plan [grove::mirror_order $counts $rows 0]
    set order [dict get $plan order]
    set columns [dict get $plan columns]
    set names [lmap slot $order {expr {$slot eq "d" ? "d" : "n$slot"}}]
    set gates {d vss}
    set drains {d vss}
    foreach count $counts device [lsearch -all $counts *] {
        dict set gates n$device g
        dict set drains n$device n$device
    }
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set first [expr {$row * $columns}]
        set slots [lrange $names $first [expr {$first + $columns - 1}]]
        foreach unit [lrange [grove::single_units $slots 1 1 $gates $drains vss $first [llength $order]] 1 end-1] {
            lassign $unit start gate end
            if {[lindex $gate 0] eq "vss"} continue
            dict incr result [expr {$start eq "vss" ? "$end:source" : "$start:drain"}]
        }
    }
    return [lsort -stride 2 $result]
}
test single-units-balanced {each even count has as many units of each orientation, the odd one a unit more from the source} -body {
    orientations {5 20 4 2} 3
} -result {n0:drain 2 n0:source 3 n1:drain 10 n1:source 10 n2:drain 2 n2:source 2 n3:drain 1 n3:source 1}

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
