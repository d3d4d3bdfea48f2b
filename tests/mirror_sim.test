# Mirror currents in ngspice

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
puts "mirror: simulating mirror currents on the schematic netlists"

# Run one deck of tests/cases in its own folder
# Refuse ngspice's errors as well as its exit status, because it can exit 0 after a failed operating point.
proc simulate {deck names} {
    global root
    set folder [file join $root build simulations [file rootname $deck]]
    set text [text_of [file join $root tests cases $deck] simulate]
    set text [string map [list {$PDK_ROOT} $::env(PDK_ROOT) build/ [file join $root build]/] $text]
    return [figures [spice_run $folder $text] $names]
}

test figures-read {figures are read by name} -body {
    figures "x\niout1 = 1.5e-06\n" iout1
} -result {iout1 1.5e-06}
test figures-missing {a missing figure fails} -body {
    refused {figures "iout2 = 1e-6\n" iout1} "figures: ngspice printed no iout1"
} -result refused
test figures-garbled {a garbled figure fails} -body {
    refused {figures "iout1 = 1.0e-6x\n" iout1} "figures: * is not a number"
} -result refused
test figures-nan {a figure of nan fails} -body {
    refused {figures "iout1 = nan\n" iout1} "figures: * is not a number"
} -result refused

# Two outputs of one mirror carry 2 and 1 times the 0.5 uA reference
test mirror-outputs {each output of a shared reference carries its ratio} -body {
    set result [simulate mirror_outputs.sp {iout1 iout2}]
    set ratio1 [expr {[dict get $result iout1] / 0.5e-6}]
    set ratio2 [expr {[dict get $result iout2] / 0.5e-6}]
    puts "mirror: out1 [format %.3f $ratio1] and out2 [format %.3f $ratio2] times the reference"
    list [expr {abs($ratio1 - 2) < 0.2}] [expr {abs($ratio2 - 1) < 0.1}]
} -result {1 1}

# The load mirror's pattern in small, 5 reference units of one finger and outputs of 20, 4 and 2
test mirror-ratios {each output of units 5 20 4 2 carries its count over the reference's within 3 %} -body {
    set result [simulate mirror_ratios.sp {iout1 iout2 iout3}]
    set misses {}
    foreach name {iout1 iout2 iout3} count {20 4 2} {
        set wanted [expr {0.5e-6 * $count / 5}]
        set got [expr {-[dict get $result $name]}]
        set error [expr {($got - $wanted) / $wanted}]
        puts "mirror: $name [format %.4f [expr {$got * 1e6}]] uA for [format %.1f [expr {$wanted * 1e6}]] uA, [format %+.2f [expr {100 * $error}]] %"
        if {abs($error) >= 0.03} {
            lappend misses $name
        }
    }
    set misses
} -result {}

# Two mirror cells on one reference each take half of it, so a cell of 1 to 4, 1 and 1 gives 2 on its out1
test two-mirrors {a second mirror cell on the reference halves the first one's output} -body {
    set result [simulate two_mirrors.sp {iout1 iout2}]
    set ratio1 [expr {-[dict get $result iout1] / 0.5e-6}]
    set ratio2 [expr {-[dict get $result iout2] / 0.5e-6}]
    puts "mirror: two cells give [format %.3f $ratio1] and [format %.3f $ratio2] times the reference"
    list [expr {abs($ratio1 - 2) < 0.2}] [expr {abs($ratio2 - 2) < 0.2}]
} -result {1 1}

cleanupTests
