# Wiring measurement of the extracted CSA

source [file join [file dirname [info script]] setup.tcl]
source [file join $root checks wiring.tcl]
puts "wiring: checking the wiring sums and the committed wiring"
set cases [file join $root tests cases wiring]

# Read a wiring file into a dict
proc wiring_file {path} {
    if {![file readable $path]} {
        error "wiring_file: no file at $path, run make wiring"
    }
    namespace eval ::csa_wiring {}
    foreach name {in_out in out load_source} {
        catch {unset ::csa_wiring::$name}
    }
    source $path
    set values {}
    foreach name {in_out in out load_source} {
        dict set values $name [set ::csa_wiring::$name]
    }
    return $values
}

# Sums
test sums-hand {the sums add both orders of a pair and read f, p and bare farads} -body {
    lassign [wiring::sums [file join $cases small.spice]] nets pairs
    list [format %.3f [dict get $pairs {in out}]] [format %.3f [dict get $nets in]] [format %.3f [dict get $nets big]] [format %.3f [dict get $nets vss]]
} -result {1.750 3.750 3.000 5.000}
test sums-garbled {a capacitor of no known unit fails} -body {
    refused {wiring::sums [file join $cases garbled.spice]} "wiring: '1.5q' on 'C0 in out 1.5q' is not a capacitance"
} -result refused
test sums-bare {a netlist without wiring fails} -body {
    refused {wiring::sums [file join $cases bare.spice]} "wiring: * holds no wiring capacitance"
} -result refused
test sums-missing {a missing netlist fails} -body {
    refused {wiring::sums [file join $cases nothing.spice]} "wiring: no netlist at *"
} -result refused

# M4's drain
test drain-first {M4 is the mirror output of most units when it comes first} -body {
    wiring::mirror_drain [file join $cases small.spice]
} -result big
test drain-second {M4 is the mirror output of most units when it comes second, with its drain on either side} -body {
    wiring::mirror_drain [file join $cases swapped.spice]
} -result big
test drain-none {a netlist without a mirror output fails} -body {
    refused {wiring::mirror_drain [file join $cases garbled.spice]} "wiring: * has no NMOS with its gate on ibias*"
} -result refused

# Committed wiring against the layout
# The sizing reads design/csa_wiring.tcl, so it must follow the drawn layout.
test committed {design/csa_wiring.tcl holds the built extraction's wiring within 1 %} -body {
    set committed [wiring_file [file join $root design csa_wiring.tcl]]
    set built [wiring_file [file join $root build wiring csa_wiring.tcl]]
    set worst 0.0
    dict for {name value} $built {
        set apart [expr {abs([dict get $committed $name] / $value - 1)}]
        puts [format "wiring: %-12s %8.2f fF committed, %8.2f fF built" $name [dict get $committed $name] $value]
        set worst [expr {max($worst, $apart)}]
    }
    expr {$worst <= 0.01}
} -result 1

cleanupTests
