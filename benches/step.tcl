# Charge step figures

namespace eval step {
    variable binding {1 10 25}
    variable linearity {1 5 10 15 20 25}
    variable settling 25
    variable fit {1e-6 3e-6}
    variable band 0.001
    variable integrator 1e-12
    variable reach 1.0
    variable flat 1e-9
    variable least_levels 10
    variable charge_tolerance 0.001
    variable notes {}
}

# Stop with a message
proc step::fail {message} {
    error "step: $message"
}

# Note what a reader should know about a figure
proc step::note {message} {
    variable notes
    lappend notes "step: $message"
}

# Refuse a word where a number belongs
proc step::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "$what '$value' is not a number"
    }
    return $value
}

# Read one waveform that ngspice wrote
# Check the header, so that a column that ngspice left out or moved cannot be read as another.
proc step::read_waveform {path names {scale time}} {
    if {![file readable $path]} {
        fail "no waveform at $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set columns [concat $scale $names]
    if {[llength $lines] < 3} {
        fail "$path holds no data"
    }
    if {[catch {join [lindex $lines 0]} header] || $header ne [join $columns]} {
        fail "$path has the columns '[string trim [lindex $lines 0]]', not '[join $columns]'"
    }
    set number 1
    set previous {}
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} length] || $length != [llength $columns]} {
            fail "line $number of $path has not [llength $columns] values"
        }
        foreach name $columns value $line {
            lappend values($name) [number $value "value on line $number of $path"]
        }
        if {$scale eq "time" && $previous ne "" && [lindex $line 0] < $previous} {
            fail "time runs backwards on line $number of $path"
        }
        set previous [lindex $line 0]
    }
    set result {}
    foreach name $columns {
        dict set result $name $values($name)
    }
    return $result
}

# Interpolate a waveform at one time
proc step::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "the waveform runs from [lindex $times 0] s to [lindex $times end] s and does not reach $time s"
    }
    set index 0
    foreach t $times {
        if {$t >= $time} break
        incr index
    }
    if {$index == 0 || [lindex $times $index] == $time} {
        return [lindex $values $index]
    }
    set t1 [lindex $times $index-1]
    set t2 [lindex $times $index]
    set v1 [lindex $values $index-1]
    set v2 [lindex $values $index]
    return [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
}

# Fit a straight line to a time window
# Return the slope and the value at time zero.
proc step::fit_line {times values from to} {
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        fail "the waveform runs from [lindex $times 0] s to [lindex $times end] s and does not cover the fit window $from s to $to s"
    }
    set inside {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend inside $t $v
        }
    }
    set count [expr {[llength $inside] / 2}]
    if {$count < 2} {
        fail "the fit window $from s to $to s holds $count samples"
    }

    # Centre the window, so that the sums keep their precision
    set time_sum 0.0
    set value_sum 0.0
    foreach {t v} $inside {
        set time_sum [expr {$time_sum + $t}]
        set value_sum [expr {$value_sum + $v}]
    }
    set time_mean [expr {$time_sum / $count}]
    set value_mean [expr {$value_sum / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach {t v} $inside {
        set sxx [expr {$sxx + ($t - $time_mean) ** 2}]
        set sxy [expr {$sxy + ($t - $time_mean) * ($v - $value_mean)}]
    }
    if {$sxx <= 0} {
        fail "the fit window $from s to $to s holds one time only"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$value_mean - $slope * $time_mean}]]
}

# Evaluate a fitted line
proc step::line_at {line time} {
    lassign $line slope offset
    return [expr {$offset + $slope * $time}]
}

# Find the charge and its time in the injected current
# Integrate by trapezoids, which is exact for the pulse because ngspice puts a time point on every corner.
proc step::injection {times currents} {
    set peak 0.0
    foreach current $currents {
        if {abs($current) > $peak} {
            set peak [expr {abs($current)}]
        }
    }
    if {$peak == 0} {
        fail "the injected current is zero throughout"
    }
    set charge 0.0
    set start {}
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] i1 [lrange $currents 0 end-1] i2 [lrange $currents 1 end] {
        set charge [expr {$charge + 0.5 * ($i1 + $i2) * ($t2 - $t1)}]
        if {$start eq "" && abs($i2) > 0} {
            set start $t1
        }
    }
    return [list $start $charge]
}

# Measure one step
# Count the amplitude positive for a falling output, so that a step the wrong way gives a negative gain.
proc step::measure {waveform charge_fc} {
    variable fit
    variable charge_tolerance
    set times [dict get $waveform time]
    set values [dict get $waveform v(out)]
    lassign [injection $times [dict get $waveform @icharge\[current\]]] start charge
    set wanted [expr {$charge_fc * 1e-15}]
    if {abs($charge / $wanted - 1) > $charge_tolerance} {
        fail "the run named for $charge_fc fC injected [format %.4g [expr {$charge * 1e15}]] fC"
    }
    set quiescent [value_at $times $values $start]
    set line [fit_line $times $values [expr {$start + [lindex $fit 0]}] [expr {$start + [lindex $fit 1]}]]
    return [dict create start $start quiescent $quiescent line $line \
        amplitude [expr {$quiescent - [line_at $line $start]}]]
}

