# CSA layout check of the input rings and the mirror dummies

source [file join [file dirname [file normalize [info script]]] ring_loops.tcl]

namespace eval layout_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable input_net in
    variable mirror_gate ibias
    variable ground vss
    variable supply vdd
    variable ntap {mvnsubdiff mvnsubdiffcont}
    variable ptap {mvpsubdiff mvpsubdiffcont}

    # Look for the p-tap ring within 10 um of M1's well, in grid units of 5 nm
    variable reach 2000
}

# Stop with a message
proc layout_check::fail {message} {
    error "layout_check: $message"
}

# Say one step
proc layout_check::say {text} {
    puts "layout_check: $text"
    flush stdout
}

# Write a position in um
proc layout_check::at {x y} {
    return [format "(%.3f, %.3f) um" [expr {$x * 0.005}] [expr {$y * 0.005}]]
}

# Run a Magic script on the layout
proc layout_check::magic {script folder args} {
    variable root
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set rc [file join $pdk_root $pdk libs.tech magic $pdk.magicrc]
    if {![file readable $rc]} {
        fail "no Magic set-up at $rc"
    }
    set log [file join $folder [file rootname [file tail $script]].log]
    set status [catch {exec env {*}$args magic -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1} message]
    set text ""
    if {[file readable $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    if {$status || ![string match "*layout_check: done*" $text]} {
        set said [regexp -all -inline -line {^layout_check: .*$} $text]
        fail "Magic did not finish [file tail $script]: [expr {[llength $said] ? [join $said {; }] : $message}]"
    }
    return $text
}

# Read the layout flat and extract it
proc layout_check::read_layout {gds folder} {
    variable root
    if {![file readable $gds]} {
        fail "no layout at $gds"
    }
    file mkdir $folder
    foreach name {csa_flat.mag csa_flat.ext} {
        file delete [file join $folder $name]
    }
    magic [file join $root checks layout_read.tcl] $folder LAYOUT_GDS=[file normalize $gds] LAYOUT_FOLDER=[file normalize $folder]
    foreach name {csa_flat.mag csa_flat.ext} {
        if {![file readable [file join $folder $name]]} {
            fail "Magic wrote no $name from $gds"
        }
    }
}

# Read the devices of an extraction
# Return each as its model, position and nets, the body first and the gate second.
proc layout_check::devices {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {![string match "device *" $line]} continue
        if {![regexp {^device \S+ (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)$} $line -> model x y rest]} {
            fail "cannot read line $number of $path: '$line'"
        }
        set nets [lmap {quoted net} [regexp -all -inline {"([^"]*)"} $rest] {set net}]
        if {[llength $nets] < 2} {
            fail "line $number of $path names fewer than two nets: '$line'"
        }
        lappend devices [list $model $x $y $nets]
    }
    if {![llength $devices]} {
        fail "$path holds no devices"
    }
    return $devices
}

# Find the input device by its gate net
# Return its box from the positions of its fingers.
proc layout_check::input_device {devices net} {
    set xs {}
    set ys {}
    foreach device $devices {
        lassign $device model x y nets
        if {[string match *pfet* $model] && [lindex $nets 1] eq $net} {
            lappend xs $x
            lappend ys $y
        }
    }
    if {![llength $xs]} {
        fail "no PMOS has its gate on $net, so the input device is missing"
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys] [llength $xs]]
}

# Tell whether a point lies inside a rectangle
proc layout_check::inside {rect x y} {
    lassign $rect x1 y1 x2 y2
    return [expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}]
}

# Tell whether two rectangles overlap
proc layout_check::overlap {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    return [expr {$a1 < $c2 && $c1 < $a2 && $b1 < $d2 && $d1 < $b2}]
}

# Tell whether rectangles enclose every point in a closed loop
proc layout_check::encloses {rects points} {
    if {![llength $rects]} {
        return 0
    }
    foreach region [lindex [ring_regions $rects $points] 1] {
        if {$region eq "covered" || $region == 0} {
            return 0
        }
    }
    return 1
}

# Name the nets under points of the flat layout
proc layout_check::nets_at {folder points} {
    variable root
    set listing [file join $folder points.txt]
    set channel [open $listing w]
    foreach point $points {
        puts $channel [join $point]
    }
    close $channel
    set text [magic [file join $root checks layout_nodes.tcl] $folder LAYOUT_FOLDER=[file normalize $folder]]
    set names {}
    foreach {line x y name} [regexp -all -inline -line {^layout_check: node (-?\d+) (-?\d+) (\S+)$} $text] {
        lappend names $name
    }
    if {[llength $names] != [llength $points]} {
        fail "Magic named [llength $names] of [llength $points] points"
    }
    return $names
}

