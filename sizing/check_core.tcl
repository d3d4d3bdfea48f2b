# Core check of the sized CSA

source [file join [file dirname [info script]] models.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches step.tcl]

namespace eval core {
    variable charges {1 10 25}
    variable start 100e-9
    variable pulse 1e-9
    variable edge 0.1e-9
    variable step 0.1e-9
    variable stop 3.2e-6
    variable fit {1e-6 3e-6}
    variable ramp 1.3
    variable ramp_time 100e-9
    variable strip 0.29
    variable detector 100e-15
    variable load 250e-15
    variable feedback 1e12
    variable integrator 1e-12
    variable integrator_leak 1e13
    variable deck_columns {process temp_c vdd_v passives vcp_v vcn_v}
    variable word_columns {corner process passives}
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable devices {m1 pfet m2 pfet m3 nfet m4 nfet}
}

# Refuse a word where a number belongs
proc core::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "check_core: $what '$value' is not a number"
    }
    return $value
}

# Refuse anything but a positive number
proc core::positive {value what} {
    number $value $what
    if {$value <= 0} {
        error "check_core: $what '$value' is not positive"
    }
    return $value
}

# Refuse anything but a positive whole number
proc core::count {value what} {
    if {![string is integer -strict $value] || $value <= 0} {
        error "check_core: $what '$value' is not a positive whole number"
    }
    return $value
}

# Read a whole file or fail naming it
proc core::read_text {path what} {
    return [grove::read_whole $path "check_core: cannot read the $what at $path"]
}

# Read the sizes file
# Load it in a child interpreter, so that its names stay apart from the check's.
proc core::read_sizes {path} {
    read_text $path sizes
    set child [interp create]
    try {
        if {[catch {$child eval [list source $path]} message]} {
            error "check_core: $path does not load: $message"
        }
        set sizes {}
        foreach name {unit_current reference_units m1 m2 m3 m4 cf} {
            if {![$child eval [list info exists csa::$name]]} {
                error "check_core: $path defines no csa::$name"
            }
            dict set sizes $name [$child eval [list set csa::$name]]
        }
    } finally {
        interp delete $child
    }

    # Check every size
    positive [dict get $sizes unit_current] "csa::unit_current in $path"
    count [dict get $sizes reference_units] "csa::reference_units in $path"
    foreach {name last} {m1 mult m2 mult m3 mult m4 units cf mult} {
        set device [dict get $sizes $name]
        if {[catch {dict size $device}]} {
            error "check_core: csa::$name in $path is not a dict"
        }
        foreach key [list W L fingers $last] {
            if {![dict exists $device $key]} {
                error "check_core: csa::$name in $path has no $key"
            }
        }
        positive [dict get $device W] "W of csa::$name in $path"
        positive [dict get $device L] "L of csa::$name in $path"
        count [dict get $device fingers] "fingers of csa::$name in $path"
        count [dict get $device $last] "$last of csa::$name in $path"
    }
    return $sizes
}

# Read the wiring file
proc core::read_wiring {path} {
    return [grove::read_wiring $path check_core]
}

# Read one corner's row of the predictions
proc core::read_predictions {path corner columns} {
    variable word_columns
    set lines [split [string trim [read_text $path predictions]] \n]
    set header [split [string trim [lindex $lines 0]] ,]
    foreach column [concat corner $columns] {
        if {$column ni $header} {
            error "check_core: $path has no column $column"
        }
    }

    # Find the corner's one row
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $header]} {
            error "check_core: line $number of $path has [llength $fields] fields, not [llength $header]"
        }
        set row {}
        foreach name $header value $fields {
            dict set row $name $value
        }
        if {[dict get $row corner] eq $corner} {
            lappend found $row
        }
    }
    if {[llength $found] == 0} {
        error "check_core: $path has no row for corner $corner"
    }
    if {[llength $found] > 1} {
        error "check_core: $path has [llength $found] rows for corner $corner"
    }

    # Keep the asked columns
    set result [dict create corner $corner]
    foreach column $columns {
        set value [dict get [lindex $found 0] $column]
        if {$column ni $word_columns} {
            number $value "$column of corner $corner in $path"
        }
        dict set result $column $value
    }
    return $result
}

# Read name = value lines
proc core::read_values {path names} {
    set text [read_text $path values]
    set values {}
    foreach name $names {
        set pattern "^[string map {( \\( ) \\) [ \\[ ] \\] . \\.} $name] = (\\S*)\\s*\$"
        set hits [regexp -all -inline -line -- $pattern $text]
        if {[llength $hits] == 0} {
            error "check_core: $path gives no $name"
        }
        if {[llength $hits] > 2} {
            error "check_core: $path gives $name more than once"
        }
        dict set values $name [number [lindex $hits 1] "$name in $path"]
    }
    return $values
}

