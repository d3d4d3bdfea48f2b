# Well ties to a named net

source [file join [file dirname [info script]] setup.tcl]
puts "well: checking ring nets"

# Default nets
test net-default-p {a p ring without a net stands on vss} -body {
    grove::guardring_check p 4 4 1 1
} -result vss
test net-default-n {an n ring without a net stands on vdd} -body {
    grove::guardring_check n 4 4 1 1
} -result vdd
test net-default-name-p {a p ring on vss keeps its old name} -body {
    list [grove::guardring_name p 4 4 1 1] [grove::guardring_name p 4 4 1 1 vss]
} -result {ring_p_W4_L4_F1_M1 ring_p_W4_L4_F1_M1}
test net-default-name-n {an n ring on vdd keeps its old name} -body {
    list [grove::guardring_name n 4 4 1 1] [grove::guardring_name n 4 4 1 1 vdd]
} -result {ring_n_W4_L4_F1_M1 ring_n_W4_L4_F1_M1}

# Other nets
test net-n-other {an n ring takes another net} -body {
    grove::guardring_check n 4 4 1 1 vcp_reference
} -result vcp_reference
test net-n-name {an n ring on another net carries the net in its name} -body {
    grove::guardring_name n 4 4 1 1 sb
} -result ring_n_sb_W4_L4_F1_M1
test net-names-differ {two n rings on different nets have different names} -body {
    expr {[grove::guardring_name n 4 4 1 1 sa] ne [grove::guardring_name n 4 4 1 1 sb]}
} -result 1
test net-name-vs-default {an n ring on another net differs from the vdd ring of the same size} -body {
    expr {[grove::guardring_name n 4 4 1 1 vcp] ne [grove::guardring_name n 4 4 1 1]}
} -result 1
test net-p-vss {a p ring on vss by name is taken} -body {
    grove::guardring_check p 4 4 1 1 vss
} -result vss
test net-p-other {a p ring on another net is refused} -body {
    refused {grove::guardring_check p 4 4 1 1 sb} "net: a p-tap ring ties the common substrate, so it stands on vss, not 'sb'"
} -result refused
test net-p-vdd {a p ring on vdd is refused} -body {
    refused {grove::guardring_check p 4 4 1 1 vdd} "net: a p-tap ring*not 'vdd'"
} -result refused
test net-p-case {a p ring on VSS in capitals is refused} -body {
    refused {grove::guardring_check p 4 4 1 1 VSS} "net: a p-tap ring*not 'VSS'"
} -result refused
test net-two {two nets for one ring are refused} -body {
    refused {grove::guardring_check n 4 4 1 1 sa sb} "net: give one net, not 'sa sb'"
} -result refused
test net-type-first {an unknown type is refused before its net} -body {
    refused {grove::guardring_check x 4 4 1 1 sb} "type: 'x' is neither p nor n"
} -result refused

# Garbled nets
foreach {name net} {
    empty ""
    space "s b"
    digit 1sb
    underscore _sb
    minus s-b
    dot s.b
    equals sb=1
    bracket sb(1)
    comma s,b
    brace "\{sb"
} {
    test net-garbled-$name "an n ring on '$net' is refused" -body {
        refused {grove::guardring_check n 4 4 1 1 $net} "net: '$net' is not a net name*"
    } -result refused
}
test net-one-letter {a net of one letter is taken} -body {
    grove::guardring_check n 4 4 1 1 s
} -result s
test net-digits-after {a net with digits and underscores after its first letter is taken} -body {
    grove::guardring_check n 4 4 1 1 s_1b
} -result s_1b
test net-garbled-p {a garbled net on a p ring is refused as garbled} -body {
    refused {grove::guardring_check p 4 4 1 1 "v ss"} "net: 'v ss' is not a net name*"
} -result refused

# Ring types of ring_around and ringed_cell
test type-p {type p stands on vss} -body {
    grove::ring_type p
} -result {p vss}
test type-n {type n stands on vdd} -body {
    grove::ring_type n
} -result {n vdd}
test type-pair {a pair gives the net} -body {
    grove::ring_type {n sb}
} -result {n sb}
test type-empty {an empty type is refused} -body {
    refused {grove::ring_type {}} "type: '' is neither p, n nor a pair*"
} -result refused
test type-three {a type of three words is refused} -body {
    refused {grove::ring_type {n sb vdd}} "type: 'n sb vdd' is neither p, n nor a pair*"
} -result refused
test type-unbalanced {an unbalanced list is refused} -body {
    refused {grove::ring_type "\{n sb"} "type: *neither p, n nor a pair*"
} -result refused
test type-unknown {an unknown type in a pair is refused by the ring} -body {
    lassign [grove::ring_type {x sb}] kind net
    refused {grove::guardring_check $kind 4 4 1 1 $net} "type: 'x' is neither p nor n"
} -result refused

# Well spacing
test well-space {two well rings stand 2.66 um apart, the 2.0 um nwell.8 spacing and two well surrounds} -body {
    format %.3f [expr {[grove::well_ring_space] * $grove::grid}]
} -result 2.660

# Joining a bus to the ring
test tie-bus-unknown {a bus that the primitive lacks is refused} -body {
    grove::remember well_test_row {left 0 right 10 rail {0 1} buses {g {2 3} s {4 5}}}
    refused {grove::tie_bus well_test_row x 10} "bus: 'x' is not a bus of well_test_row, give one of g, s"
} -result refused

# Substrate ring outside
test ringed-outer-n {a cell whose outer ring is an n-tap ring is refused} -body {
    refused {grove::ringed_cell tc_outer_n nothing n} "types: the outer ring of 'n' must be p*"
} -result refused
test ringed-outer-pair {a cell whose outer ring is a well on its own net is refused} -body {
    refused {grove::ringed_cell tc_outer_pair nothing {p {n sb}}} "types: the outer ring of 'p {n sb}' must be p*"
} -result refused

cleanupTests
