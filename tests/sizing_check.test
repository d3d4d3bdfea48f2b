# Sizing predictions against the first check

source [file join [file dirname [info script]] setup.tcl]
puts "sizing_check: comparing the sizing's predictions with the schematic check"

# Read the table of the core check
proc core_rows {path} {
    if {![file readable $path]} {
        error "sizing_check: no core check table at $path, run make core-check"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach name $header value [split $line ,] {
            if {$name ne "corner" && ![string is double -strict $value]} {
                error "sizing_check: $name = '$value' in $path is not a number"
            }
            dict set row $name $value
        }
        dict set rows [dict get $row corner] $row
    }
    return $rows
}

# Compare a prediction with the simulation
proc agrees {predicted simulated tolerance} {
    if {abs($predicted - $simulated) <= $tolerance * abs($simulated)} {
        return agrees
    }
    return "predicted $predicted against $simulated simulated"
}

set rows [core_rows [file join $root build sizing core_check.csv]]

# Compare each corner tightly enough to catch a factor of 2
# Settling within 25 %, the static error at 25 fC within half its value, the gain within 1 %
foreach corner {tt tt_hot fs_hot ff_hot} {
    test settle-$corner "predicted settling at $corner within 25 % of the check" -body {
        set row [dict get $rows $corner]
        agrees [dict get $row settle_ns_predicted] [dict get $row settle_ns] 0.25
    } -result agrees
    test static-error-$corner "predicted static error at $corner within half of the check's at 25 fC" -body {
        set row [dict get $rows $corner]
        agrees [dict get $row static_error_pct_predicted] [dict get $row static_error_pct_25] 0.5
    } -result agrees
    test gain-$corner "predicted charge gain at $corner within 1 % of the check's at 25 fC" -body {
        set row [dict get $rows $corner]
        agrees [dict get $row gain_mv_fc_predicted] [dict get $row gain_mv_fc_25] 0.01
    } -result agrees
}

# Refuse a broken table
test core-table-missing {a missing core check table fails} -body {
    refused {core_rows [file join [configure -tmpdir] none.csv]} "sizing_check: no core check table at *"
} -result refused
test core-table-garbled {a garbled figure fails} -body {
    refused {core_rows [file join $root tests cases core_check_garbled.csv]} "sizing_check: settle_ns = '1x4' in * is not a number"
} -result refused
test agrees-swapped {a prediction twice the simulation fails in either order} -body {
    list [agrees 200 100 0.25] [agrees 100 200 0.25]
} -result {{predicted 200 against 100 simulated} {predicted 100 against 200 simulated}}

cleanupTests
