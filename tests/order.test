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

cleanupTests
