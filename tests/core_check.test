# Core check figures

source [file join [file dirname [info script]] setup.tcl]
source [file join $root sizing core_table.tcl]
puts "core: checking the core check's figures on synthetic waveforms"

set cases [file join $root tests cases core]

# Read one synthetic waveform of the output
proc output {name} {
    global cases
    set waveform [step::read_waveform [file join $cases $name.data] {v(out)}]
    return [list [dict get $waveform time] [dict get $waveform v(out)]]
}

# Time the settling of one synthetic waveform in ns
proc settle_ns {name} {
    lassign [output $name] times values
    set measured [core::step $times $values]
    set settle [core::settle $times $values [dict get $measured line] [dict get $measured amplitude]]
    puts "core: $name settles in [format %.3f [expr {$settle * 1e9}]] ns"
    return [expr {$settle * 1e9}]
}

# Read the synthetic run's charge curve of 20 fF
proc curve {} {
    global cases
    return [core::charge_curve [step::read_waveform [file join $cases run ramp.data] {v(hold) v(ramp) v(charge)}]]
}

# Round for comparison
proc rounded {value {digits 4}} {
    return [format %.${digits}f $value]
}

# Amplitude and fit
test step-line {the fit finds the known line and its amplitude} -body {
    lassign [output line] times values
    set measured [core::step $times $values]
    lassign [dict get $measured line] slope
    puts "core: line slope [rounded $slope 3] V/s, amplitude [rounded [dict get $measured amplitude] 6] V"
    list [rounded [dict get $measured quiescent] 6] [rounded $slope 3] [rounded [dict get $measured amplitude] 6]
} -result {2.000000 100.000 1.000000}
test step-short {a waveform that ends inside the fit window fails} -body {
    lassign [output short] times values
    refused {core::step $times $values} "step: the waveform runs from * and does not cover the fit window *"
} -result refused

# Settling against 150 ns, above and below the band
test settle-above-before {a last exit above the band just before 150 ns} -body {
    rounded [settle_ns settle_above_before] 3
} -result 149.850
test settle-above-after {a last exit above the band just after 150 ns} -body {
    rounded [settle_ns settle_above_after] 3
} -result 150.150
test settle-below-before {a last exit below the band just before 150 ns} -body {
    rounded [settle_ns settle_below_before] 3
} -result 149.850
test settle-below-after {a last exit below the band just after 150 ns} -body {
    rounded [settle_ns settle_below_after] 3
} -result 150.150
test settle-above-then-below {the later exit counts when it is below} -body {
    rounded [settle_ns settle_above_then_below] 3
} -result 150.150
test settle-below-then-above {the later exit counts when it is above} -body {
    rounded [settle_ns settle_below_then_above] 3
} -result 150.150
test settle-never {an output still outside the band at the end fails} -body {
    lassign [output line] times values
    refused {core::settle $times $values {100.0 1.01} 1.0} "check_core: the output is still outside the band of * V at the end"
} -result refused

# Static error just past 0.5 % both ways
test static-error-large-past {a step 0.51 % too large is past the limit} -body {
    set error [core::static_error [curve] 1.0051 20e-15]
    puts "core: static error [rounded $error] % for a step 0.51 % too large"
    list [rounded $error] [expr {$error > 0.5}]
} -result {0.5100 1}
test static-error-small-past {a step 0.51 % too small is past the limit} -body {
    set error [core::static_error [curve] 0.9949 20e-15]
    puts "core: static error [rounded $error] % for a step 0.51 % too small"
    list [rounded $error] [expr {$error > 0.5}]
} -result {0.5100 1}
test static-error-large-inside {a step 0.49 % too large is inside the limit} -body {
    set error [core::static_error [curve] 1.0049 20e-15]
    list [rounded $error] [expr {$error > 0.5}]
} -result {0.4900 0}
test static-error-small-inside {a step 0.49 % too small is inside the limit} -body {
    set error [core::static_error [curve] 0.9951 20e-15]
    list [rounded $error] [expr {$error > 0.5}]
} -result {0.4900 0}
test static-error-beyond {a step beyond the ramp fails} -body {
    refused {core::static_error [curve] 1.4 28e-15} "check_core: a step of 1.4 V lies outside the charge curve, 0 V to 1.3* V"
} -result refused
test static-error-wrong-way {a step the wrong way fails} -body {
    refused {core::static_error [curve] -0.05 1e-15} "check_core: a step of -0.05 V lies outside the charge curve, *"
} -result refused

