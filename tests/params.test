# Parameter checks of the generators

source [file join [file dirname [info script]] setup.tcl]
puts "params: checking generator parameters"

# Device sizes
test device-w-min {W at the minimum is taken} -body {
    grove::check_device n 0.42 0.5 1
} -result nfet_g5v0d10v5
test device-w-below {W one grid step below the minimum is refused} -body {
    refused {grove::check_device n 0.415 0.5 1} "W: *below*"
} -result refused
test device-l-below {L one grid step below the minimum is refused} -body {
    refused {grove::check_device p 0.42 0.495 1} "L: *below*"
} -result refused
test device-w-grid {W off the 5 nm grid is refused} -body {
    refused {grove::check_device n 0.4225 0.5 1} "W: *off the*grid"
} -result refused
test device-l-grid {L off the 5 nm grid is refused} -body {
    refused {grove::check_device n 1 0.5025 1} "L: *off the*grid"
} -result refused
test device-fingers-zero {zero fingers are refused} -body {
    refused {grove::check_device n 1 1 0} "fingers: *"
} -result refused
test device-fingers-negative {negative fingers are refused} -body {
    refused {grove::check_device n 1 1 -2} "fingers: *"
} -result refused
test device-garbled-w {a word for W is refused} -body {
    refused {grove::check_device n wide 1 1} "W: 'wide' is not a number"
} -result refused
test device-garbled-fingers {a fraction of a finger is refused} -body {
    refused {grove::check_device n 1 1 1.5} "fingers: *not a whole number"
} -result refused
test device-polarity {an unknown polarity is refused} -body {
    refused {grove::check_device x 1 1 1} "polarity: *"
} -result refused

# Kit
test kit-present {the kit on this machine is found} -body {
    file exists [grove::kit_path $::env(PDK)]
} -result 1
test kit-absent {a kit name not on this machine is refused} -body {
    refused {grove::kit_path nokit} "kit: 'nokit' is not under PDK_ROOT*"
} -result refused

# Mirror parameters
test mirror-units-one {a list of one count, a reference without an output, is refused} -body {
    refused {grove::mirror_check n 1 1 2 4} "units: give the reference's unit count and one for each output, not '4'"
} -result refused
test mirror-units-two {a reference and one output are taken} -body {
    grove::mirror_check n 1 1 2 {1 4}
} -result nfet_g5v0d10v5
test mirror-units-empty {no count at all is refused} -body {
    refused {grove::mirror_check n 1 1 2 {}} "units: give the reference's*"
} -result refused
test mirror-units-zero-reference {a reference of zero units is refused} -body {
    refused {grove::mirror_check n 1 1 2 {0 4}} "units: 0 must be 1 or more"
} -result refused
test mirror-units-zero-output {a second output of zero units is refused} -body {
    refused {grove::mirror_check n 1 1 2 {1 4 0}} "units: 0 must be 1 or more"
} -result refused
test mirror-units-negative {a negative count is refused} -body {
    refused {grove::mirror_check n 1 1 2 {5 -2}} "units: -2 must be 1 or more"
} -result refused
test mirror-units-garbled {a word for a count is refused} -body {
    refused {grove::mirror_check n 1 1 2 {5 four}} "units: 'four' is not a whole number"
} -result refused
test mirror-units-fraction {a fraction of a unit is refused} -body {
    refused {grove::mirror_check n 1 1 2 {5 4.5}} "units: '4.5' is not a whole number"
} -result refused
test mirror-units-brace {an unbalanced list is refused} -body {
    refused {grove::mirror_check n 1 1 2 "\{5 4"} "units: give the reference's*"
} -result refused
test mirror-rows-zero {zero rows are refused} -body {
    refused {grove::mirror_check n 1 1 2 {5 20} 0} "rows: 0 must be 1 or more"
} -result refused
test mirror-rows-negative {negative rows are refused} -body {
    refused {grove::mirror_check n 1 1 2 {5 20} -3} "rows: -3 must be 1 or more"
} -result refused
test mirror-rows-word {a word for rows is refused} -body {
    refused {grove::mirror_check n 1 1 2 {5 20} three} "rows: 'three' is not a whole number"
} -result refused
test mirror-rows-fraction {a fraction of a row is refused} -body {
    refused {grove::mirror_check n 1 1 2 {5 20} 1.5} "rows: '1.5' is not a whole number"
} -result refused
test mirror-rows-over {one row more than there are units is refused} -body {
    refused {grove::mirror_check n 1 1 2 {1 2} 4} "rows: 4 rows need at least 4 units, not 3"
} -result refused
test mirror-rows-at {as many rows as units are taken} -body {
    grove::mirror_check n 1 1 2 {1 2} 3
} -result nfet_g5v0d10v5
test mirror-fingers-one {units of one finger are taken} -body {
    grove::mirror_check n 4 8 1 {5 100 4 2} 3
} -result nfet_g5v0d10v5
test mirror-fingers-odd {units of three fingers are taken} -body {
    grove::mirror_check p 1 1 3 {1 4}
} -result pfet_g5v0d10v5
test mirror-fingers-whole {two odd counts of two-finger units are taken in whole units} -body {
    grove::mirror_check n 1 1 2 {1 3}
} -result nfet_g5v0d10v5
test mirror-fingers-half-taken {fingers in fours take half units} -body {
    grove::mirror_check n 1 1 4 {1 3}
} -result nfet_g5v0d10v5
test mirror-halves {only units of fingers in fours are split} -body {
    lmap fingers {1 2 3 4 6 8} {grove::mirror_halves $fingers}
} -result {0 0 0 1 0 1}
test mirror-fingers-zero {zero fingers are refused} -body {
    refused {grove::mirror_check n 1 1 0 {1 4}} "fingers: *"
} -result refused
test mirror-w-below {a mirror W one grid step below the minimum is refused} -body {
    refused {grove::mirror_check p 0.415 1 2 {1 4}} "W: *below*"
} -result refused
test mirror-polarity {a mirror of unknown polarity is refused} -body {
    refused {grove::mirror_check x 1 1 2 {1 4}} "polarity: *"
} -result refused

