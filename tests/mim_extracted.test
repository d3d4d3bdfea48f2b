# Extracted MIM array against the kit's capacitance terms

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] mim.tcl]
puts "mim: comparing the extracted MIM array with a hand calculation"

set netlist [file join $root build signoff csa netlists tc_mimarray.spice]
set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined continuous]

# Read a file or fail naming it
proc read_text {path what} {
    if {![file readable $path]} {
        error "mim: cannot read the $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the units of the extracted netlist
proc extracted_units {path} {
    set text [read_text $path "extracted netlist"]
    set devices {}
    set inside 0
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp {^\.subckt\s+tc_mimarray\s+(.*)$} $line -> ports]} {
            if {$ports ne "top bottom vss"} {
                error "mim: $path gives ports '$ports', not 'top bottom vss'"
            }
            set inside 1
        } elseif {$inside && [regexp {^\.ends} $line]} {
            set ended 1
            set inside 0
        } elseif {$inside && [regexp {^X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+l=(\S+)\s+w=(\S+)$} $line -> plate bottom L W]} {
            if {![string is double -strict $L] || ![string is double -strict $W]} {
                error "mim: $path line $number has a size that is not a number: '$line'"
            }
            lappend devices [list $plate $bottom $W $L]
        } elseif {$inside && [regexp {^C\S+\s+\S+\s+\S+\s+(\S+)$} $line -> value] && [string is double -strict $value]} {
            continue
        } else {
            error "mim: $path line $number is not read: '$line'"
        }
    }
    if {!$ended} {
        error "mim: $path holds no whole tc_mimarray subcircuit"
    }
    return $devices
}

# Refuse a netlist extracted before the layout was last drawn
proc fresh {path layout} {
    read_text $path "extracted netlist"
    read_text $layout "layout"
    if {[file mtime $path] < [file mtime $layout]} {
        error "mim: $path is older than $layout, so run signoff again"
    }
    return $path
}

# Run the AC deck on a netlist and read the capacitance in fF
proc simulated_capacitance {path} {
    global root
    extracted_units $path
    set folder [file join $root build simulations mim_extracted]
    file mkdir $folder
    set deck [read_text [file join $root tests cases mim_ac.sp] "AC deck"]
    set deck [string map [list {$PDK_ROOT} $::env(PDK_ROOT) NETLIST [file normalize $path]] $deck]
    set channel [open [file join $folder mim_ac.sp] w]
    puts $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b mim_ac.sp 2>@1} output]
    cd $here
    if {$status} {
        error "mim: ngspice failed on $path: [lrange [split $output \n] end-5 end]"
    }
    if {![regexp -line {^cap = (\S+)$} $output -> value]} {
        error "mim: ngspice printed no capacitance for $path"
    }
    if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
        error "mim: ngspice printed a capacitance of '$value' for $path"
    }
    return [expr {$value * 1e15}]
}

# Compare a simulated figure with the hand one, in percent
proc within {hand simulated percent} {
    foreach {name value} [list hand $hand simulated $simulated] {
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            error "mim: the $name capacitance '$value' is not a positive number"
        }
    }
    set difference [expr {100.0 * ($simulated - $hand) / $hand}]
    return [expr {abs($difference) <= $percent}]
}

# Comparison
test within-over-inside {4.99 % over the hand figure passes} -body {
    within 26.01 [expr {26.01 * 1.0499}] 5
} -result 1
test within-over-outside {5.01 % over the hand figure fails} -body {
    within 26.01 [expr {26.01 * 1.0501}] 5
} -result 0
test within-under-inside {4.99 % under the hand figure passes} -body {
    within 26.01 [expr {26.01 * 0.9501}] 5
} -result 1
test within-under-outside {5.01 % under the hand figure fails} -body {
    within 26.01 [expr {26.01 * 0.9499}] 5
} -result 0
test within-garbled {a garbled simulated figure fails} -body {
    refused {within 26.01 26.0x 5} "mim: the simulated capacitance '26.0x' is not a positive number"
} -result refused
test within-nan {a simulated figure of nan fails} -body {
    refused {within 26.01 nan 5} "mim: the simulated capacitance 'nan' is not a positive number"
} -result refused

