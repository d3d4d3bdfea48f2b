# Common test set-up

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
foreach library [lsort [glob [file join $root lib *.tcl]]] {
    source $library
}
source [file join $root checks ring_loops.tcl]

# Match an error message
proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {[string match $pattern $message]} {
        return "refused"
    }
    return "refused with '$message'"
}

# Centroid of each device in an order
proc centroids {order} {
    set sums {}
    set counts {}
    foreach device $order position [lsearch -all $order *] {
        dict incr counts $device
        dict incr sums $device $position
    }
    set result {}
    foreach device [lsort [dict keys $counts]] {
        lappend result $device [expr {double([dict get $sums $device]) / [dict get $counts $device]}]
    }
    return $result
}

# Read named figures from ngspice output
proc figures {text names} {
    set found {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            error "figures: ngspice printed no $name"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "figures: $name = '$value' is not a number"
        }
        dict set found $name $value
    }
    return $found
}

# Extract a cell in Magic and read its .ext text
# Set the extraction folder, because a cell extracted twice is otherwise written to the working folder.
proc extracted {cell} {
    set folder [file join [configure -tmpdir] extraction]
    file mkdir $folder
    ::magic::load $cell
    ::magic::extract path $folder
    ::magic::extract no all
    ::magic::extract all
    set channel [open [file join $folder $cell.ext]]
    set text [read $channel]
    close $channel
    return $text
}
