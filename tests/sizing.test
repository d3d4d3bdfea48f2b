# CSA sizing script

source [file join [file dirname [info script]] setup.tcl]
source [file join $root sizing size_csa.tcl]
puts "sizing: testing the sizing script's steps"

set tables [file join $root build gmid]
set limits_file [file join $root signoff csa.limits.toml]
set wiring_file [file join $root tests cases core_wiring.tcl]

# Compare within a relative tolerance
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value against $expected"
}

# Write a wiring file of the given figures in fF
proc wiring_file {name in_out in out load_source} {
    set path [file join [configure -tmpdir] $name]
    set channel [open $path w]
    puts $channel "namespace eval csa_wiring {\n    variable in_out $in_out\n    variable in $in\n    variable out $out\n    variable load_source $load_source\n}"
    close $channel
    return $path
}

# Write a copy of the tables with one column scaled
proc scaled_tables {folder column factor} {
    global tables
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $tables *.csv] {
        set channel [open $path]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set out [open [file join $folder [file tail $path]] w]
        puts $out [lindex $lines 0]
        foreach line [lrange $lines 1 end] {
            set row [split $line ,]
            lset row $column [expr {[lindex $row $column] * $factor}]
            puts $out [join $row ,]
        }
        close $out
    }
    return $folder
}

# Step 1 against the plan's hand figures
test slew-design {slewing 1 V into 250 + 25 fF at 10 uA takes 27.5 ns} -body {
    near [sizing::slew_time 250e-15 25e-15 1.0 10e-6] 27.5e-9 1e-6
} -result near
test settle-factor {0.1 % at 60 degrees takes 8.30 over wu} -body {
    # zeta = sqrt(tan 60)/2 = 0.65804, ln(1000 / sqrt(1 - zeta^2)) / (tan 60 / 2) = 7.19153 / 0.86603
    near [sizing::settle_factor 60 1e-3] 8.3041 1e-3
} -result near
test settle-single-pole {a far second pole settles like one pole, ln(1000) over wu} -body {
    near [sizing::linear_settling 1e8 1e11 1e-3] 69.08e-9 0.01
} -result near
test settle-envelope {the response at 60 degrees settles no later than its envelope} -body {
    expr {[sizing::linear_settling 1e8 [expr {1e8 * tan(acos(-1) / 3)}] 1e-3] <= 8.3041e-8}
} -result 1

# Step 2 against a hand calculation
test minimum-gm {gm at 11 MHz with Cgs of 12.5 fF is 102.8 uS} -body {
    # beta = 25 / 137.5 = 0.18182, CLtot = 250 + 25 x 112.5 / 137.5 = 270.45 fF, gm = 2 pi 11 MHz CLtot / beta
    near [sizing::minimum_gm 11e6 100e-15 250e-15 25e-15 12.5e-15] 102.81e-6 1e-3
} -result near
test minimum-gm-swapped {swapping detector and load moves the figure} -body {
    near [sizing::minimum_gm 11e6 250e-15 100e-15 25e-15 12.5e-15] 102.81e-6 0.02
} -match glob -result {* against *}

# Step 2 without a solution
test no-size {a device of a fifth of the gm/ID reaches no size} -body {
    puts "sizing: running the script on tables of a weak device"
    set weak [scaled_tables [file join [configure -tmpdir] weak_tables] 3 0.2]
    set folder [file join [configure -tmpdir] weak_sizing]
    refused {sizing::size $weak [file join $folder sizes.tcl] [file join $folder predictions.csv] $limits_file $wiring_file} \
        "sizing: no M1 settles within 150 ns at 10 uA, the one of largest f_u, * fingers of 4/* um, settles in * ns at *"
} -result refused
test no-size-writes-nothing {a failed sizing leaves no sizes file} -body {
    file exists [file join [configure -tmpdir] weak_sizing sizes.tcl]
} -result 0