# Check one ring around the input device
# Take the rectangles of its layers that meet the region, and require a closed loop around the points on the net.
proc layout_check::ring {folder label rects points net around} {
    if {![encloses $rects $points]} {
        fail "the $label is open or missing: no closed loop of its taps encloses $around"
    }
    lassign [lindex $rects 0] x1 y1 x2 y2
    set name [lindex [nets_at $folder [list [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]]] 0]
    if {$name ne $net} {
        fail "the $label is on $name, not on $net"
    }
    return [list $x1 $y1]
}

# Check that every row of the mirror ends in a dummy on both sides
# Take the rows of the devices whose gates are on the mirror's gate net, and the devices of each row in x.
proc layout_check::mirror_rows {devices gate ground} {
    set rows {}
    foreach device $devices {
        lassign $device model x y nets
        if {[string match *nfet* $model] && [lindex $nets 1] eq $gate} {
            dict lappend rows $y $x
        }
    }
    if {![dict size $rows]} {
        fail "no NMOS has its gate on $gate, so the mirror is missing"
    }
    set checked {}
    foreach y [lsort -integer [dict keys $rows]] {
        set units [lsort -integer [dict get $rows $y]]
        set row {}
        foreach device $devices {
            lassign $device model x other nets
            if {[string match *nfet* $model] && $other == $y} {
                lappend row [list $x $nets]
            }
        }
        set row [lsort -integer -index 0 $row]
        foreach side {left right} end [list [lindex $row 0] [lindex $row end]] {
            lassign $end x nets
            if {[lindex $nets 1] eq $gate} {
                fail "the mirror row at [at $x $y] ends on its $side in a unit, not a dummy"
            }
            if {[lsort -unique $nets] ne [list $ground]} {
                fail "the mirror row at [at $x $y] ends on its $side in a device on [join [lsort -unique $nets] {, }], not a dummy on $ground"
            }
        }
        lappend checked [list $y [llength $units] [lindex $row 0 0] [lindex $row end 0]]
    }
    return $checked
}

# Check the layout
proc layout_check::check {gds folder} {
    variable input_net
    variable mirror_gate
    variable ground
    variable supply
    variable ntap
    variable ptap
    variable reach
    say "reading $gds flat in Magic"
    read_layout $gds $folder
    set devices [devices [file join $folder csa_flat.ext]]
    say "read [llength $devices] devices"

    # Find the input device and its well
    lassign [input_device $devices $input_net] x1 y1 x2 y2 count
    set centre [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    set corners [list [list $x1 $y1] [list $x2 $y1] [list $x1 $y2] [list $x2 $y2]]
    say "found the input device, $count fingers with the gate on $input_net, from [at $x1 $y1] to [at $x2 $y2]"
    set well {}
    foreach rect [ring_rects [file join $folder csa_flat.mag] nwell] {
        if {[inside $rect {*}$centre]} {
            set well $rect
        }
    }
    if {$well eq ""} {
        fail "no n-well holds the input device"
    }
    say "the input device stands in the n-well from [at {*}[lrange $well 0 1]] to [at {*}[lrange $well 2 3]]"

    # Check the n-tap ring inside the well
    set inner [lmap rect [ring_rects [file join $folder csa_flat.mag] $ntap] {expr {[overlap $rect $well] ? $rect : [continue]}}]
    set found [ring $folder "n-tap ring" $inner $corners $supply "the input device"]
    say "the n-tap ring inside the well encloses the input device and is on $supply, at [at {*}$found]"

    # Check the p-tap ring outside the well
    lassign $well w1 w2 w3 w4
    set region [list [expr {$w1 - $reach}] [expr {$w2 - $reach}] [expr {$w3 + $reach}] [expr {$w4 + $reach}]]
    set outer [lmap rect [ring_rects [file join $folder csa_flat.mag] $ptap] {expr {[overlap $rect $region] && ![overlap $rect $well] ? $rect : [continue]}}]
    set well_corners [list [list $w1 $w2] [list $w3 $w2] [list $w1 $w4] [list $w3 $w4]]
    set found [ring $folder "p-tap ring" $outer $well_corners $ground "the input device's well"]
    say "the p-tap ring outside the well encloses the well and is on $ground, at [at {*}$found]"

    # Check the mirror's end dummies
    foreach row [mirror_rows $devices $mirror_gate $ground] {
        lassign $row y units left right
        say "the mirror row at height [format %.3f [expr {$y * 0.005}]] um has $units units and dummies on $ground at its ends, x [format %.3f [expr {$left * 0.005}]] and [format %.3f [expr {$right * 0.005}]] um"
    }
    say "every check passed"
}

if {[info exists argv0] && [file tail $argv0] eq "layout_check.tcl"} {
    if {$argc < 1 || $argc > 2} {
        puts stderr "usage: tclsh checks/layout_check.tcl GDS ?FOLDER?"
        exit 2
    }
    set folder [expr {$argc == 2 ? [lindex $argv 1] : [file join $layout_check::root build layout_check]}]
    if {[catch {layout_check::check [lindex $argv 0] $folder} message]} {
        puts stderr $message
        puts $message
        exit 1
    }
}
