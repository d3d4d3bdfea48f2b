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
    global scratch
    load $cell
    save [file join $scratch $cell]
    extract no all
    extract all
    set channel [open [file join $scratch $cell.ext]]
    set count [regexp -all -line {^device } [read $channel]]
    close $channel
    return $count
}

for {set mult 1} {$mult <= 8} {incr mult} {
    test mirror-draw-$mult "a 1 to $mult mirror draws every finger and two dummies" -body {
        transistors [grove::mirror n 0.5 0.5 4 $mult]
    } -result [expr {4 * (1 + $mult) + 2}]
}
test mirror-draw-outputs {a mirror with two outputs draws every finger} -body {
    transistors [grove::mirror p 1 1 4 {2 1}]
} -result [expr {4 * 4 + 2}]

test kit-magic-absent {drawing under a kit name not on this machine is refused} -body {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    set result [refused {grove::guardring p 4 4 1 1} "kit: 'nokit' is not under PDK_ROOT*"]
    set ::env(PDK) $saved
    set result
} -result refused

cleanupTests
