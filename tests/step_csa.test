# Charge step of the CSA schematic against second calculations

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] mim.tcl]
source [file join $root benches step.tcl]
source [file join $root xschem csa_values.tcl]
puts "step_csa: stepping the CSA schematic at tt and comparing the figures with second calculations"

set netlist [file join $root build netlist csa.spice]
set bench [file join $root benches step.sp]
set folder [file join $root build simulations step_csa]
set models [file join [file dirname [grove::model_library]] continuous]

# Compare two figures in percent of the second
proc agree_pct {value reference percent} {
    foreach {name number} [list value $value reference $reference] {
        if {![string is double -strict $number] || [string match -nocase *n* $number]} {
            error "agree_pct: the $name '$number' is not a number"
        }
    }
    if {$reference == 0} {
        error "agree_pct: the reference is zero"
    }
    return [expr {abs(100.0 * ($value - $reference) / $reference) <= $percent}]
}

# Read the capacitance of in to out at each level from a 100 kHz AC run
# Keep the bench's elements and holds, close the holds, and drive out's hold with an AC unit.
proc ac_curve {options netlist levels} {
    global bench folder
    set lines [bench_elements $bench]
    lappend lines .control op {alter vhold_in dc = $&v(in)} {alter vquiet_out dc = $&v(out)} \
        {let quiescent = v(out)} {set quiet = "$&quiescent"} \
        {alter rhold_in = 1k} {alter rhold_out = 1k} {alter @vquiet_out[acmag] = 1} \
        "foreach level [join $levels]" \
        {let below = $quiet - $level} {alter vquiet_out dc = $&below} \
        {ac lin 1 100k 100k} {let capacitance = imag(i(vhold_in)) / (2 * pi * 100k)} \
        {echo "level $level capacitance $&capacitance"} destroy end .endc .end
    set output [spice_run [file join $folder ac] [tt_deck "CSA feedback capacitance by AC at tt" $options $netlist [join $lines \n]]]
    set curve {}
    foreach {line level capacitance} [regexp -all -inline -line {^level (\S+) capacitance (\S+)$} $output] {
        lappend curve [step::number $level "AC level"] [step::number $capacitance "AC capacitance at $level V"]
    }
    if {[llength $curve] != 2 * [llength $levels]} {
        error "ac_curve: ngspice gave [expr {[llength $curve] / 2}] capacitances for [llength $levels] levels"
    }
    return $curve
}

# Integrate the AC capacitance into a charge curve
# Hold the first level's capacitance down to zero, because the kit's model reads high at exactly 0 V.
proc ac_charges {capacitances} {
    set curve [list 0.0 0.0]
    set charge 0.0
    set previous_level 0.0
    set previous_capacitance [lindex $capacitances 1]
    foreach {level capacitance} $capacitances {
        set charge [expr {$charge + 0.5 * ($capacitance + $previous_capacitance) * ($level - $previous_level)}]
        lappend curve $level $charge
        set previous_level $level
        set previous_capacitance $capacitance
    }
    return $curve
}

# Run the step bench unchanged on the schematic at tt
proc tt_step {} {
    global bench folder netlist
    set options [grove::spice_options [file join $::root signoff csa.toml]]
    set deck [tt_deck "CSA step bench at tt" $options $netlist [text_of $bench tt_step]]
    puts "step_csa: running benches/step.sp on the schematic at tt"
    set began [clock milliseconds]
    set output [spice_run [file join $folder step] $deck]
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    puts "step_csa: the step deck took [format %.1f $seconds] s"
    set result [step::figures [file join $folder step]]
    dict set result settle_meas_ns [dict get [figures $output settle_meas_ns] settle_meas_ns]
    dict set result options $options
    return $result
}

# Pick one printed figure of the post script
proc figure {result name {charge {}}} {
    foreach entry [dict get $result figures] {
        lassign $entry entry_name value entry_charge
        if {$entry_name eq $name && $entry_charge eq $charge} {
            return $value
        }
    }
    error "figure: the post script gives no $name[expr {$charge eq {} ? {} : " at $charge fC"}]"
}

