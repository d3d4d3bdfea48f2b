# Bus orders drawn and extracted, run inside Magic

source [file join [file dirname [info script]] setup.tcl]
puts "buses: drawing bus orders and extracting their coupling"

# Extract a cell with its capacitances
# Ask for every extraction step but resistance, because a narrower set of steps gave coupling some twenty times too large.
proc coupled {cell} {
    set folder [file join [configure -tmpdir] coupling]
    file mkdir $folder
    load $cell
    extract path $folder
    extract do all
    extract no resistance
    extract all
    set path [file join $folder $cell.ext]
    if {![file readable $path]} {
        error "coupled: Magic wrote no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Sum the coupling between two nets, in fF
proc coupling {cell first second} {
    set total 0.0
    set found 0
    foreach {line one two value} [regexp -all -inline -line {^cap "([^"]*)" "([^"]*)" (\S+)$} [coupled $cell]] {
        if {[lsort [list $one $two]] eq [lsort [list $first $second]]} {
            set total [expr {$total + $value / 1000.0}]
            incr found
        }
    }
    if {!$found} {
        error "coupling: $cell.ext has no coupling between $first and $second"
    }
    return $total
}

# List each extracted device by its gate and diffusion nets
proc device_nets {cell} {
    set devices {}
    foreach line [regexp -all -inline -line {^device .*$} [coupled $cell]] {
        set nets [lmap {quoted net} [regexp -all -inline {"([^"]*)"} $line] {set net}]
        lassign $nets body gate first second
        lappend devices [list $gate {*}[lsort [list $first $second]]]
    }
    return [lsort $devices]
}

# Compare the coupling of two orders
proc falls {label default reordered first second} {
    set before [coupling $default $first $second]
    set after [coupling $reordered $first $second]
    puts [format "buses: %s couples %s to %s by %.3f fF in the default order and %.3f fF reordered" $label $first $second $before $after]
    return [expr {$after < 0.5 * $before}]
}

test transistor-source-drain {the gate bus between source and drain cuts Mf's source to drain coupling} -body {
    falls Mf [grove::transistor p 0.42 4 1 1] [grove::transistor p 0.42 4 1 1 {s g d}] s d
} -result 1
test transistor-cascode {the gate bus between drain and source cuts M3's drain to source coupling} -body {
    falls M3 [grove::transistor n 4 2 13 1] [grove::transistor n 4 2 13 1 {d g s}] d s
} -result 1
test mirror-reference-output {the load mirror's order cuts the coupling of M4's drain to the gate bus} -body {
    falls "the load mirror" [grove::mirror n 4 8 1 {5 100 2 1} 3] [grove::mirror n 4 8 1 {5 100 2 1} 3 {ref out2 out3 out1}] ref out1
} -result 1

test mirror-output-neighbours {the load mirror's order puts M4's drain beside vfb's sink and not beside the level shift's} -body {
    set cell [grove::mirror n 4 8 1 {5 100 2 1} 3 {ref out2 out3 out1}]
    set shift [coupling $cell out1 out2]
    set replica [coupling $cell out1 out3]
    puts [format "buses: the load mirror reordered couples out1 to out2 by %.3f fF and to out3 by %.3f fF" $shift $replica]
    expr {$shift < 0.1 * $replica}
} -result 1

test mirror-shield {a vss shield between out3 and out1 cuts their coupling} -body {
    falls "the load mirror with a shield" [grove::mirror n 4 8 1 {5 100 2 1} 3 {ref out2 out3 out1}] \
        [grove::mirror n 4 8 1 {5 100 2 1} 3 {ref out2 out3 vss out1}] out1 out3
} -result 1
test cascode-input-bias {the order g d m gc cuts the coupling of M1's gate to M2's gate} -body {
    falls "the input pair" [grove::cascode p 4 0.5 10 1 4 1] [grove::cascode p 4 0.5 10 1 4 1 {g d m gc}] g gc
} -result 1

# Orders that change only the wiring
test transistor-same-devices {a reordered transistor extracts the same devices} -body {
    expr {[device_nets [grove::transistor p 0.42 4 3 1 {d s g}]] eq [device_nets [grove::transistor p 0.42 4 3 1]]}
} -result 1
test mirror-same-devices {a reordered mirror extracts the same devices} -body {
    expr {[device_nets [grove::mirror n 1 1 1 {5 20 4 2} 3 {out3 ref out1 out2}]] eq [device_nets [grove::mirror n 1 1 1 {5 20 4 2} 3]]}
} -result 1
test mirror-shield-same-devices {a shielded mirror extracts the same devices} -body {
    expr {[device_nets [grove::mirror n 1 1 1 {5 20 4 2} 3 {ref out1 vss out2 out3}]] eq [device_nets [grove::mirror n 1 1 1 {5 20 4 2} 3]]}
} -result 1
test mirror-shield-single-row {a single row with a shield gets risers and no net of its own for the shield} -body {
    set cell [grove::mirror n 1 1 1 {2 4} 1 {ref vss out}]
    set nodes [lsort [lmap {line node} [regexp -all -inline -line {^node "([^"]*)"} [coupled $cell]] {set node}]]
    list [dict keys [dict get [grove::outline $cell] risers]] $nodes
} -result {{vss ref out} {out ref}}
test transistor-taps-same-devices {a transistor with taps under its rail extracts the same devices} -body {
    expr {[device_nets [grove::transistor n 4 2 3 1 {d s g} 1]] eq [device_nets [grove::transistor n 4 2 3 1 {d s g}]]}
} -result 1
test cascode-same-devices {a reordered cascode extracts the same devices} -body {
    expr {[device_nets [grove::cascode p 4 0.5 4 1 4 1 {g d m gc}]] eq [device_nets [grove::cascode p 4 0.5 4 1 4 1]]}
} -result 1
test mirror-riser-order {a reordered mirror's risers follow its buses} -body {
    dict keys [dict get [grove::outline [grove::mirror n 1 1 1 {5 20 4 2} 3 {out3 ref out1 out2}]] risers]
} -result {vss out3 ref out1 out2}
test order-new-cell {a reordered transistor is another cell} -body {
    expr {[grove::transistor p 0.42 4 1 1 {s g d}] ne [grove::transistor p 0.42 4 1 1]}
} -result 1

cleanupTests