# Ring parameters
test ring-type {an unknown ring type is refused} -body {
    refused {grove::guardring_check x 4 4 1 1} "type: *"
} -result refused
test ring-w-zero {a closed opening is refused} -body {
    refused {grove::guardring_check p 0 4 1 1} "W: *above 0"
} -result refused
test ring-l-grid {an opening off the grid is refused} -body {
    refused {grove::guardring_check n 4 4.0025 1 1} "L: *off the*grid"
} -result refused
test ring-fingers-zero {zero contact rows are refused} -body {
    refused {grove::guardring_check p 4 4 0 1} "fingers: *"
} -result refused
test ring-mult-zero {zero rings are refused} -body {
    refused {grove::guardring_check p 4 4 1 0} "mult: *"
} -result refused
test ring-garbled {a word for the opening is refused} -body {
    refused {grove::guardring_check p four 4 1 1} "W: 'four' is not a number"
} -result refused

# Row nets
test row-even {a diffusion that ends on a gate is refused} -body {
    refused {grove::fet_row n 1 {{s {g 1} d {g 1}}} {g d} s} "row: * does not run strip, gate, strip"
} -result refused
test row-strip-only {a diffusion of one strip is refused} -body {
    refused {grove::fet_row n 1 {{s {g 1} d} s} {g d} s} "row: 's' does not run strip, gate, strip"
} -result refused
test row-strip-net {a strip on a net without a bus is refused} -body {
    refused {grove::fet_row n 1 {{s {g 1} d}} {g} s} "row: net 'd' is neither the rail nor a bus"
} -result refused
test row-gate-net {a gate on a net without a bus is refused} -body {
    refused {grove::fet_row p 1 {{s {x 1} d}} {g d} s} "row: net 'x' is neither the rail nor a bus"
} -result refused