# Whole synthetic run
test figures-run {the figures of a synthetic run} -body {
    set figures [core::figures [file join $cases run]]
    set result {}
    foreach name {id_m1_ua saturation_margin_m1_v saturation_margin_m4_v cf_ff gain_mv_fc_1 gain_mv_fc_10 gain_mv_fc_25 static_error_pct_1 static_error_pct_10 static_error_pct_25 settle_ns} {
        puts "core: $name = [rounded [dict get $figures $name] 3]"
        lappend result $name [rounded [dict get $figures $name] 3]
    }
    set result
} -result {id_m1_ua 10.000 saturation_margin_m1_v 0.200 saturation_margin_m4_v 0.210 cf_ff 20.000 gain_mv_fc_1 50.100 gain_mv_fc_10 49.900 gain_mv_fc_25 50.000 static_error_pct_1 0.200 static_error_pct_10 0.200 static_error_pct_25 0.000 settle_ns 112.105}

# Waveform and run inputs
test waveform-missing {a missing waveform fails} -body {
    refused {output nowhere} "step: no waveform at *nowhere.data"
} -result refused
test waveform-garbled {a garbled number in a waveform fails} -body {
    refused {output garbled} "step: value on line 4 of * '1.0000x000e+00' is not a number"
} -result refused
test waveform-empty {a run that wrote no data fails} -body {
    refused {output empty} "step: * holds no data"
} -result refused
test waveform-columns {a waveform with other columns fails} -body {
    refused {step::read_waveform [file join $cases line.data] {v(in)}} "step: * has the columns 'time            v(out)', not 'time v(in)'"
} -result refused
test quiescent-empty {a run that printed no operating point fails} -body {
    set empty [file join $cases empty.data]
    refused {core::read_values $empty {v(in)}} "check_core: * gives no v(in)"
} -result refused
test log-clean {a log without errors passes} -body {
    file tail [core::check_log [file join $cases ngspice_clean.txt]]
} -result ngspice_clean.txt
test log-error {a log with an error fails} -body {
    refused {core::check_log [file join $cases ngspice_error.txt]} "check_core: ngspice reported Error: no such vector v(out) in *"
} -result refused
test log-aborted {a log of an aborted run fails} -body {
    refused {core::check_log [file join $cases ngspice_aborted.txt]} "check_core: ngspice reported *Timestep too small*"
} -result refused

# Predictions
set predictions [file join $root tests cases core_predictions.csv]
test predictions-row {the corner's row is read} -body {
    core::read_predictions $predictions tt_hot $core::deck_columns
} -result {corner tt_hot process tt temp_c 85 vdd_v 3.3 passives low vcp_v 1.9 vcn_v 1.3}
test predictions-corner {a predictions file without the corner fails} -body {
    refused {core::read_predictions $predictions ss_hot $core::deck_columns} "check_core: * has no row for corner ss_hot"
} -result refused
test predictions-column {a predictions file without vcp_v fails} -body {
    refused {core::read_predictions [file join $cases predictions_no_vcp.csv] tt $core::deck_columns} "check_core: * has no column vcp_v"
} -result refused
test predictions-garbled {a garbled prediction fails} -body {
    refused {core::read_predictions [file join $cases predictions_garbled.csv] tt $core::deck_columns} "check_core: vcn_v of corner tt in * '1.3V' is not a number"
} -result refused
test predictions-missing {a missing predictions file fails} -body {
    refused {core::read_predictions [file join $cases nowhere.csv] tt $core::deck_columns} "check_core: cannot read the predictions at *"
} -result refused

# Sizes
set sizes [file join $root tests cases core_sizes.tcl]
test sizes-read {the sizes are read} -body {
    set read [core::read_sizes $sizes]
    list [dict get $read m4] [dict get $read reference_units]
} -result {{W 2 L 8 fingers 1 units 100} 5}
test sizes-missing-key {sizes without M3's length fail} -body {
    refused {core::read_sizes [file join $cases sizes_missing.tcl]} "check_core: csa::m3 in * has no L"
} -result refused
test sizes-garbled {a garbled width fails} -body {
    refused {core::read_sizes [file join $cases sizes_garbled.tcl]} "check_core: W of csa::m1 in * '4u' is not a number"
} -result refused
test sizes-missing-file {a missing sizes file fails} -body {
    refused {core::read_sizes [file join $cases nowhere.tcl]} "check_core: cannot read the sizes at *"
} -result refused

# Wiring
set wiring_file [file join $root tests cases core_wiring.tcl]

# Write a wiring file of the given figures in fF
proc wiring_file {name in_out in out load_source} {
    set path [file join [configure -tmpdir] $name]
    set channel [open $path w]
    puts $channel "namespace eval csa_wiring {\n    variable in_out $in_out\n    variable in $in\n    variable out $out\n    variable load_source $load_source\n}"
    close $channel
    return $path
}

