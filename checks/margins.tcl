# CSA operating point and saturation margins

source [file join [file dirname [file normalize [info script]]] .. sizing models.tcl]

namespace eval margins {
    # Every MOSFET of the CSA by role
    # Each row gives the name, the instance and its primitive, the kit device inside it, the drain, gate, source and body nets, the intended region and the role.
    variable devices {
        m1               x1  cascode_p    xm1 pfet {input_drain in vdd vdd}                  saturation "input device"
        m2               x1  cascode_p    xm2 pfet {out vcp input_drain vdd}                 saturation "input cascode"
        m3               x2  transistor_n xm1 nfet {out vcn load_source vss}                 saturation "load cascode"
        reference        x3  mirror3_n    xm0 nfet {ibias ibias vss vss}                     saturation "mirror reference"
        m4               x3  mirror3_n    xm1 nfet {load_source ibias vss vss}               saturation "load"
        cascode_sink     x3  mirror3_n    xm2 nfet {shift ibias vss vss}                     saturation "cascode reference sink"
        replica_sink     x3  mirror3_n    xm3 nfet {vfb ibias vss vss}                       saturation "replica sink"
        mf               x5  transistor_p xm1 pfet {out vfb in vdd}                          zero_vds   "feedback device"
        vcp_top          x6  transistor_p xm1 pfet {vcp_stack vcp_reference vdd vdd}         triode     "vcp reference top"
        vcp_diode        x7  transistor_p xm1 pfet {vcp_reference vcp_reference vcp_stack vdd} saturation "vcp reference diode"
        level_shift      x8  transistor_p xm1 pfet {shift shift vcp_reference vcp_reference} saturation "level shift"
        follower_top     x9  transistor_p xm1 pfet {follower_stack vcp_reference vdd vdd}    triode     "follower source top"
        follower_cascode x10 transistor_p xm1 pfet {vcp vcp_reference follower_stack vdd}    saturation "follower source cascode"
        follower         x11 transistor_p xm1 pfet {vss shift vcp vcp}                       saturation "vcp follower"
        vcn_copy_top     x12 transistor_p xm1 pfet {vcn_copy vcp_reference vdd vdd}          triode     "vcn copy top"
        vcn_copy_diode   x13 transistor_p xm1 pfet {vcn vcp_reference vcn_copy vdd}          saturation "vcn copy cascode"
        vcn_diode        x14 transistor_n xm1 nfet {vcn vcn vcn_stack vss}                   saturation "vcn stack diode"
        vcn_bottom       x15 transistor_n xm1 nfet {vcn_stack vcn vcn_tail vss}              triode     "vcn stack upper bottom"
        vcn_tail         x16 transistor_n xm1 nfet {vcn_tail vcn vss vss}                    triode     "vcn stack lower bottom"
        replica_input    x17 transistor_p xm1 pfet {replica replica vdd vdd}                 saturation "replica of M1"
        replica_feedback x18 transistor_p xm1 pfet {vfb vfb replica vdd}                     saturation "replica of Mf"
        vcn_bypass       x19 transistor_p xm1 pfet {vdd vcn vdd vdd}                         capacitor  "vcn bypass"
        reference_bypass x20 transistor_p xm1 pfet {vdd vcp_reference vdd vdd}               capacitor  "vcp reference bypass"
        shift_bypass     x21 transistor_p xm1 pfet {vdd shift vdd vdd}                       capacitor  "level shift bypass"
    }
    variable models {pfet sky130_fd_pr__pfet_g5v0d10v5 nfet sky130_fd_pr__nfet_g5v0d10v5}
    variable ports {vdd vss ibias in out}
    variable nodes {in out input_drain vcp vcp_reference shift vcn load_source replica vfb}
    variable corner_keys {name process vdd temp cap res}
    variable table_columns {corner device instance role region id_ua vds_v vdsat_v margin_v}
    variable level_columns {corner idd_ua rf_ac_gohm rf_gds_gohm}

    # Supply bench elements
    variable reference_current 0.5e-6
    variable detector 100e-15
    variable load 250e-15
}

