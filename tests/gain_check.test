# Charge gain check of the project's extraction

source [file join [file dirname [info script]] setup.tcl]
source [file join $root checks gain_check.tcl]
puts "gain: checking the charge gain check"

set cases [file join $root tests cases gain]

test gain-limits {the charge gain row gives 32 to 48 mV/fC} -body {
    gain::limits [file join $root signoff csa.limits.toml]
} -result {32 48}
test gain-limits-missing {a specification without the row is refused} -body {
    refused {gain::limits [file join $cases no_gain.toml]} "gain: * has no charge_gain row"
} -result refused
test gain-limits-garbled {a row with a word for its maximum is refused} -body {
    refused {gain::limits [file join $cases garbled_gain.toml]} "gain: the charge_gain row of * has no number for max"
} -result refused
test gain-inside {gains just inside both limits pass} -body {
    gain::outside {32.01 47.99} 32 48
} -result {}
test gain-low {a gain just under the window fails, before or after one inside} -body {
    list [gain::outside {31.99 40} 32 48] [gain::outside {40 31.99} 32 48]
} -result {31.99 31.99}
test gain-high {a gain just over the window fails, before or after one inside} -body {
    list [gain::outside {48.01 40} 32 48] [gain::outside {40 48.01} 32 48]
} -result {48.01 48.01}
test gain-garbled {a gain that is not a number is refused} -body {
    refused {gain::outside {40 nan} 32 48} "gain: the gain 'nan' is not a number"
} -result refused
test gain-none {no gain at all is refused} -body {
    refused {gain::outside {} 32 48} "gain: no gain to judge"
} -result refused
test gain-netlist-missing {a missing netlist is refused} -body {
    refused {gain::measure [file join $cases nowhere.spice] [file join [configure -tmpdir] gain]} "gain: no CSA netlist at *"
} -result refused

cleanupTests
