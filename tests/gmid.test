# gm/ID tables, plots and model cards

source [file join [file dirname [info script]] setup.tcl]
source [file join $root sizing gmid.tcl]
puts "gmid: checking the gm/ID tables, their plots and the model cards"

set cases [file join $root tests cases]
set table [file join $root build gmid pfet_g5v0d10v5_tt.csv]
set columns {L_um VGS_V ID_W_uA_um gm_ID_per_V gm_gds fT_MHz Cgg_WL_fF_um2}
set figures_compared {ID_W_uA_um gm_ID_per_V gm_gds fT_MHz Cgg_WL_fF_um2}

# Read every row of a table
proc table_rows {path} {
    global columns
    if {![file readable $path]} {
        error "table_rows: no table at $path, run make tables"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "table_rows: $path begins with '[lindex $lines 0]', not the columns [join $columns ,]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        lappend rows [split $line ,]
    }
    return $rows
}

# Pick one row of a table by L and VGS
proc table_row {path length vgs} {
    global columns
    foreach row [table_rows $path] {
        if {[llength $row] == [llength $columns] && [lindex $row 0] == $length && abs([lindex $row 1] - $vgs) < 1e-6} {
            set found {}
            foreach name $columns value $row {
                dict set found $name $value
            }
            return $found
        }
    }
    error "table_row: $path has no row at L = $length um and VGS = $vgs V"
}

# Figures of the table row that differ from the direct point by more than the tolerance
# Take each error relative to the direct point, because the table is what is under test.
proc differences {direct row {tolerance 0.01}} {
    global figures_compared
    set found {}
    foreach name $figures_compared {
        foreach side {direct row} label {{direct point} {table row}} {
            set figures [set $side]
            if {![dict exists $figures $name]} {
                error "differences: the $label has no $name"
            }
            set value [dict get $figures $name]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "differences: $name = '$value' of the $label is not a number"
            }
        }
        set reference [dict get $direct $name]
        if {$reference == 0} {
            error "differences: $name of the direct point is zero"
        }
        if {abs([dict get $row $name] / $reference - 1) > $tolerance} {
            lappend found $name
        }
    }
    return $found
}

# Simulate the operating point of a wider device in its own folder
# Give W = 12 um in three fingers, so each finger is as wide as the table's and falls in the same bin.
proc direct_point {} {
    global root direct_figures
    if {[info exists direct_figures]} {
        return $direct_figures
    }
    set folder [file join $root build tests gmid_point]
    file mkdir $folder
    set instance "@m.xwide.msky130_fd_pr__pfet_g5v0d10v5"
    set lines [list \
        "pfet_g5v0d10v5 of W = 12 um in three fingers at one operating point" \
        [grove::model_cards tt] \
        ".temp 27" \
        ".option reltol=1e-4 gmin=1e-15" \
        "vgs 0 g 1.0" \
        "vds 0 d 1.0" \
        "xwide d g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=3" \
        ".control" \
        "op"]
    foreach quantity {id gm gds cgg} {
        lappend lines "let $quantity = $instance\[$quantity\]" "echo \"$quantity = \$&$quantity\""
    }
    lappend lines ".endc" ".end"
    set channel [open [file join $folder point.sp] w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {grove::ngspice $folder point.sp point.log} message]} {
        error "direct_point: $message"
    }
    set channel [open [file join $folder point.log]]
    set output [read $channel]
    close $channel
    set raw [figures $output {id gm gds cgg}]
    dict with raw {
        set id [expr {abs($id)}]
        set direct_figures [dict create \
            ID_W_uA_um [expr {$id * 1e6 / 12}] \
            gm_ID_per_V [expr {$gm / $id}] \
            gm_gds [expr {$gm / $gds}] \
            fT_MHz [expr {$gm / (2 * acos(-1) * $cgg) / 1e6}] \
            Cgg_WL_fF_um2 [expr {$cgg * 1e15 / (12 * 0.5)}]]
    }
    return $direct_figures
}