# Measure one step
# Count the amplitude positive for a falling output, so that a step the wrong way gives a negative gain.
proc core::step {times values} {
    variable start
    variable fit
    set quiescent [step::value_at $times $values $start]
    set line [step::fit_line $times $values \
        [expr {$start + [lindex $fit 0]}] [expr {$start + [lindex $fit 1]}]]
    return [dict create quiescent $quiescent line $line \
        amplitude [expr {$quiescent - [step::line_at $line $start]}]]
}

# Time the settling from the charge
proc core::settle {times values line amplitude} {
    variable start
    set exit [step::band_exit $times $values $line $amplitude $start]
    if {$exit eq ""} {
        error "check_core: the output is still outside the band of [expr {abs($amplitude) * $step::band}] V at the end"
    }
    return [expr {$exit - $start}]
}

# Build the feedback copy's charge curve
# Keep only samples whose excursion grows, so that the flat parts before and after the ramp add no points.
proc core::charge_curve {waveform} {
    variable integrator
    set holds [dict get $waveform v(hold)]
    set ramps [dict get $waveform v(ramp)]
    set charges [dict get $waveform v(charge)]
    set origin [expr {[lindex $holds 0] - [lindex $ramps 0]}]
    set start [lindex $charges 0]
    set curve [list 0.0 0.0]
    set reach 0.0
    foreach hold $holds ramp $ramps charge $charges {
        set excursion [expr {$hold - $ramp - $origin}]
        if {$excursion > $reach} {
            lappend curve $excursion [expr {($charge - $start) * $integrator}]
            set reach $excursion
        }
    }
    if {[llength $curve] < 4} {
        error "check_core: the feedback copy's ramp gives no charge curve"
    }
    return $curve
}

# Read the charge curve at one excursion
proc core::charge_at {curve excursion} {
    set reach [lindex $curve end-1]
    if {$excursion < 0 || $excursion > $reach} {
        error "check_core: a step of $excursion V lies outside the charge curve, 0 V to $reach V"
    }
    foreach {v1 q1} [lrange $curve 0 end-2] {v2 q2} [lrange $curve 2 end] {
        if {$excursion <= $v2} {
            return [expr {$q1 + ($q2 - $q1) * ($excursion - $v1) / ($v2 - $v1)}]
        }
    }
}

# Work out the static error in percent
# Take the absolute deviation, so that a step too large fails like one too small.
proc core::static_error {curve amplitude charge} {
    set moved [charge_at $curve $amplitude]
    return [expr {100.0 * abs($moved - $charge) / $charge}]
}

# Format a deck value
proc core::value {number} {
    return [format %.8g $number]
}

# Write one device as a kit subcircuit
# Give nf as all fingers and w as their total width, because the kit bins by the finger width w/nf.
proc core::device {name model drain gate source body W L fingers} {
    variable strip
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    set parameters [list \
        w=[value [expr {$W * $fingers}]] l=[value $L] nf=$fingers \
        ad=[value [expr {$drains * $W * $strip}]] \
        as=[value [expr {$sources * $W * $strip}]] \
        pd=[value [expr {2 * $drains * ($W + $strip)}]] \
        ps=[value [expr {2 * $sources * ($W + $strip)}]] \
        nrd=[value [expr {$strip / ($W * $fingers)}]] \
        nrs=[value [expr {$strip / ($W * $fingers)}]]]
    return "x$name $drain $gate $source $body $model [join $parameters]"
}

# Write Cf as separate MIM units
proc core::capacitors {prefix top bottom cf} {
    variable mim
    set units [expr {[dict get $cf fingers] * [dict get $cf mult]}]
    set lines {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend lines "x$prefix$unit $top $bottom $mim w=[value [dict get $cf W]] l=[value [dict get $cf L]]"
    }
    return [join $lines \n]
}

# Name a device's operating-point quantity
proc core::quantity {name what} {
    variable devices
    variable pfet
    variable nfet
    set model [set [dict get $devices $name]]
    return "@m.x$name.m$model\[$what\]"
}

# Write the pulse vector of one charge in fC
proc core::pulse_vector {charge} {
    variable start
    variable pulse
    variable edge
    set current [expr {$charge * 1e-15 / $pulse}]
    return "\[ 0 [value $current] [value $start] [value $edge] [value $edge] [value [expr {$pulse - $edge}]] 1 \]"
}