# Step 5 in both orders
test cf-centre-orders {the corners in either order give the same plate} -body {
    set corners [dict values [sizing::mim_corners]]
    set forward [sizing::cf_centre $corners 2 0.5e-15 [expr {1e-12 / 48}] [expr {1e-12 / 32}] 0.005]
    set backward [sizing::cf_centre [lreverse $corners] 2 0.5e-15 [expr {1e-12 / 48}] [expr {1e-12 / 32}] 0.005]
    list [expr {$forward eq $backward}] [lindex $forward 0]
} -result {1 2.355}
test cf-centre-centred {the centred plate leaves equal room at both edges within one grid step} -body {
    # One 5 nm step of the plate moves each ratio by about half a percent
    lassign [sizing::cf_centre [dict values [sizing::mim_corners]] 2 0.5e-15 [expr {1e-12 / 48}] [expr {1e-12 / 32}] 0.005] plate low high
    expr {abs($low / (1e-12 / 48) - (1e-12 / 32) / $high) < 0.01}
} -result 1
test cf-centre-just-wide {a window just wider than the centred spread fits} -body {
    lassign [sizing::cf_centre [dict values [sizing::mim_corners]] 2 0.5e-15 [expr {1e-12 / 48}] [expr {1e-12 / 32}] 0.005] plate low high
    lindex [sizing::cf_centre [dict values [sizing::mim_corners]] 2 0.5e-15 [expr {$low * 0.999}] [expr {$high * 1.001}] 0.005] 0
} -result 2.355
test cf-centre-just-narrow {a window just narrower than the centred spread fails} -body {
    lassign [sizing::cf_centre [dict values [sizing::mim_corners]] 2 0.5e-15 [expr {1e-12 / 48}] [expr {1e-12 / 32}] 0.005] plate low high
    refused {sizing::cf_centre [dict values [sizing::mim_corners]] 2 0.5e-15 [expr {$low * 1.002}] [expr {$high / 1.002}] 0.005} \
        "sizing: no plate fits Cf into *"
} -result refused
test cf-centre-narrow {a window far narrower than the corners' spread fails} -body {
    refused {sizing::cf_centre [dict values [sizing::mim_corners]] 2 0.5e-15 21.5e-15 30.3e-15 0.005} \
        "sizing: no plate fits Cf into 21.50 to 30.30 fF*"
} -result refused
test cf-value {two 2.4 um units at the nominal corner make 26.01 fF} -body {
    near [sizing::mim_value [dict get [sizing::mim_corners] nom] 2.4 2 0] 26.01e-15 1e-3
} -result near

# Step 5 with the measured wiring
test cf-centre-wiring-terms {the kit's low and high MIM terms of the hand calculation} -body {
    set corners [sizing::mim_corners]
    list [dict get $corners low] [dict get $corners high]
} -result {{1.78e-15 5.5e-8} {2.23e-15 2.45e-7}}
test cf-centre-wiring-equal {the plate with 8.65 fF of wiring leaves equal room at both edges} -body {
    # Equal room needs Cf_low Cf_high = (1/48) (1/32) pF^2 = 651.04 fF^2, with Cf_low = 2 x 1.78 (p + 0.055)^2 + 8.65 fF and Cf_high = 2 x 2.23 (p + 0.245)^2 + 8.65 fF.
    # The root is p = 1.9022 um, where both ratios are 1.0698, and 1.900 um is the nearest plate on the 5 nm grid.
    lassign [sizing::cf_centre [dict values [sizing::mim_corners]] 2 8.65e-15 [expr {1e-12 / 48}] [expr {1e-12 / 32}] 0.005] plate low high
    set bottom [expr {$low / (1e-12 / 48)}]
    set top [expr {(1e-12 / 32) / $high}]
    puts "sizing: plate $plate um, ratios [format %.4f $bottom] at the 48 mV/fC edge and [format %.4f $top] at the 32 mV/fC edge"
    list $plate [near $bottom 1.0698 0.003] [near $top 1.0698 0.003]
} -result {1.900 near near}
test cf-centre-wiring-fits {a wiring just small enough still fits Cf on the smallest plate} -body {
    # Two 1 um plates at the high corner make 2 x 2.23 x 1.245^2 = 6.913 fF, so the wiring may reach 31.25 - 6.913 = 24.337 fF.
    lindex [sizing::cf_centre [dict values [sizing::mim_corners]] 2 24.30e-15 [expr {1e-12 / 48}] [expr {1e-12 / 32}] 0.005] 0
} -result 1.000
test cf-centre-wiring-too-large {a wiring just large enough pushes Cf out of the window} -body {
    refused {sizing::cf_centre [dict values [sizing::mim_corners]] 2 24.40e-15 [expr {1e-12 / 48}] [expr {1e-12 / 32}] 0.005} \
        "sizing: no plate fits Cf into 20.83 to 31.25 fF, the best spreads 28.36 to 31.31 fF"
} -result refused
test sizing-wiring-too-large {the sizing stops at step 5 on a wiring just large enough and writes nothing} -body {
    puts "sizing: running the script on a wiring of 24.40 fF from in to out"
    set folder [file join [configure -tmpdir] wide_sizing]
    set path [wiring_file wide_wiring.tcl 24.40 27.90 45.26 265.62]
    list [refused {sizing::size $tables [file join $folder sizes.tcl] [file join $folder predictions.csv] $limits_file $path} \
        "sizing: no plate fits Cf into 20.83 to 31.25 fF*"] [file exists [file join $folder sizes.tcl]]
} -result {refused 0}

# Step 2 judges M1 by its own margin
test settle-own-margin {M1 of 10 fingers of 4/0.5 um settles in time below the envelope's f_u} -body {
    # With 8.65 fF of wiring on two 1.900 um plates at the low corner, 127.9 fF on in and 295.26 fF on out, the 60 degree envelope asks 11.20 MHz.
    set pfet [sizing::read_table [file join $tables pfet_g5v0d10v5_tt_hot.csv]]
    set cf [sizing::mim_value [dict get [sizing::mim_corners] low] 1.900 2 8.65e-15]
    set prediction [sizing::predict $pfet 0.5 10 4.0 $cf 127.9e-15 295.26e-15]
    set unity [expr {[dict get $prediction unity] / (2 * acos(-1)) * 1e-6}]
    puts "sizing: f_u [format %.2f $unity] MHz, margin [format %.1f [dict get $prediction margin]] degrees, settling [format %.1f [expr {[dict get $prediction settle] * 1e9}]] ns"
    list [expr {$unity < 11.20}] [expr {[dict get $prediction margin] > 75}] [expr {[dict get $prediction settle] < 150e-9}]
} -result {1 1 1}