# Differential pair parameters
test diffpair-w-below {a pair W one grid step below the minimum is refused} -body {
    refused {grove::diffpair_check n 0.415 1 2 2} "W: *below*"
} -result refused
test diffpair-l-below {a pair L one grid step below the minimum is refused} -body {
    refused {grove::diffpair_check p 1 0.495 2 2} "L: *below*"
} -result refused
test diffpair-w-grid {a pair W off the grid is refused} -body {
    refused {grove::diffpair_check n 2.0025 1 2 2} "W: *off the*grid"
} -result refused
test diffpair-fingers-zero {a pair of zero fingers is refused} -body {
    refused {grove::diffpair_check n 2 1 0 2} "fingers: *"
} -result refused
test diffpair-fingers-odd {a pair of odd fingers is refused} -body {
    refused {grove::diffpair_check n 2 1 3 2} "fingers: 3 must be even*"
} -result refused
test diffpair-fingers-half {equal odd counts need fingers in fours} -body {
    refused {grove::diffpair_check n 2 1 2 1} "fingers: 2 must be a multiple of 4*"
} -result refused
test diffpair-fingers-half-unequal {two unequal odd counts need fingers in fours} -body {
    refused {grove::diffpair_check n 2 1 2 {1 3}} "fingers: 2 must be a multiple of 4*"
} -result refused
test diffpair-fingers-half-taken {fingers in fours take half units} -body {
    grove::diffpair_check n 2 1 4 {3 1}
} -result nfet_g5v0d10v5
test diffpair-whole-taken {even counts take two fingers} -body {
    grove::diffpair_check p 2 1 2 {2 4}
} -result pfet_g5v0d10v5
test diffpair-mult-zero {a pair of zero units is refused} -body {
    refused {grove::diffpair_check n 2 1 2 0} "mult: *"
} -result refused
test diffpair-mult-second-zero {a second device of zero units is refused} -body {
    refused {grove::diffpair_check n 2 1 2 {2 0}} "mult: *"
} -result refused
test diffpair-mult-negative {a negative unit count is refused} -body {
    refused {grove::diffpair_check n 2 1 2 -2} "mult: *"
} -result refused
test diffpair-mult-garbled {a word for mult is refused} -body {
    refused {grove::diffpair_check n 2 1 2 two} "mult: *"
} -result refused
test diffpair-mult-three {three unit counts are refused} -body {
    refused {grove::diffpair_check n 2 1 2 {2 2 2}} "mult: *"
} -result refused
test diffpair-garbled-l {a word for L is refused} -body {
    refused {grove::diffpair_check n 2 long 2 2} "L: 'long' is not a number"
} -result refused
test diffpair-polarity {a pair of unknown polarity is refused} -body {
    refused {grove::diffpair_check x 2 1 2 2} "polarity: *"
} -result refused

# Cascode parameters
test cascode-w-below {a cascode W one grid step below the minimum is refused} -body {
    refused {grove::cascode_check p 0.415 0.5 4 2 1.5} "W: *below*"
} -result refused
test cascode-l-below {a cascode L one grid step below the minimum is refused} -body {
    refused {grove::cascode_check p 5 0.495 4 2 1.5} "L: *below*"
} -result refused
test cascode-lc-below {an Lc one grid step below the minimum is refused} -body {
    refused {grove::cascode_check p 5 0.5 4 2 0.495} "Lc: *below*"
} -result refused
test cascode-lc-min {an Lc at the minimum is taken} -body {
    grove::cascode_check n 5 1 4 2 0.5
} -result nfet_g5v0d10v5
test cascode-lc-grid {an Lc off the grid is refused} -body {
    refused {grove::cascode_check p 5 0.5 4 2 1.5025} "Lc: *off the*grid"
} -result refused
test cascode-lc-garbled {a word for Lc is refused} -body {
    refused {grove::cascode_check p 5 0.5 4 2 long} "Lc: 'long' is not a number"
} -result refused
test cascode-fingers-zero {a cascode of zero fingers is refused} -body {
    refused {grove::cascode_check n 5 0.5 0 2 1.5} "fingers: *"
} -result refused
test cascode-mult-zero {a cascode of zero units is refused} -body {
    refused {grove::cascode_check n 5 0.5 4 0 1.5} "mult: *"
} -result refused
test cascode-mult-negative {a cascode of negative units is refused} -body {
    refused {grove::cascode_check n 5 0.5 4 -1 1.5} "mult: *"
} -result refused
test cascode-mult-garbled {a word for the cascode mult is refused} -body {
    refused {grove::cascode_check n 5 0.5 4 two 1.5} "mult: 'two' is not a whole number"
} -result refused
test cascode-odd-total {an odd total of fingers is refused} -body {
    refused {grove::cascode_check n 5 0.5 3 1 1.5} "fingers: *odd total*"
} -result refused
test cascode-even-total {odd fingers of an even mult are taken} -body {
    grove::cascode_check n 5 0.5 3 2 1.5
} -result nfet_g5v0d10v5
test cascode-polarity {a cascode of unknown polarity is refused} -body {
    refused {grove::cascode_check np 5 0.5 4 2 1.5} "polarity: *"
} -result refused

