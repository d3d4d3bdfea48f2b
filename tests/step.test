# Charge step figures

source [file join [file dirname [info script]] setup.tcl]
source [file join $root benches step.tcl]
puts "step: checking the step figures on synthetic waveforms and run folders"

set cases [file join $root tests cases step]
set run [file join $cases run]
set no_leak [file join $cases no_leak]

# Read one synthetic step waveform
proc waveform {path} {
    return [step::read_waveform $path {v(out) @icharge[current]}]
}

# Time the settling of one synthetic 25 fC step in ns
proc settle_ns {name} {
    global cases
    set waveform [waveform [file join $cases $name.data]]
    set measured [step::measure $waveform 25]
    set settle [step::settle [dict get $waveform time] [dict get $waveform v(out)] \
        [dict get $measured line] [dict get $measured amplitude] [dict get $measured start]]
    puts "step: $name settles in [format %.4f [expr {$settle * 1e9}]] ns after an amplitude of [format %.6f [dict get $measured amplitude]] V"
    return [format %.3f [expr {$settle * 1e9}]]
}

# Read the leak tables of a run folder
proc leak {folder} {
    return [step::leak_table [list [file join $folder leak_fine.data] [file join $folder leak_coarse.data]]]
}

# Read the charge curve of a staircase against a folder's leak tables
proc curve {path tables} {
    return [step::charge_curve [step::read_waveform $path {v(hold_out) v(out) v(charge)}] [leak $tables]]
}

# Find the charge of one level in a curve
proc level_charge {curve level} {
    foreach {excursion charge} $curve {
        if {abs($excursion - $level) < 1e-9} {
            return $charge
        }
    }
    error "no level at $level V in the curve"
}

# Give the charge of the synthetic feedback network
# The staircases follow C(v) = 25 fF + 0.2 fF/V * v, so Q(V) = 25 fF * V + 0.1 fF/V * V ** 2.
proc hand_charge {volts} {
    return [expr {25e-15 * $volts + 0.1e-15 * $volts ** 2}]
}

# Build a curve of a constant 25 fF
proc constant_curve {} {
    set curve {}
    for {set step 0} {$step <= 8} {incr step} {
        set volts [expr {0.2 * $step}]
        lappend curve $volts [expr {25e-15 * $volts}]
    }
    return $curve
}

# Scale the injected current of a waveform
proc scaled {waveform factor} {
    set currents {}
    foreach current [dict get $waveform @icharge\[current\]] {
        lappend currents [expr {$current * $factor}]
    }
    dict set waveform @icharge\[current\] $currents
    return $waveform
}

# Build the amplitudes of a 40 mV/fC line with two deviations
proc deviated {at_5 at_20} {
    set amplitudes {}
    foreach charge {1 5 10 15 20 25} {
        set deviation [expr {$charge == 5 ? $at_5 : ($charge == 20 ? $at_20 : 0.0)}]
        lappend amplitudes [expr {0.04 * $charge + $deviation}]
    }
    return $amplitudes
}

# Pick one figure of a run
proc run_figure {result name {charge {}}} {
    foreach figure [dict get $result figures] {
        lassign $figure figure_name value figure_charge
        if {$figure_name eq $name && $figure_charge eq $charge} {
            return $value
        }
    }
    error "the run gives no $name at '$charge'"
}

# Match an error message and print it
proc refusal {script pattern} {
    return [uplevel 1 [list refused [list printed $script] $pattern]]
}

# Run a script and print its error
proc printed {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "step: refused with '$message'"
        return -code error $message
    }
    puts "step: accepted"
}

# Round for comparison
proc rounded {value {digits 4}} {
    return [format %.${digits}f $value]
}

# Settling just inside and just outside the band
# The steps start at 50 ns from 2 V onto a line that rises 1 mV/us for each volt of amplitude.
# Each 25 fC step here has an amplitude of 1 V and leaves the band of 1 mV first at 105 ns above the line.
# A late excursion peaks at 210 ns and falls by 0.1 mV to 220 ns, so at 0.101 % it leaves the band at 211 ns.
test step-settle-above-inside {an excursion above the line at 0.099 % leaves the earlier exit} -body {
    settle_ns settle_above_inside
} -result 55.000
test step-settle-above-outside {an excursion above the line at 0.101 % moves the exit to its end} -body {
    settle_ns settle_above_outside
} -result 161.000
test step-settle-below-inside {an excursion below the line at 0.099 % leaves the earlier exit} -body {
    settle_ns settle_below_inside
} -result 55.000
test step-settle-below-outside {an excursion below the line at 0.101 % moves the exit to its end} -body {
    settle_ns settle_below_outside
} -result 161.000

