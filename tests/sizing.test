# CSA sizing script

source [file join [file dirname [info script]] setup.tcl]
source [file join $root sizing size_csa.tcl]
puts "sizing: testing the sizing script's steps"

set tables [file join $root build gmid]
set limits_file [file join $root signoff csa.limits.toml]

# Compare within a relative tolerance
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value against $expected"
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
    refused {sizing::size $weak [file join $folder sizes.tcl] [file join $folder predictions.csv] $limits_file} \
        "sizing: no M1 reaches f_u = * MHz at 10 uA, the best gm beta gives * MHz"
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
    [file join [configure -tmpdir] header.csv] [file join [configure -tmpdir] partial.toml]
cleanupTests