# Say one step
proc margins::say {text} {
    puts "margins: $text"
    flush stdout
}

# Refuse a word where a number belongs
proc margins::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "margins: $what '$value' is not a number"
    }
    return $value
}

# Read a whole file or fail naming it
proc margins::read_text {path what} {
    return [grove::read_whole $path "margins: cannot read the $what at $path"]
}

# Split a TOML file into its tables
# Return a list of header and lines pairs, the lines before the first header under an empty header.
proc margins::toml_tables {text} {
    set tables {}
    set header ""
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            lappend tables $header $lines
            set header $line
            set lines {}
            continue
        }
        lappend lines $line
    }
    lappend tables $header $lines
    return $tables
}

# Read one key = value line
proc margins::toml_pair {line path} {
    if {[regexp {^([A-Za-z_]+)\s*=\s*"([^"]*)"$} $line -> key value]} {
        return [list $key $value]
    }
    if {[regexp {^([A-Za-z_]+)\s*=\s*(\S+)$} $line -> key value]} {
        return [list $key $value]
    }
    error "margins: cannot read '$line' in $path"
}

# Read the corners of the specification
proc margins::corners {path} {
    variable corner_keys
    set text [read_text $path specification]
    set corners {}
    foreach {header lines} [toml_tables $text] {
        if {$header ne "\[\[corner\]\]"} continue
        set corner {}
        foreach line $lines {
            lassign [toml_pair $line $path] key value
            if {$key ni $corner_keys} {
                error "margins: a corner in $path has the unknown key $key"
            }
            dict set corner $key $value
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "margins: a corner in $path has no $key"
            }
        }
        set name [dict get $corner name]
        if {[dict exists $corners $name]} {
            error "margins: $path gives corner $name twice"
        }
        number [dict get $corner vdd] "vdd of corner $name in $path"
        number [dict get $corner temp] "temp of corner $name in $path"

        # Pair the passives
        # The kit moves resistors and capacitors together, so a corner must give both the same way or neither.
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
        if {$cap ne $res || $cap ni {typ low high}} {
            error "margins: corner $name in $path gives cap '$cap' and res '$res', give both low or both high or neither"
        }
        dict set corner passives $cap
        dict set corners $name $corner
    }
    if {[dict size $corners] == 0} {
        error "margins: $path has no corner"
    }
    return $corners
}

# Read the simulator options of the sign-off
proc margins::options {path} {
    set text [read_text $path "sign-off file"]
    foreach {header lines} [toml_tables $text] {
        if {$header ne "\[spice\]"} continue
        foreach line $lines {
            lassign [toml_pair $line $path] key value
            if {$key eq "options"} {
                return $value
            }
        }
    }
    error "margins: $path has no options line under \[spice\]"
}

# Read the subcircuits of a netlist
# Return each subcircuit's ports and its instances as name, nets and cell, all in lower case.
proc margins::subcircuits {path} {
    set text [string tolower [read_text $path netlist]]

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "margins: $path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Collect instances by subcircuit
    set cells {}
    set inside ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend pins $word
            }
            dict set cells $inside [dict create ports $pins instances {}]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside ne "" && [string index $first 0] eq "x"} {

            # Take the words before the first parameter as nets and the cell
            set head {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend head $word
            }
            if {[llength $head] < 2} {
                error "margins: cannot read instance $first of $inside in $path"
            }
            dict set cells $inside instances $first [dict create nets [lrange $head 0 end-1] cell [lindex $head end]]
        }
    }
    return $cells
}