# Settling with two exits in both orders
# The first exit is at 105 ns, and a later excursion of 2 mV on the other side leaves the band at 215 ns.
test step-settle-above-then-below {the later exit counts when it is below} -body {
    settle_ns settle_above_then_below
} -result 165.000
test step-settle-below-then-above {the later exit counts when it is above} -body {
    settle_ns settle_below_then_above
} -result 165.000
test step-settle-end {an output outside the band at the end reads as the whole run with a note} -body {
    set waveform [waveform [file join $cases settle_above_inside.data]]
    set times [dict get $waveform time]
    set step::notes {}
    # Offset the line 10 mV above the output
    set settle [step::settle $times [dict get $waveform v(out)] {1000.0 1.01} 1.0 50e-9]
    puts "step: an offset line reads [rounded [expr {$settle * 1e9}] 3] ns with [llength $step::notes] note"
    list [rounded [expr {$settle * 1e9}] 3] [string match "step: the output is still outside the band of 0.001 V at the end*" [lindex $step::notes 0]]
} -result {3050.000 1}

# Static error just past 0.5 % both ways
test step-static-error-large-past {a step 0.51 % too large is past the limit} -body {
    set error [step::static_error [constant_curve] 1.0051 25e-15]
    puts "step: static error [rounded $error] % for a step 0.51 % too large"
    list [expr {abs($error - 0.51) < 0.001}] [expr {$error > 0.5}]
} -result {1 1}
test step-static-error-small-past {a step 0.51 % too small is past the limit} -body {
    set error [step::static_error [constant_curve] 0.9949 25e-15]
    puts "step: static error [rounded $error] % for a step 0.51 % too small"
    list [expr {abs($error - 0.51) < 0.001}] [expr {$error > 0.5}]
} -result {1 1}
test step-static-error-large-inside {a step 0.49 % too large is inside the limit} -body {
    set error [step::static_error [constant_curve] 1.0049 25e-15]
    puts "step: static error [rounded $error] % for a step 0.49 % too large"
    list [expr {abs($error - 0.49) < 0.001}] [expr {$error > 0.5}]
} -result {1 0}
test step-static-error-small-inside {a step 0.49 % too small is inside the limit} -body {
    set error [step::static_error [constant_curve] 0.9951 25e-15]
    puts "step: static error [rounded $error] % for a step 0.49 % too small"
    list [expr {abs($error - 0.49) < 0.001}] [expr {$error > 0.5}]
} -result {1 0}

# Nonlinearity with unequal deviations of opposite sign
# By hand the charges' mean is 38/3 fC and their spread about it 1240/3 fC squared.
# A deviation +a at 5 fC with -b at 20 fC leaves (2571 a + 114 b) / 3720 at 5 fC, which is 2.104032 mV for a = 3 mV and b = 1 mV.
# The same deviations swapped leave (2616 a + 114 b) / 3720 at 20 fC, which is 2.140323 mV.
# Every other charge keeps less, and the largest amplitude is 1 V at 25 fC.
test step-inl-up-first {a larger deviation up at 5 fC and a smaller one down at 20 fC} -body {
    set inl [step::nonlinearity {1 5 10 15 20 25} [deviated 0.003 -0.001]]
    puts "step: inl [rounded $inl 7] % with +3 mV at 5 fC and -1 mV at 20 fC"
    rounded $inl 6
} -result 0.210403
test step-inl-up-last {a smaller deviation down at 5 fC and a larger one up at 20 fC} -body {
    set inl [step::nonlinearity {1 5 10 15 20 25} [deviated -0.001 0.003]]
    puts "step: inl [rounded $inl 7] % with -1 mV at 5 fC and +3 mV at 20 fC"
    rounded $inl 6
} -result 0.214032
test step-inl-down-first {a larger deviation down at 5 fC and a smaller one up at 20 fC} -body {
    set inl [step::nonlinearity {1 5 10 15 20 25} [deviated -0.003 0.001]]
    puts "step: inl [rounded $inl 7] % with -3 mV at 5 fC and +1 mV at 20 fC"
    rounded $inl 6
} -result 0.210403
test step-inl-down-last {a smaller deviation up at 5 fC and a larger one down at 20 fC} -body {
    set inl [step::nonlinearity {1 5 10 15 20 25} [deviated 0.001 -0.003]]
    puts "step: inl [rounded $inl 7] % with +1 mV at 5 fC and -3 mV at 20 fC"
    rounded $inl 6
} -result 0.214032
test step-inl-reversed {the charges in falling order give the same nonlinearity} -body {
    set inl [step::nonlinearity {25 20 15 10 5 1} [lreverse [deviated 0.003 -0.001]]]
    puts "step: inl [rounded $inl 7] % with the charges from 25 fC down"
    rounded $inl 6
} -result 0.210403

