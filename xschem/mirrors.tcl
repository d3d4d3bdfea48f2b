# Mirror symbols and schematics

set outputs_max 6
set stamp "# Written by xschem/mirrors.tcl, change the script and run it again rather than this file"
set version "v {xschem version=3.4.7 file_version=1.2}"

# Name the pins of a mirror

proc pins {outputs polarity} {
    set names {ref}
    for {set output 1} {$output <= $outputs} {incr output} {
        lappend names out$output
    }
    lappend names [expr {$polarity eq "n" ? "vss" : "vdd"}]
    return $names
}

# List the parameters and their defaults

proc parameters {outputs} {
    set pairs {W 2 L 2 nf 2 units0 1}
    for {set output 1} {$output <= $outputs} {incr output} {
        lappend pairs units$output 1
    }
    return $pairs
}

# Write the symbol
# Pins sit on a 20 unit grid, ref at the left, the outputs down the right and the rail at the
# bottom (NMOS) or the top (PMOS). A PMOS symbol is the NMOS one upside down.

proc symbol {outputs polarity} {
    global stamp version
    set sign [expr {$polarity eq "n" ? 1 : -1}]
    set rail [lindex [pins $outputs $polarity] end]
    set last [expr {-40 + 20 * ($outputs - 1)}]
    set edge [expr {max(60, $last + 60)}]

    # Properties
    set format "@name @pinlist @symname"
    set template "name=x1"
    foreach {name value} [parameters $outputs] {
        append format " $name=@$name"
        append template " $name=$value"
    }
    set lines [list $version $stamp "G {}" "K {type=subcircuit" "format=\"$format\"" "template=\"$template\"" "}" \
        "V {}" "S {}" "E {}"]

    # Box and pin stubs
    foreach {x1 y1 x2 y2} [list -60 -60 60 -60 60 -60 60 $edge 60 $edge -60 $edge -60 $edge -60 -60] {
        lappend lines "L 4 $x1 [expr {$sign * $y1}] $x2 [expr {$sign * $y2}] {}"
    }
    lappend lines "L 4 -80 [expr {$sign * -40}] -60 [expr {$sign * -40}] {}"
    for {set output 1} {$output <= $outputs} {incr output} {
        set y [expr {$sign * (-40 + 20 * ($output - 1))}]
        lappend lines "L 4 60 $y 80 $y {}"
    }
    lappend lines "L 4 0 [expr {$sign * $edge}] 0 [expr {$sign * ($edge + 20)}] {}"

    # Pins
    lappend lines [pin_box ref -80 [expr {$sign * -40}] in]
    for {set output 1} {$output <= $outputs} {incr output} {
        lappend lines [pin_box out$output 80 [expr {$sign * (-40 + 20 * ($output - 1))}] out]
    }
    lappend lines [pin_box $rail 0 [expr {$sign * ($edge + 20)}] inout]

    # Pin names
    lappend lines "T {ref} -55 [expr {$sign * -40 - 10}] 0 0 0.2 0.2 {layer=7}"
    for {set output 1} {$output <= $outputs} {incr output} {
        lappend lines "T {out$output} 55 [expr {$sign * (-40 + 20 * ($output - 1)) - 10}] 0 1 0.2 0.2 {layer=7}"
    }
    set rail_y [expr {$sign > 0 ? $edge - 20 : -$edge + 5}]
    lappend lines "T {$rail} 5 $rail_y 0 0 0.2 0.2 {layer=7}"

    # Title and parameters
    set title [expr {$polarity eq "n" ? "NMOS mirror" : "PMOS mirror"}]
    set title_y [expr {$sign > 0 ? $last + 15 : -$last - 27}]
    lappend lines "T {$title} 0 $title_y 0 0 0.2 0.2 {hcenter=true}"
    set above [expr {$sign > 0 ? -100 : -$edge - 70}]
    lappend lines "T {@name} -60 $above 0 0 0.25 0.25 {}"
    lappend lines "T {@symname} 60 $above 0 1 0.25 0.25 {}"
    set values [join [lmap {name value} [parameters $outputs] {string cat $name=@$name}] " "]
    lappend lines "T {$values} -60 [expr {$above + 20}] 0 0 0.2 0.2 {layer=13}"
    return [join $lines \n]\n
}

# Write one pin of a symbol

proc pin_box {name x y direction} {
    set x1 [expr {$x - 2.5}]
    set y1 [expr {$y - 2.5}]
    return "B 5 $x1 $y1 [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=$direction}"
}

# Write one kit device of units unit counts
# Write the junction terms as the kit's own template does, for strips of 0.29 um.
# ngspice evaluates these quoted terms inside the kit's subcircuit, where W is the whole width, so they divide W by nf.