# Transistor parameters
test transistor-one {one finger of one unit is taken} -body {
    grove::transistor_check p 0.42 4 1 1
} -result pfet_g5v0d10v5
test transistor-w-below {a transistor W one grid step below the minimum is refused} -body {
    refused {grove::transistor_check p 0.415 4 1 1} "W: *below*"
} -result refused
test transistor-l-below {a transistor L one grid step below the minimum is refused} -body {
    refused {grove::transistor_check n 0.42 0.495 1 1} "L: *below*"
} -result refused
test transistor-l-grid {a transistor L off the grid is refused} -body {
    refused {grove::transistor_check n 0.42 4.0001 1 1} "L: *off the*grid"
} -result refused
test transistor-fingers-zero {a transistor of zero fingers is refused} -body {
    refused {grove::transistor_check n 1 1 0 1} "fingers: *"
} -result refused
test transistor-mult-zero {a transistor of zero units is refused} -body {
    refused {grove::transistor_check n 1 1 1 0} "mult: *"
} -result refused
test transistor-mult-negative {a transistor of negative units is refused} -body {
    refused {grove::transistor_check n 1 1 1 -3} "mult: *"
} -result refused
test transistor-mult-garbled {a word for the transistor mult is refused} -body {
    refused {grove::transistor_check n 1 1 1 one} "mult: 'one' is not a whole number"
} -result refused
test transistor-garbled-w {a word for the transistor W is refused} -body {
    refused {grove::transistor_check n narrow 1 1 1} "W: 'narrow' is not a number"
} -result refused
test transistor-polarity {a transistor of unknown polarity is refused} -body {
    refused {grove::transistor_check P 1 1 1 1} "polarity: *"
} -result refused

# MIM array parameters
test mim-plate-min {the minimum plate is capm.1 of Magic's tech file} -body {
    grove::mim_plate_min
} -result 1.0
test mim-w-min {a plate at the minimum is taken} -body {
    grove::mimarray_check 1.0 1.0 1 1
} -result cap_mim_m3_1
test mim-w-below {a plate W one grid step below the minimum is refused} -body {
    refused {grove::mimarray_check 0.995 2.4 2 1} "W: 0.995 um is below the 1.0 um minimum*"
} -result refused
test mim-l-below {a plate L one grid step below the minimum is refused} -body {
    refused {grove::mimarray_check 2.4 0.995 2 1} "L: 0.995 um is below the 1.0 um minimum*"
} -result refused
test mim-w-grid {a plate W off the 5 nm grid is refused} -body {
    refused {grove::mimarray_check 2.4025 2.4 2 1} "W: *off the*grid"
} -result refused
test mim-l-grid {a plate L off the 5 nm grid is refused} -body {
    refused {grove::mimarray_check 2.4 2.4025 2 1} "L: *off the*grid"
} -result refused
test mim-fingers-zero {zero columns are refused} -body {
    refused {grove::mimarray_check 2.4 2.4 0 1} "fingers: 0 must be 1 or more"
} -result refused
test mim-fingers-negative {negative columns are refused} -body {
    refused {grove::mimarray_check 2.4 2.4 -1 1} "fingers: -1 must be 1 or more"
} -result refused
test mim-mult-zero {zero rows are refused} -body {
    refused {grove::mimarray_check 2.4 2.4 2 0} "mult: 0 must be 1 or more"
} -result refused
test mim-mult-negative {negative rows are refused} -body {
    refused {grove::mimarray_check 2.4 2.4 2 -3} "mult: -3 must be 1 or more"
} -result refused
test mim-garbled-w {a word for W is refused} -body {
    refused {grove::mimarray_check wide 2.4 2 1} "W: 'wide' is not a number"
} -result refused
test mim-garbled-l {a number with a unit for L is refused} -body {
    refused {grove::mimarray_check 2.4 2.4um 2 1} "L: '2.4um' is not a number"
} -result refused
test mim-garbled-fingers {a word for fingers is refused} -body {
    refused {grove::mimarray_check 2.4 2.4 two 1} "fingers: 'two' is not a whole number"
} -result refused
test mim-garbled-mult {a fraction of a row is refused} -body {
    refused {grove::mimarray_check 2.4 2.4 2 1.5} "mult: '1.5' is not a whole number"
} -result refused