# Inputs
test netlist-missing {a missing netlist fails} -body {
    refused {simulated_capacitance [file join $root build signoff nowhere tc_mimarray.spice]} "mim: cannot read the extracted netlist at *"
} -result refused
test netlist-garbled {a garbled netlist fails} -body {
    refused {simulated_capacitance [file join $root tests cases mim_garbled.spice]} "mim: * line * is not read: *"
} -result refused
test parameter-read {a kit parameter is read with its corner term} -body {
    kit_parameter ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*X\n" sw_cap_mim_ca
} -result 2e-15
test parameter-missing {a missing kit parameter fails} -body {
    refused {kit_parameter ".param sw_cap_mim_ca = {2e-15}\n" sw_cap_mim_dw} "mim: the kit gives no parameter sw_cap_mim_dw"
} -result refused
test parameter-garbled {a garbled kit parameter fails} -body {
    refused {kit_parameter ".param sw_cap_mim_dw = {1.5e-07*scale}\n" sw_cap_mim_dw} "mim: the kit's sw_cap_mim_dw reads *"
} -result refused
test model-missing {a model file without cap_mim_m3_1 fails} -body {
    refused {kit_model_form ".subckt sky130_fd_pr__cap_mim_m3_2 c0 c1\n.ends\n"} "mim: the kit has no cap_mim_m3_1 model"
} -result refused
test model-other {a model of another form fails} -body {
    refused {kit_model_form ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1\nc1 c0 c1 c = {sw_cap_mim_ca*w*l}\n.ends\n"} "mim: the cap_mim_m3_1 model lacks *"
} -result refused

test netlist-stale {a netlist older than its layout fails} -body {
    set older [makeFile "* old\n" older.spice]
    set newer [makeFile "* new\n" newer.gds]
    file mtime $older [expr {[file mtime $newer] - 10}]
    refused {fresh $older $newer} "mim: * is older than *"
} -result refused

# Extracted netlist
test netlist-fresh {signoff extracted the netlist after the layout was drawn} -body {
    fresh $netlist [file join $root build gds tc_mimarray.gds]
} -result $netlist
test extracted-units {the extracted netlist holds two active 2.4 um units and ten dummies} -body {
    set active 0
    set dummy 0
    foreach device [extracted_units $netlist] {
        lassign $device plate bottom W L
        if {$plate eq "top" && $bottom eq "bottom" && $W == 2.4 && $L == 2.4} {
            incr active
        } elseif {$plate eq "bottom" && $bottom eq "bottom"} {
            incr dummy
        }
    }
    puts "mim: the extracted netlist holds $active active units and $dummy dummies"
    list $active $dummy
} -result [list 2 [grove::mimarray_dummies 2 1]]

test capacitance {the extracted array is within 5 % of the kit's terms} -body {
    lassign [kit_terms $models nom] ca dw
    set hand [hand_capacitance $ca $dw 2.4 2.4 2]
    set simulated [simulated_capacitance $netlist]
    set total [dict get $hand total]
    puts "mim: ca [expr {$ca * 1e15}] fF/um2, dw [expr {$dw * 1e6}] um, two units of 2.4 by 2.4 um"
    puts [format "mim: area part       %7.3f fF" [dict get $hand area]]
    puts [format "mim: perimeter part  %7.3f fF" [dict get $hand perimeter]]
    puts [format "mim: hand total      %7.3f fF" $total]
    puts [format "mim: simulated       %7.3f fF" $simulated]
    puts [format "mim: wiring part     %7.3f fF (simulated minus device capacitance)" [expr {$simulated - $total}]]
    puts [format "mim: difference      %+7.2f %%" [expr {100.0 * ($simulated - $total) / $total}]]
    within $total $simulated 5
} -result 1

cleanupTests