test wiring-read {the wiring is read in farads} -body {
    set wiring [core::read_wiring $wiring_file]
    lmap name {in_out in out load_source} {format %.4g [expr {[dict get $wiring $name] * 1e15}]}
} -result {8 30 45 260}
test wiring-missing-file {a missing wiring file fails} -body {
    refused {core::read_wiring [file join $cases nowhere_wiring.tcl]} "check_core: no wiring file at *nowhere_wiring.tcl"
} -result refused
test wiring-garbled {a figure with a unit fails} -body {
    refused {core::read_wiring [file join $root tests cases core_wiring_garbled.tcl]} \
        "check_core: csa_wiring::in in * is '30fF', not a number"
} -result refused
test wiring-missing-variable {a wiring file without M4's drain fails} -body {
    refused {core::read_wiring [file join $root tests cases core_wiring_missing.tcl]} \
        "check_core: * defines no csa_wiring::load_source"
} -result refused
test wiring-negative {a negative capacitance fails} -body {
    refused {core::read_wiring [wiring_file negative_wiring.tcl 8.65 -27.90 45.26 265.62]} \
        "check_core: csa_wiring::in in * is -27.90 fF, not a positive capacitance"
} -result refused
test wiring-zero {a zero capacitance fails} -body {
    refused {core::read_wiring [wiring_file zero_wiring.tcl 8.65 27.90 45.26 0]} \
        "check_core: csa_wiring::load_source in * is 0 fF, not a positive capacitance"
} -result refused

# Deck
set wiring [core::read_wiring $wiring_file]
set deck [core::deck [core::read_sizes $sizes] [core::read_predictions $predictions tt $core::deck_columns] $wiring]
test deck-m1 {M1 is one kit device of all fingers with its junctions} -body {
    regexp -line -inline {^xm1 .*$} $deck
} -result {{xm1 m1_drain in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725}}
test deck-m4 {M4 takes all units and the reference its own} -body {
    list [regexp -line -inline {^xm4 \S+ \S+ \S+ \S+ \S+ w=\S+ l=\S+ nf=\S+} $deck] \
        [regexp -line -inline {^xreference \S+ \S+ \S+ \S+ \S+ w=\S+ l=\S+ nf=\S+} $deck] \
        [regexp -line -inline {^ireference .*$} $deck]
} -result {{{xm4 m4_drain bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=8 nf=100}} {{xreference bias bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=5}} {{ireference vdd bias dc 5e-07}}}
test deck-cf {Cf and its copy are separate units without m=} -body {
    list [llength [regexp -all -line -inline {^xcf\d+ in out sky130_fd_pr__cap_mim_m3_1 w=2.38 l=2.38$} $deck]] \
        [llength [regexp -all -line -inline {^xcopy\d+ hold ramp sky130_fd_pr__cap_mim_m3_1 w=2.38 l=2.38$} $deck]] \
        [regexp {\sm=} $deck]
} -result {2 2 0}
test deck-wiring {the wiring sits beside the detector, the load and Cf, and on M4's drain} -body {
    regexp -all -line -inline {^c\S*wiring .*$} $deck
} -result {{cin_out_wiring in out 8e-15} {cin_wiring in 0 3e-14} {cout_wiring out 0 4.5e-14} {cload_source_wiring m4_drain 0 2.6e-13} {ccopy_wiring hold ramp 8e-15}}
test deck-charges {each charge is a 1 ns pulse of its area} -body {
    regexp -all -line -inline {^alter @icharge.*$} $deck
} -result {{alter @icharge[pulse] = [ 0 1e-06 1e-07 1e-10 1e-10 9e-10 1 ]} {alter @icharge[pulse] = [ 0 1e-05 1e-07 1e-10 1e-10 9e-10 1 ]} {alter @icharge[pulse] = [ 0 2.5e-05 1e-07 1e-10 1e-10 9e-10 1 ]}}
test deck-kit {a wrong kit name fails} -body {
    set saved [array get ::env PDK]
    set ::env(PDK) nokit
    set outcome [refused {core::deck [core::read_sizes $sizes] [core::read_predictions $predictions tt $core::deck_columns] $wiring} "model_cards: no model library at *nokit*"]
    unset ::env(PDK)
    array set ::env $saved
    set outcome
} -result refused

# Table of the corners
test table-row {the table puts the predictions beside the figures} -body {
    set output [file join [configure -tmpdir] core_check.csv]
    core::table $predictions $output [list [file join $cases table tt]]
    set channel [open $output]
    set text [read -nonewline $channel]
    close $channel
    lindex [split $text \n] 1
} -cleanup {
    file delete $output
} -result {tt,150,112.105,0.5,0.2,0.2,0,40,50.1,49.9,50}
test core-table-folder-missing {a corner without figures fails} -body {
    refused {core::table $predictions [file join [configure -tmpdir] core_check.csv] [list [file join $cases table tt_hot]]} "check_core: cannot read the values at *"
} -result refused
test table-garbled {a garbled figure fails} -body {
    refused {core::table $predictions [file join [configure -tmpdir] core_check.csv] [list [file join $cases table_garbled tt]]} "check_core: settle_ns in * '112.1O5' is not a number"
} -result refused

file delete [file join [configure -tmpdir] negative_wiring.tcl] [file join [configure -tmpdir] zero_wiring.tcl]
cleanupTests