# Print a comparison
proc report {direct row} {
    global figures_compared
    foreach name $figures_compared {
        set error [expr {100 * ([dict get $row $name] / [dict get $direct $name] - 1)}]
        puts "gmid: $name table [dict get $row $name], direct [format %.6g [dict get $direct $name]], [format %+.3f $error] %"
    }
}

# Table against a direct operating point
test table-point {the table's point matches a direct operating point of a wider device within 1 %} -body {
    set direct [direct_point]
    set row [table_row $table 0.5 1.0]
    report $direct $row
    differences $direct $row
} -result {}

test table-point-doubled {a table row with ID/W doubled is caught} -body {
    set row [table_row $table 0.5 1.0]
    dict set row ID_W_uA_um [expr {2 * [dict get $row ID_W_uA_um]}]
    differences [direct_point] $row
} -result ID_W_uA_um

test table-point-swapped {a table row with gm/ID and gm/gds swapped is caught} -body {
    set row [table_row $table 0.5 1.0]
    set efficiency [dict get $row gm_ID_per_V]
    dict set row gm_ID_per_V [dict get $row gm_gds]
    dict set row gm_gds $efficiency
    differences [direct_point] $row
} -result {gm_ID_per_V gm_gds}

# Tolerance of the comparison, each figure in turn
proc off_by {factor} {
    global figures_compared
    set direct {}
    foreach name $figures_compared {
        dict set direct $name 2.5
    }
    set caught {}
    foreach name $figures_compared {
        set row $direct
        dict set row $name [expr {2.5 * $factor}]
        lappend caught [differences $direct $row]
    }
    return $caught
}
test tolerance-above {each figure just over 1 % high is caught} -body {
    off_by 1.0101
} -result {ID_W_uA_um gm_ID_per_V gm_gds fT_MHz Cgg_WL_fF_um2}
test tolerance-below {each figure just over 1 % low is caught} -body {
    off_by 0.9899
} -result {ID_W_uA_um gm_ID_per_V gm_gds fT_MHz Cgg_WL_fF_um2}
test tolerance-inside-above {each figure just under 1 % high passes} -body {
    off_by 1.0099
} -result {{} {} {} {} {}}
test tolerance-inside-below {each figure just under 1 % low passes} -body {
    off_by 0.9901
} -result {{} {} {} {} {}}

test differences-missing {a figure missing from the table row fails} -body {
    set row [table_row $table 0.5 1.0]
    refused {differences [direct_point] [dict remove $row fT_MHz]} "differences: the table row has no fT_MHz"
} -result refused
test differences-garbled {a garbled figure in the table row fails} -body {
    set row [table_row $table 0.5 1.0]
    dict set row gm_gds 3.4e1x
    refused {differences [direct_point] $row} "differences: gm_gds = '3.4e1x' of the table row is not a number"
} -result refused
test differences-zero {a zero figure of the direct point fails} -body {
    set direct [direct_point]
    dict set direct Cgg_WL_fF_um2 0
    refused {differences $direct [table_row $table 0.5 1.0]} "differences: Cgg_WL_fF_um2 of the direct point is zero"
} -result refused

test table-missing {a missing table fails} -body {
    refused {table_row [file join $cases gmid_absent.csv] 0.5 1.0} "table_rows: no table at *"
} -result refused
test table-row-missing {a point the table lacks fails} -body {
    refused {table_row $table 0.7 1.0} "table_row: * has no row at L = 0.7 um and VGS = 1.0 V"
} -result refused
test table-header {a table with other columns fails} -body {
    refused {table_rows [file join $cases gmid_run_good.data]} "table_rows: * begins with *"
} -result refused

