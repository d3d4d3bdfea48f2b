# Gate-capacitor parameters and schematics

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
puts "gatecap: checking gate-capacitor parameters"

# Sizes and counts that are taken
test gatecap-taken {the test cell's 4 fingers of 4/8 um, mult 2, in 2 rows are taken} -body {
    grove::gatecap_check p 4 8 4 2 2
} -result pfet_g5v0d10v5
test gatecap-minimum {a W and L at the kit minimum are taken} -body {
    grove::gatecap_check n 0.42 0.5 1 1
} -result nfet_g5v0d10v5
test gatecap-rows-default {rows are 1 unless given} -body {
    grove::gatecap_check n 4 8 3 1
} -result nfet_g5v0d10v5
test gatecap-rows-every-gate {one row for every gate is taken} -body {
    grove::gatecap_check p 4 8 4 2 8
} -result pfet_g5v0d10v5

# Sizes
test gatecap-w-below {a W one grid step below the minimum is refused} -body {
    refused {grove::gatecap_check p 0.415 8 4 1} "W: 0.415 um is below the 0.42 um minimum*"
} -result refused
test gatecap-l-below {an L one grid step below the minimum is refused} -body {
    refused {grove::gatecap_check n 4 0.495 4 1} "L: 0.495 um is below the 0.50 um minimum*"
} -result refused
test gatecap-w-grid {a W off the 5 nm grid is refused} -body {
    refused {grove::gatecap_check p 4.0025 8 4 1} "W: 4.0025 um is off the 0.005 um grid"
} -result refused
test gatecap-l-grid {an L off the 5 nm grid is refused} -body {
    refused {grove::gatecap_check p 4 8.001 4 1} "L: 8.001 um is off the 0.005 um grid"
} -result refused
test gatecap-w-word {a word for W is refused} -body {
    refused {grove::gatecap_check p wide 8 4 1} "W: 'wide' is not a number"
} -result refused
test gatecap-l-unit {a number with a unit for L is refused} -body {
    refused {grove::gatecap_check p 4 8um 4 1} "L: '8um' is not a number"
} -result refused
test gatecap-w-empty {an empty W is refused} -body {
    refused {grove::gatecap_check p {} 8 4 1} "W: '' is not a number"
} -result refused

# Counts
test gatecap-fingers-zero {zero fingers are refused} -body {
    refused {grove::gatecap_check p 4 8 0 1} "fingers: 0 must be 1 or more"
} -result refused
test gatecap-fingers-negative {negative fingers are refused} -body {
    refused {grove::gatecap_check p 4 8 -4 1} "fingers: -4 must be 1 or more"
} -result refused
test gatecap-fingers-fraction {a fraction of a finger is refused} -body {
    refused {grove::gatecap_check p 4 8 4.5 1} "fingers: '4.5' is not a whole number"
} -result refused
test gatecap-mult-zero {a mult of zero is refused} -body {
    refused {grove::gatecap_check n 4 8 4 0} "mult: 0 must be 1 or more"
} -result refused
test gatecap-mult-negative {a negative mult is refused} -body {
    refused {grove::gatecap_check n 4 8 4 -1} "mult: -1 must be 1 or more"
} -result refused
test gatecap-mult-word {a word for mult is refused} -body {
    refused {grove::gatecap_check n 4 8 4 two} "mult: 'two' is not a whole number"
} -result refused
test gatecap-rows-zero {zero rows are refused} -body {
    refused {grove::gatecap_check p 4 8 4 2 0} "rows: 0 must be 1 or more"
} -result refused
test gatecap-rows-negative {negative rows are refused} -body {
    refused {grove::gatecap_check p 4 8 4 2 -2} "rows: -2 must be 1 or more"
} -result refused
test gatecap-rows-word {a word for rows is refused} -body {
    refused {grove::gatecap_check p 4 8 4 2 two} "rows: 'two' is not a whole number"
} -result refused
test gatecap-rows-fraction {a fraction of a row is refused} -body {
    refused {grove::gatecap_check p 4 8 4 2 1.5} "rows: '1.5' is not a whole number"
} -result refused
test gatecap-rows-uneven {rows that do not divide the gates are refused} -body {
    refused {grove::gatecap_check p 4 8 4 2 3} "rows: 3 rows do not divide 8 gates evenly"
} -result refused
test gatecap-rows-over {one row more than there are gates is refused} -body {
    refused {grove::gatecap_check p 4 8 4 2 9} "rows: 9 rows do not divide 8 gates evenly"
} -result refused
test gatecap-rows-csa {the CSA's 22 fingers in 4 rows are refused} -body {
    refused {grove::gatecap_check p 4 8 22 1 4} "rows: 4 rows do not divide 22 gates evenly"
} -result refused

# Polarity and missing parameters
test gatecap-polarity {an unknown polarity is refused} -body {
    refused {grove::gatecap_check x 4 8 4 1} "polarity: 'x' is neither n nor p"
} -result refused
test gatecap-polarity-case {a capital polarity is refused} -body {
    refused {grove::gatecap_check P 4 8 4 1} "polarity: 'P' is neither n nor p"
} -result refused
test gatecap-missing {a call without mult is refused} -body {
    refused {grove::gatecap_check p 4 8 4} "wrong # args*"
} -result refused

