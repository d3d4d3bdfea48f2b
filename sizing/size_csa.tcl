# CSA sizing from the gm/ID tables

source [file join [file dirname [info script]] models.tcl]

namespace eval sizing {
    # Design values of the plan, section gm/ID sizing
    variable charge 25e-15
    variable detector 100e-15
    variable load 250e-15
    variable feedback 25e-15
    variable swing 1.0
    variable current 10e-6
    variable settle_band 1e-3
    variable phase_margin 60.0

    # Mirror unit and reference, section CSA
    variable unit_current 0.1
    variable reference_units 5

    # Drawing of every sized device
    # Size every finger at the tables' 4 um, because the kit bins its models by the width of one finger.
    variable finger 4.0
    variable most_fingers 40

    # Bias points for the ideal cascode gates of the first check
    variable vdd 3.3
    variable m1_vds 0.4
    variable m4_vds 0.3

    # Give M3 an intrinsic gain of at least this much
    # A 1.2 V swing then moves M4's drain by under 2.5 mV. The first check showed that about a sixth of M4's drain movement reaches the gate of the load mirror, which recovers only in microseconds through the reference diode and leaves a tail on the output.
    variable m3_gain 500

    # Aim at this multiple of the loop gain that the static error needs
    # The first check found the schematic's loop gain three to four times below the tables' figure, because the tables give gds at 1 V and M1 and M2 run at about 0.3 V and 0.65 V.
    variable loop_aim 3

    # Let a mirror output differ from the reference by at most this share, for the VDS between them alone
    variable copy_error 0.005

    # Give M3 at least this gm/ID, so that its saturation voltage 2 ID/gm stays under 0.15 V
    variable m3_gm_id 13.3

    # Cf from two large units
    variable cf_units 2
    variable grid 0.005

    # Capacitances of the wiring file, in fF

    # Bias network, section CSA
    # A low-current stack sets the cascode reference, and a PMOS source follower drives vcp from it. Slewing pulls M1's drain down by about 0.3 V, which M2's gate capacitance couples into vcp. In flat decks of the same devices the stack alone recovered with a time constant near 115 ns, and the follower in about 60 ns.
    variable cascode_units 2
    variable follower_copies 3
    variable vcn_copies 1
    variable replica_units 1
    variable triode_width 0.42
    variable bias_temperature 27
    variable rf_cf_least 50e-6

    # Fix the stacks' lengths from flat decks of the same devices
    # The vcp top of two 0.42/20 um fingers puts M1's drain about 0.3 V below vdd. Two 0.42/20 um devices in series under a 0.42/8 um diode lift M4's drain to about 0.5 V, where its drain capacitance is small and the output swing no longer pulls the mirror's gate.
    variable vcp_top_length 20
    variable vcp_top_fingers 2
    variable vcn_diode_length 8
    variable vcn_bottom_length 20
    variable vcn_bottom_series 2

    # Level shift and follower in weak inversion, each with its body on its source
    variable shift_length 1
    variable shift_fingers 4

    # Bypass the three quiet nodes to vdd with PMOS gate capacitance of 4/8 um fingers
    # With 2 pF on vcn the 25 fC step at ff and -20 C settled in over 220 ns in flat decks of the same devices, because the output swing reached the mirror's gate through vcn and M4's drain.
    # Give vcn 66 fingers rather than 44, because the extraction adds 29 fF from M4's drain strips to the mirror's gate and 44 left the cold low-capacitor corners at 268 to 296 ns.
    variable bypass_length 8
    variable vcn_bypass_fingers 66
    variable reference_bypass_fingers 22

    # Replica of M1 at a fiftieth of its density, and the copies of Mf at 2 nA each
    variable replica_density_ratio 50
    variable feedback_copy_current 2e-3
    variable feedback_width 0.42
    variable feedback_length 4

    variable sizing_corners {tt_hot ss_hot ff_hot fs_hot}
    variable check_corners {tt {tt 27} tt_hot {tt 85} fs_hot {fs 85} ff_hot {ff 85} ss_hot {ss 85}}
    variable columns {L_um VGS_V ID_W_uA_um gm_ID_per_V gm_gds fT_MHz Cgg_WL_fF_um2}
    variable pi [expr {acos(-1)}]
}

# Say one step
proc sizing::say {text} {
    puts "sizing: $text"
    flush stdout
}

# Read one gm/ID table
# Refuse a table that is missing, has another header, or holds anything but numbers.
proc sizing::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "sizing: no gm/ID table at $path, run make tables"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "sizing: $path does not begin with the header [join $columns ,]"
    }
    set table {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [split $line ,]
        if {[llength $row] != [llength $columns]} {
            error "sizing: line $number of $path has [llength $row] fields, not [llength $columns]"
        }
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "sizing: line $number of $path holds '$value', not a number"
            }
        }
        dict lappend table [expr {double([lindex $row 0])}] [lrange $row 1 end]
    }
    if {[dict size $table] == 0} {
        error "sizing: $path holds no rows"
    }
    return $table
}

# Look a device up at one current density
# Interpolate on the logarithm of ID/W between the two rows around it, and refuse a density outside the sweep.
proc sizing::at {table length density} {
    if {![dict exists $table $length]} {
        error "sizing: the table has no L = $length um"
    }
    set below {}
    foreach row [dict get $table $length] {
        if {[lindex $row 1] >= $density} {
            if {$below eq ""} break
            set weight [expr {log($density / [lindex $below 1]) / log([lindex $row 1] / [lindex $below 1])}]
            set result {}
            foreach name {vgs density gm_id gm_gds ft cgg} low $below high $row {
                dict set result $name [expr {$low + $weight * ($high - $low)}]
            }
            return $result
        }
        set below $row
    }
    error "sizing: ID/W = [format %.4g $density] uA/um lies outside the sweep at L = $length um"
}

# Step 1 figures
proc sizing::slew_time {load feedback swing current} {
    return [expr {($load + $feedback) * $swing / $current}]
}