# Comparison
test agree-inside {0.29 % apart passes a 0.3 % comparison} -body {
    list [agree_pct 25.0725 25.0 0.3] [agree_pct 24.9275 25.0 0.3]
} -result {1 1}
test agree-outside {0.31 % apart fails a 0.3 % comparison} -body {
    list [agree_pct 25.0775 25.0 0.3] [agree_pct 24.9225 25.0 0.3]
} -result {0 0}
test agree-garbled {a garbled figure fails} -body {
    refused {agree_pct 25.0x 25.0 0.3} "agree_pct: the value '25.0x' is not a number"
} -result refused
test ac-integral {the AC capacitance integrates by trapezoids from a flat start} -body {
    set curve [ac_charges {0.002 25e-15 0.004 27e-15 1.0 27e-15}]
    list [format %.6g [lindex $curve 3]] [format %.6g [lindex $curve 5]] [format %.6g [lindex $curve 7]]
} -result {5e-17 1.02e-16 2.6994e-14}

# Bench at tt
set tt [tt_step]
foreach entry [dict get $tt figures] {
    lassign $entry name value charge
    puts "step_csa: $name = [format %.6g $value][expr {$charge eq {} ? {} : " at $charge fC"}]"
}

test cf-ac {cf_eff_ff of the held staircase agrees with the AC-integrated curve within 0.3 %} -body {
    set staircase [dict get $tt curve]
    set levels {}
    foreach {level charge} [lrange $staircase 2 end] {
        lappend levels [format %.6g $level]
    }
    set curve [ac_charges [ac_curve [dict get $tt options] $netlist $levels]]
    set held [figure $tt cf_eff_ff]
    set ac [expr {1e15 * [step::charge_at $curve 1.0]}]
    puts "step_csa: cf_eff_ff [format %.4f $held] fF from the held staircase, [format %.4f $ac] fF from the AC curve, [format %+.3f [expr {100 * ($held / $ac - 1)}]] %"
    puts "step_csa: Q_fb at 40 mV [format %.5f [expr {1e15 * [step::charge_at $staircase 0.04]}]] fC held, [format %.5f [expr {1e15 * [step::charge_at $curve 0.04]}]] fC by AC"
    agree_pct $held $ac 0.3
} -result 1

test cf-hand {cf_eff_ff agrees with the kit's MIM terms within 3 %} -body {
    csa_values::load [file join $root design csa_sizes.tcl]
    lassign [kit_terms $models nom] ca dw
    set units [expr {[csa_value cf fingers] * [csa_value cf mult]}]
    set hand [hand_capacitance $ca $dw [csa_value cf W] [csa_value cf L] $units]
    set held [figure $tt cf_eff_ff]
    puts [format "step_csa: MIM area part %.3f fF, perimeter part %.3f fF, hand total %.3f fF for %d units of %s by %s um" \
        [dict get $hand area] [dict get $hand perimeter] [dict get $hand total] $units [csa_value cf W] [csa_value cf L]]
    puts [format "step_csa: cf_eff_ff %.3f fF, so Mf and the rest of the schematic add %+.3f fF at 1 V" $held [expr {$held - [dict get $hand total]}]]
    agree_pct $held [dict get $hand total] 3
} -result 1

test gains-agree {the 1 fC and 25 fC gains agree within 1 %} -body {
    set small [figure $tt gain_mv_fc 1]
    set large [figure $tt gain_mv_fc 25]
    puts "step_csa: gain [format %.4f $small] mV/fC at 1 fC and [format %.4f $large] mV/fC at 25 fC, [format %+.3f [expr {100 * ($small / $large - 1)}]] %"
    agree_pct $small $large 1
} -result 1

test settle-meas {settle_ns agrees with ngspice's meas of the last band exit within 1 ns} -body {
    set settle [figure $tt settle_ns 25]
    set meas [dict get $tt settle_meas_ns]
    puts "step_csa: settle_ns [format %.3f $settle] from the post script, [format %.3f $meas] from meas"
    expr {abs($settle - $meas) <= 1.0}
} -result 1