# Check the CSA netlist against the device roles
# Return the ngspice name of each device, and fail where an instance, a primitive or a net differs from what its role expects.
proc margins::roles {path} {
    variable devices
    variable models
    variable ports
    if {![file readable $path]} {
        error "margins: no CSA netlist at $path, run make $path"
    }
    set cells [subcircuits $path]
    if {![dict exists $cells csa]} {
        error "margins: $path has no subcircuit csa"
    }
    if {[dict get $cells csa ports] ne $ports} {
        error "margins: csa in $path has the ports '[dict get $cells csa ports]', not '$ports'"
    }
    set instances [dict get $cells csa instances]

    # Check each role
    set names {}
    set covered {}
    foreach {name instance cell device type nets region role} $devices {
        if {![dict exists $instances $instance]} {
            error "margins: $path has no instance $instance for $name"
        }
        set placed [dict get $instances $instance]
        if {[dict get $placed cell] ne $cell} {
            error "margins: $instance in $path is a [dict get $placed cell], but $name needs a $cell"
        }
        if {![dict exists $cells $cell]} {
            error "margins: $path has no subcircuit $cell"
        }
        set pins [dict get $cells $cell ports]
        if {[llength $pins] != [llength [dict get $placed nets]]} {
            error "margins: $instance in $path has [llength [dict get $placed nets]] nets for the [llength $pins] ports of $cell"
        }
        if {![dict exists $cells $cell instances $device]} {
            error "margins: $cell in $path has no device $device for $name"
        }
        set inner [dict get $cells $cell instances $device]
        set model [dict get $models $type]
        if {[dict get $inner cell] ne $model} {
            error "margins: $device of $cell in $path is a [dict get $inner cell], but $name needs a $model"
        }

        # Map the device's terminals through the primitive's ports
        set found {}
        foreach net [dict get $inner nets] {
            set index [lsearch -exact $pins $net]
            if {$index < 0} {
                error "margins: $device of $cell in $path joins the inner net $net"
            }
            lappend found [lindex [dict get $placed nets] $index]
        }
        if {$found ne $nets} {
            error "margins: $name ($instance $device) in $path has drain, gate, source and body on '$found', not '$nets'"
        }
        dict set names $name "m.xdut.$instance.$device.m$model"
        lappend covered $instance.$device
    }

    # Refuse a MOSFET without a role
    dict for {instance placed} $instances {
        set cell [dict get $placed cell]
        if {[string match sky130_fd_pr__*fet* $cell]} {
            error "margins: $instance of csa in $path is a MOSFET without a role"
        }
        if {[string match sky130_fd_pr__* $cell]} continue
        if {![dict exists $cells $cell]} {
            error "margins: $path has no subcircuit $cell for $instance"
        }
        dict for {device inner} [dict get $cells $cell instances] {
            set model [dict get $inner cell]
            if {[string match sky130_fd_pr__*fet* $model] && "$instance.$device" ni $covered} {
                error "margins: $device of $instance ($cell) in $path is a MOSFET without a role"
            }
            if {![string match sky130_fd_pr__* $model]} {
                error "margins: $device of $cell in $path is a $model, and the check reads one level of primitives only"
            }
        }
    }
    return $names
}

# Name a node of the CSA as the bench sees it
proc margins::node {name} {
    variable ports
    if {$name in $ports} {
        return $name
    }
    return xdut.$name
}

# Write the deck of one corner
proc margins::deck {corner options netlist names} {
    variable nodes
    variable reference_current
    variable detector
    variable load
    dict with corner {}
    set lines [list "CSA operating point at corner $name" \
        [grove::model_cards $process $passives] \
        ".temp $temp" \
        ".option $options" \
        ".include [file normalize $netlist]"]

    # Add the supply bench
    # Feed in with a unit AC current, so that the AC run reads Rf as the supply bench does.
    lappend lines "xdut vdd 0 ibias in out csa" \
        "vdd vdd 0 dc $vdd" \
        "iref vdd ibias dc [format %g $reference_current]" \
        "cdet in 0 [format %g $detector]" \
        "cload out 0 [format %g $load]" \
        "iprobe 0 in dc 0 ac 1"

    # Print the operating point
    set printed {}
    set quantities {}
    dict for {device path} $names {
        foreach what {id vds vdsat} {
            lappend quantities "let ${device}_$what = @$path\[$what\]"
            lappend printed ${device}_$what
        }
    }
    lappend quantities "let mf_gds = @[dict get $names mf]\[gds\]" "let idd = -i(vdd)"
    lappend printed mf_gds idd
    foreach level $nodes {
        lappend quantities "let v_$level = v([node $level])"
        lappend printed v_$level
    }
    lappend lines .control op {*}$quantities "print [join $printed] > op.txt"

    # Read Rf at 1 mHz, where Cf and the detector are open
    lappend lines "ac lin 1 1m 1m" "let rf_ac = real(v(in) - v(out))" "print rf_ac > ac.txt" .endc .end
    return [join $lines \n]
}

