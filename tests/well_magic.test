# Wells on their own nets, run inside Magic

source [file join [file dirname [info script]] setup.tcl]
puts "well: drawing rings on named nets"
set scratch [makeDirectory well_scratch]

# List the node names of an extracted cell
proc node_names {cell} {
    set names {}
    foreach {line name} [regexp -all -inline -line {^node "([^"]*)" .*$} [extracted $cell]] {
        lappend names $name
    }
    return [lsort $names]
}

# List the body, gate and diffusion nets of each transistor of a flattened cell
proc body_nets {cell} {
    load $cell
    flatten ${cell}_flat
    set devices {}
    foreach line [regexp -all -inline -line {^device .*$} [extracted ${cell}_flat]] {
        set nets {}
        foreach {quoted net} [regexp -all -inline {"([^"]*)"} $line] {
            lappend nets $net
        }
        lassign $nets body gate first second
        lappend devices [list $body $gate {*}[lsort [list $first $second]]]
    }
    set counts {}
    foreach device $devices {
        dict incr counts $device
    }
    return [lsort -stride 2 $counts]
}

# Count Magic's full DRC errors of a cell by rule
proc full_errors {cell} {
    load $cell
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

# Place two PMOS in well rings on different nets, space grid units apart, inside one substrate ring
proc well_pair {name space} {
    set device [grove::fet_cell p 2 1 2]
    lassign [grove::outline_box $device] x1 y1 x2 y2
    set clearance [grove::rule ring_clearance]
    grove::new_cell $name
    grove::place $device 0 0
    set first [grove::ring_around {n vdd} [list $x1 $y1 $x2 $y2] 1 1 $clearance]
    set shift [expr {[lindex $first 2] - [lindex $first 0] + $space}]
    grove::place $device $shift 0
    set second [grove::ring_around {n sb} [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2] 1 1 $clearance]
    set box [list [lindex $first 0] [lindex $first 1] [lindex $second 2] [lindex $second 3]]
    grove::substrate_pin [grove::ring_around p $box 1 1 [grove::rule well_ring_gap]]
    return $name
}

test ring-net-extracted {an n ring on sb extracts as one node named sb} -body {
    node_names [grove::guardring n 4 3 1 1 sb]
} -result sb
test ring-default-extracted {an n ring without a net extracts as one node named vdd} -body {
    node_names [grove::guardring n 4 3 1 1]
} -result vdd
test ring-net-closed {an n ring on sb is one closed loop} -body {
    set cell [grove::guardring n 4 3 1 1 sb]
    load $cell
    save [file join $scratch $cell]
    ring_loops [file join $scratch $cell.mag] {mvnsubdiff mvnsubdiffcont}
} -result 1
test ring-p-net-refused {drawing a p ring on sb is refused} -body {
    refused {grove::guardring p 4 3 1 1 sb} "net: a p-tap ring*"
} -result refused
test ringed-pair-type {a ringed cell takes a well ring on its own net as a pair} -body {
    set device [grove::fet_cell p 2 1 2]
    grove::ringed_cell tc_well_ringed $device {{n sb} p}
    lsort [lmap child [cellname list children tc_well_ringed] {regsub {_W.*} $child {}}]
} -result {fet_p ring_n_sb ring_p}
test ringed-bare-net {a net given in place of a type is refused} -body {
    set device [grove::fet_cell p 2 1 2]
    refused {grove::ringed_cell tc_well_bare $device {n sb}} "types: the outer ring of 'n sb' must be p*"
} -result refused

puts "well: checking the well spacing with Magic's full rules"
set nwell8 {Spacing of HV nwell to HV nwell < 2.0um (nwell.8)}
test wells-inside {two wells one grid step inside the spacing break nwell.8 alone} -body {
    dict keys [full_errors [well_pair tc_wells_inside [expr {[grove::well_ring_space] - 1}]]]
} -result [list $nwell8]
test wells-at {two wells at the spacing are clean} -body {
    full_errors [well_pair tc_wells_at [grove::well_ring_space]]
} -result {}

puts "well: drawing tc_well"
set ::env(GROVE_BUILD) $scratch
source [file join $root cells tc_well.tcl]
test tc-well-bodies {tc_well ties device a's body to vdd and device b's body and source to sb} -body {
    body_nets tc_well
} -result {{sb gb db sb} 4 {sb sb sb sb} 2 {vdd ga da sa} 4 {vdd vdd vdd vdd} 2}
test tc-well-clean {tc_well is clean under Magic's full rules} -body {
    full_errors tc_well
} -result {}

cleanupTests