# Read the input node of the opened loop at one frequency
# Rerun the probe's own deck with the voltage injection alone, and take the capacitance at in from the current through Cf.
proc opened_input {probe frequency} {
    global folder
    set deck [text_of [file join $probe probe.sp] opened_input]
    set control [join [list .control "ac lin 1 $frequency $frequency" {print v(feedback) v(in) v(xdut.input_drain)} .endc .end] \n]
    set deck "[string range $deck 0 [expr {[string first .control $deck] - 1}]]$control"
    set output [spice_run [file join $folder opened_[format %.0f $frequency]] $deck]
    foreach name {v(feedback) v(in) v(xdut.input_drain)} {
        regsub -all {[()]} $name {\\&} pattern
        if {![regexp -line "^$pattern = (\\S+),(\\S+)\$" $output -> real imaginary]} {
            error "opened_input: ngspice printed no complex $name"
        }
        dict set voltages $name [list [step::number $real $name] [step::number $imaginary $name]]
    }
    lassign [dict get $voltages v(feedback)] feedback_real feedback_imaginary
    lassign [dict get $voltages v(in)] in_real in_imaginary
    lassign [dict get $voltages v(xdut.input_drain)] drain_real drain_imaginary
    set in_squared [expr {$in_real ** 2 + $in_imaginary ** 2}]
    set ratio [expr {hypot($feedback_real - $in_real, $feedback_imaginary - $in_imaginary) / sqrt($in_squared)}]
    set drain_gain [expr {-($drain_real * $in_real + $drain_imaginary * $in_imaginary) / $in_squared}]
    return [list $ratio $drain_gain]
}

# Static error against the loop gain
# Read the probe at 1 kHz, where Mf is out of the loop and the cascode node still follows the output.
test static-loop {static_error_pct agrees with 1/(1+T0) from loop_gain_db within a factor of 1.5} -body {
    set probe [file join $folder probe]
    set loop [tt_probe $probe $netlist]
    set gain [expr {10 ** ([dict get $loop loop_gain_db] / 20.0)}]
    set expected [expr {100.0 / (1.0 + $gain)}]
    set worst 0.0
    foreach charge {1 10 25} {
        set error [figure $tt static_error_pct $charge]
        set factor [expr {max($error / $expected, $expected / $error)}]
        puts [format "step_csa: static_error_pct %.4f at %d fC against 1/(1+T0) = %.4f %% with T0 = %.1f, a factor of %.2f" \
            $error $charge $expected $gain $factor]
        set worst [expr {max($worst, $factor)}]
    }
    expr {$worst <= 1.5}
} -result 1

# Static error against the loop gain with in's capacitance at 1 MHz
# Scale T0 by the feedback factor at 1 MHz, where the cascode node no longer multiplies M1's gate-drain capacitance, because the step's fit window of 1 to 3 us sees that capacitance rather than the one at 1 kHz.
test static-loop-fast {static_error_pct agrees with 1/(1+T0) at the feedback factor of 1 MHz within a factor of 1.5} -body {
    set probe [file join $folder probe]
    set gain [expr {10 ** ([dict get [probe::figures $probe] loop_gain_db] / 20.0)}]
    set factors {}
    foreach frequency {1e3 1e6} {
        lassign [opened_input $probe $frequency] ratio drain_gain
        puts [format "step_csa: at %.0f Hz in the opened loop, Cf over the rest of in is 1 to %.2f and M1's drain moves %.1f times in, inverted" \
            $frequency $ratio $drain_gain]
        lappend factors [expr {1.0 / (1.0 + $ratio)}]
    }
    set fast_gain [expr {$gain * [lindex $factors 1] / [lindex $factors 0]}]
    set expected [expr {100.0 / (1.0 + $fast_gain)}]
    set worst 0.0
    foreach charge {1 10 25} {
        set error [figure $tt static_error_pct $charge]
        set factor [expr {max($error / $expected, $expected / $error)}]
        puts [format "step_csa: static_error_pct %.4f at %d fC against %.4f %% with T0 = %.1f at the feedback factor of 1 MHz, a factor of %.2f" \
            $error $charge $expected $fast_gain $factor]
        set worst [expr {max($worst, $factor)}]
    }
    expr {$worst <= 1.5}
} -result 1

cleanupTests
