# Supply and start-up benches on stand-ins

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
puts "benches: running the supply and start-up benches on stand-in CSAs of ideal elements"

set cases [file join $root tests cases benches]

# Run one bench deck on a stand-in of this file's cases
proc bench {case name standin {parameters {}}} {
    global root cases
    return [standin_bench [file join $root build simulations benches $case] $name [file join $cases $standin.spice] $parameters]
}

# Read the start-up error of one stand-in's offsets in mV
proc startup_error {case above below} {
    set output [bench $case startup csa_startup [dict create above ${above}m below ${below}m]]
    set error [dict get [figures $output startup_error_mv] startup_error_mv]
    puts "benches: $above mV above and $below mV below read as startup_error_mv = [format %.3f $error]"
    return $error
}

# Supply current, 3.3 V over 330 kOhm and the 0.5 uA reference
test supply-current {idd_ua is the stand-in's current plus the reference} -body {
    set figure [dict get [figures [bench supply-current supply csa_supply] idd_ua] idd_ua]
    set hand [expr {3.3 / 330e3 * 1e6 + 0.5}]
    puts "benches: idd_ua = [format %.4f $figure], by hand [format %.4f $hand]"
    expr {abs($figure - $hand) < 1e-4}
} -result 1

# Feedback resistance of a 5 GOhm resistor from in to out
test supply-feedback {rf_gohm is the resistor between in and out} -body {
    set figure [dict get [figures [bench supply-feedback supply csa_supply] rf_gohm] rf_gohm]
    puts "benches: rf_gohm = [format %.4f $figure], by hand 5.0000"
    expr {abs($figure / 5.0 - 1) < 0.01}
} -result 1

# Start-up error just past the 10 mV row, each side the larger
test startup-above {11 mV above and 4 mV below read as 11 mV} -body {
    set error [startup_error startup-above 11 4]
    list [format %.3f $error] [expr {$error > 10}]
} -result {11.000 1}
test startup-below {4 mV above and 11 mV below read as 11 mV} -body {
    set error [startup_error startup-below 4 11]
    list [format %.3f $error] [expr {$error > 10}]
} -result {11.000 1}

# Start-up error inside the 10 mV row
test startup-inside-above {9 mV above and 3 mV below read as 9 mV} -body {
    set error [startup_error startup-inside-above 9 3]
    list [format %.3f $error] [expr {$error > 10}]
} -result {9.000 0}
test startup-inside-below {3 mV above and 9 mV below read as 9 mV} -body {
    set error [startup_error startup-inside-below 3 9]
    list [format %.3f $error] [expr {$error > 10}]
} -result {9.000 0}

# Stand-ins that cannot run
test standin-missing {a missing stand-in fails} -body {
    refused {bench standin-missing supply nowhere} "bench: no file at *nowhere.spice"
} -result refused
test standin-garbled {a stand-in that ngspice cannot read fails} -body {
    refused {bench standin-garbled supply csa_garbled} "spice_run: ngspice failed on *: Error on line *"
} -result refused
test standin-floating {a stand-in without a DC path at in and out fails} -body {
    refused {bench standin-floating supply csa_floating} "spice_output: ngspice reported *ingular matrix*"
} -result refused

# Output that cannot be read
test output-missing {a missing ngspice output fails} -body {
    refused {spice_output [file join $cases nowhere.out]} "spice_output: no file at *nowhere.out"
} -result refused
test output-no-figure {an output without rf_gohm fails} -body {
    refused {figures [spice_output [file join $cases supply_missing.out]] {idd_ua rf_gohm}} "figures: ngspice printed no rf_gohm"
} -result refused
test output-garbled {an output with a garbled rf_gohm fails} -body {
    refused {figures [spice_output [file join $cases supply_garbled.out]] {idd_ua rf_gohm}} "figures: rf_gohm = '*' is not a number"
} -result refused
test output-nan {an output with a start-up error of nan fails} -body {
    refused {figures [spice_output [file join $cases startup_nan.out]] startup_error_mv} "figures: startup_error_mv = 'nan' is not a number"
} -result refused

cleanupTests