# Write the deck of one corner
proc core::deck {sizes row wiring} {
    variable pfet
    variable nfet
    variable charges
    variable start
    variable step
    variable stop
    variable ramp
    variable ramp_time
    variable detector
    variable load
    variable feedback
    variable integrator
    variable integrator_leak
    variable devices
    dict with row {}
    set m1 [dict get $sizes m1]
    set m2 [dict get $sizes m2]
    set m3 [dict get $sizes m3]
    set m4 [dict get $sizes m4]
    set m4_fingers [expr {[dict get $m4 fingers] * [dict get $m4 units]}]
    set reference_fingers [expr {[dict get $m4 fingers] * [dict get $sizes reference_units]}]
    set reference_current [expr {[dict get $sizes unit_current] * [dict get $sizes reference_units] * 1e-6}]
    set lines [list "CSA core check at corner $corner" \
        [grove::model_cards $process $passives] \
        ".temp $temp_c" \
        ".option reltol=1e-4 abstol=1e-16 gmin=1e-15"]

    # Add supplies and bias
    lappend lines "vdd vdd 0 dc $vdd_v" "vcp vcp 0 dc $vcp_v" "vcn vcn 0 dc $vcn_v" \
        "ireference vdd bias dc [value $reference_current]"

    # Add core devices
    foreach {name model drain gate source body device} [list \
        m1 $pfet m1_drain in vdd vdd $m1 \
        m2 $pfet out vcp m1_drain vdd $m2 \
        m3 $nfet out vcn m4_drain 0 $m3] {
        lappend lines [device $name $model $drain $gate $source $body \
            [dict get $device W] [dict get $device L] \
            [expr {[dict get $device fingers] * [dict get $device mult]}]]
    }
    lappend lines [device m4 $nfet m4_drain bias 0 0 [dict get $m4 W] [dict get $m4 L] $m4_fingers] \
        [device reference $nfet bias bias 0 0 [dict get $m4 W] [dict get $m4 L] $reference_fingers]

    # Add feedback, detector, load and the extracted wiring
    lappend lines [capacitors cf in out [dict get $sizes cf]] \
        "cin_out_wiring in out [value [dict get $wiring in_out]]" \
        "rfeedback in out [value $feedback]" \
        "cdetector in 0 [value $detector]" \
        "cin_wiring in 0 [value [dict get $wiring in]]" \
        "cload out 0 [value $load]" \
        "cout_wiring out 0 [value [dict get $wiring out]]" \
        "cload_source_wiring m4_drain 0 [value [dict get $wiring load_source]]" \
        "icharge 0 in pulse[string map {\[ ( \] )} [pulse_vector 0]]"

    # Add the feedback copy with its wiring
    # Copy the in to out wiring too, because the static error compares the step with the charge that the whole feedback capacitance takes.
    lappend lines "vhold hold 0 dc 0" "vstart start 0 dc 0" \
        "vramp ramp start pwl(0 0 [value $start] 0 [value [expr {$start + $ramp_time}]] [value -$ramp])" \
        [capacitors copy hold ramp [dict get $sizes cf]] \
        "ccopy_wiring hold ramp [value [dict get $wiring in_out]]"

    # Integrate the hold current on a capacitor
    # Integrate in the simulator, because a trapezoid over the written samples loses half a step's charge at the ramp's corner. The resistor only gives the node a DC path.
    lappend lines "fcharge 0 charge vhold -1" "ccharge charge 0 [value $integrator]" \
        "rcharge charge 0 [value $integrator_leak]"

    # Save and print the operating point
    set saved {v(in) v(out) v(m1_drain) v(m4_drain) v(hold) v(ramp) v(charge)}
    set printed [lrange $saved 0 3]
    set quantities {}
    foreach name [dict keys $devices] {
        foreach what {id vds vdsat} {
            lappend quantities "let ${name}_$what = [quantity $name $what]"
            lappend printed ${name}_$what
        }
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "save [join $saved]" op \
        {*}$quantities "print [join $printed] > quiescent.txt" \
        {alter vhold dc = $&v(in)} {alter vstart dc = $&v(out)}

    # Run the charge steps
    foreach charge $charges {
        lappend lines "alter @icharge\[pulse\] = [pulse_vector $charge]" \
            "tran [value $step] [value $stop] 0 [value $step]" \
            "wrdata step_$charge.data v(out)"
        if {$charge == [lindex $charges 0]} {
            lappend lines "wrdata ramp.data v(hold) v(ramp) v(charge)"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Work out the figures from what ngspice wrote
proc core::figures {folder} {
    variable charges
    variable devices
    set names {v(in) v(out) v(m1_drain) v(m4_drain)}
    foreach name [dict keys $devices] {
        lappend names ${name}_id ${name}_vds ${name}_vdsat
    }
    set quiescent [read_values [file join $folder quiescent.txt] $names]
    set figures [dict create \
        quiescent_in_v [dict get $quiescent v(in)] \
        quiescent_out_v [dict get $quiescent v(out)] \
        m1_drain_v [dict get $quiescent v(m1_drain)] \
        m4_drain_v [dict get $quiescent v(m4_drain)] \
        id_m1_ua [expr {1e6 * abs([dict get $quiescent m1_id])}]]

    # Work out saturation margins
    # Take |VDS| less the model's |VDSAT|, a rough figure that still shows a device near the triode edge.
    foreach name [dict keys $devices] {
        dict set figures saturation_margin_${name}_v [expr {abs([dict get $quiescent ${name}_vds]) - abs([dict get $quiescent ${name}_vdsat])}]
    }

    # Read the charge curve
    set curve [charge_curve [step::read_waveform [file join $folder ramp.data] {v(hold) v(ramp) v(charge)}]]
    dict set figures cf_ff [expr {1e15 * [charge_at $curve 1.0]}]

    # Measure each step
    foreach charge $charges {
        set waveform [step::read_waveform [file join $folder step_$charge.data] {v(out)}]
        set times [dict get $waveform time]
        set values [dict get $waveform v(out)]
        set measured [step $times $values]
        set amplitude [dict get $measured amplitude]
        dict set figures amplitude_v_$charge $amplitude
        dict set figures gain_mv_fc_$charge [expr {1000.0 * $amplitude / $charge}]
        dict set figures static_error_pct_$charge [static_error $curve $amplitude [expr {$charge * 1e-15}]]
        if {$charge == [lindex $charges end]} {
            dict set figures settle_ns [expr {1e9 * [settle $times $values [dict get $measured line] $amplitude]}]
        }
    }
    return $figures
}

# Refuse a run whose log reports an error
proc core::check_log {path} {
    set text [read_text $path "ngspice log"]
    set errors [regexp -all -inline -line {^.*(?:Error|aborted|imestep too small|ingular matrix).*$} $text]
    if {[llength $errors]} {
        error "check_core: ngspice reported [join $errors { and }] in $path"
    }
    return $path
}

# Check one corner
proc core::check {corner sizes_path predictions_path wiring_path folder} {
    variable deck_columns
    set sizes [read_sizes $sizes_path]
    set row [read_predictions $predictions_path $corner $deck_columns]
    set wiring [read_wiring $wiring_path]
    puts "check_core: corner $corner, [dict get $row process] at [dict get $row temp_c] C and [dict get $row vdd_v] V, passives [dict get $row passives], vcp [dict get $row vcp_v] V, vcn [dict get $row vcn_v] V"
    puts "check_core: wiring from $wiring_path, [join [lmap {name value} $wiring {format "%s %.2f fF" $name [expr {$value * 1e15}]}] {, }]"
    flush stdout

    # Clear the last run
    file mkdir $folder
    foreach name [glob -nocomplain -directory $folder *.data quiescent.txt figures.txt ngspice.log] {
        file delete $name
    }
    set channel [open [file join $folder core.sp] w]
    puts $channel [deck $sizes $row $wiring]
    close $channel

    # Run ngspice
    puts "check_core: running ngspice in $folder"
    flush stdout
    set began [clock milliseconds]
    if {[catch {grove::ngspice $folder core.sp ngspice.log} message]} {
        error "check_core: $message"
    }
    check_log [file join $folder ngspice.log]
    puts "check_core: ngspice took [format %.1f [expr {([clock milliseconds] - $began) / 1000.0}]] s"

    # Write the figures whole or not at all
    set lines {}
    dict for {name value} [figures $folder] {
        lappend lines "$name = [format %.6g $value]"
        puts "check_core: $name = [format %.6g $value]"
    }
    grove::write_whole [file join $folder figures.txt] "[join $lines \n]\n"
    puts "check_core: wrote [file join $folder figures.txt]"
}

if {[info exists argv0] && [file tail $argv0] eq "check_core.tcl"} {
    if {$argc != 5} {
        puts stderr "usage: tclsh sizing/check_core.tcl CORNER SIZES PREDICTIONS WIRING FOLDER"
        exit 2
    }
    if {[catch {core::check {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