# Charge curve against the hand integral
# The staircases ramp for 5 ns and hold for 195 ns from 50 ns on, at 20 and 40 mV and then every 100 mV up to 1.2 V.
# Out sits 0.2 mV below the hold, and the integrator starts at 0.1 V.
# The run's integrator takes a DC leak of 50 pA + 200 pA/V * v besides the feedback charge, and its tables give the same leak.
# Make the leak far larger than the CSA's few pA, so that a leak left in the charge shows at 0.1 %.
test step-curve-levels {the curve follows Q(V) at its levels with the leak taken out} -body {
    set curve [curve [file join $run curve.data] $run]
    set result {}
    foreach level {0.04 0.4 1.0 1.2} {
        set charge [level_charge $curve $level]
        set hand [hand_charge $level]
        puts "step: at $level V the curve gives [rounded [expr {$charge * 1e15}] 5] fC, by hand [rounded [expr {$hand * 1e15}] 5] fC"
        lappend result $level [expr {abs($charge / $hand - 1) < 0.001}]
    }
    set result
} -result {0.04 1 0.4 1 1.0 1 1.2 1}
test step-curve-no-leak {a staircase without leak gives the same curve} -body {
    set leaky [curve [file join $run curve.data] $run]
    set plain [curve [file join $no_leak curve.data] $no_leak]
    set worst 0.0
    foreach {volts_leaky charge_leaky} [lrange $leaky 2 end] {volts_plain charge_plain} [lrange $plain 2 end] {
        set worst [expr {max($worst, abs($volts_leaky - $volts_plain), abs($charge_leaky / $charge_plain - 1))}]
    }
    set levels [list [expr {[llength $leaky] / 2 - 1}] [expr {[llength $plain] / 2 - 1}]]
    puts "step: [join $levels { and }] levels differ by [format %.2g $worst] at most"
    lappend levels [expr {$worst < 1e-6}]
} -result {14 14 1}
test step-curve-leak-kept {the leak's tables take the hand leak out of the integrator} -body {
    # Read the leaky staircase against tables without leak
    # By hand the leak carries 50 pA * 2450 ns + 200 pA/V * 1109.5 ns V = 0.3444 fC to the end of the 1 V level.
    set kept [level_charge [curve [file join $run curve.data] $no_leak] 1.0]
    set leaked [expr {$kept - [hand_charge 1.0]}]
    puts "step: without the tables the 1 V level reads [rounded [expr {$leaked * 1e15}] 5] fC over Q(V), by hand 0.34440 fC"
    expr {abs($leaked / 0.3444e-15 - 1) < 0.001}
} -result 1
test step-curve-cf-eff {cf_eff_ff of the run is Q(1 V) / 1 V} -body {
    set cf [run_figure [step::figures $run] cf_eff_ff]
    puts "step: cf_eff_ff = [rounded $cf 5], by hand 25.10000"
    expr {abs($cf / 25.1 - 1) < 0.001}
} -result 1

