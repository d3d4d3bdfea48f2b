# Drawn MIM arrays, run inside Magic

source [file join [file dirname [info script]] setup.tcl]
puts "mimarray: drawing MIM arrays"
set scratch [makeDirectory mimarray_scratch]

# Count the extracted capacitors by their plates
proc capacitors {cell} {
    set text [extracted $cell]
    set counts [dict create active 0 dummy 0 other 0]
    foreach line [split $text \n] {
        if {![string match "device * sky130_fd_pr__cap_mim_m3_1 *" $line]} continue
        if {![regexp {"None" "([^"]+)" \S+ \S+ "([^"]+)"} $line -> plate bottom]} {
            error "capacitors: unread device line '$line'"
        }
        if {$plate eq "top" && $bottom eq "bottom"} {
            dict incr counts active
        } elseif {$plate eq "bottom" && $bottom eq "bottom"} {
            dict incr counts dummy
        } else {
            dict incr counts other
        }
    }
    puts "mimarray: $cell has [dict get $counts active] active, [dict get $counts dummy] dummy and [dict get $counts other] other units"
    return $counts
}

foreach {fingers mult} {1 1 2 1 1 2} {
    test mim-count-${fingers}x$mult "a $fingers by $mult array draws its units and the dummies the proc gives" -body {
        set counts [capacitors [grove::mimarray 2.4 2.4 $fingers $mult]]
        list [dict get $counts active] [dict get $counts dummy] [dict get $counts other]
    } -result [list [expr {$fingers * $mult}] [grove::mimarray_dummies $fingers $mult] 0]
}

# Count Magic's DRC errors of a cell
proc drc_errors {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    puts "mimarray: $cell has $count DRC errors"
    return $count
}

foreach {W L fingers mult} {1.0 1.0 1 1 2.4 2.4 2 1 2.4 2.4 3 2 5.0 3.5 4 3} {
    test mim-drc-$W-$L-${fingers}x$mult "a $fingers by $mult array of $W by $L um is DRC clean in Magic" -body {
        drc_errors [grove::mimarray $W $L $fingers $mult]
    } -result 0
}

# Read the rectangles of a saved cell, layer by layer
proc cell_rects {cell} {
    global scratch
    load $cell
    save [file join $scratch $cell]
    set channel [open [file join $scratch $cell.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set rects {}
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[scan $line "rect %d %d %d %d" x1 y1 x2 y2] == 4} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

# Describe the drawing in a window as merged bands, mirrored if asked
proc window_profile {rects window mirror} {
    lassign $window wx1 wy1 wx2 wy2
    set span [expr {$wx2 - $wx1}]
    set profile {}
    foreach layer [lsort [dict keys $rects]] {
        set clipped {}
        set edges {}
        foreach rect [dict get $rects $layer] {
            lassign $rect x1 y1 x2 y2
            set x1 [expr {max($x1, $wx1) - $wx1}]
            set x2 [expr {min($x2, $wx2) - $wx1}]
            set y1 [expr {max($y1, $wy1) - $wy1}]
            set y2 [expr {min($y2, $wy2) - $wy1}]
            if {$x1 >= $x2 || $y1 >= $y2} continue
            if {$mirror} {
                lassign [list [expr {$span - $x2}] [expr {$span - $x1}]] x1 x2
            }
            lappend clipped [list $x1 $y1 $x2 $y2]
            lappend edges $y1 $y2
        }

        # Merge the x spans of each band between y edges
        set bands {}
        set edges [lsort -integer -unique $edges]
        foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
            set spans {}
            foreach rect $clipped {
                lassign $rect x1 y1 x2 y2
                if {$y1 <= $low && $y2 >= $high} {
                    lappend spans [list $x1 $x2]
                }
            }
            set merged {}
            foreach piece [lsort -integer -index 0 $spans] {
                lassign $piece x1 x2
                if {[llength $merged] && $x1 <= [lindex $merged end 1]} {
                    lset merged end 1 [expr {max($x2, [lindex $merged end 1])}]
                } else {
                    lappend merged [list $x1 $x2]
                }
            }
            if {[llength $bands] && [lindex $bands end 2] eq $merged && [lindex $bands end 1] == $low} {
                lset bands end 1 $high
            } elseif {[llength $merged]} {
                lappend bands [list $low $high $merged]
            }
        }
        lappend profile $layer $bands
    }
    return $profile
}

# Compare the surroundings of every active unit, each turned to face east
proc odd_units {cell} {
    set rects [cell_rects $cell]
    set surround [grove::mim_rule plate_surround]
    set half_gap [expr {[grove::mim_rule plate_gap] / 2}]
    set half_spine [expr {[grove::mim_rule spine_clearance] + [grove::mim_rule line_width] / 2}]
    set first ""
    set odd {}
    set count 0
    foreach unit [dict get [grove::outline $cell] units] {
        lassign $unit column row role facing x1 y1 x2 y2
        if {$role ne "active"} continue
        incr count
        set east [expr {$facing eq "east" ? $half_spine : $half_gap}]
        set west [expr {$facing eq "east" ? $half_gap : $half_spine}]
        set window [list [expr {$x1 - $surround - $west}] [expr {$y1 - $surround - $half_gap}] \
            [expr {$x2 + $surround + $east}] [expr {$y2 + $surround + $half_gap}]]
        set profile [window_profile $rects $window [expr {$facing eq "west"}]]
        if {$first eq ""} {
            set first $profile
        } elseif {$profile ne $first} {
            lappend odd [list $column $row]
        }
    }
    puts "mimarray: $cell compared $count active units, [llength $odd] differ"
    return $odd
}

test mim-same-4x3 {every active unit of a 4 by 3 array has the same surroundings} -body {
    odd_units [grove::mimarray 2.4 2.4 4 3]
} -result {}
test mim-same-3x2 {every active unit of a 3 by 2 array has the same surroundings} -body {
    odd_units [grove::mimarray 1.5 2.0 3 2]
} -result {}
test mim-same-cut {a strap cut beside one unit is found} -body {
    set cell [grove::mimarray 2.0 2.0 4 2]
    set unit [lsearch -inline -index 0 [lsearch -all -inline -index 1 [dict get [grove::outline $cell] units] 2] 3]
    lassign $unit column row role facing x1 y1 x2 y2
    load $cell
    set middle [expr {($y1 + $y2) / 2}]
    box values [expr {$x1 - 100}]i [expr {$middle - 4}]i [expr {$x1 - 90}]i [expr {$middle + 4}]i
    erase metal3
    odd_units $cell
} -result {{3 2}}

test mim-draw-again {a second call with the same sizes returns the drawn array} -body {
    set first [grove::mimarray 2 2 1 1]
    expr {[grove::mimarray 2 2 1 1] eq $first}
} -result 1

test mim-kit-absent {drawing an array under a kit name not on this machine is refused} -body {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    set result [refused {grove::mimarray 2.4 2.4 1 1} "kit: 'nokit' is not under PDK_ROOT*"]
    set ::env(PDK) $saved
    set result
} -result refused

cleanupTests
