# Wiring of the CSA's extraction against its schematic

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join $root benches step.tcl]
puts "wiring: reading the wiring capacitance of the CSA's merged extraction and stepping both netlists at tt"

set folder [file join $root build simulations wiring]
set merged [file join $root build extraction csa_merged.spice]
set schematic [file join $root build netlist csa.spice]
set options [grove::spice_options [file join $root signoff csa.toml]]

# Sum the wiring capacitance of each net and of each pair of nets, in fF
proc wiring {path} {
    set nets {}
    set pairs {}
    foreach line [split [text_of $path wiring] \n] {
        if {![string match {C*} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            error "wiring: cannot read '$line'"
        }
        lassign $words name first second value
        if {![regexp {^([0-9.eE+-]+)([fp]?)$} $value -> number scale] || ![string is double -strict $number]} {
            error "wiring: '$value' on '$line' is not a capacitance"
        }
        set femtofarads [expr {$number * ($scale eq "p" ? 1e3 : $scale eq "f" ? 1.0 : 1e15)}]
        foreach net [list $first $second] {
            dict set nets $net [expr {([dict exists $nets $net] ? [dict get $nets $net] : 0.0) + $femtofarads}]
        }
        set pair [lsort [list $first $second]]
        dict set pairs $pair [expr {([dict exists $pairs $pair] ? [dict get $pairs $pair] : 0.0) + $femtofarads}]
    }
    if {![dict size $nets]} {
        error "wiring: $path holds no wiring capacitance"
    }
    return [list $nets $pairs]
}

# Step one netlist at tt and read cf_eff_ff
proc cf_eff {name netlist} {
    global folder options root
    spice_run [file join $folder $name] [tt_deck "CSA step on the $name" $options $netlist [text_of [file join $root benches step.sp] cf_eff]]
    foreach entry [dict get [step::figures [file join $folder $name]] figures] {
        lassign $entry figure value
        if {$figure eq "cf_eff_ff"} {
            return $value
        }
    }
    error "wiring: the post script gave no cf_eff_ff for the $name"
}

# Find a net of the extraction by a device on it
# Take M4 as the NMOS of 100 units of 4/8 um, whose diffusion apart from vss is M4's drain, and M2 as the PMOS of 10 fingers of 4/4 um, whose gate is vcp.
proc device_net {path model width length count position} {
    foreach line [split [text_of $path device_net] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match X* $line] || [lindex $words 5] ne $model} continue
        if {"w=$width" in $words && "l=$length" in $words && "m=$count" in $words} {
            if {$position eq "drain"} {
                return [lindex [lsearch -all -inline -not -exact [lrange $words 1 3] vss] 0]
            }
            return [lindex $words $position]
        }
    }
    error "wiring: $path has no $model of $count units of $width/$length um"
}

lassign [wiring $merged] nets pairs
set named [dict create in in out out \
    "M4's drain" [device_net $merged sky130_fd_pr__nfet_g5v0d10v5 4 8 100 drain] \
    vcp [device_net $merged sky130_fd_pr__pfet_g5v0d10v5 4 4 10 2]]
dict for {label net} $named {
    puts [format "wiring: %-12s %8.2f fF of wiring in all, on the extraction's net %s" $label [dict get $nets $net] $net]
}

test wiring-in-out {the extraction's cf_eff_ff exceeds the schematic's by the wiring between in and out within 2 %} -body {
    set coupling [dict get $pairs {in out}]
    set extracted [cf_eff extraction $merged]
    set drawn [cf_eff schematic $schematic]
    set difference [expr {$extracted - $drawn}]
    puts [format "wiring: cf_eff_ff %.4f fF extracted and %.4f fF on the schematic, %.4f fF apart, against %.4f fF of wiring between in and out" \
        $extracted $drawn $difference $coupling]
    expr {abs($difference / $coupling - 1) <= 0.02}
} -result 1

# Settling with and without the wiring on the mirror's gate
# Step the merged extraction once as it is and once with every wiring capacitor on ibias left out, to show where the settling miss comes from.
proc settle {name netlist} {
    global folder options root
    spice_run [file join $folder $name] [tt_deck "CSA step on the $name" $options $netlist [text_of [file join $root benches step.sp] settle]]
    foreach entry [dict get [step::figures [file join $folder $name]] figures] {
        lassign $entry figure value
        if {$figure eq "settle_ns"} {
            return $value
        }
    }
    error "wiring: the post script gave no settle_ns for the $name"
}
test wiring-mirror-gate {the wiring on ibias, the mirror's gate, turns a settling under 150 ns into one over it} -body {
    set quiet [file join $folder without_ibias.spice]
    set kept {}
    set dropped 0.0
    foreach line [split [text_of $merged wiring] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match C* $line] && "ibias" in [lrange $words 1 2]} {
            continue
        }
        lappend kept $line
    }
    grove::write_whole $quiet [join $kept \n]
    set as_drawn [settle extraction $merged]
    set without [settle "extraction without the wiring on ibias" $quiet]
    puts [format "wiring: settle_ns %.1f with the wiring on ibias and %.1f without its %.2f fF to other nets" $as_drawn $without \
        [expr {[dict get $nets ibias] - [dict get $pairs {ibias vss}]}]]
    foreach other {out} {
        puts [format "wiring: ibias couples to %s by %.3f fF" $other [dict get $pairs [lsort [list ibias $other]]]]
    }
    list [expr {$as_drawn > 150}] [expr {$without < 150}]
} -result {1 1}

cleanupTests
