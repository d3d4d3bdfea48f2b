# Parallel finger merge

source [file join [file dirname [info script]] setup.tcl]
source [file join $root checks merge_fingers.tcl]
puts "merge: checking the merge of parallel fingers"

set cases [file join $root tests cases merge]

# Merge a case file and return its device lines
proc merged_devices {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [merge::renamed [read $channel] cell {vdd vss in out}]
    close $channel
    lassign [merge::merged $text] result devices groups
    puts "merge: $name gives $groups devices for $devices"
    return [regexp -all -inline -line {^X.*$} $result]
}

test merge-parallel {three fingers of one size merge into one device, and a finger turned the other way keeps its drain's terms on out} -body {
    lindex [merged_devices fingers.spice] 0
} -result {X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 as=0.966667 pd=4.29 ps=7.15 w=4 l=2 mult=3 m=3}
test merge-other-width {a finger of another width stays apart} -body {
    lindex [merged_devices fingers.spice] 1
} -result {X1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 as=0.58 pd=4.29 ps=4.29 w=2 l=2}
test merge-dummies {shorted dummies merge with each other} -body {
    lindex [merged_devices fingers.spice] 2
} -result {X2 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 as=0 pd=8.58 ps=0 w=4 l=8 mult=2 m=2}
test merge-capacitor-sides {MIM units merge by plate, and a unit turned over stays apart} -body {
    lrange [merged_devices fingers.spice] 3 4
} -result {{X3 in out sky130_fd_pr__cap_mim_m3_1 w=2.355 l=2.355 mult=2 m=2} {X4 out in sky130_fd_pr__cap_mim_m3_1 w=2.355 l=2.355}}
test merge-keeps-wiring {every wiring capacitor stays} -body {
    set channel [open [file join $cases fingers.spice]]
    lassign [merge::merged [read $channel]] result
    close $channel
    regexp -all -inline -line {^C.*$} $result
} -result {{C0 in out 1.5f} {C1 out vss 0.25p}}
test merge-ports {the subcircuit takes the given name and port order} -body {
    set channel [open [file join $cases fingers.spice]]
    set text [merge::renamed [read $channel] csa {vss vdd out in}]
    close $channel
    regexp -line -inline {^\.subckt.*$} $text
} -result {{.subckt csa vss vdd out in}}

# Inputs that cannot be merged
test merge-port-missing {a port order naming another port is refused} -body {
    set channel [open [file join $cases fingers.spice]]
    set text [read $channel]
    close $channel
    refused {merge::renamed $text csa {vdd vss in ibias}} "merge: the netlist's ports 'vdd vss in out' are not 'vdd vss in ibias'"
} -result refused
test merge-garbled {a transistor of three nodes is refused} -body {
    refused {merged_devices garbled.spice} "merge: * has 3 nodes, not 4"
} -result refused
test merge-unknown {a device the merge does not know is refused} -body {
    refused {merged_devices unknown.spice} "merge: * is a sky130_fd_pr__nfet_01v8, which the merge does not know"
} -result refused
test merge-continued {a continued line is refused} -body {
    refused {merged_devices continued.spice} "merge: * continues on the next line*"
} -result refused
test merge-missing {a missing netlist is refused} -body {
    refused {merge::run [file join $cases nowhere.spice] [file join [configure -tmpdir] merged.spice] csa {vdd vss in out}} "merge: no netlist at *"
} -result refused
test merge-number {a size with a scale reads as its value} -body {
    list [format %.6g [merge::number 1.07794k ps]] [format %.6g [merge::number 2.5u w]]
} -result {1077.94 2.5e-06}
test merge-number-garbled {a garbled size is refused} -body {
    refused {merge::number 4x w} "merge: w '4x' has an unknown scale"
} -result refused

cleanupTests
