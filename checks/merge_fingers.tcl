# Parallel finger merge

namespace eval merge {
    variable transistors {sky130_fd_pr__pfet_g5v0d10v5 sky130_fd_pr__nfet_g5v0d10v5}
    variable capacitors {sky130_fd_pr__cap_mim_m3_1}
    variable junctions {ad as pd ps}
}

# Stop with a message
proc merge::fail {message} {
    error "merge: $message"
}

# Read a SPICE number with its scale
proc merge::number {text what} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> value suffix]} {
        fail "$what '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$value * $scale}]
        }
    }
    fail "$what '$text' has an unknown scale"
}

# Split a device line into its nodes, model and parameters
proc merge::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set nodes {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lassign [split $word =] name value
            if {$name eq "" || $value eq ""} {
                fail "cannot read '$word' in '$line'"
            }
            dict set parameters [string tolower $name] $value
        } elseif {[dict size $parameters]} {
            fail "'$line' has a node after its parameters"
        } else {
            lappend nodes $word
        }
    }
    set model [lindex $nodes end]
    return [list [lrange $nodes 0 end-1] $model $parameters]
}

# Key a transistor by its nodes and size, its drain and source in either order
# Swap the junction terms with the diffusions, so that a finger turned the other way joins its neighbours.
proc merge::transistor_key {nodes model parameters} {
    lassign $nodes drain gate source body
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        foreach {one two} {ad as pd ps} {
            if {[dict exists $parameters $one] && [dict exists $parameters $two]} {
                set first [dict get $parameters $one]
                dict set parameters $one [dict get $parameters $two]
                dict set parameters $two $first
            }
        }
    }
    foreach name {w l} {
        if {![dict exists $parameters $name]} {
            fail "a $model from [join $nodes { }] has no $name"
        }
    }
    set key [list $model $drain $gate $source $body [number [dict get $parameters w] w] [number [dict get $parameters l] l]]
    return [list $key $parameters]
}

# Merge identical parallel devices of one flat subcircuit
# Give each merged device the mean junction terms of its fingers and their count as mult and m, as the schematic's devices have.
proc merge::merged {text} {
    variable transistors
    variable capacitors
    variable junctions
    set lines [split $text \n]
    set order {}
    set groups {}
    set kept {}
    set inside 0
    set devices 0
    foreach line $lines next [lrange $lines 1 end] {
        set trimmed [string trim $line]
        if {[string match -nocase .subckt* $trimmed]} {
            incr inside
        } elseif {[string match -nocase .ends* $trimmed]} {
            incr inside -1
        }
        if {$inside != 1 || ![string match -nocase x* $trimmed]} {
            lappend kept $line
            continue
        }
        if {[string match +* [string trim $next]]} {
            fail "'$trimmed' continues on the next line, which the merge does not read"
        }
        lassign [device $trimmed] nodes model parameters
        incr devices
        if {$model in $transistors} {
            if {[llength $nodes] != 4} {
                fail "'$trimmed' has [llength $nodes] nodes, not 4"
            }
            lassign [transistor_key $nodes $model $parameters] key parameters
        } elseif {$model in $capacitors} {
            if {[llength $nodes] != 2} {
                fail "'$trimmed' has [llength $nodes] nodes, not 2"
            }
            set key [list $model {*}$nodes [number [dict get $parameters w] w] [number [dict get $parameters l] l]]
        } else {
            fail "'$trimmed' is a $model, which the merge does not know"
        }
        if {[dict exists $parameters m] || [dict exists $parameters mult]} {
            fail "'$trimmed' already has a multiplier"
        }
        if {![dict exists $groups $key]} {
            lappend order $key
            lappend kept [list merged $key]
        }
        dict lappend groups $key $parameters
    }
    if {$devices == 0} {
        fail "the netlist has no devices in a subcircuit"
    }

    # Write one line for each group where its first finger stood
    set output {}
    set index 0
    foreach line $kept {
        if {[llength $line] != 2 || [lindex $line 0] ne "merged" || ![dict exists $groups [lindex $line 1]]} {
            lappend output $line
            continue
        }
        set key [lindex $line 1]
        set fingers [dict get $groups $key]
        set count [llength $fingers]
        set model [lindex $key 0]
        if {$model in $transistors} {
            lassign $key model drain gate source body
            set words [list X$index $drain $gate $source $body $model]
            foreach name $junctions {
                set sum 0.0
                foreach finger $fingers {
                    set sum [expr {$sum + [number [dict get $finger $name] $name]}]
                }
                lappend words "$name=[format %.6g [expr {$sum / $count}]]"
            }
        } else {
            lassign $key model top bottom
            set words [list X$index $top $bottom $model]
        }
        set first [lindex $fingers 0]
        lappend words "w=[dict get $first w]" "l=[dict get $first l]"
        if {$count > 1} {
            lappend words "mult=$count" "m=$count"
        }
        lappend output [join $words]
        incr index
    }
    return [list [join $output \n] $devices $index]
}

# Name the subcircuit and put its ports in the schematic's order
proc merge::renamed {text cell ports} {
    if {![regexp -line -indices {^\.subckt\s+(\S+)\s+(.*)$} $text whole name_span ports_span]} {
        fail "the netlist has no .subckt line"
    }
    set found [string trim [string range $text {*}$ports_span]]
    if {[lsort $found] ne [lsort $ports]} {
        fail "the netlist's ports '$found' are not '$ports'"
    }
    set old [string range $text {*}$name_span]
    set text [string replace $text {*}$whole ".subckt $cell [join $ports]"]
    return [regsub -line -all "^\\.ends\\s+[string map {. \\.} $old]\\s*\$" $text ".ends $cell"]
}

# Merge one netlist file into another
proc merge::run {source target cell ports} {
    if {![file readable $source]} {
        fail "no netlist at $source"
    }
    set channel [open $source]
    set text [renamed [read $channel] $cell $ports]
    close $channel
    lassign [merged $text] result devices groups
    set channel [open $target w]
    puts -nonewline $channel "* Written by checks/merge_fingers.tcl from [file tail $source], identical parallel fingers merged\n$result"
    close $channel
    puts "merge: wrote $target, $groups devices for the $devices of [file tail $source]"
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {$argc != 4} {
        puts stderr "usage: tclsh checks/merge_fingers.tcl EXTRACTED MERGED CELL PORTS"
        exit 2
    }
    if {[catch {merge::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