# Reader of ngspice's runs
# The reader expects as many rows as the sweep has points, so shorten the sweep to the six points of these hand-written runs.
set sweep_end $gmid::vmax
proc read_run {name} {
    global cases sweep_end
    set gmid::vmax 0.05
    try {
        return [gmid::rows [file join $cases $name] 0.5]
    } finally {
        set gmid::vmax $sweep_end
    }
}
test rows-good {a good run gives one table row for each point} -body {
    set rows [read_run gmid_run_good.data]
    list [llength $rows] [lindex $rows 0]
} -result {6 {0.5 0.000 6.75e-10 22.2222 37.5 2.51297e-06 1.9}}
test rows-missing {a run file that is missing fails} -body {
    refused {read_run gmid_run_missing.data} "gmid: ngspice wrote no *gmid_run_missing.data"
} -result refused
test rows-garbled {a garbled number fails} -body {
    refused {read_run gmid_run_garbled.data} "gmid: '9.3e-1x4' in * is not a number"
} -result refused
test rows-row-short {a run one row short fails} -body {
    refused {read_run gmid_run_row_short.data} "gmid: * has 5 rows, not 6"
} -result refused
test rows-row-over {a run one row over fails} -body {
    refused {read_run gmid_run_row_over.data} "gmid: * has 7 rows, not 6"
} -result refused
test rows-short-row {a row missing a figure fails} -body {
    refused {read_run gmid_run_short_row.data} "gmid: cannot read ' 0.03 *' in *"
} -result refused
test rows-zero {a figure of zero fails} -body {
    refused {read_run gmid_run_zero.data} "gmid: a figure at VGS = 0.04 in * is not positive"
} -result refused

# Plots
set plot_folder [file join $root build tests plots]
proc png_size {path} {
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string range $head 1 3] ne "PNG" || ![binary scan $head @16II width height]} {
        error "png_size: $path is no PNG"
    }
    return [list $width $height]
}

# Set one figure of every row of one length
proc with_figure {rows length column value} {
    set changed {}
    foreach row $rows {
        if {[lindex $row 0] == $length} {
            lset row $column $value
        }
        lappend changed $row
    }
    return $changed
}

test plots-written {the three plots of a table are written at 800 by 560 pixels} -body {
    set sizes {}
    foreach path [gmid::plots pfet_g5v0d10v5 tt [table_rows $table] $plot_folder] {
        puts "gmid: plotted [file tail $path], [file size $path] bytes"
        lappend sizes [file tail $path] [png_size $path]
    }
    set sizes
} -result {pfet_g5v0d10v5_tt_efficiency.png {800 560} pfet_g5v0d10v5_tt_gain.png {800 560} pfet_g5v0d10v5_tt_frequency.png {800 560}}

test plots-length-missing {a table without one length fails} -body {
    set rows [lsearch -all -inline -not -index 0 [table_rows $table] 8]
    refused {gmid::plots pfet_g5v0d10v5 tt $rows $plot_folder} "gmid: pfet_g5v0d10v5 tt has no point of L = 8 um *"
} -result refused
test plots-triode-below {a length with gm/ID just under 2 /V everywhere fails} -body {
    set rows [with_figure [table_rows $table] 8 3 1.99]
    refused {gmid::plots pfet_g5v0d10v5 tt $rows $plot_folder} "gmid: pfet_g5v0d10v5 tt has no point of L = 8 um *"
} -result refused
test plots-triode-at {a length with gm/ID of 2 /V everywhere is plotted} -body {
    set rows [with_figure [table_rows $table] 8 3 2.0]
    llength [gmid::plots pfet_g5v0d10v5 tt $rows $plot_folder]
} -result 3
test plots-ft-below {a length with fT just under 1 MHz everywhere fails} -body {
    set rows [with_figure [table_rows $table] 0.5 5 0.99]
    refused {gmid::plots pfet_g5v0d10v5 tt $rows $plot_folder} "gmid: pfet_g5v0d10v5 tt has no point of L = 0.5 um *"
} -result refused
test plots-ft-at {a length with fT of 1 MHz everywhere is plotted} -body {
    set rows [with_figure [table_rows $table] 0.5 5 1.0]
    llength [gmid::plots pfet_g5v0d10v5 tt $rows $plot_folder]
} -result 3