# Read name = value lines
proc margins::values {path names} {
    set text [read_text $path "ngspice output"]
    set found {}
    foreach name $names {
        set hits [regexp -all -inline -line -- "^[string map {. \\.} $name] = (\\S*)\\s*\$" $text]
        if {[llength $hits] == 0} {
            error "margins: $path gives no $name"
        }
        if {[llength $hits] > 2} {
            error "margins: $path gives $name more than once"
        }
        dict set found $name [number [lindex $hits 1] "$name in $path"]
    }
    return $found
}

# Refuse a run whose log reports an error
proc margins::check_log {path} {
    set text [read_text $path "ngspice log"]
    set errors [regexp -all -inline -line {^.*(?:[Ee]rror|aborted|imestep too small|ingular matrix|failed).*$} $text]
    if {[llength $errors] > 3} {
        error "margins: ngspice reported '[join [lrange $errors 0 2] {' and '}]' and [expr {[llength $errors] - 3}] more in $path"
    }
    if {[llength $errors]} {
        error "margins: ngspice reported '[join $errors {' and '}]' in $path"
    }
    return $path
}

# Run one corner and read its figures
proc margins::run {corner options netlist names folder} {
    variable nodes
    set name [dict get $corner name]
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder op.txt ac.txt ngspice.log] {
        file delete $old
    }
    grove::write_whole [file join $folder margins.sp] "[deck $corner $options $netlist $names]\n"
    if {[catch {grove::ngspice $folder margins.sp ngspice.log} message]} {
        error "margins: corner $name: $message"
    }
    check_log [file join $folder ngspice.log]

    set wanted {mf_gds idd}
    foreach device [dict keys $names] {
        lappend wanted ${device}_id ${device}_vds ${device}_vdsat
    }
    foreach level $nodes {
        lappend wanted v_$level
    }
    set figures [values [file join $folder op.txt] $wanted]
    dict set figures rf_ac [dict get [values [file join $folder ac.txt] rf_ac] rf_ac]
    return $figures
}

# Work out the saturation margin
proc margins::margin {vds vdsat} {
    return [expr {abs($vds) - abs($vdsat)}]
}

# Pick the least or greatest margin of one device over the corners
# Keep the first corner where two are equal.
proc margins::extreme {rows device sense} {
    if {$sense ni {least greatest}} {
        error "margins: unknown pick '$sense', give least or greatest"
    }
    set best {}
    foreach row $rows {
        if {[dict get $row device] ne $device} continue
        set value [dict get $row margin_v]
        if {$best eq "" || ($sense eq "least" && $value < [dict get $best margin_v])
                || ($sense eq "greatest" && $value > [dict get $best margin_v])} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "margins: no row of $device"
    }
    return [list [dict get $best corner] [dict get $best margin_v]]
}

# List the devices out of saturation that should be in it
# Hold only the rows whose region is saturation, and count a margin of zero as out.
proc margins::unsaturated {rows} {
    set found {}
    foreach row $rows {
        if {[dict get $row region] eq "saturation" && [dict get $row margin_v] <= 0} {
            lappend found "[dict get $row device] at [dict get $row corner] ([dict get $row margin_v] V)"
        }
    }
    return $found
}

# Read a table that this check wrote
# Refuse another header, a short line, a word in a figure's column and an empty word column.
proc margins::read_rows {path what columns figures} {
    set lines [split [string trim [read_text $path $what]] \n]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "margins: $path does not begin with the header [join $columns ,]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "margins: line $number of $path has [llength $fields] fields, not [llength $columns]"
        }
        set row {}
        foreach column $columns value $fields {
            if {$column in $figures} {
                number $value "$column on line $number of $path"
            } elseif {$value eq ""} {
                error "margins: line $number of $path has no $column"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "margins: $path holds no rows"
    }
    return $rows
}