# Find the last exit from the band around the fitted line
# Interpolate the band edge between the last sample outside and the next one, and give no time where the output is still outside at the end.
proc step::band_exit {times values line amplitude start} {
    variable band
    set limit [expr {abs($amplitude) * $band}]
    set last -1
    set index 0
    set deviations {}
    foreach t $times v $values {
        set deviation [expr {$v - [line_at $line $t]}]
        lappend deviations $deviation
        if {$t >= $start && abs($deviation) > $limit} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        fail "the output never leaves the band of [format %.4g $limit] V after the charge"
    }
    if {$last == [llength $times] - 1} {
        return {}
    }
    set t1 [lindex $times $last]
    set t2 [lindex $times $last+1]
    set d1 [lindex $deviations $last]
    set d2 [lindex $deviations $last+1]
    set edge [expr {$d1 > 0 ? $limit : -$limit}]
    return [expr {$t1 + ($t2 - $t1) * ($d1 - $edge) / ($d1 - $d2)}]
}

# Time the settling from the charge
# A step still outside the band at the end reads as the whole run, so that it fails the limit instead of stopping the script.
proc step::settle {times values line amplitude start} {
    variable band
    set exit [band_exit $times $values $line $amplitude $start]
    if {$exit eq ""} {
        note "the output is still outside the band of [format %.4g [expr {abs($amplitude) * $band}]] V at the end of the run"
        return [expr {[lindex $times end] - $start}]
    }
    return [expr {$exit - $start}]
}

# Read the DC current through in at each hold level
# Give the current that flows into in, against the excursion of out below its quiescent level.
proc step::leak_table {paths} {
    set table {}
    foreach path $paths {
        set sweep [read_waveform $path {i(vhold_in)} v-sweep]
        foreach level [dict get $sweep v-sweep] current [dict get $sweep i(vhold_in)] {
            dict set table [expr {-$level}] [expr {-$current}]
        }
    }
    set sorted {}
    foreach excursion [lsort -real [dict keys $table]] {
        lappend sorted $excursion [dict get $table $excursion]
    }
    if {[llength $sorted] < 4 || [lindex $sorted 0] != 0} {
        fail "the DC sweeps of the hold do not start at zero excursion"
    }
    return $sorted
}

# Interpolate a table of pairs, holding its ends flat
proc step::table_at {table x} {
    if {$x <= [lindex $table 0]} {
        return [lindex $table 1]
    }
    foreach {x1 y1} [lrange $table 0 end-2] {x2 y2} [lrange $table 2 end] {
        if {$x <= $x2} {
            return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / ($x2 - $x1)}]
        }
    }
    return [lindex $table end]
}

# Build the feedback network's charge curve from the held levels
# Take out of the charge what the DC current through in, mostly Mf's, carried while each level was held.
proc step::charge_curve {waveform leak} {
    variable integrator
    variable flat
    variable least_levels
    set times [dict get $waveform time]
    set holds [dict get $waveform v(hold_out)]
    set outputs [dict get $waveform v(out)]
    set charges [dict get $waveform v(charge)]
    set hold_origin [lindex $holds 0]
    set out_origin [lindex $outputs 0]
    set charge_origin [lindex $charges 0]

    # Integrate the DC current over the run
    set carried 0.0
    set leaked [list 0.0]
    set previous [table_at $leak 0.0]
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] hold [lrange $holds 1 end] {
        set current [table_at $leak [expr {$hold_origin - $hold}]]
        set carried [expr {$carried + 0.5 * ($previous + $current) * ($t2 - $t1)}]
        lappend leaked $carried
        set previous $current
    }

    # Take the last sample of each level
    set curve [list 0.0 0.0]
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set hold [lindex $holds $index]
        set level_end [expr {$index == $count - 1 || abs([lindex $holds $index+1] - $hold) > $flat}]
        set level_held [expr {abs([lindex $holds $index-1] - $hold) <= $flat}]
        if {!$level_end || !$level_held || abs($hold - $hold_origin) <= $flat} continue
        set excursion [expr {$out_origin - [lindex $outputs $index]}]
        set charge [expr {([lindex $charges $index] - $charge_origin) * $integrator - [lindex $leaked $index]}]
        if {$excursion <= [lindex $curve end-1]} {
            fail "the hold level at [format %.4g [lindex $times $index]] s does not move out further down"
        }
        lappend curve $excursion $charge
    }
    if {[llength $curve] / 2 - 1 < $least_levels} {
        fail "the charge curve has [expr {[llength $curve] / 2 - 1}] levels, fewer than $least_levels"
    }
    return $curve
}