# Plots without a working gnuplot
set search_path $env(PATH)
proc plot_with_path {folder} {
    global env table plot_folder search_path
    set env(PATH) $folder
    try {
        return [gmid::plots pfet_g5v0d10v5 tt [table_rows $table] $plot_folder]
    } finally {
        set env(PATH) $search_path
    }
}
test plots-no-gnuplot {a missing gnuplot fails} -body {
    refused {plot_with_path $cases} "gmid: gnuplot is missing, install gnuplot-nox *"
} -result refused
test plots-gnuplot-error {a gnuplot error fails} -body {
    refused {plot_with_path [file join $cases gnuplot_error]} "gmid: gnuplot failed on *unknown or ambiguous terminal type"
} -result refused
test plots-gnuplot-silent {a gnuplot that writes no plot fails} -body {
    refused {plot_with_path [file join $cases gnuplot_silent]} "gmid: gnuplot wrote no *_efficiency.png"
} -result refused

# Model cards
proc passive_includes {cards} {
    set found {}
    foreach line [split $cards \n] {
        if {[regexp {^\.include (.*(res|cap)_[^/]*)$} $line -> path]} {
            lappend found [file tail $path]
        }
    }
    return $found
}
proc includes_present {cards} {
    set absent {}
    foreach line [split $cards \n] {
        if {[regexp {^\.include (.*)$} $line -> path] && ![file exists $path]} {
            lappend absent $path
        }
    }
    return $absent
}
test cards-nokit {an unknown process fails} -body {
    refused {grove::model_cards nokit} "model_cards: unknown process 'nokit', give *"
} -result refused
test cards-passives {unknown passives fail} -body {
    refused {grove::model_cards tt medium} "model_cards: unknown passives 'medium', give *"
} -result refused
test cards-library-missing {a library file that is missing fails} -body {
    refused {grove::model_cards tt typ [file join $cases absent.lib.spice]} "model_cards: no model library at *absent.lib.spice"
} -result refused
test cards-typ {typical passives include the nominal files} -body {
    set cards [grove::model_cards tt]
    list [passive_includes $cards] [includes_present $cards]
} -result {{parameters_res_nom.spice parameters_cap_nom.spice res_typical__cap_typical.spice res_typical__cap_typical__lin.spice} {}}
test cards-low {low passives replace both the res and cap files} -body {
    set cards [grove::model_cards tt low]
    puts "gmid: low passives include [join [passive_includes $cards] {, }]"
    list [passive_includes $cards] [includes_present $cards]
} -result {{parameters_res_low.spice parameters_cap_low.spice res_low__cap_low.spice res_low__cap_low__lin.spice} {}}
test cards-high {high passives replace both the res and cap files} -body {
    set cards [grove::model_cards tt high]
    list [passive_includes $cards] [includes_present $cards]
} -result {{parameters_res_high.spice parameters_cap_high.spice res_high__cap_high.spice res_high__cap_high__lin.spice} {}}
test cards-no-section {a library without the section fails} -body {
    refused {grove::model_cards ss typ [file join $cases models_faulty.lib.spice]} "model_cards: * has no section ss"
} -result refused
test cards-no-end {a section without its end fails} -body {
    refused {grove::model_cards ff typ [file join $cases models_faulty.lib.spice]} "model_cards: section ff of * has no end"
} -result refused
test cards-garbled {a line that is neither a parameter nor an include fails} -body {
    refused {grove::model_cards tt typ [file join $cases models_faulty.lib.spice]} "model_cards: cannot read '.model dummy nmos level=54' in section tt"
} -result refused
test cards-no-passives {passives on a section without nominal passives fail} -body {
    refused {grove::model_cards sf low [file join $cases models_faulty.lib.spice]} "model_cards: section sf names no nominal passives to replace"
} -result refused

cleanupTests
