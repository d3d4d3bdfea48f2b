# Loop gain probe

source [file join [file dirname [info script]] setup.tcl]
source [file join $root benches loop_plot.tcl]
puts "probe: checking the loop gain probe on stand-in CSAs of ideal elements"

set cases [file join $root tests cases probe]
set degrees [expr {180.0 / acos(-1)}]

# Run the probe as signoff does
# Set the variables of one run and leave SIGNOFF_NETLIST out when the netlist is empty.
proc probe_run {case netlist {header header.spice}} {
    global root cases env
    set folder [file join $root build tests probe $case]
    file delete -force $folder
    file mkdir $folder
    set settings [dict create SIGNOFF_HEADER [file join $cases $header] SIGNOFF_DIR $folder \
        SIGNOFF_CORNER tt SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27 SIGNOFF_SEED ""]
    if {$netlist ne ""} {
        dict set settings SIGNOFF_NETLIST [file join $cases $netlist]
    }
    dict for {name value} $settings {
        set env($name) $value
    }
    puts "probe: running checks/probe.tcl on [expr {$netlist eq "" ? "no netlist" : $netlist}] in $folder"
    set stderr [file join $folder stderr.txt]
    set status [catch {exec tclsh [file join $root checks probe.tcl] 2> $stderr} output]
    foreach name [concat [dict keys $settings] SIGNOFF_NETLIST] {
        unset -nocomplain env($name)
    }
    regsub {\nchild process exited abnormally$} $output "" output
    set message [string trim [grove::read_whole $stderr "probe_run: no file at $stderr"]]
    if {$message ne ""} {
        puts "probe: stderr '$message'"
    }
    return [dict create status $status output $output message $message folder $folder]
}

# Read the figures of a run that passed
proc probe_figures {case netlist} {
    set run [probe_run $case $netlist]
    if {[dict get $run status]} {
        error "probe_figures: the probe failed on $netlist with '[dict get $run message]'"
    }
    set found [figures [dict get $run output] {pm_deg ugf_mhz loop_gain_db}]
    dict for {name value} $found {
        puts "probe: $case gives $name = $value"
    }
    return $found
}

# Tell whether a run failed with a message
proc probe_fails {case netlist pattern {header header.spice}} {
    set run [probe_run $case $netlist $header]
    if {![dict get $run status]} {
        return "passed"
    }
    if {[string match $pattern [dict get $run message]]} {
        return "failed"
    }
    return "failed with '[dict get $run message]'"
}

# Work out the two-pole network by hand
# The stand-in's first stage gives gm1 R1 = 100 with its pole on R1 C1, and the second gm2 Ro = 48 into out.
# Cf of 25 fF against the bench's 100 fF at in feeds back beta = 0.2, and loads out in series with it by 20 fF beside the bench's 250 fF.
# Solve |T| = 1 as a quadratic in the square of the frequency.
proc hand_network {} {
    set pi [expr {acos(-1)}]
    set cf 25e-15
    set cdet 100e-15
    set cload 250e-15
    set beta [expr {$cf / ($cf + $cdet)}]
    set cout [expr {$cload + $cf * $cdet / ($cf + $cdet)}]
    set t0 [expr {1e-3 * 100e3 * 8e-3 * 6e3 * $beta}]
    set p1 [expr {1 / (2 * $pi * 100e3 * 24e-12)}]
    set p2 [expr {1 / (2 * $pi * 6e3 * $cout)}]
    set a [expr {$p1 ** 2}]
    set b [expr {$p2 ** 2}]
    set sum [expr {1 / $a + 1 / $b}]
    set square [expr {(-$sum + sqrt($sum ** 2 + 4 * ($t0 ** 2 - 1) / ($a * $b))) * $a * $b / 2}]
    set ugf [expr {sqrt($square)}]
    set margin [expr {180 - (atan($ugf / $p1) + atan($ugf / $p2)) * 180 / $pi}]
    set at_1k [expr {20 * log10($t0 / sqrt((1 + (1e3 / $p1) ** 2) * (1 + (1e3 / $p2) ** 2)))}]
    puts "probe: by hand T0 = [format %.1f $t0], poles at [format %.4g $p1] Hz and [format %.4g $p2] Hz"
    puts "probe: by hand pm_deg = [format %.3f $margin], ugf_mhz = [format %.4f [expr {$ugf / 1e6}]], loop_gain_db = [format %.4f $at_1k]"
    return [dict create pm_deg $margin ugf_mhz [expr {$ugf / 1e6}] loop_gain_db $at_1k]
}
set hand [hand_network]

# Compare a run's margin and crossing with the hand values
proc matches_hand {found} {
    global hand
    set margin [expr {abs([dict get $found pm_deg] - [dict get $hand pm_deg]) < 1}]
    set crossing [expr {abs([dict get $found ugf_mhz] / [dict get $hand ugf_mhz] - 1) < 0.02}]
    return [list $margin $crossing]
}

