# Quiescent output with and without rshunt

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
puts "rshunt: checking that rshunt moves the CSA's quiescent out - in by less than 1 mV"

set cases [file join $root tests cases rshunt]

# Drop rshunt from the options
proc without_rshunt {options} {
    set kept [lsearch -all -inline -not -glob $options rshunt=*]
    if {[llength $kept] == [llength $options]} {
        error "without_rshunt: the options '$options' hold no rshunt"
    }
    return [join $kept]
}

# Write the deck of the quiescent level at tt
proc quiescent_deck {options netlist} {
    global root
    set elements [bench_elements [file join $root benches supply.sp]]
    return [tt_deck "CSA quiescent level at tt with options $options" $options $netlist \
        [join [list {*}$elements .control op "let out_minus_in_mv = (v(out) - v(in)) * 1e3" "print out_minus_in_mv" .endc .end] \n]]
}

# Compare the levels of two runs against 1 mV
proc rshunt_compare {with without} {
    set level_with [dict get [figures $with out_minus_in_mv] out_minus_in_mv]
    set level_without [dict get [figures $without out_minus_in_mv] out_minus_in_mv]
    set shift [expr {$level_without - $level_with}]
    return [dict create with_mv $level_with without_mv $level_without shift_mv $shift holds [expr {abs($shift) < 1.0}]]
}

# Compare two stored outputs
proc compare_cases {with without} {
    global cases
    set result [rshunt_compare [text_of [file join $cases $with.out] compare_cases] [text_of [file join $cases $without.out] compare_cases]]
    puts "rshunt: $with to $without shifts by [format %.4f [dict get $result shift_mv]] mV"
    return [list [format %.4f [dict get $result shift_mv]] [dict get $result holds]]
}

# Options
test options-read {the options of the [spice] table are read} -body {
    grove::spice_options [file join $cases options.toml]
} -result {reltol=1e-4 gmin=1e-15 rshunt=1e14}
test options-missing {a configuration without [spice] options fails} -body {
    refused {grove::spice_options [file join $cases no_options.toml]} "spice_options: * has no options in its \\\[spice\\\] table"
} -result refused
test options-drop {rshunt is dropped and the rest kept} -body {
    without_rshunt "reltol=1e-4 rshunt=1e14 gmin=1e-15"
} -result {reltol=1e-4 gmin=1e-15}
test options-no-rshunt {options without rshunt fail} -body {
    refused {without_rshunt "reltol=1e-4 gmin=1e-15"} "without_rshunt: the options * hold no rshunt"
} -result refused

# Comparison just inside and just past 1 mV, both ways
test compare-up-inside {a shift of 0.99 mV up holds} -body {
    compare_cases level up_inside
} -result {0.9900 1}
test compare-up-past {a shift of 1.01 mV up fails} -body {
    compare_cases level up_past
} -result {1.0100 0}
test compare-down-inside {a shift of 0.99 mV down holds} -body {
    compare_cases level down_inside
} -result {-0.9900 1}
test compare-down-past {a shift of 1.01 mV down fails} -body {
    compare_cases level down_past
} -result {-1.0100 0}

# Outputs that cannot be compared
test compare-missing {an output without the level fails} -body {
    refused {compare_cases level missing} "figures: ngspice printed no out_minus_in_mv"
} -result refused
test compare-garbled {an output with a garbled level fails} -body {
    refused {compare_cases garbled level} "figures: out_minus_in_mv = '*' is not a number"
} -result refused
test netlist-missing {a missing CSA netlist fails} -body {
    refused {quiescent_deck reltol=1e-4 [file join $cases nowhere.spice]} "tt_deck: no CSA netlist at *nowhere.spice, *"
} -result refused

# CSA schematic at tt
test rshunt-tt {removing rshunt moves the quiescent out - in by less than 1 mV} -body {
    set options [grove::spice_options [file join $root signoff csa.toml]]
    set netlist [file join $root build netlist csa.spice]
    set outputs {}
    foreach {case chosen} [list with $options without [without_rshunt $options]] {
        puts "rshunt: running the CSA at tt with options $chosen"
        lappend outputs [spice_run [file join $root build simulations rshunt $case] [quiescent_deck $chosen $netlist]]
    }
    set result [rshunt_compare {*}$outputs]
    puts "rshunt: out - in is [format %.4f [dict get $result with_mv]] mV with rshunt and [format %.4f [dict get $result without_mv]] mV without"
    puts "rshunt: removing rshunt shifts out - in by [format %.4f [dict get $result shift_mv]] mV"
    dict get $result holds
} -result 1

cleanupTests