proc device {name x mirrored units polarity} {
    set kit [expr {$polarity eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
    return [join [list \
        "C {sky130_fd_pr/$kit.sym} $x 0 0 $mirrored {name=$name" \
        "W=\\{W*nf\\}" \
        "L=\\{L\\}" \
        "nf=\\{nf\\}" \
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"" \
        "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"" \
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"" \
        "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"" \
        "nrd=\"'0.29 / W'\"" \
        "nrs=\"'0.29 / W'\"" \
        "mult=\\{$units\\}" \
        "model=$kit" \
        "spiceprefix=X" \
        "}"] \n]
}

# Write the schematic
# The reference diode stands at the left, the outputs 300 units apart to its right, every gate on
# ref. The drains run away from the rail, which is below (NMOS) or above (PMOS) the devices.

proc schematic {outputs polarity} {
    global stamp version
    set sign [expr {$polarity eq "n" ? 1 : -1}]
    set rail [lindex [pins $outputs $polarity] end]
    set lines [list $version $stamp "G {}" "K {}" "V {}" "S {}" "E {}"]
    set drain [expr {-30 * $sign}]
    set source [expr {30 * $sign}]
    set wire_end [expr {-80 * $sign}]
    set rail_y [expr {80 * $sign}]
    set last [expr {100 + 300 * ($outputs - 1)}]

    # Reference diode
    lappend lines "N -120 $drain -120 $wire_end {lab=ref}"
    lappend lines "N -180 $wire_end -120 $wire_end {lab=ref}"
    lappend lines "N -120 $wire_end 0 $wire_end {lab=ref}"
    lappend lines "N 0 $wire_end 0 0 {lab=ref}"
    lappend lines "N -80 0 0 0 {lab=ref}"
    lappend lines "N -120 $source -120 $rail_y {lab=$rail}"
    lappend lines "N -140 0 -120 0 {lab=$rail}"
    lappend lines "N -140 0 -140 $rail_y {lab=$rail}"

    # Outputs
    for {set output 1} {$output <= $outputs} {incr output} {
        set x [expr {100 + 300 * ($output - 1)}]
        set terminal [expr {$x + 20}]
        lappend lines "N [expr {$x - 60}] 0 [expr {$x - 20}] 0 {lab=ref}"
        lappend lines "N $terminal $drain $terminal $wire_end {lab=out$output}"
        lappend lines "N $terminal $wire_end [expr {$x + 80}] $wire_end {lab=out$output}"
        lappend lines "N $terminal $source $terminal $rail_y {lab=$rail}"
        lappend lines "N $terminal 0 [expr {$x + 40}] 0 {lab=$rail}"
        lappend lines "N [expr {$x + 40}] 0 [expr {$x + 40}] $rail_y {lab=$rail}"
    }

    # Rail
    lappend lines "N -140 $rail_y [expr {$last + 40}] $rail_y {lab=$rail}"
    lappend lines "N 0 $rail_y 0 [expr {120 * $sign}] {lab=$rail}"

    # Devices
    lappend lines [device M0 -100 1 {units0} $polarity]
    for {set output 1} {$output <= $outputs} {incr output} {
        lappend lines [device M$output [expr {100 + 300 * ($output - 1)}] 0 units$output $polarity]
    }

    # Gate labels and pins
    for {set output 1} {$output <= $outputs} {incr output} {
        set x [expr {100 + 300 * ($output - 1)}]
        lappend lines "C {lab_pin.sym} [expr {$x - 60}] 0 0 0 {name=l$output lab=ref}"
    }
    lappend lines "C {ipin.sym} -180 $wire_end 0 0 {name=p0 lab=ref}"
    for {set output 1} {$output <= $outputs} {incr output} {
        set x [expr {100 + 300 * ($output - 1)}]
        lappend lines "C {opin.sym} [expr {$x + 80}] $wire_end 0 0 {name=p$output lab=out$output}"
    }
    lappend lines "C {iopin.sym} 0 [expr {120 * $sign}] 0 0 {name=p[expr {$outputs + 1}] lab=$rail}"

    # Notes
    set note_y [expr {$sign > 0 ? -140 : 100}]
    lappend lines "T {reference, units0 units} -160 $note_y 0 0 0.3 0.3 {}"
    for {set output 1} {$output <= $outputs} {incr output} {
        set x [expr {100 + 300 * ($output - 1)}]
        lappend lines "T {out$output, units$output units} [expr {$x - 20}] $note_y 0 0 0.3 0.3 {}"
    }
    return [join $lines \n]\n
}

# Write every file

set folder [expr {$argc > 0 ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
file mkdir $folder
foreach polarity {n p} {
    for {set outputs 1} {$outputs <= $outputs_max} {incr outputs} {
        foreach {kind text} [list sym [symbol $outputs $polarity] sch [schematic $outputs $polarity]] {
            set path [file join $folder mirror${outputs}_$polarity.$kind]
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
            puts "mirrors: wrote $path"
        }
    }
}