# Read the charge curve at one excursion
# Extend the end segments beyond the curve with a note, where the output swings past its last level or the wrong way.
proc step::charge_at {curve excursion} {
    set reach [lindex $curve end-1]
    if {$excursion < 0} {
        note "a step of [format %.4g $excursion] V goes the wrong way, and its charge is extended from the first level"
    } elseif {$excursion > $reach} {
        note "a step of [format %.4g $excursion] V passes the last level at [format %.4g $reach] V, and its charge is extended from the last two"
    }
    set pairs [expr {[llength $curve] / 2}]
    for {set index 1} {$index < $pairs - 1} {incr index} {
        if {$excursion <= [lindex $curve [expr {2 * $index}]]} break
    }
    lassign [lrange $curve [expr {2 * $index - 2}] [expr {2 * $index + 1}]] v1 q1 v2 q2
    return [expr {$q1 + ($q2 - $q1) * ($excursion - $v1) / ($v2 - $v1)}]
}

# Work out the static error in percent
# Take the absolute deviation, so that a step too large fails like one too small.
proc step::static_error {curve amplitude charge} {
    set moved [charge_at $curve $amplitude]
    return [expr {100.0 * abs($moved - $charge) / $charge}]
}

# Work out the integral nonlinearity in percent of the largest amplitude
# Fit the best straight line with an offset, and take the largest deviation of either sign.
proc step::nonlinearity {charges amplitudes} {
    set count [llength $charges]
    if {$count < 3 || $count != [llength $amplitudes]} {
        fail "the nonlinearity needs three or more charges with an amplitude each"
    }
    set charge_mean [expr {[tcl::mathop::+ {*}$charges] / double($count)}]
    set amplitude_mean [expr {[tcl::mathop::+ {*}$amplitudes] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach q $charges a $amplitudes {
        set sxx [expr {$sxx + ($q - $charge_mean) ** 2}]
        set sxy [expr {$sxy + ($q - $charge_mean) * ($a - $amplitude_mean)}]
    }
    set slope [expr {$sxy / $sxx}]
    set worst 0.0
    set largest 0.0
    foreach q $charges a $amplitudes {
        set deviation [expr {abs($a - $amplitude_mean - $slope * ($q - $charge_mean))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
        if {abs($a) > $largest} {
            set largest [expr {abs($a)}]
        }
    }
    if {$largest == 0} {
        fail "every amplitude is zero"
    }
    return [expr {100.0 * $worst / $largest}]
}

# Work out every figure of one run folder
proc step::figures {folder} {
    variable binding
    variable linearity
    variable settling
    variable reach
    variable notes
    set notes {}
    set leak [leak_table [list [file join $folder leak_fine.data] [file join $folder leak_coarse.data]]]
    set curve [charge_curve [read_waveform [file join $folder curve.data] {v(hold_out) v(out) v(charge)}] $leak]
    set figures {}
    set amplitudes {}
    foreach charge $linearity {
        set waveform [read_waveform [file join $folder step_$charge.data] {v(out) @icharge[current]}]
        set measured [measure $waveform $charge]
        set amplitude [dict get $measured amplitude]
        lappend amplitudes $amplitude
        if {$charge in $binding} {
            set gain [expr {1000.0 * $amplitude / $charge}]
            set error [static_error $curve $amplitude [expr {$charge * 1e-15}]]
            lappend figures [list gain_mv_fc $gain $charge] [list static_error_pct $error $charge]
        }
        if {$charge == $settling} {
            set settle [settle [dict get $waveform time] [dict get $waveform v(out)] \
                [dict get $measured line] $amplitude [dict get $measured start]]
            lappend figures [list settle_ns [expr {1e9 * $settle}] $charge]
        }
    }
    lappend figures [list inl_pct [nonlinearity $linearity $amplitudes] {}] \
        [list cf_eff_ff [expr {1e15 * [charge_at $curve $reach] / $reach}] {}]
    return [dict create figures $figures amplitudes $amplitudes curve $curve notes $notes]
}

# Print the figures of a run
proc step::report {folder} {
    set result [figures $folder]
    foreach line [dict get $result notes] {
        puts $line
    }
    foreach charge $step::linearity amplitude [dict get $result amplitudes] {
        puts "step: $charge fC moves out by [format %.6f $amplitude] V"
    }
    foreach figure [dict get $result figures] {
        lassign $figure name value charge
        if {$charge ne ""} {
            puts "step: $name at $charge fC"
        }
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "step.tcl"} {
    if {$argc > 1} {
        puts stderr "usage: tclsh benches/step.tcl ?FOLDER?, or with SIGNOFF_DIR set"
        exit 2
    }
    if {$argc == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "step: give the run folder or set SIGNOFF_DIR"
        exit 2
    }
    if {[catch {step::report $folder} message]} {
        puts stderr $message
        exit 1
    }
}