# Read a margins table
proc margins::read_table {path} {
    variable table_columns
    return [read_rows $path "margins table" $table_columns {id_ua vds_v vdsat_v margin_v}]
}

# Read a levels table, keyed by corner
proc margins::read_levels {path} {
    variable level_columns
    variable nodes
    set columns [concat $level_columns [lmap node $nodes {string cat $node _v}]]
    set levels {}
    foreach row [read_rows $path "levels table" $columns [lrange $columns 1 end]] {
        dict set levels [dict get $row corner] $row
    }
    return $levels
}

# Check every corner and write the tables
proc margins::check {limits signoff netlist folder} {
    variable devices
    variable nodes
    variable table_columns
    variable level_columns

    # Remove the last tables, so that a failed check leaves none to read
    file delete [file join $folder margins.csv] [file join $folder levels.csv]

    set names [roles $netlist]
    say "$netlist gives every device its role, [dict size $names] MOSFETs"
    set corners [corners $limits]
    set options [options $signoff]
    say "[dict size $corners] corners from $limits, options '$options'"

    set rows {}
    set levels {}
    dict for {name corner} $corners {
        say "corner $name, [dict get $corner process] at [dict get $corner temp] C and [dict get $corner vdd] V, passives [dict get $corner passives]"
        set figures [run $corner $options $netlist $names [file join $folder margins $name]]
        foreach {device instance cell inner type nets region role} $devices {
            set vds [dict get $figures ${device}_vds]
            set vdsat [dict get $figures ${device}_vdsat]
            lappend rows [dict create corner $name device $device instance $instance.$inner role $role region $region \
                id_ua [format %.5g [expr {abs([dict get $figures ${device}_id]) * 1e6}]] \
                vds_v [format %.4f $vds] vdsat_v [format %.4f $vdsat] margin_v [format %.4f [margin $vds $vdsat]]]
        }
        if {[dict get $figures mf_gds] <= 0} {
            error "margins: corner $name gives Mf a gds of [dict get $figures mf_gds] S"
        }
        set level [list $name [format %.4f [expr {[dict get $figures idd] * 1e6}]] \
            [format %.4f [expr {[dict get $figures rf_ac] * 1e-9}]] \
            [format %.4f [expr {1e-9 / [dict get $figures mf_gds]}]]]
        foreach node $nodes {
            lappend level [format %.4f [dict get $figures v_$node]]
        }
        lappend levels $level
    }

    # Print each device's least margin, and a triode device's greatest too
    foreach {device instance cell inner type nets region role} $devices {
        lassign [extreme $rows $device least] corner value
        set line [format "least margin of %-16s %7.3f V at %s" $device $value $corner]
        if {$region ne "saturation"} {
            lassign [extreme $rows $device greatest] corner value
            append line [format ", greatest %.3f V at %s, %s by design and not held to saturation" $value $corner $region]
        }
        say $line
    }

    # Hold the saturated devices
    set out [unsaturated $rows]
    if {[llength $out]} {
        error "margins: out of saturation: [join $out {, }]"
    }

    # Write the tables whole or not at all
    set table {}
    foreach row $rows {
        lappend table [lmap column $table_columns {dict get $row $column}]
    }
    grove::write_csv [file join $folder levels.csv] [concat $level_columns [lmap node $nodes {string cat $node _v}]] $levels
    say "wrote [file join $folder levels.csv]"
    grove::write_csv [file join $folder margins.csv] $table_columns $table
    say "wrote [file join $folder margins.csv]"
}

if {[info exists argv0] && [file tail $argv0] eq "margins.tcl"} {
    if {$argc != 4} {
        puts stderr "usage: tclsh checks/margins.tcl LIMITS.toml SIGNOFF.toml NETLIST FOLDER"
        exit 2
    }
    if {[catch {margins::check {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
