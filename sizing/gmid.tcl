# gm/ID tables

source [file join [file dirname [info script]] models.tcl]
source [file join [file dirname [info script]] plots.tcl]

namespace eval gmid {
    variable lengths {0.5 0.6 0.8 1 2 4 8 20}
    variable width 4
    variable vds 1.0
    variable step 0.01
    variable vmax 3.3
    # The tt_body table holds the body 1 V behind the source, for devices whose body sits on a supply
    variable corners {tt {tt 27 0} tt_body {tt 27 1.0} tt_hot {tt 85 0} ss_hot {ss 85 0} ff_hot {ff 85 0} fs_hot {fs 85 0}}
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable columns {L_um VGS_V ID_W_uA_um gm_ID_per_V gm_gds fT_MHz Cgg_WL_fF_um2}
}

# Write the deck of one length
# Tie the source to ground, hold the body behind it, and turn the supplies round for the PMOS, so VGS and VDS sweep the same way for both.
proc gmid::deck {device corner length data} {
    variable width
    variable vds
    variable step
    variable vmax
    variable corners
    lassign [dict get $corners $corner] process temperature body
    set instance "@m.xdut.msky130_fd_pr__$device"
    if {[string match n* $device]} {
        set sources "vgs g 0 0\nvds d 0 $vds\nvbs b 0 [expr {-$body}]"
    } else {
        set sources "vgs 0 g 0\nvds 0 d $vds\nvbs b 0 $body"
    }
    set vectors {}
    foreach quantity {id gm gds cgg} {
        lappend vectors "$instance\[$quantity\]"
    }
    return [join [list \
        "gm/ID sweep of $device at L = $length um, corner $corner" \
        [grove::model_cards $process] \
        ".temp $temperature" \
        ".option reltol=1e-4 gmin=1e-15" \
        $sources \
        "xdut d g 0 b sky130_fd_pr__$device w=$width l=$length nf=1" \
        ".control" \
        "save [join $vectors]" \
        "dc vgs 0 $vmax $step" \
        "set wr_singlescale" \
        "wrdata $data [join $vectors]" \
        ".endc" \
        ".end"] \n]
}

# Read what one run wrote
# Every row must hold the sweep voltage and four positive figures, so a garbled or partial run stops the table.
proc gmid::rows {path length} {
    variable width
    variable step
    variable vmax
    if {![file exists $path]} {
        error "gmid: ngspice wrote no $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set expected [expr {int(round($vmax / $step)) + 1}]
    if {[llength $lines] != $expected} {
        error "gmid: $path has [llength $lines] rows, not $expected"
    }
    set area [expr {$width * $length}]
    set rows {}
    foreach line $lines {
        if {[llength $line] != 5} {
            error "gmid: cannot read '$line' in $path"
        }
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "gmid: '$value' in $path is not a number"
            }
        }
        lassign $line vgs id gm gds cgg
        set id [expr {abs($id)}]
        if {$id <= 0 || $gm <= 0 || $gds <= 0 || $cgg <= 0} {
            error "gmid: a figure at VGS = $vgs in $path is not positive"
        }
        lappend rows [list $length [format %.3f $vgs] \
            [format %.6g [expr {$id * 1e6 / $width}]] \
            [format %.6g [expr {$gm / $id}]] \
            [format %.6g [expr {$gm / $gds}]] \
            [format %.6g [expr {$gm / (2 * acos(-1) * $cgg) / 1e6}]] \
            [format %.6g [expr {$cgg * 1e15 / $area}]]]
    }
    return $rows
}

# Sweep every length of one device and corner
proc gmid::table {device corner output} {
    variable lengths
    variable corners
    variable devices
    variable columns
    if {$device ni $devices} {
        error "gmid: unknown device '$device', give [join $devices { or }]"
    }
    if {![dict exists $corners $corner]} {
        error "gmid: unknown corner '$corner', give [join [dict keys $corners] {, }]"
    }
    set folder [file join [file dirname $output] runs ${device}_$corner]
    file mkdir $folder

    set rows {}
    foreach length $lengths {
        puts "gmid: $device $corner L = $length um"
        flush stdout
        set name "L$length"
        set channel [open [file join $folder $name.sp] w]
        puts $channel [deck $device $corner $length $name.data]
        close $channel
        file delete [file join $folder $name.data]
        if {[catch {grove::ngspice $folder $name.sp $name.log} message]} {
            error "gmid: $message"
        }
        lappend rows {*}[rows [file join $folder $name.data] $length]
    }

    # Write the table whole or not at all
    grove::write_csv $output $columns $rows
    puts "gmid: wrote $output"

    # Plot what the table holds
    foreach plot [plots $device $corner $rows [file join [file dirname $output] plots]] {
        puts "gmid: plotted $plot"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "gmid.tcl"} {
    if {$argc != 3} {
        puts stderr "usage: tclsh sizing/gmid.tcl DEVICE CORNER OUTPUT.csv"
        exit 2
    }
    if {[catch {gmid::table {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