# Wiring files that are missing or garbled
test wiring-read {the wiring is read in farads} -body {
    set wiring [sizing::read_wiring $wiring_file]
    lmap name {in_out in out load_source} {format %.4g [expr {[dict get $wiring $name] * 1e15}]}
} -result {8 30 45 260}
test wiring-missing {a missing wiring file fails} -body {
    refused {sizing::read_wiring [file join [configure -tmpdir] none_wiring.tcl]} "sizing: no wiring file at *none_wiring.tcl"
} -result refused
test wiring-garbled {a figure with a unit fails} -body {
    refused {sizing::read_wiring [file join $root tests cases core_wiring_garbled.tcl]} \
        "sizing: csa_wiring::in in * is '30fF', not a number"
} -result refused
test wiring-missing-variable {a wiring file without M4's drain fails} -body {
    refused {sizing::read_wiring [file join $root tests cases core_wiring_missing.tcl]} \
        "sizing: * defines no csa_wiring::load_source"
} -result refused
test wiring-negative {a negative capacitance fails} -body {
    refused {sizing::read_wiring [wiring_file negative_wiring.tcl 8.65 27.90 -45.26 265.62]} \
        "sizing: csa_wiring::out in * is -45.26 fF, not a positive capacitance"
} -result refused
test wiring-zero {a zero capacitance fails} -body {
    refused {sizing::read_wiring [wiring_file zero_wiring.tcl 0 27.90 45.26 265.62]} \
        "sizing: csa_wiring::in_out in * is 0 fF, not a positive capacitance"
} -result refused
test wiring-broken {a wiring file that does not load fails} -body {
    set path [file join [configure -tmpdir] broken_wiring.tcl]
    set channel [open $path w]
    puts $channel "namespace eval csa_wiring \{\n    variable in_out 8.65"
    close $channel
    refused {sizing::read_wiring $path} "sizing: * does not load: *"
} -result refused

# Tables that are missing or garbled
test sizing-table-missing {a missing table fails} -body {
    refused {sizing::read_table [file join [configure -tmpdir] none.csv]} "sizing: no gm/ID table at *"
} -result refused
test sizing-table-garbled {a garbled number fails} -body {
    refused {sizing::read_table [file join $root tests cases gmid_garbled.csv]} \
        "sizing: line 4 of * holds '7.9x', not a number"
} -result refused
test sizing-table-header {a table with another header fails} -body {
    set path [file join [configure -tmpdir] header.csv]
    set channel [open $path w]
    puts $channel "L_um,VGS_V,gm_ID_per_V,ID_W_uA_um,gm_gds,fT_MHz,Cgg_WL_fF_um2\n0.5,0,1,1,1,1,1"
    close $channel
    refused {sizing::read_table $path} "sizing: * does not begin with the header *"
} -result refused
test sizing-table-outside {a density outside the sweep fails} -body {
    set table [sizing::read_table [file join $tables pfet_g5v0d10v5_tt.csv]]
    refused {sizing::at $table 0.5 1e6} "sizing: ID/W = * lies outside the sweep at L = 0.5 um"
} -result refused
test sizing-table-between {a density between two rows lies between their figures} -body {
    set table [sizing::read_table [file join $tables pfet_g5v0d10v5_tt.csv]]
    set rows [dict get $table 0.5]
    set low [lindex $rows 100]
    set high [lindex $rows 101]
    set point [sizing::at $table 0.5 [expr {sqrt([lindex $low 1] * [lindex $high 1])}]]
    expr {[dict get $point vgs] > [lindex $low 0] && [dict get $point vgs] < [lindex $high 0]}
} -result 1

# Limits of the specification
test limits-read {the settling limit is the specification's 150 ns} -body {
    dict get [sizing::limits $limits_file] settling max
} -result 150
test limits-missing {a missing specification fails} -body {
    refused {sizing::limits [file join [configure -tmpdir] none.toml]} "sizing: no specification at *"
} -result refused
test limits-without-row {a specification without the settling row fails} -body {
    set path [file join [configure -tmpdir] partial.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"static_error\"\nmax = 0.5\n\[\[spec\]\]\nname = \"charge_gain\"\nmin = 32\nmax = 48"
    close $channel
    refused {sizing::limits $path} "sizing: the specification has no max of settling"
} -result refused

file delete -force [file join [configure -tmpdir] weak_tables] [file join [configure -tmpdir] weak_sizing] \
    [file join [configure -tmpdir] header.csv] [file join [configure -tmpdir] partial.toml] \
    [file join [configure -tmpdir] wide_sizing] [file join [configure -tmpdir] wide_wiring.tcl] \
    [file join [configure -tmpdir] negative_wiring.tcl] [file join [configure -tmpdir] zero_wiring.tcl] \
    [file join [configure -tmpdir] broken_wiring.tcl]
cleanupTests