# Envelope settling factor of a two-pole loop
# The closed loop of a loop gain wu/(s (1 + s/p2)) with p2 = wu tan(PM) settles inside the band once its envelope has.
proc sizing::settle_factor {margin band} {
    variable pi
    set ratio [expr {tan($margin * $pi / 180)}]
    set damping [expr {0.5 * sqrt($ratio)}]
    if {$damping >= 1} {
        error "sizing: a phase margin of $margin degrees gives no overshoot envelope"
    }
    return [expr {log(1 / ($band * sqrt(1 - $damping ** 2))) / ($ratio / 2)}]
}

# Linear settling time of a two-pole loop
# Step the closed-loop response and find the last time it leaves the band.
proc sizing::linear_settling {unity pole band} {
    set natural [expr {sqrt($unity * $pole)}]
    set damping [expr {$pole / (2 * $natural)}]
    set span [expr {60.0 / $unity}]
    set steps 20000
    set last 0.0
    for {set step 1} {$step <= $steps} {incr step} {
        set time [expr {$span * $step / $steps}]
        if {abs($damping - 1) < 1e-6} {
            set error [expr {exp(-$natural * $time) * (1 + $natural * $time)}]
        } elseif {$damping < 1} {
            set damped [expr {$natural * sqrt(1 - $damping ** 2)}]
            set error [expr {exp(-$damping * $natural * $time) * (cos($damped * $time) \
                + $damping / sqrt(1 - $damping ** 2) * sin($damped * $time))}]
        } else {
            set root [expr {sqrt($damping ** 2 - 1)}]
            set slow [expr {$natural * ($damping - $root)}]
            set fast [expr {$natural * ($damping + $root)}]
            set error [expr {($fast * exp(-$slow * $time) - $slow * exp(-$fast * $time)) / ($fast - $slow)}]
        }
        if {abs($error) > $band} {
            set last $time
        }
    }
    if {$last >= $span * ($steps - 1) / $steps} {
        error "sizing: the loop has not settled within [format %.3g $span] s"
    }
    return $last
}

# Read the wiring of the extracted layout
proc sizing::read_wiring {path} {
    return [grove::read_wiring $path sizing]
}

# Feedback factor and total load of the loop
proc sizing::loop_terms {detector load feedback gate} {
    set beta [expr {$feedback / ($detector + $feedback + $gate)}]
    set total [expr {$load + $feedback * ($detector + $gate) / ($feedback + $detector + $gate)}]
    return [list $beta $total]
}

# Step 2 minimum transconductance
proc sizing::minimum_gm {unity_hz detector load feedback gate} {
    variable pi
    lassign [loop_terms $detector $load $feedback $gate] beta total
    return [expr {2 * $pi * $unity_hz * $total / $beta}]
}

