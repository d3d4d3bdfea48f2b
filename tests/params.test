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
test mirror-mult-zero {an output of zero units is refused} -body {
    refused {grove::mirror_check n 1 1 2 0} "mult: *"
} -result refused
test mirror-mult-second-zero {a second output of zero units is refused} -body {
    refused {grove::mirror_check n 1 1 2 {4 0}} "mult: *"
} -result refused
test mirror-mult-garbled {a word for mult is refused} -body {
    refused {grove::mirror_check n 1 1 2 four} "mult: *"
} -result refused
test mirror-mult-empty {no output is refused} -body {
    refused {grove::mirror_check n 1 1 2 {}} "mult: *"
} -result refused
test mirror-fingers-odd {odd fingers are refused} -body {
    refused {grove::mirror_check n 1 1 3 4} "fingers: 3 must be even*"
} -result refused
test mirror-fingers-half {half units need fingers in fours} -body {
    refused {grove::mirror_check n 1 1 2 3} "fingers: 2 must be a multiple of 4*"
} -result refused
test mirror-fingers-half-taken {fingers in fours take half units} -body {
    grove::mirror_check n 1 1 4 3
} -result nfet_g5v0d10v5
test mirror-w-below {a mirror W one grid step below the minimum is refused} -body {
    refused {grove::mirror_check p 0.415 1 2 4} "W: *below*"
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

cleanupTests
