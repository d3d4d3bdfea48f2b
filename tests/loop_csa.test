# Loop gain of the CSA schematic against the closed loop

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
puts "loop_csa: probing the CSA schematic at tt and comparing the unity-gain frequency with the closed-loop bandwidth"

set netlist [file join $root build netlist csa.spice]
set folder [file join $root build simulations loop_csa]
set options [grove::spice_options [file join $root signoff csa.toml]]

# Ratio of the closed-loop bandwidth to the unity-gain frequency
# Take the IC Design Tutorial's table, section "How to estimate the closed loop bandwidth", at a DC loop gain of 1000, where its two columns give 1.5576 and 1.5569.
set table_ratio 1.557

# Interpolate the frequency where a falling response crosses a level
# Work in log frequency, and refuse a response that never falls through the level.
proc falling_crossing {points level} {
    set previous {}
    foreach point $points {
        lassign $point frequency value
        if {$previous ne {}} {
            lassign $previous last_frequency last_value
            if {$last_value >= $level && $value < $level} {
                set share [expr {($last_value - $level) / ($last_value - $value)}]
                return [expr {exp(log($last_frequency) + $share * (log($frequency) - log($last_frequency)))}]
            }
        }
        set previous $point
    }
    error "falling_crossing: the response never falls through [format %.4g $level]"
}

# Closed-loop bandwidth of a two-pole loop with this unity-gain frequency and phase margin
# Place the poles so that the loop crosses unity at the given frequency with the given margin, then find where T/(1+T) falls 3 dB.
proc two_pole_ratio {dc_gain margin} {
    set pi [expr {acos(-1)}]
    set unity 1.0
    set first [expr {$unity / $dc_gain}]

    # Find the second pole that gives the margin
    set low [expr {$unity * 1e-3}]
    set high [expr {$unity * 1e3}]
    for {set step 0} {$step < 200} {incr step} {
        set second [expr {sqrt($low * $high)}]
        set found [expr {180.0 - 180.0 / $pi * (atan($unity / $first) + atan($unity / $second))}]
        if {$found > $margin} {
            set high $second
        } else {
            set low $second
        }
    }

    # Scale the gain so that the loop crosses unity there
    set scale [expr {sqrt((1 + ($unity / $first) ** 2) * (1 + ($unity / $second) ** 2)) / $dc_gain}]
    set gain [expr {$dc_gain * $scale}]

    # Sweep the closed loop
    set points {}
    for {set index 0} {$index <= 4000} {incr index} {
        set frequency [expr {1e-2 * 10 ** ($index / 1000.0)}]
        set real [expr {1.0 - ($frequency / $first) * ($frequency / $second)}]
        set imaginary [expr {$frequency / $first + $frequency / $second}]
        set closed [expr {$gain / hypot($real + $gain, $imaginary)}]
        lappend points [list $frequency [expr {$closed / ($gain / (1.0 + $gain))}]]
    }
    return [falling_crossing $points [expr {1.0 / sqrt(2.0)}]]
}

# Closed-loop response of the CSA to a current into in
# Take the supply bench's elements, whose AC unit current drives in, and scale |v(out)| by the frequency so that the ideal integrator reads flat.
proc closed_loop {} {
    global root folder options netlist
    set lines [bench_elements [file join $root benches supply.sp]]
    lappend lines .control {set wr_singlescale} {ac dec 100 10k 1g} \
        {let response = real(mag(v(out)) * frequency)} {wrdata closed.data response} .endc .end
    puts "loop_csa: running the closed loop from 10 kHz to 1 GHz"
    spice_run [file join $folder closed] [tt_deck "CSA closed loop at tt" $options $netlist [join $lines \n]]
    set points {}
    foreach line [split [text_of [file join $folder closed closed.data] closed_loop] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "closed_loop: cannot read '$line'"
        }
        lappend points $line
    }
    if {[llength $points] < 100} {
        error "closed_loop: only [llength $points] points"
    }
    return $points
}

# Crossing of a falling response
test crossing-between {a response falling from 1 to 0.5 crosses 0.707 between its points} -body {
    format %.4f [falling_crossing {{1 1.0} {10 0.5}} [expr {1.0 / sqrt(2.0)}]]
} -result [format %.4f [expr {10 ** ((1.0 - 1.0 / sqrt(2.0)) / 0.5)}]]
test crossing-never {a response that stays above the level is refused} -body {
    refused {falling_crossing {{1 1.0} {10 0.9}} 0.707} "falling_crossing: the response never falls through*"
} -result refused

# Two-pole ratios against a direct calculation
# A closed-loop Q of 0.7071 at a large gain falls 3 dB at its natural frequency, and its loop crosses unity at sqrt(sqrt(2) - 1) of it with a margin of 90 - atan(0.4551), 65.53 degrees.
test two-pole-butterworth {the two-pole ratio at 65.53 degrees is 1.5538} -body {
    set ratio [two_pole_ratio 1e6 65.53]
    puts [format "loop_csa: two-pole ratio %.5f at 65.53 degrees" $ratio]
    expr {abs($ratio - 1.0 / sqrt(sqrt(2.0) - 1.0)) < 0.001}
} -result 1
test two-pole-order {a larger margin gives a smaller ratio} -body {
    expr {[two_pole_ratio 1000 77.0] < [two_pole_ratio 1000 65.5]}
} -result 1

# Probe and closed loop at tt
set loop [tt_probe [file join $folder probe] $netlist]
set points [closed_loop]
set reference [lindex [lsearch -inline -real -index 0 -sorted -increasing -bisect $points 1e5] 1]
set normalised [lmap point $points {list [lindex $point 0] [expr {[lindex $point 1] / $reference}]}]
set bandwidth [falling_crossing [lrange $normalised [lsearch -real -index 0 -sorted -increasing -bisect $normalised 1e6] end] \
    [expr {1.0 / sqrt(2.0)}]]
set ugf [expr {1e6 * [dict get $loop ugf_mhz]}]
puts [format "loop_csa: pm_deg %.2f, ugf_mhz %.3f, loop_gain_db %.2f, closed-loop -3 dB bandwidth %.3f MHz, ratio %.4f" \
    [dict get $loop pm_deg] [expr {$ugf / 1e6}] [dict get $loop loop_gain_db] [expr {$bandwidth / 1e6}] [expr {$bandwidth / $ugf}]]

test bandwidth-table {the closed-loop bandwidth is the tutorial's ratio times ugf_mhz within 25 %} -body {
    set expected [expr {$table_ratio * $ugf}]
    puts [format "loop_csa: %.3f MHz against %.3f MHz from the table, %+.1f %%" [expr {$bandwidth / 1e6}] [expr {$expected / 1e6}] \
        [expr {100.0 * ($bandwidth / $expected - 1)}]]
    expr {abs($bandwidth / $expected - 1) <= 0.25}
} -result 1

test bandwidth-two-pole {the closed-loop bandwidth is the two-pole ratio at pm_deg times ugf_mhz within 5 %} -body {
    set dc_gain [expr {10 ** ([dict get $loop loop_gain_db] / 20.0)}]
    set ratio [two_pole_ratio $dc_gain [dict get $loop pm_deg]]
    set expected [expr {$ratio * $ugf}]
    puts [format "loop_csa: %.3f MHz against %.3f MHz from a two-pole loop of ratio %.4f, %+.1f %%" [expr {$bandwidth / 1e6}] \
        [expr {$expected / 1e6}] $ratio [expr {100.0 * ($bandwidth / $expected - 1)}]]
    expr {abs($bandwidth / $expected - 1) <= 0.05}
} -result 1

cleanupTests