# Read the MIM model terms of the kit's capacitor corners
proc sizing::mim_corners {{library ""}} {
    if {$library eq ""} {
        set library [grove::model_library]
    }
    set corners {}
    foreach corner {low nom high} {
        set path [file join [file dirname $library] continuous parameters_cap_$corner.spice]
        if {![file readable $path]} {
            error "sizing: no capacitor corner file at $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set terms {}
        foreach term {ca dw} {
            set pattern "sw_cap_mim_$term\\s*=\\s*\\{(\\S+?)\\+corner_factor\\*(\\S+?)\\}"
            if {![regexp $pattern $text -> base shift]} {
                error "sizing: cannot read sw_cap_mim_$term in $path"
            }
            lappend terms [expr {$base + $shift}]
        }
        dict set corners $corner $terms
    }
    return $corners
}

# Capacitance of square MIM units
proc sizing::mim_value {terms plate units wiring} {
    lassign $terms area edge
    set side [expr {$plate + $edge * 1e6}]
    return [expr {$units * $area * $side * $side + $wiring}]
}

# Step 5 centring of Cf
# Pick the plate on the grid whose worst ratio to the window's near edge is largest, over all corners in any order.
proc sizing::cf_centre {corners units wiring smallest largest grid} {
    if {$smallest <= 0 || $largest <= $smallest} {
        error "sizing: the window of Cf runs from $smallest to $largest"
    }
    set best {}
    set best_margin -1.0
    for {set step [expr {int(round(1.0 / $grid))}]} {$step <= int(round(10.0 / $grid))} {incr step} {
        set plate [expr {$step * $grid}]
        set values {}
        foreach terms $corners {
            lappend values [mim_value $terms $plate $units $wiring]
        }
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set margin [expr {min($low / $smallest, $largest / $high)}]
        if {$margin > $best_margin} {
            set best_margin $margin
            set best [list [format %.3f $plate] $low $high $margin]
        }
    }
    if {$best_margin < 1} {
        lassign $best plate low high
        error "sizing: no plate fits Cf into [format %.2f [expr {$smallest * 1e15}]] to\
            [format %.2f [expr {$largest * 1e15}]] fF, the best spreads\
            [format %.2f [expr {$low * 1e15}]] to [format %.2f [expr {$high * 1e15}]] fF"
    }
    return $best
}

# Read the binding limits of the specification
proc sizing::limits {path} {
    if {![file readable $path]} {
        error "sizing: no specification at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [split [regsub -all {\[\[spec\]\]} $text \x01] \x01] 1 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} continue
        foreach bound {min max} {
            if {[regexp -line "^$bound\\s*=\\s*(\\S+)" $block -> value]} {
                dict set found $name $bound $value
            }
        }
    }
    foreach {name bound} {settling max static_error max charge_gain min charge_gain max} {
        if {![dict exists $found $name $bound]} {
            error "sizing: the specification has no $bound of $name"
        }
    }
    return $found
}

# Round a finger count up to an even one
proc sizing::even {count} {
    set count [expr {int(ceil($count))}]
    return [expr {$count + $count % 2}]
}

# Operating point of M1 with a given finger count
# Take input_load and output_load as the capacitance to ground on in and on out, beside M1's gate and Cf.
proc sizing::input_point {table length fingers feedback input_load output_load} {
    variable current
    variable finger
    set width [expr {$fingers * $finger}]
    set point [at $table $length [expr {$current * 1e6 / $width}]]
    set gate [expr {[dict get $point cgg] * $width * $length * 1e-15}]
    set gm [expr {[dict get $point gm_id] * $current}]
    lassign [loop_terms $input_load $output_load $feedback $gate] beta total
    dict set point gm $gm
    dict set point gate $gate
    dict set point beta $beta
    dict set point total $total
    dict set point unity [expr {$gm * $beta / $total}]
    return $point
}

# Step 3 choice of M2
# Take the shortest length from M1's up whose upper side gives twice the aimed loop gain, with its pole above M1's worst f_u times tan(PM), at every hot corner. Skip a length whose sweep does not reach M1's density.
proc sizing::cascode_length {tables_of lengths m1_length m1_fingers feedback input_load output_load gain_target unity} {
    variable current
    variable finger
    variable sizing_corners
    variable phase_margin
    variable pi
    set density [expr {$current * 1e6 / ($m1_fingers * $finger)}]
    set pole_needed [expr {$unity * tan($phase_margin * $pi / 180)}]
    foreach length $lengths {
        if {$length < $m1_length} continue
        set fits 1
        foreach corner $sizing_corners {
            set pfet [dict get $tables_of $corner pfet]
            set m1 [input_point $pfet $m1_length $m1_fingers $feedback $input_load $output_load]
            if {[catch {at $pfet $length $density} m2]} {
                set fits 0
                break
            }
            set up [expr {[dict get $m1 gm_gds] * [dict get $m2 gm_gds] / [dict get $m1 gm]}]
            set pole [expr {2 * $pi * [dict get $m2 ft] * 1e6}]
            if {[dict get $m1 beta] * [dict get $m1 gm] * $up < 2 * $gain_target || $pole < $pole_needed} {
                set fits 0
            }
        }
        if {$fits} {
            return $length
        }
    }
    return ""
}

# Predict the loop at one corner
# Take the second pole at M2's fT, and time the settling as slewing through the charge's step followed by the two-pole response.
# Leave the capacitance on M4's drain out of the loop. M4's gate is held, so M3's source carries no signal and adds only about C/(gm3 ro3), under 1 fF, to out rather than a pole gm3/C. In the core check at tt, ten times the extracted wiring there slowed the step by 3 ns.
proc sizing::predict {pfet m1_length m1_fingers m2_length feedback input_load output_load} {
    variable charge
    variable current
    variable finger
    variable settle_band
    variable pi
    set m1 [input_point $pfet $m1_length $m1_fingers $feedback $input_load $output_load]
    set m2 [at $pfet $m2_length [expr {$current * 1e6 / ($m1_fingers * $finger)}]]
    set unity [dict get $m1 unity]
    set pole [expr {2 * $pi * [dict get $m2 ft] * 1e6}]
    set step [expr {$charge / $feedback}]
    set settle [expr {[slew_time $output_load $feedback $step $current] + [linear_settling $unity $pole $settle_band]}]
    return [dict create m1 $m1 m2 $m2 unity $unity pole $pole \
        margin [expr {90 - atan($unity / $pole) * 180 / $pi}] settle $settle]
}

# Look a device up at one gate voltage
# Interpolate the logarithm of ID/W between the two rows around it, and refuse a voltage outside the sweep.
proc sizing::density_at {table length vgs} {
    if {![dict exists $table $length]} {
        error "sizing: the table has no L = $length um"
    }
    set below {}
    foreach row [dict get $table $length] {
        if {[lindex $row 0] >= $vgs} {
            if {$below eq ""} break
            set weight [expr {($vgs - [lindex $below 0]) / ([lindex $row 0] - [lindex $below 0])}]
            return [expr {exp(log([lindex $below 1]) + $weight * (log([lindex $row 1]) - log([lindex $below 1])))}]
        }
        set below $row
    }
    error "sizing: VGS = [format %.4g $vgs] V lies outside the sweep at L = $length um"
}

# Slope factor from the largest gm/ID of one length
proc sizing::slope_factor {table length temperature} {
    set best 0.0
    foreach row [dict get $table $length] {
        set best [expr {max($best, [lindex $row 2])}]
    }
    return [expr {1.0 / ([thermal_voltage $temperature] * $best)}]
}

proc sizing::thermal_voltage {temperature} {
    return [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
}

# Current of a device in triode, uA
# Take the reverse current as the saturated current at VGS less n times VDS, as in a charge-based model.
proc sizing::triode_current {table length width vgs vds temperature} {
    set slope [slope_factor $table $length $temperature]
    set forward [density_at $table $length $vgs]
    set reverse_gate [expr {$vgs - $slope * $vds}]
    set reverse 0.0
    if {$reverse_gate > [lindex [dict get $table $length] 1 0]} {
        set reverse [density_at $table $length $reverse_gate]
    }
    return [expr {$width * ($forward - $reverse)}]
}

# Drop of a triode device whose gate sits one diode voltage above its drain
# Bisect the drop at which the device carries the stack's current.
proc sizing::stack_drop {table length width diode current temperature} {
    set low 0.0
    set high [expr {3.3 - $diode}]
    if {[triode_current $table $length $width [expr {$high + $diode}] $high $temperature] < $current} {
        error "sizing: a [format %g/%g $width $length] um triode device cannot carry $current uA under a diode of [format %.3f $diode] V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[triode_current $table $length $width [expr {$middle + $diode}] $middle $temperature] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Gate voltage of a device whose body sits vsb behind its source
# Interpolate the threshold shift linearly between the tables at 0 V and at 1 V.
proc sizing::body_gate {table body length density vsb} {
    set plain [dict get [at $table $length $density] vgs]
    set shifted [dict get [at $body $length $density] vgs]
    return [expr {$plain + ($shifted - $plain) * $vsb}]
}

# Density that gives one gate voltage with the body vsb behind the source
proc sizing::body_density {table body length vgs vsb} {
    set rows [dict get $table $length]
    set low [expr {log([lindex $rows 1 1])}]
    set high [expr {log([lindex $rows end 1])}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[body_gate $table $body $length [expr {exp($middle)}] $vsb] < $vgs} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2)}]
}

# Saturation margin from gm/ID
proc sizing::margin {vds point} {
    return [expr {$vds - 2.0 / [dict get $point gm_id]}]
}

# Size the bias network and predict its operating point at tt
proc sizing::bias_network {pfet nfet pfet_body m1_length m1_fingers m2_length m3_length m3_fingers m4_length} {
    variable vdd
    variable current
    variable finger
    variable unit_current
    variable reference_units
    variable cascode_units
    variable follower_copies
    variable vcn_copies
    variable replica_units
    variable triode_width
    variable bias_temperature
    variable feedback
    variable rf_cf_least
    variable vcp_top_length
    variable vcp_top_fingers
    variable vcn_diode_length
    variable vcn_bottom_length
    variable vcn_bottom_series
    variable shift_length
    variable shift_fingers
    variable replica_density_ratio
    variable feedback_copy_current
    variable feedback_width
    variable feedback_length

    set stack [expr {$cascode_units * $unit_current}]
    set replica [expr {$replica_units * $unit_current}]
    set m1_density [expr {$current * 1e6 / ($m1_fingers * $finger)}]
    set m3_density [expr {$current * 1e6 / ($m3_fingers * $finger)}]
    set unit_density [expr {$unit_current / $finger}]

    # Core devices
    set m1 [at $pfet $m1_length $m1_density]
    set m2 [at $pfet $m2_length $m1_density]
    set m3 [at $nfet $m3_length $m3_density]
    set m4 [at $nfet $m4_length $unit_density]
    set in [expr {$vdd - [dict get $m1 vgs]}]

    # Copy of M2 at M2's current per square
    set square [expr {$current * 1e6 * $m2_length / ($m1_fingers * $finger)}]
    set diode_length [expr {double($finger * $square / $stack)}]
    set top_diode [at $pfet $diode_length [expr {$stack / $finger}]]

    # vcp reference stack and follower
    set top_length [expr {double($vcp_top_length)}]
    set top_drop [stack_drop $pfet $top_length [expr {$triode_width * $vcp_top_fingers}] [dict get $top_diode vgs] $stack $bias_temperature]
    set y [expr {$vdd - $top_drop}]
    set reference [expr {$y - [dict get $top_diode vgs]}]
    set shift [at $pfet [expr {double($shift_length)}] [expr {$stack / ($shift_fingers * $finger)}]]
    set shift_level [expr {$reference - [dict get $shift vgs]}]
    set vcp $reference
    set a [expr {$vcp + [dict get $m2 vgs]}]
    say [format "step 6: vcp reference of %g uA, a %g/%g um top of %d fingers over one %g/%g um finger, reference %.3f V, M1 drain %.3f V" \
        $stack $triode_width $top_length $vcp_top_fingers $finger $diode_length $reference $a]
    say [format "step 6: follower of %d copies at %g uA, vcp %.3f V, level shift %.3f V" \
        $follower_copies [expr {$follower_copies * $stack}] $vcp $shift_level]

    # vcn stack, a diode over triode devices in series
    set vcn_current [expr {$vcn_copies * $stack}]
    set vcn_diode [at $nfet [expr {double($vcn_diode_length)}] [expr {$vcn_current / $triode_width}]]
    set bottom_drop [stack_drop $nfet [expr {double($vcn_bottom_length)}] [expr {$triode_width / $vcn_bottom_series}] \
        [dict get $vcn_diode vgs] $vcn_current $bias_temperature]
    set vcn [expr {$bottom_drop + [dict get $vcn_diode vgs]}]
    set ns [expr {$vcn - [dict get $m3 vgs]}]
    say [format "step 6: vcn stack of %g uA, one %g/%g um diode over %d %g/%g um devices in series, M4 drain %.3f V, vcn %.3f V" \
        $vcn_current $triode_width $vcn_diode_length $vcn_bottom_series $triode_width $vcn_bottom_length $ns $vcn]

    # Replica for vfb
    # The copy of M1 at a fiftieth of its density sits a little above in, and Mf's copy of many units below it sets vfb.
    set replica_fingers [expr {int(round($replica * $replica_density_ratio * $m1_fingers / ($current * 1e6)))}]
    set feedback_copies [expr {int(round($replica / $feedback_copy_current))}]
    set copy [at $pfet $m1_length [expr {$replica / ($replica_fingers * $finger)}]]
    set r [expr {$vdd - [dict get $copy vgs]}]
    set offset [expr {$r - $in}]

    # Take each device's threshold shift at its own source voltage, because both bodies sit on vdd
    set feedback_length [expr {double($feedback_length)}]
    set copy_density [expr {$replica / ($feedback_copies * $feedback_width)}]
    set feedback_copy [at $pfet $feedback_length $copy_density]
    set copy_gate [body_gate $pfet $pfet_body $feedback_length $copy_density [expr {$vdd - $r}]]
    set vfb [expr {$r - $copy_gate}]
    set feedback_density [body_density $pfet $pfet_body $feedback_length [expr {$copy_gate - $offset}] [expr {$vdd - $in}]]
    set saturation [expr {$feedback_width * $feedback_density * 1e-6}]
    set rf [expr {[thermal_voltage $bias_temperature] / $saturation}]
    say [format "step 6: replica %g uA in %d fingers and %d copies of Mf, offset %.3f V, vfb %.3f V, Mf saturation current %.3g pA, Rf %.2f GOhm, Rf Cf %.0f us" \
        $replica $replica_fingers $feedback_copies $offset $vfb [expr {$saturation * 1e12}] [expr {$rf * 1e-9}] [expr {$rf * $feedback * 1e6}]]
    if {$rf * $feedback < $rf_cf_least} {
        error "sizing: Rf Cf of [format %.1f [expr {$rf * $feedback * 1e6}]] us is below [format %.0f [expr {$rf_cf_least * 1e6}]] us"
    }

    # Supply current
    set total [expr {$reference_units * $unit_current + $current * 1e6 + (1 + $follower_copies + $vcn_copies) * $stack + $replica}]
    say [format "step 6: supply current %.2f uA" $total]

    # Predicted levels and margins
    set mirror_reference [at $nfet $m4_length $unit_density]
    set levels [dict create in $in out $in input_drain $a vcp $vcp vcp_reference $reference shift $shift_level \
        vcn $vcn load_source $ns replica $r vfb $vfb]
    set margins [dict create \
        m1 [margin [expr {$vdd - $a}] $m1] \
        m2 [margin [expr {$a - $in}] $m2] \
        m3 [margin [expr {$in - $ns}] $m3] \
        m4 [margin $ns $m4] \
        reference [margin [dict get $mirror_reference vgs] $mirror_reference] \
        cascode_sink [margin $shift_level $m4] \
        replica_sink [margin $vfb $m4] \
        vcp_diode [margin [dict get $top_diode vgs] $top_diode] \
        level_shift [margin [dict get $shift vgs] $shift] \
        follower_cascode [margin [expr {$y - $vcp}] $top_diode] \
        follower [margin $vcp $shift] \
        vcn_copy_diode [margin [expr {$y - $vcn}] $top_diode] \
        vcn_diode [margin [dict get $vcn_diode vgs] $vcn_diode] \
        replica_input [margin [dict get $copy vgs] $copy] \
        replica_feedback [margin [dict get $feedback_copy vgs] $feedback_copy]]
    dict for {device value} $margins {
        say [format "step 6: margin of %-16s %.3f V" $device $value]
    }
    return [dict create diode_length $diode_length replica_fingers $replica_fingers feedback_copies $feedback_copies \
        levels $levels margins $margins rf_gohm [expr {$rf * 1e-9}] idd_ua $total]
}

# Size the core
proc sizing::size {tables output predictions specification wiring_path} {
    variable detector
    variable load
    variable feedback
    variable swing
    variable current
    variable settle_band
    variable phase_margin
    variable unit_current
    variable reference_units
    variable finger
    variable most_fingers
    variable vdd
    variable m1_vds
    variable m4_vds
    variable m3_gm_id
    variable m3_gain
    variable loop_aim
    variable copy_error
    variable cf_units
    variable grid
    variable sizing_corners
    variable check_corners
    variable pi
    variable cascode_units
    variable replica_units
    variable follower_copies
    variable vcn_copies
    variable triode_width
    variable vcp_top_length
    variable vcp_top_fingers
    variable vcn_diode_length
    variable vcn_bottom_length
    variable shift_length
    variable shift_fingers
    variable bypass_length
    variable vcn_bypass_fingers
    variable reference_bypass_fingers
    variable feedback_width
    variable feedback_length

    # Read limits and tables
    set limits [limits $specification]
    set settle_limit [expr {[dict get $limits settling max] * 1e-9}]
    set error_limit [expr {[dict get $limits static_error max] / 100.0}]
    set gain_low [dict get $limits charge_gain min]
    set gain_high [dict get $limits charge_gain max]
    set tables_of {}
    foreach corner [dict keys $check_corners] {
        foreach device {pfet nfet} {
            dict set tables_of $corner $device \
                [read_table [file join $tables ${device}_g5v0d10v5_$corner.csv]]
        }
    }
    set lengths [lsort -real [dict keys [dict get $tables_of tt pfet]]]
    say "read [dict size $tables_of] corners of tables from $tables, L = [join [lmap length $lengths {format %g $length}] {, }] um"

    # Read the extracted wiring
    # The in to out wiring joins Cf, and the wiring of in and out joins the detector and the load.
    set wiring [read_wiring $wiring_path]
    set cf_wiring [dict get $wiring in_out]
    set input_load [expr {$detector + [dict get $wiring in]}]
    set output_load [expr {$load + [dict get $wiring out]}]
    say [format "read the wiring from %s: %.2f fF from in to out, %.2f fF on in, %.2f fF on out and %.2f fF on M4's drain" \
        $wiring_path [expr {$cf_wiring * 1e15}] [expr {[dict get $wiring in] * 1e15}] \
        [expr {[dict get $wiring out] * 1e15}] [expr {[dict get $wiring load_source] * 1e15}]]
    say [format "the loop sees %.2f fF on in and %.2f fF on out" [expr {$input_load * 1e15}] [expr {$output_load * 1e15}]]

    # Step 1 split the settling time
    set slewing [slew_time $output_load $feedback $swing $current]
    set linear [expr {$settle_limit - $slewing}]
    if {$linear <= 0} {
        error "sizing: slewing alone takes [format %.1f [expr {$slewing * 1e9}]] ns of the [format %.0f [expr {$settle_limit * 1e9}]] ns"
    }
    set factor [settle_factor $phase_margin $settle_band]
    set unity_envelope [expr {$factor / $linear}]
    set single [expr {log(1 / $settle_band) / (2 * $pi * $settle_limit)}]
    say "step 1: slewing [format %.3g $swing] V at [format %.3g [expr {$current * 1e6}]] uA into [format %.1f [expr {($output_load + $feedback) * 1e15}]] fF takes [format %.1f [expr {$slewing * 1e9}]] ns, which leaves [format %.1f [expr {$linear * 1e9}]] ns for linear settling"
    say "step 1: the envelope at a [format %.0f $phase_margin] degree margin needs [format %.2f $factor] / wu, so f_u = [format %.2f [expr {$unity_envelope / (2 * $pi) * 1e-6}]] MHz (single pole over the whole time [format %.2f [expr {$single * 1e-6}]] MHz)"
    say "step 1: step 2 judges each M1 by the two-pole settling at its own predicted margin rather than by this envelope"

    # Step 5 first, because the loop needs Cf at its low corner
    set mim [mim_corners]
    set centred [cf_centre [dict values $mim] $cf_units $cf_wiring [expr {1e-12 / $gain_high}] [expr {1e-12 / $gain_low}] $grid]
    lassign $centred plate cf_low cf_high
    set cf_nominal [mim_value [dict get $mim nom] $plate $cf_units $cf_wiring]
    say "step 5: Cf of $cf_units units of $plate um with [format %.2f [expr {$cf_wiring * 1e15}]] fF of wiring: [format %.2f [expr {$cf_low * 1e15}]] fF low, [format %.2f [expr {$cf_nominal * 1e15}]] fF nominal, [format %.2f [expr {$cf_high * 1e15}]] fF high"
    say "step 5: charge gain [format %.2f [expr {1e-12 / $cf_high}]] to [format %.2f [expr {1e-12 / $cf_low}]] mV/fC in a window of $gain_low to $gain_high, [format %.2f [expr {($cf_low * $gain_high / 1e-12 - 1) * 100}]] % from the top edge and [format %.2f [expr {(1e-12 / ($cf_high * $gain_low) - 1) * 100}]] % from the bottom"

    # Step 2 minimum gm and the choice of M1
    set gm_design [minimum_gm [expr {$unity_envelope / (2 * $pi)}] $input_load $output_load $feedback [expr {0.1 * ($feedback + $input_load)}]]
    say "step 2: with Cf = [format %.0f [expr {$feedback * 1e15}]] fF and Cgs = 0.1 (Cf + Cin) the envelope's f_u needs gm of at least [format %.1f [expr {$gm_design * 1e6}]] uS"
    set cf_worst [mim_value [dict get $mim low] $plate $cf_units $cf_wiring]
    set gain_needed [expr {1 / $error_limit - 1}]
    set gain_target [expr {$loop_aim * $gain_needed}]
    set candidates {}
    foreach length $lengths {
        set length_best {}
        for {set fingers 2} {$fingers <= $most_fingers} {incr fingers 2} {
            set worst {}
            foreach corner $sizing_corners {
                if {[catch {input_point [dict get $tables_of $corner pfet] $length $fingers $cf_worst $input_load $output_load} point]} {
                    set worst {}
                    break
                }
                if {$worst eq "" || [dict get $point unity] < [dict get $worst unity]} {
                    set worst $point
                    dict set worst corner $corner
                }
            }
            if {$worst eq ""} continue
            dict set worst fingers $fingers
            dict set worst length $length
            lappend candidates [list [dict get $worst unity] $worst]
            if {$length_best eq "" || [dict get $worst unity] > [dict get $length_best unity]} {
                set length_best $worst
            }
        }
        if {$length_best eq ""} continue
        say [format "step 2: M1 at L = %g um: best %d fingers, gm %.1f uS, Cgg %.1f fF, beta %.3f, f_u %.2f MHz at %s" \
            $length [dict get $length_best fingers] [expr {[dict get $length_best gm] * 1e6}] \
            [expr {[dict get $length_best gate] * 1e15}] [dict get $length_best beta] \
            [expr {[dict get $length_best unity] / (2 * $pi) * 1e-6}] [dict get $length_best corner]]
    }
    if {[llength $candidates] == 0} {
        error "sizing: no M1 of 2 to $most_fingers fingers lies inside the tables' sweep at [format %.3g [expr {$current * 1e6}]] uA"
    }

    # Judge the candidates by their predicted settling
    # Try them from the largest worst-corner f_u down, each with the M2 that step 3 would give it, and keep the first that settles in time at every hot corner. Stop a candidate's corners at its first miss, because a failed sizing judges every candidate.
    set best {}
    set first_miss {}
    foreach pair [lsort -real -decreasing -index 0 $candidates] {
        set candidate [lindex $pair 1]
        set length [dict get $candidate length]
        set fingers [dict get $candidate fingers]
        set unity [dict get $candidate unity]
        set m2_length [cascode_length $tables_of $lengths $length $fingers $cf_worst $input_load $output_load $gain_target $unity]
        if {$m2_length eq ""} continue
        set slowest {}
        foreach corner $sizing_corners {
            set prediction [predict [dict get $tables_of $corner pfet] $length $fingers $m2_length $cf_worst $input_load $output_load]
            dict set prediction corner $corner
            if {$slowest eq "" || [dict get $prediction settle] > [dict get $slowest settle]} {
                set slowest $prediction
            }
            if {[dict get $prediction settle] > $settle_limit} break
        }
        if {[dict get $slowest settle] <= $settle_limit} {
            set best $candidate
            dict set best m2_length $m2_length
            dict set best slowest $slowest
            break
        }
        if {$first_miss eq ""} {
            set first_miss [dict merge $candidate [dict create m2_length $m2_length slowest $slowest]]
            say [format "step 2: %d fingers of %g/%g um would settle in %.1f ns at %s with a margin of %.1f degrees, over the %.0f ns" \
                $fingers $finger $length [expr {[dict get $slowest settle] * 1e9}] [dict get $slowest corner] \
                [dict get $slowest margin] [expr {$settle_limit * 1e9}]]
        }
    }
    if {$best eq "" && $first_miss eq ""} {
        error "sizing: no cascode length gives M2 its half of a loop gain of [format %.0f $gain_target] with its pole above f_u tan([format %.0f $phase_margin] degrees) for any M1"
    }
    if {$best eq ""} {
        set slowest [dict get $first_miss slowest]
        error [format "sizing: no M1 settles within %.0f ns at %.3g uA, the one of largest f_u, %d fingers of %g/%g um, settles in %.1f ns at %s" \
            [expr {$settle_limit * 1e9}] [expr {$current * 1e6}] [dict get $first_miss fingers] $finger \
            [dict get $first_miss length] [expr {[dict get $slowest settle] * 1e9}] [dict get $slowest corner]]
    }
    set m1_length [dict get $best length]
    set m1_fingers [dict get $best fingers]
    set best_unity [dict get $best unity]
    set slowest [dict get $best slowest]
    say [format "step 2: M1 is %d fingers of %g/%g um, f_u %.2f MHz at its worst corner, settling in %.1f ns at %s with a margin of %.1f degrees" \
        $m1_fingers $finger $m1_length [expr {$best_unity / (2 * $pi) * 1e-6}] [expr {[dict get $slowest settle] * 1e9}] \
        [dict get $slowest corner] [dict get $slowest margin]]

    # Step 3 loop gain from M2 and the load
    say "step 3: a static error of [format %.2g [expr {$error_limit * 100}]] % needs a loop gain of [format %.0f $gain_needed], and the sizing aims at [format %.0f $gain_target]"
    set pole_needed [expr {$best_unity * tan($phase_margin * $pi / 180)}]
    set m2_length [dict get $best m2_length]
    say "step 3: M2 is $m1_fingers fingers of [format %g/%g $finger $m2_length] um, the shortest that gives the upper side half of the loop gain with its pole above [format %.1f [expr {$pole_needed / (2 * $pi) * 1e-6}]] MHz"

    # Choose the load M4 and its cascode M3
    set load_units [expr {int(round($current * 1e6 / $unit_current))}]
    set unit_density [expr {$unit_current / $finger}]
    set load_choice {}
    foreach m4_length $lengths {

        # Skip units that copy the reference badly
        # The diode sits at VGS and M4 at the bias point's VDS, so the unit's own gain sets the copying error.
        set copies 1
        foreach corner $sizing_corners {
            set m4 [at [dict get $tables_of $corner nfet] $m4_length $unit_density]
            set copied [expr {([dict get $m4 vgs] - $m4_vds) * [dict get $m4 gm_id] / [dict get $m4 gm_gds]}]
            if {$copied > $copy_error} {
                set copies 0
            }
        }
        if {!$copies} continue

        foreach m3_length $lengths {
            set m3_fingers {}
            for {set fingers 1} {$fingers <= $most_fingers} {incr fingers} {
                set strong 1
                foreach corner $sizing_corners {
                    set m3 [at [dict get $tables_of $corner nfet] $m3_length [expr {$current * 1e6 / ($fingers * $finger)}]]
                    if {[dict get $m3 gm_id] < $m3_gm_id || [dict get $m3 gm_gds] < $m3_gain} {
                        set strong 0
                    }
                }
                if {$strong} {
                    set m3_fingers $fingers
                    break
                }
            }
            if {$m3_fingers eq ""} continue
            set fits 1
            foreach corner $sizing_corners {
                set m1 [input_point [dict get $tables_of $corner pfet] $m1_length $m1_fingers $cf_worst $input_load $output_load]
                set m3 [at [dict get $tables_of $corner nfet] $m3_length [expr {$current * 1e6 / ($m3_fingers * $finger)}]]
                set m4 [at [dict get $tables_of $corner nfet] $m4_length $unit_density]
                set down [expr {[dict get $m3 gm_gds] * [dict get $m4 gm_gds] / ([dict get $m4 gm_id] * $current)}]
                if {[dict get $m1 beta] * [dict get $m1 gm] * $down < 2 * $gain_target} {
                    set fits 0
                }
            }
            if {$fits} {
                set load_choice [list $m4_length $m3_length $m3_fingers]
                break
            }
        }
        if {$load_choice ne ""} break
    }
    if {$load_choice eq ""} {
        error "sizing: no load gives the lower side half of a loop gain of [format %.0f $gain_target]"
    }
    lassign $load_choice m4_length m3_length m3_fingers
    say "step 3: M4 is $load_units units of one [format %g/%g $finger $m4_length] um finger at $unit_current uA each, the shortest unit that copies the reference within [format %.2g [expr {$copy_error * 100}]] % and gives the lower side its half"
    say "step 3: M3 is $m3_fingers fingers of [format %g/%g $finger $m3_length] um, with gm/ID of at least $m3_gm_id and gm/gds of at least $m3_gain at every hot corner"

    # Step 4 predict the corners of the first check
    say "step 4: predictions at low capacitors with the extracted wiring"
    set cf [mim_value [dict get $mim low] $plate $cf_units $cf_wiring]
    set rows {}
    set misses {}
    dict for {corner where} $check_corners {
        lassign $where process temperature
        set pfet [dict get $tables_of $corner pfet]
        set nfet [dict get $tables_of $corner nfet]
        set prediction [predict $pfet $m1_length $m1_fingers $m2_length $cf $input_load $output_load]
        dict with prediction {}
        set m3 [at $nfet $m3_length [expr {$current * 1e6 / ($m3_fingers * $finger)}]]
        set m4 [at $nfet $m4_length $unit_density]
        set up [expr {[dict get $m1 gm_gds] * [dict get $m2 gm_gds] / [dict get $m1 gm]}]
        set down [expr {[dict get $m3 gm_gds] * [dict get $m4 gm_gds] / ([dict get $m4 gm_id] * $current)}]
        set loop [expr {[dict get $m1 beta] * [dict get $m1 gm] * $up * $down / ($up + $down)}]
        set error [expr {1 / (1 + $loop)}]
        set gain [expr {1e-12 / $cf * $loop / (1 + $loop)}]
        set vcp [expr {$vdd - $m1_vds - [dict get $m2 vgs]}]
        set vcn [expr {$m4_vds + [dict get $m3 vgs]}]
        lappend rows [list $corner $process $temperature $vdd low [format %.4f $vcp] [format %.4f $vcn] \
            [format %.3f [expr {$current * 1e6}]] [format %.3f [expr {$unity / (2 * $pi) * 1e-6}]] \
            [format %.2f $margin] [format %.1f $loop] [format %.2f [expr {$settle * 1e9}]] \
            [format %.4f [expr {$error * 100}]] [format %.3f $gain]]
        say [format "step 4: %-6s f_u %.2f MHz, PM %.1f deg, loop gain %.0f, settling %.1f ns, static error %.3f %%, gain %.2f mV/fC, vcp %.3f V, vcn %.3f V" \
            $corner [expr {$unity / (2 * $pi) * 1e-6}] $margin $loop [expr {$settle * 1e9}] [expr {$error * 100}] $gain $vcp $vcn]
        if {$settle > $settle_limit} {
            lappend misses [format "%s settles in %.1f ns" $corner [expr {$settle * 1e9}]]
        }
    }
    if {[llength $misses]} {
        error "sizing: the predictions miss the [format %.0f [expr {$settle_limit * 1e9}]] ns of settling, [join $misses {, }]"
    }

    # Step 6 size the bias network at tt
    set pfet_body [read_table [file join $tables pfet_g5v0d10v5_tt_body.csv]]
    set bias [bias_network [dict get $tables_of tt pfet] [dict get $tables_of tt nfet] $pfet_body \
        $m1_length $m1_fingers $m2_length $m3_length $m3_fingers $m4_length]

    # Write the sizes and the predictions
    set sizes [list \
        "# CSA device sizes" \
        "# Generated by sizing/size_csa.tcl from the gm/ID tables of sizing/gmid.tcl. Rerun the script rather than edit this file." \
        "" \
        "namespace eval csa \{" \
        "    # Mirror unit current in uA and reference units" \
        "    variable unit_current $unit_current" \
        "    variable reference_units $reference_units" \
        "" \
        "    # Input device and its cascode, one stacked pair" \
        [format "    variable m1 {W %g L %g fingers %d mult 1}" $finger $m1_length $m1_fingers] \
        [format "    variable m2 {W %g L %g fingers %d mult 1}" $finger $m2_length $m1_fingers] \
        "" \
        "    # Load cascode and load mirror output" \
        [format "    variable m3 {W %g L %g fingers %d mult 1}" $finger $m3_length $m3_fingers] \
        [format "    variable m4 {W %g L %g fingers 1 units %d}" $finger $m4_length $load_units] \
        "" \
        "    # Feedback capacitor units" \
        "    variable cf {W $plate L $plate fingers $cf_units mult 1}" \
        "" \
        "    # Bias mirror outputs, in units on the reference" \
        "    variable cascode_units $cascode_units" \
        "    variable replica_units $replica_units" \
        "" \
        "    # vcp reference stack, its level shift and the follower that drives vcp" \
        [format "    variable vcp_top {W %g L %g fingers %d mult 1}" $triode_width $vcp_top_length $vcp_top_fingers] \
        [format "    variable vcp_diode {W %g L %g fingers 1 mult 1}" $finger [dict get $bias diode_length]] \
        [format "    variable level_shift {W %g L %g fingers %d mult 1}" $finger $shift_length $shift_fingers] \
        [format "    variable follower_top {W %g L %g fingers %d mult %d}" $triode_width $vcp_top_length $vcp_top_fingers $follower_copies] \
        [format "    variable follower_cascode {W %g L %g fingers 1 mult %d}" $finger [dict get $bias diode_length] $follower_copies] \
        [format "    variable follower {W %g L %g fingers %d mult %d}" $finger $shift_length $shift_fingers $follower_copies] \
        "" \
        "    # vcn stack on a copy of the reference stack's current" \
        [format "    variable vcn_copy_top {W %g L %g fingers %d mult %d}" $triode_width $vcp_top_length $vcp_top_fingers $vcn_copies] \
        [format "    variable vcn_copy_diode {W %g L %g fingers 1 mult %d}" $finger [dict get $bias diode_length] $vcn_copies] \
        [format "    variable vcn_diode {W %g L %g fingers 1 mult 1}" $triode_width $vcn_diode_length] \
        [format "    variable vcn_bottom {W %g L %g fingers 1 mult 1}" $triode_width $vcn_bottom_length] \
        "" \
        "    # Bypass capacitors to vdd, PMOS gates" \
        [format "    variable vcn_bypass {W %g L %g fingers %d mult 1}" $finger $bypass_length $vcn_bypass_fingers] \
        [format "    variable reference_bypass {W %g L %g fingers %d mult 1}" $finger $bypass_length $reference_bypass_fingers] \
        "" \
        "    # Feedback device and its replica" \
        [format "    variable mf {W %g L %g fingers 1 mult 1}" $feedback_width $feedback_length] \
        [format "    variable replica_input {W %g L %g fingers %d mult 1}" $finger $m1_length [dict get $bias replica_fingers]] \
        [format "    variable replica_feedback {W %g L %g fingers 1 mult %d}" $feedback_width $feedback_length [dict get $bias feedback_copies]] \
        "\}"]
    grove::write_whole $output "[join $sizes \n]\n"
    say "wrote $output"

    grove::write_csv $predictions {corner process temp_c vdd_v passives vcp_v vcn_v id_m1_ua fu_mhz pm_deg loop_gain settle_ns static_error_pct gain_mv_fc} $rows
    say "wrote $predictions"

    # Write the bias predictions beside the others
    set rows [list [list idd_ua [format %.3f [dict get $bias idd_ua]]] [list rf_gohm [format %.3f [dict get $bias rf_gohm]]]]
    dict for {node value} [dict get $bias levels] {
        lappend rows [list v_$node [format %.4f $value]]
    }
    dict for {device value} [dict get $bias margins] {
        lappend rows [list margin_$device [format %.4f $value]]
    }
    set bias_file [file join [file dirname $predictions] bias_predictions.csv]
    grove::write_csv $bias_file {name value} $rows
    say "wrote $bias_file"
}

if {[info exists argv0] && [file tail $argv0] eq "size_csa.tcl"} {
    if {$argc != 5} {
        puts stderr "usage: tclsh sizing/size_csa.tcl TABLES SIZES.tcl PREDICTIONS.csv LIMITS.toml WIRING.tcl"
        exit 2
    }
    if {[catch {sizing::size {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