# Whole synthetic run
# The steps are 40 mV/fC exactly and fall on the curve's levels at 0.04, 0.4 and 1 V, so each static error is Q(V) / Q - 1.
test step-figures-run {the figures of the synthetic run} -body {
    set result {}
    foreach figure [dict get [step::figures $run] figures] {
        lassign $figure name value charge
        lappend result $name$charge [rounded $value 3]
    }
    puts "step: $result"
    set result
} -result {gain_mv_fc1 40.000 static_error_pct1 0.016 gain_mv_fc10 40.000 static_error_pct10 0.160 gain_mv_fc25 40.000 static_error_pct25 0.400 settle_ns25 55.000 inl_pct 0.000 cf_eff_ff 25.100}
test step-report {the script prints the run's figures as name = value lines for signoff} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $run
} -body {
    set output [exec tclsh [file join $root benches step.tcl]]
    set lines [regexp -all -line -inline {^[a-z_]+ = \S+$} $output]
    puts "step: the script printed [llength [split $output \n]] lines, [llength $lines] of them figures"
    lmap line $lines {lindex $line 0}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {gain_mv_fc static_error_pct gain_mv_fc static_error_pct gain_mv_fc static_error_pct settle_ns inl_pct cf_eff_ff}
test step-report-missing {the script stops with a message on a folder without waveforms} -body {
    set status [catch {exec tclsh [file join $root benches step.tcl] [file join $cases nowhere]} message]
    puts "step: the script stopped with '$message'"
    list $status [string match "step: no waveform at *nowhere*leak_fine.data*" $message]
} -result {1 1}

# Missing and garbled waveforms
test step-waveform-missing {a missing waveform fails} -body {
    refusal {waveform [file join $cases nowhere.data]} "step: no waveform at *nowhere.data"
} -result refused
test step-figures-no-step-10 {a run folder without step_10.data fails} -body {
    # Copy the run without one step, so that the hand-made folder stays whole
    set folder [file join [configure -tmpdir] step_no_10]
    file delete -force $folder
    file copy $run $folder
    file delete [file join $folder step_10.data]
    refusal {step::figures $folder} "step: no waveform at *step_no_10/step_10.data"
} -cleanup {
    file delete -force $folder
} -result refused
test step-waveform-garbled {a garbled number in a waveform fails} -body {
    refusal {waveform [file join $cases garbled.data]} "step: value on line 4 of *garbled.data '1.98000x1000e+00' is not a number"
} -result refused
test step-waveform-nan {a nan in a waveform fails} -body {
    refusal {waveform [file join $cases nan.data]} "step: value on line 4 of *nan.data '-nan' is not a number"
} -result refused
test step-waveform-empty {a run that wrote no data fails} -body {
    refusal {waveform [file join $cases empty.data]} "step: *empty.data holds no data"
} -result refused
test step-waveform-columns {a waveform with other columns fails} -body {
    refusal {waveform [file join $cases columns.data]} \
        {step: *columns.data has the columns 'time              v(in)             @icharge\[current\]', not 'time v(out) @icharge\[current\]'}
} -result refused
test step-waveform-backwards {a waveform whose time runs backwards fails} -body {
    refusal {waveform [file join $cases backwards.data]} "step: time runs backwards on line 5 of *backwards.data"
} -result refused

# Other refusals
test step-fit-uncovered {a step that ends inside the fit window fails} -body {
    refusal {step::measure [waveform [file join $cases short.data]] 25} \
        "step: the waveform runs from * s to 2.5*e-06 s and does not cover the fit window * s to * s"
} -result refused
test step-charge-over {a run of 10 fC that injected 0.11 % more fails} -body {
    set waveform [scaled [waveform [file join $run step_10.data]] 1.0011]
    refusal {step::measure $waveform 10} "step: the run named for 10 fC injected 10.01 fC"
} -result refused
test step-charge-under {a run of 10 fC that injected 0.11 % less fails} -body {
    set waveform [scaled [waveform [file join $run step_10.data]] 0.9989]
    refusal {step::measure $waveform 10} "step: the run named for 10 fC injected 9.989 fC"
} -result refused
test step-charge-near {a run of 10 fC that injected 0.09 % more passes} -body {
    set measured [step::measure [scaled [waveform [file join $run step_10.data]] 1.0009] 10]
    puts "step: 10.009 fC named 10 fC moves out by [rounded [dict get $measured amplitude] 6] V"
    rounded [dict get $measured amplitude] 6
} -result 0.400000
test step-curve-nine-levels {a staircase of nine levels fails} -body {
    refusal {curve [file join $cases curve_nine_levels.data] $no_leak} "step: the charge curve has 9 levels, fewer than 10"
} -result refused
test step-curve-stuck {a level where out stays put fails} -body {
    refusal {curve [file join $cases curve_stuck.data] $no_leak} "step: the hold level at 1.45e-06 s does not move out further down"
} -result refused
test step-leak-no-zero {leak tables that start at 10 mV fail} -body {
    refusal {step::leak_table [list [file join $cases leak_no_zero.data] [file join $run leak_coarse.data]]} \
        "step: the DC sweeps of the hold do not start at zero excursion"
} -result refused
test step-leak-order {the leak tables read alike in either order} -body {
    set fine [file join $run leak_fine.data]
    set coarse [file join $run leak_coarse.data]
    set forward [step::leak_table [list $fine $coarse]]
    set backward [step::leak_table [list $coarse $fine]]
    puts "step: the leak table runs from [lrange $forward 0 1] to [lrange $forward end-1 end] with [expr {[llength $forward] / 2}] pairs"
    list [expr {$forward eq $backward}] [expr {[llength $forward] / 2}] [expr {[lindex $forward 0] == 0}]
} -result {1 9 1}

cleanupTests
