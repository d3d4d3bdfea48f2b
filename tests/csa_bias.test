# CSA bias against the sizing's hand calculation

source [file join [file dirname [info script]] setup.tcl]
source [file join $root checks margins.tcl]
source [file join $root sizing size_csa.tcl]
source [file join $root xschem csa_values.tcl]
puts "csa_bias: comparing the simulated bias at tt with the sizing's predictions"

set cases [file join $root tests cases margins]

# Read the bias predictions
proc bias_predictions {path} {
    if {![file readable $path]} {
        error "csa_bias: no bias predictions at $path, run make sizing"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "name,value"} {
        error "csa_bias: $path does not begin with the header name,value"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] name value
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "csa_bias: $name = '$value' in $path is not a number"
        }
        dict set found $name $value
    }
    return $found
}

# Compare a prediction with the simulation
proc agrees {predicted simulated tolerance} {
    set off [expr {100.0 * ($predicted - $simulated) / abs($simulated)}]
    if {abs($predicted - $simulated) <= $tolerance * abs($simulated)} {
        return agrees
    }
    return [format "predicted %.4g against %.4g simulated, %+.1f %%" $predicted $simulated $off]
}

# Give the margin of each device at one corner
proc corner_margins {rows corner} {
    set found {}
    foreach row $rows {
        if {[dict get $row corner] eq $corner} {
            dict set found [dict get $row device] [dict get $row margin_v]
        }
    }
    if {[dict size $found] == 0} {
        error "csa_bias: the margins table has no corner $corner"
    }
    return $found
}

# Work out Cf from the kit's nominal MIM terms
# Leave out the wiring, which the sizing puts at 0.5 fF.
proc nominal_cf {sizes} {
    csa_values::load $sizes
    lassign [dict get [sizing::mim_corners] nom] area edge
    set cf $::csa::cf
    return [expr {[dict get $cf fingers] * [dict get $cf mult] * $area \
        * ([dict get $cf W] + $edge * 1e6) * ([dict get $cf L] + $edge * 1e6)}]
}

set predictions [bias_predictions [file join $root build sizing bias_predictions.csv]]
set simulated [corner_margins [margins::read_table [file join $root build csa margins.csv]] tt]
set levels [dict get [margins::read_levels [file join $root build csa levels.csv]] tt]

# Compare every predicted margin within 20 %
dict for {name value} $predictions {
    if {![regexp {^margin_(.+)$} $name -> device]} continue
    test bias-margin-$device "predicted margin of $device within 20 % at tt" -body {
        if {![dict exists $simulated $device]} {
            error "csa_bias: the margins table has no device $device"
        }
        puts [format "csa_bias: margin of %-16s predicted %.4f V, simulated %.4f V" $device $value [dict get $simulated $device]]
        agrees $value [dict get $simulated $device] 0.2
    } -result agrees
}

# Compare Rf within 20 %
test bias-rf "predicted Rf within 20 % of the AC figure at 1 mHz at tt" -body {
    set cf [nominal_cf [file join $root design csa_sizes.tcl]]
    set rf [dict get $levels rf_ac_gohm]
    puts [format "csa_bias: Rf predicted %.3f GOhm, %.3f GOhm by AC at 1 mHz, %.3f GOhm as 1/gds of Mf" \
        [dict get $predictions rf_gohm] $rf [dict get $levels rf_gds_gohm]]
    puts [format "csa_bias: Rf Cf %.0f us with the %.2f fF of the sizes file's Cf, %.0f us with the predicted Rf" \
        [expr {$rf * 1e9 * $cf * 1e6}] [expr {$cf * 1e15}] [expr {[dict get $predictions rf_gohm] * 1e9 * $cf * 1e6}]]
    agrees [dict get $predictions rf_gohm] $rf 0.2
} -result agrees

# Tolerance just past 20 % both ways
test agrees-over {a prediction 21 % over fails and one 19 % over agrees} -body {
    list [agrees 1.21 1.0 0.2] [agrees 1.19 1.0 0.2]
} -result {{predicted 1.21 against 1 simulated, +21.0 %} agrees}
test agrees-under {a prediction 21 % under fails and one 19 % under agrees} -body {
    list [agrees 0.79 1.0 0.2] [agrees 0.81 1.0 0.2]
} -result {{predicted 0.79 against 1 simulated, -21.0 %} agrees}

# Reading the margins table
test margins-good {a margins table is read} -body {
    set rows [margins::read_table [file join $cases margins_good.csv]]
    list [llength $rows] [dict get [lindex $rows 1] device] [dict get [lindex $rows 1] margin_v]
} -result {2 vcn_bottom -0.0471}
test margins-garbled {a garbled figure in the margins table fails} -body {
    refused {margins::read_table [file join $cases margins_garbled.csv]} "margins: vds_v on line 3 of * '0.3O62' is not a number"
} -result refused
test margins-empty-figure {an empty figure in the margins table fails} -body {
    refused {margins::read_table [file join $cases margins_empty_figure.csv]} "margins: margin_v on line 2 of * '' is not a number"
} -result refused
test margins-missing {a missing margins table fails} -body {
    refused {margins::read_table [file join $cases none.csv]} "margins: cannot read the margins table at *"
} -result refused
test margins-no-corner {a corner the table lacks fails} -body {
    refused {corner_margins [margins::read_table [file join $cases margins_good.csv]] ss_cold} "csa_bias: the margins table has no corner ss_cold"
} -result refused
test levels-garbled {a garbled level fails} -body {
    refused {margins::read_levels [file join $cases levels_garbled.csv]} "margins: vfb_v on line 2 of * '-' is not a number"
} -result refused
test levels-missing {a missing levels table fails} -body {
    refused {margins::read_levels [file join $cases none.csv]} "margins: cannot read the levels table at *"
} -result refused
test predictions-garbled {a garbled prediction fails} -body {
    refused {bias_predictions [file join $cases predictions_garbled.csv]} "csa_bias: margin_m1 = '0.35 V' in * is not a number"
} -result refused
test predictions-missing {missing predictions fail} -body {
    refused {bias_predictions [file join $cases none.csv]} "csa_bias: no bias predictions at *"
} -result refused

# Least margin from a table in both orders
test least-table-second {the least margin of a table comes second} -body {
    set rows [list [dict create corner tt device m2 margin_v 0.3896] [dict create corner fs_hot device m2 margin_v 0.1100]]
    margins::extreme $rows m2 least
} -result {fs_hot 0.1100}
test least-table-first {the least margin of a table comes first} -body {
    set rows [list [dict create corner fs_hot device m2 margin_v 0.1100] [dict create corner tt device m2 margin_v 0.3896]]
    margins::extreme $rows m2 least
} -result {fs_hot 0.1100}

cleanupTests
