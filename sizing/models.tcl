# Kit model cards for own decks

source [file join [file dirname [info script]] files.tcl]

namespace eval grove {}

# Kit's combined model library
proc grove::model_library {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    return [file join $root $pdk libs.tech combined sky130.lib.spice]
}

# Write out one section as include lines
# Expand the section here, because ngspice takes about six seconds to read a .lib of the combined library and well under one to read its files.
# The kit pairs its passive corners only with typical transistors, so passives low or high replace the nominal files.
proc grove::model_cards {process {passives typ} {library ""}} {
    if {$library eq ""} {
        set library [grove::model_library]
    }
    if {$process ni {tt ss ff sf fs}} {
        error "model_cards: unknown process '$process', give tt, ss, ff, sf or fs"
    }
    if {$passives ni {typ low high}} {
        error "model_cards: unknown passives '$passives', give typ, low or high"
    }
    if {![file readable $library]} {
        error "model_cards: no model library at $library"
    }
    set channel [open $library]
    set text [read $channel]
    close $channel
    if {![regexp -lineanchor -indices -- "^\\.lib $process\[ \t\]*\$" $text start]} {
        error "model_cards: $library has no section $process"
    }
    set first [expr {[lindex $start 1] + 1}]
    set last [string first "\n.endl" $text $first]
    if {$last < 0} {
        error "model_cards: section $process of $library has no end"
    }
    set body [string range $text $first $last]
    set folder [file dirname $library]

    # Keep parameters, make includes absolute
    set cards {}
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp {^\.include\s+"?([^"\s]+)"?$} $line -> path]} {
            lappend cards ".include [file join $folder $path]"
        } elseif {[string match .param* $line]} {
            lappend cards $line
        } else {
            error "model_cards: cannot read '$line' in section $process"
        }
    }

    # Swap in the passive corner
    if {$passives ne "typ"} {
        set swapped [string map [list res_nom res_$passives cap_nom cap_$passives \
            res_typical__cap_typical res_${passives}__cap_$passives] $cards]
        if {$swapped eq $cards} {
            error "model_cards: section $process names no nominal passives to replace"
        }
        set cards $swapped
    }
    return [join $cards \n]
}

# Read the options of a sign-off configuration's [spice] table
proc grove::spice_options {path} {
    set inside 0
    foreach line [split [grove::read_whole $path "spice_options: no file at $path"] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[spice]}}]
        } elseif {$inside && [regexp {^options\s*=\s*"([^"]*)"$} $line -> options]} {
            return $options
        }
    }
    error "spice_options: $path has no options in its \[spice\] table"
}

# Write the models, options, temperature and supply at tt as signoff does
# Take 27 C, the temperature of the specification's tt corner.
proc grove::tt_header {options} {
    return [join [list [grove::model_cards tt] ".option $options" ".temp 27" ".param vdd=3.3"] \n]
}

# Read the wiring of the extracted layout
# Load it in a child interpreter, so that its names stay apart from the script's, and take each capacitance from fF to F.
proc grove::read_wiring {path who} {
    if {![file readable $path]} {
        error "$who: no wiring file at $path"
    }
    set child [interp create]
    try {
        if {[catch {$child eval [list source $path]} message]} {
            error "$who: $path does not load: $message"
        }
        set wiring {}
        foreach name {in_out in out load_source} {
            if {![$child eval [list info exists csa_wiring::$name]]} {
                error "$who: $path defines no csa_wiring::$name"
            }
            set value [$child eval [list set csa_wiring::$name]]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$who: csa_wiring::$name in $path is '$value', not a number"
            }
            if {$value <= 0} {
                error "$who: csa_wiring::$name in $path is $value fF, not a positive capacitance"
            }
            dict set wiring $name [expr {$value * 1e-15}]
        }
    } finally {
        interp delete $child
    }
    return $wiring
}
