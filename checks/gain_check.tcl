# CSA charge gain on the project's extraction

set gain_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $gain_root sizing models.tcl]
source [file join $gain_root benches step.tcl]

namespace eval gain {
    variable root $gain_root
}

# Stop with a message
proc gain::fail {message} {
    error "gain: $message"
}

# Read the charge gain row's limits from the specification
proc gain::limits {path} {
    set text [grove::read_whole $path "gain: no specification at $path"]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        if {![regexp -line {^name\s*=\s*"charge_gain"\s*$} $block]} continue
        foreach key {min max} {
            if {![regexp -line "^$key\\s*=\\s*(\\S+)\\s*\$" $block -> value] || ![string is double -strict $value]} {
                fail "the charge_gain row of $path has no number for $key"
            }
            set $key $value
        }
        return [list $min $max]
    }
    fail "$path has no charge_gain row"
}

# Judge each gain against the window
# Return the gains outside it, and refuse a gain that is not a number.
proc gain::outside {gains low high} {
    if {![llength $gains]} {
        fail "no gain to judge"
    }
    set outside {}
    foreach gain $gains {
        if {![string is double -strict $gain] || [string match -nocase *n* $gain]} {
            fail "the gain '$gain' is not a number"
        }
        if {$gain < $low || $gain > $high} {
            lappend outside $gain
        }
    }
    return $outside
}

# Step a netlist of the CSA at tt and read its gains
proc gain::measure {netlist folder} {
    variable root
    if {![file readable $netlist]} {
        fail "no CSA netlist at $netlist"
    }
    set options [grove::spice_options [file join $root signoff csa.toml]]
    set bench [grove::read_whole [file join $root benches step.sp] "gain: no step bench"]
    set deck [join [list "* CSA charge gain at tt" [grove::tt_header $options] ".include [file normalize $netlist]" $bench] \n]
    file mkdir $folder
    grove::write_whole [file join $folder deck.sp] $deck
    puts "gain: stepping $netlist at tt in $folder"
    if {[catch {grove::ngspice $folder deck.sp ngspice.log} message]} {
        fail $message
    }
    set log [grove::read_whole [file join $folder ngspice.log] "gain: ngspice left no log"]
    if {[regexp -line {^(?:[ \t]*Error.*|.*(?:ingular matrix|source stepping failed|imestep too small).*)$} $log failure]} {
        fail "ngspice reported '[string trim $failure]'"
    }
    set gains {}
    foreach entry [dict get [step::figures $folder] figures] {
        lassign $entry name value charge
        if {$name eq "gain_mv_fc"} {
            lappend gains $value
            puts "gain: [format %.4f $value] mV/fC at $charge fC"
        }
    }
    return $gains
}

if {[info exists argv0] && [file tail $argv0] eq "gain_check.tcl"} {
    if {$argc != 1} {
        puts stderr "usage: tclsh checks/gain_check.tcl NETLIST"
        exit 2
    }
    if {[catch {
        lassign [gain::limits [file join $gain::root signoff csa.limits.toml]] low high
        set gains [gain::measure [lindex $argv 0] [file join $gain::root build gain_check]]
        set outside [gain::outside $gains $low $high]
    } message]} {
        puts stderr $message
        exit 1
    }
    if {[llength $outside]} {
        puts "gain: [join $outside {, }] mV/fC outside $low to $high"
        exit 1
    }
    puts "gain: every gain within $low to $high mV/fC"
}
