# Bus orders of the transistor and the mirror

source [file join [file dirname [info script]] setup.tcl]
puts "buses: checking bus orders"

# Orders of the transistor
test order-default {the transistor's default order is g s d} -body {
    grove::bus_order {g s d} {g s d}
} -result {g s d}
test order-apart {an order with the gate between source and drain is taken} -body {
    grove::bus_order {s g d} {g s d}
} -result {s g d}
test order-unknown {an unknown bus name is refused} -body {
    refused {grove::bus_order {s g x} {g s d}} "buses: 'x' is not a bus of this primitive, give an order of g, s, d"
} -result refused
test order-twice {a bus named twice is refused} -body {
    refused {grove::bus_order {s g s d} {g s d}} "buses: 's g s d' names a bus twice"
} -result refused
test order-missing {an order that leaves a bus out is refused} -body {
    refused {grove::bus_order {s g} {g s d}} "buses: 's g' leaves out d"
} -result refused
test order-garbled {an order that is not a list is refused} -body {
    refused {grove::bus_order "s \{g d" {g s d}} "buses: * is not a list of bus names*"
} -result refused
test order-empty {an empty order is refused} -body {
    refused {grove::bus_order {} {g s d}} "buses: '' is not a list of bus names*"
} -result refused
test transistor-order {the transistor's check refuses an unknown bus} -body {
    refused {grove::transistor_check p 0.42 4 1 1 {s g b}} "buses: 'b' is not a bus of this primitive*"
} -result refused
test transistor-taps {the transistor refuses a taps flag other than 0 or 1} -body {
    source [file join $root lib transistor.tcl]
    refused {grove::transistor n 4 2 13 1 {d s g} 2} "taps: '2' is neither 0 nor 1"
} -result refused

# Orders of the mirror
test mirror-devices-one {a mirror of one output has the buses ref and out} -body {
    grove::mirror_devices {5 100}
} -result {ref out}
test mirror-devices-three {a mirror of three outputs has the buses ref and out1 to out3} -body {
    grove::mirror_devices {5 100 2 1}
} -result {ref out1 out2 out3}
test mirror-order-load {the load mirror's order is taken} -body {
    grove::mirror_check n 4 8 1 {5 100 2 1} 3 {ref out2 out3 out1}
} -result nfet_g5v0d10v5
test mirror-order-past {an output past the last one is refused} -body {
    refused {grove::mirror_check n 4 8 1 {5 100 2} 3 {ref out2 out3 out1}} "buses: 'out3' is not a bus of this primitive, give an order of ref, out1, out2"
} -result refused
test mirror-order-single {out1 is refused for a mirror of one output} -body {
    refused {grove::mirror_check n 4 8 1 {5 100} 1 {out1 ref}} "buses: 'out1' is not a bus of this primitive, give an order of ref, out"
} -result refused
test mirror-order-short {a mirror order that leaves an output out is refused} -body {
    refused {grove::mirror_check n 4 8 1 {5 100 2 1} 3 {ref out2 out1}} "buses: 'ref out2 out1' leaves out out3"
} -result refused
test mirror-order-shield {a mirror order may hold one shield bus on the rail's net} -body {
    grove::mirror_check n 4 8 1 {5 100 2 1} 3 {ref out2 out3 vss out1}
} -result nfet_g5v0d10v5
test mirror-order-shield-twice {a mirror order with two shield buses is refused} -body {
    refused {grove::mirror_check n 4 8 1 {5 100 2 1} 3 {ref vss out2 out3 vss out1}} "buses: 'ref vss out2 out3 vss out1' names the shield vss twice"
} -result refused
test mirror-order-shield-other-rail {a PMOS mirror refuses vss as a shield} -body {
    refused {grove::mirror_check p 4 8 1 {5 100} 2 {ref vss out}} "buses: 'vss' is not a bus of this primitive, give an order of ref, out"
} -result refused
test mirror-order-shield-pmos {a PMOS mirror takes vdd as its shield} -body {
    grove::mirror_check p 4 8 1 {5 100} 2 {ref vdd out}
} -result pfet_g5v0d10v5
test mirror-order-shield-alone {a shield does not stand in for an output} -body {
    refused {grove::mirror_check n 4 8 1 {5 100 2 1} 3 {ref out2 vss out1}} "buses: 'ref out2 out1' leaves out out3"
} -result refused
test mirror-order-shield-garbled {a garbled order with a shield is refused} -body {
    refused {grove::mirror_check n 4 8 1 {5 100} 1 "ref \{vss out"} "buses: * is not a list of bus names*"
} -result refused

# Orders of the cascode pair
test cascode-order {the cascode takes an order with the input gate beside the drain} -body {
    source [file join $root lib cascode.tcl]
    grove::bus_order {g d m gc} {g gc m d}
} -result {g d m gc}
test cascode-suffix {a reordered cascode adds its order to its name} -body {
    grove::bus_suffix {g d m gc} {g gc m d}
} -result Bgxdxmxgc

# Names of drawn cells
test suffix-default {the default order adds nothing to a cell name} -body {
    grove::bus_suffix {g s d} {g s d}
} -result {}
test suffix-other {another order adds its buses to a cell name} -body {
    grove::bus_suffix {s g d} {g s d}
} -result Bsxgxd

cleanupTests