# Build the loop gains of a phase list at unit magnitude
proc unit_gains {phases} {
    global degrees
    set gains {}
    set frequency 10.0
    foreach phase $phases {
        lappend gains $frequency [list [expr {cos($phase / $degrees)}] [expr {sin($phase / $degrees)}]]
        set frequency [expr {$frequency * 10}]
    }
    return $gains
}

# Two-pole network with Mf at 1 TOhm
test two-pole-margin {the margin and crossing of the two-pole network match the hand values} -body {
    matches_hand [probe_figures two-pole-margin two_pole.spice]
} -result {1 1}
test two-pole-gain {loop_gain_db of the two-pole network matches the hand value at 1 kHz} -body {
    set found [probe_figures two-pole-gain two_pole.spice]
    expr {abs([dict get $found loop_gain_db] - [dict get $hand loop_gain_db]) < 0.01}
} -result 1
test two-pole-bode {loop.data holds a header and 451 points of 3 values} -body {
    set run [probe_run two-pole-bode two_pole.spice]
    set lines [split [string trim [grove::read_whole [file join [dict get $run folder] loop.data] "two-pole-bode: no loop.data"]] \n]
    list [dict get $run status] [lindex $lines 0] [llength $lines] [llength [lindex $lines end]]
} -result {0 {# frequency_hz magnitude_db phase_deg} 452 3}

# Mf of 1 GOhm, out of the loop
# With Mf moved to feedback beside Cf, so that it is in the loop, the network gives 71.6 dB at 1 kHz, 12 dB more than without.
test mf-out-of-loop {with Mf at 1 GOhm, loop_gain_db at 1 kHz is the hand value without Mf} -body {
    set found [probe_figures mf-out-of-loop mf_1g.spice]
    expr {abs([dict get $found loop_gain_db] - [dict get $hand loop_gain_db]) < 0.01}
} -result 1

# Flat network as extracted, with wiring capacitance and Mf's source on out
test flat-margin {the flat network matches the hand values} -body {
    matches_hand [probe_figures flat-margin flat.spice]
} -result {1 1}
test flat-found {the probe finds the flat Cf and Mf and moves the wiring capacitance} -body {
    set run [probe_run flat-found flat.spice]
    set cells [grove::read_whole [file join [dict get $run folder] probe_cells.spice] "flat-found: no probe_cells.spice"]
    list [dict get $run status] [regexp -line {^probe: Cf is xc1, Mf is xm1$} [dict get $run output]] \
        [regexp -line {^probe: moving the wiring capacitance c9 } [dict get $run output]] \
        [regexp -line {^xm1 in vfb feedback_dc vdd sky130_fd_pr__pfet_g5v0d10v5 l=4 w=0.42$} $cells] \
        [regexp -line {^c9 in feedback 5f$} $cells] [regexp -line {^xc1 feedback in } $cells]
} -result {0 1 1 1 1 1}

# Netlists that cannot be probed
test netlist-no-mf {a csa without Mf fails} -body {
    probe_fails netlist-no-mf no_mf.spice "probe: no Mf on out, *"
} -result failed
test netlist-no-cf {a csa without Cf fails} -body {
    probe_fails netlist-no-cf no_cf.spice "probe: no Cf on out, *"
} -result failed
test netlist-truncated {a csa cut off before its .ends fails} -body {
    probe_fails netlist-truncated truncated.spice "probe: .subckt csa on line 3 has no .ends"
} -result failed
test netlist-no-csa {a netlist without .subckt csa fails} -body {
    probe_fails netlist-no-csa no_csa.spice "probe: the netlist has no .subckt csa"
} -result failed
test netlist-missing {a missing netlist fails} -body {
    probe_fails netlist-missing nowhere.spice "probe: no netlist at *nowhere.spice"
} -result failed
test netlist-unset {a run without SIGNOFF_NETLIST fails} -body {
    probe_fails netlist-unset "" "probe: SIGNOFF_NETLIST is not set, *"
} -result failed

# Runs that ngspice cannot do
test ngspice-error {a csa with an undefined subcircuit fails with ngspice's error} -body {
    probe_fails ngspice-error undefined.spice "probe: ngspice failed on *unknown subckt*"
} -result failed
test ngspice-singular {a node without a DC path fails on the singular matrix} -body {
    probe_fails ngspice-singular floating.spice "probe: ngspice reported *singular matrix*" header_no_shunt.spice
} -result failed
test ngspice-silent {an empty ngspice output fails} -body {
    refused {probe::check_log [file join $cases empty.out]} "probe: ngspice printed nothing into *"
} -result refused

# Loops that feed back the wrong way
test loop-positive {a loop that feeds back positively fails} -body {
    probe_fails loop-positive positive.spice "probe: the loop gain has a phase of * degrees at 10 Hz, so the loop does not feed back negatively"
} -result failed
test loop-phase-past {a phase of 91 degrees at the low end fails} -body {
    refused {probe::bode [unit_gains {91 80}]} "probe: the loop gain has a phase of 91.0 degrees at 10 Hz, *"
} -result refused
test loop-phase-inside {a phase of 89 degrees at the low end passes} -body {
    format %.1f [lindex [probe::bode [unit_gains {89 80}]] 0 2]
} -result 89.0
test loop-phase-unwrapped {a phase past -180 degrees stays unwrapped} -body {
    lmap point [probe::bode [unit_gains {0 -170 -190 -370}]] {format %.1f [lindex $point 2]}
} -result {0.0 -170.0 -190.0 -370.0}

# Data files
test data-good {a data file of five points reads whole} -body {
    set data [probe::read_data [file join $cases good.data] $probe::voltages]
    list [llength [dict get $data frequency]] [lindex [dict get $data v(out)] 0]
} -result {5 {-9.98969430e-01 -2.47731742e-06}}
test data-garbled {a data file with a garbled number fails} -body {
    refused {probe::read_data [file join $cases garbled.data] $probe::voltages} "probe: value on line 4 of * '-9.98#69e-01' is not a number"
} -result refused
test data-short-line {a data file with a line short of a value fails} -body {
    refused {probe::read_data [file join $cases short_line.data] $probe::voltages} "probe: line 5 of * has not 5 values"
} -result refused
test data-columns {a data file with other columns fails} -body {
    refused {probe::read_data [file join $cases columns.data] $probe::voltages} "probe: * has the columns *, not 'frequency v(out) v(out) v(feedback) v(feedback)'"
} -result refused
test data-missing {a missing data file fails} -body {
    refused {probe::read_data [file join $cases nowhere.data] $probe::voltages} "probe: no data at *nowhere.data"
} -result refused

# Crossings of unity loop gain
test crossing-interpolated {a crossing between 6 dB and -6 dB lies halfway in log frequency} -body {
    lassign [probe::margin {{1e6 6 -100} {4e6 -6 -120}}] frequency margin
    list [format %.4g $frequency] [format %.2f $margin]
} -result {2e+06 70.00}
test crossing-never {a loop gain that peaks at -0.01 dB fails} -body {
    refused {probe::margin {{1e3 -0.01 0} {1e6 -20 -90}}} "probe: the loop gain never crosses 1, *"
} -result refused
test crossing-just {a loop gain that starts at 0.01 dB crosses} -body {
    lassign [probe::margin {{1e3 0.01 -90} {1e6 -20 -90}}] frequency margin
    list [expr {$frequency > 1e3 && $frequency < 1.1e3}] [format %.2f $margin]
} -result {1 90.00}
test crossing-least-first {of margins 40 then 70 degrees, 40 is reported at its crossing} -body {
    lassign [probe::margin {{1e5 10 -120} {1e6 -10 -160} {1e7 -10 -140} {1e8 10 -80}}] frequency margin
    list [format %.4g $frequency] [format %.2f $margin]
} -result {3.162e+05 40.00}
test crossing-least-second {of margins 70 then 40 degrees, 40 is reported at its crossing} -body {
    lassign [probe::margin {{1e5 10 -100} {1e6 -10 -120} {1e7 -10 -160} {1e8 10 -120}}] frequency margin
    list [format %.4g $frequency] [format %.2f $margin]
} -result {3.162e+07 40.00}

# Bode data and its plot
test bode-read {loop.data reads back to the printed margin} -body {
    set run [probe_run bode-read two_pole.spice]
    set found [figures [dict get $run output] pm_deg]
    lassign [probe::margin [probe::read_bode [file join [dict get $run folder] loop.data]]] frequency margin
    expr {abs($margin - [dict get $found pm_deg]) < 0.01}
} -result 1
test bode-garbled {a loop.data with a garbled phase fails} -body {
    refused {probe::read_bode [file join $cases garbled_run loop.data]} "probe: value on line 4 of * '-0.9x1' is not a number"
} -result refused
test plot-two-pole {the Bode plot of the two-pole network is written} -body {
    set run [probe_run plot-two-pole two_pole.spice]
    set png [file join [dict get $run folder] loop.png]
    loop_plot::plot [dict get $run folder] $png
    list [file exists $png] [file exists [file rootname $png].gp]
} -result {1 0}
test plot-garbled {a plot of a garbled loop.data fails} -body {
    refused {loop_plot::plot [file join $cases garbled_run] [file join $root build tests probe plot-garbled loop.png]} \
        "probe: value on line 4 of * is not a number"
} -result refused
test plot-gnuplot-silent {a gnuplot that writes no plot fails} -body {
    set run [probe_run plot-gnuplot-silent two_pole.spice]
    set search_path $env(PATH)
    set env(PATH) [file join $root tests cases gnuplot_silent]
    try {
        refused {loop_plot::plot [dict get $run folder] [file join [dict get $run folder] loop.png]} \
            "loop_plot: gnuplot wrote no *loop.png from *"
    } finally {
        set env(PATH) $search_path
    }
} -result refused

cleanupTests