# Minimum plate from a tech file
set tech_head "cifoutput\nstyle gdsii\n scalefactor 10 nanometers\nend\n\ndrc\n scalefactor 10\n"
test mim-rule-read {the capm.1 width is read in um} -body {
    grove::mim_plate_rule "$tech_head# MiM CAP\n width *mimcap 1000 \"MiM cap width < %d (capm.1)\"\n" test
} -result 1.0
test mim-rule-no-section {a tech file without a MiM CAP section fails} -body {
    refused {grove::mim_plate_rule "$tech_head width *mimcap 1000 \"(capm.1)\"\n" test} "kit: no 'MiM CAP' section*"
} -result refused
test mim-rule-no-width {a MiM CAP section without capm.1 fails} -body {
    refused {grove::mim_plate_rule "$tech_head# MiM CAP\n spacing *mimcap *mimcap 840 \"(capm.2a)\"\n" test} "kit: no capm.1 width rule*"
} -result refused
test mim-rule-garbled {a garbled capm.1 width fails} -body {
    refused {grove::mim_plate_rule "$tech_head# MiM CAP\n width *mimcap 1k0 \"MiM cap width < %d (capm.1)\"\n" test} "kit: the capm.1 width '1k0'*"
} -result refused
test mim-rule-no-scale {a tech file without the drc scalefactor fails} -body {
    refused {grove::mim_plate_rule "cifoutput\n scalefactor 10 nanometers\ndrc\n# MiM CAP\n width *mimcap 1000 \"(capm.1)\"\n" test} "kit: no drc scalefactor*"
} -result refused

# Dummy ring
test mim-dummies-1x1 {one unit has eight dummies} -body {
    grove::mimarray_dummies 1 1
} -result 8
test mim-dummies-2x1 {two columns in one row have ten dummies} -body {
    grove::mimarray_dummies 2 1
} -result 10
test mim-dummies-1x2 {one column of two rows has ten dummies} -body {
    grove::mimarray_dummies 1 2
} -result 10
test mim-dummies-4x3 {four columns by three rows have eighteen dummies} -body {
    grove::mimarray_dummies 4 3
} -result 18
test mim-units-active {the active units fill the inside of the ring} -body {
    set active {}
    foreach unit [grove::mimarray_units 3 2] {
        if {[lindex $unit 2] eq "active"} {
            lappend active [lrange $unit 0 1]
        }
    }
    set active
} -result {{1 1} {2 1} {3 1} {1 2} {2 2} {3 2}}
test mim-dummies-garbled {a garbled column count is refused} -body {
    refused {grove::mimarray_dummies x 1} "fingers: 'x' is not a whole number"
} -result refused

# Spines and facing
test mim-spine-gaps {odd gaps up to the last active column carry spines} -body {
    set gaps {}
    for {set gap 0} {$gap <= 5} {incr gap} {
        lappend gaps [grove::mimarray_spine_gap $gap 4]
    }
    set gaps
} -result {0 1 0 1 0 0}
test mim-spine-odd {an odd last column faces a spine of its own} -body {
    grove::mimarray_spine_gap 3 3
} -result 1
test mim-facing-active {active columns face their spines in pairs} -body {
    lmap column {1 2 3 4} {grove::mimarray_facing $column 1 4 1}
} -result {east west east west}
test mim-facing-dummy-row {dummy row units face away from the spines} -body {
    lmap column {0 1 2 3 4 5} {grove::mimarray_facing $column 0 4 1}
} -result {west west east west east east}

cleanupTests
