# Table of the core checks

source [file join [file dirname [info script]] check_core.tcl]

# Name each column and where it comes from
namespace eval core {
    variable table_columns {
        settle_ns_predicted predicted settle_ns
        settle_ns simulated settle_ns
        static_error_pct_predicted predicted static_error_pct
        static_error_pct_1 simulated static_error_pct_1
        static_error_pct_10 simulated static_error_pct_10
        static_error_pct_25 simulated static_error_pct_25
        gain_mv_fc_predicted predicted gain_mv_fc
        gain_mv_fc_1 simulated gain_mv_fc_1
        gain_mv_fc_10 simulated gain_mv_fc_10
        gain_mv_fc_25 simulated gain_mv_fc_25
    }
}

# Put each corner's predicted figures beside its simulated ones
# Take the corner from the folder's name, as the figure rules write it.
proc core::table {predictions output folders} {
    variable table_columns
    if {[llength $folders] == 0} {
        error "core_table: no corner folders to collect"
    }
    set wanted {predicted {} simulated {}}
    set headers [list corner]
    foreach {header source name} $table_columns {
        dict lappend wanted $source $name
        lappend headers $header
    }
    set rows {}
    foreach folder $folders {
        set corner [file tail $folder]
        puts "core_table: reading corner $corner"
        set found [dict create \
            predicted [read_predictions $predictions $corner [dict get $wanted predicted]] \
            simulated [read_values [file join $folder figures.txt] [dict get $wanted simulated]]]
        set row [list $corner]
        foreach {header source name} $table_columns {
            lappend row [format %.6g [dict get $found $source $name]]
        }
        lappend rows $row
    }

    # Write the table whole or not at all
    grove::write_csv $output $headers $rows
    puts "core_table: wrote $output"
}

if {[info exists argv0] && [file tail $argv0] eq "core_table.tcl"} {
    if {$argc < 3} {
        puts stderr "usage: tclsh sizing/core_table.tcl PREDICTIONS OUTPUT.csv FOLDER..."
        exit 2
    }
    if {[catch {core::table [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr $message
        exit 1
    }
}