# Cell names
test gatecap-name {a gate capacitor is named after its parameters} -body {
    grove::gatecap_name p 4 8 4 2 2
} -result gatecap_p_W4_L8_F4_M2_R2
test gatecap-name-fraction {fractional sizes are named with p for the point} -body {
    grove::gatecap_name n 0.42 0.5 3 1
} -result gatecap_n_W0p42_L0p5_F3_M1_R1
test gatecap-name-refused {a name is not given for refused parameters} -body {
    refused {grove::gatecap_name n 4 8 3 1 2} "rows: 2 rows do not divide 3 gates evenly"
} -result refused

# Rows
test gatecap-row {a row runs b, then a gate on g and b for each finger} -body {
    grove::gatecap_row 2 8
} -result {{b {g 8} b {g 8} b}}

# Netlist both schematics
# Use the Makefile's xschem settings, so that the test reads what make would write.
proc gatecap_netlist {} {
    global root
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $pdk_root [grove::kit_name] libs.tech xschem xschemrc]
    set folder [file join $root build tests gatecap]
    file mkdir $folder $::env(HOME)/.xschem
    file delete [file join $folder both.spice]
    set settings "set undo_type memory; set bespice_listen_port {}; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[file join $root xschem]"
    exec xschem -n -s -q -x --rcfile $rc --tcl $settings -o $folder -N both.spice -l [file join $folder xschem.log] \
        [file join $root tests cases gatecap both.sch] >/dev/null 2>@1
    set netlist [file join $folder both.spice]
    if {![file readable $netlist]} {
        error "gatecap: xschem wrote no netlist, see [file join $folder xschem.log]"
    }
    return $netlist
}

# Read one device's junction terms from ngspice's show table
proc gatecap_terms {text device} {
    set column -1
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "device"} {
            set column [lsearch -glob [lrange $words 1 end] "*$device*"]
            continue
        }
        if {$column < 0 || [lindex $words 0] ni {ad as pd ps}} continue
        dict set found [lindex $words 0] [lindex $words [expr {$column + 1}]]
    }
    foreach term {ad as pd ps} {
        if {![dict exists $found $term]} {
            error "gatecap: ngspice printed no $term for $device"
        }
        if {![string is double -strict [dict get $found $term]]} {
            error "gatecap: $device's $term reads '[dict get $found $term]', not a number"
        }
    }
    return $found
}

# Compare the summed drain and source terms with nf + 1 strips of 0.29 um
proc gatecap_strips {terms width fingers} {
    set strips [expr {$fingers + 1}]
    set area [expr {[dict get $terms ad] + [dict get $terms as]}]
    set perimeter [expr {[dict get $terms pd] + [dict get $terms ps]}]
    set wanted_area [expr {$strips * $width * 0.29e-12}]
    set wanted_perimeter [expr {2 * $strips * ($width + 0.29) * 1e-6}]
    set wrong {}
    if {abs($area - $wanted_area) > 1e-3 * $wanted_area} {
        lappend wrong "area $area against $wanted_area"
    }
    if {abs($perimeter - $wanted_perimeter) > 1e-3 * $wanted_perimeter} {
        lappend wrong "perimeter $perimeter against $wanted_perimeter"
    }
    return $wrong
}

puts "gatecap: netlisting both schematics and reading their junction terms in ngspice"
set netlist [gatecap_netlist]
set deck [join [list "gate-capacitor junction terms" [grove::model_cards tt] ".include $netlist" \
    "xd g vdd vss both" "vg g 0 1" "vp vdd 0 3.3" "vn vss 0 0" ".control" "op" "show m : ad as pd ps" ".endc" ".end"] \n]
set output [spice_run [file join $root build tests gatecap] $deck]

test gatecap-netlist-n {gatecap_n puts drain, source and body on b} -body {
    regexp -line {^XM1 b g b b sky130_fd_pr__nfet_g5v0d10v5 } [text_of $netlist gatecap]
} -result 1
test gatecap-netlist-p {gatecap_p puts drain, source and body on b} -body {
    regexp -line {^XM1 b g b b sky130_fd_pr__pfet_g5v0d10v5 } [text_of $netlist gatecap]
} -result 1
test gatecap-junctions-n {an NMOS of 5 fingers of 4 um has the terms of its 6 strips} -body {
    gatecap_strips [gatecap_terms $output m.xd.x1.xm1.] 4 5
} -result {}
test gatecap-junctions-p {each PMOS unit of 4 fingers of 4 um has the terms of its 5 strips} -body {
    gatecap_strips [gatecap_terms $output m.xd.x2.xm1.] 4 4
} -result {}
test gatecap-junctions-wrong {terms of one strip too few differ} -body {
    llength [gatecap_strips [gatecap_terms $output m.xd.x1.xm1.] 4 4]
} -result 2
test gatecap-terms-missing {a table without pd fails} -body {
    refused {gatecap_terms "device m.xd.x1.xm1.x\nad 1e-12\nas 1e-12\nps 1e-6\n" m.xd.x1.xm1.} "gatecap: ngspice printed no pd for *"
} -result refused
test gatecap-terms-garbled {a garbled value fails} -body {
    refused {gatecap_terms "device m.xd.x1.xm1.x\nad 1e-12x\nas 1e-12\npd 1e-6\nps 1e-6\n" m.xd.x1.xm1.} "gatecap: * ad reads '1e-12x', not a number"
} -result refused

cleanupTests
