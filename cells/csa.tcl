# Charge-sensitive amplifier layout

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library [lsort [glob [file join $root lib *.tcl]]] {
    source $library
}
source [file join $root design csa_sizes.tcl]

namespace eval layout {
    variable placed {}
    variable blocked {}
    variable stubs {}
    variable ends {}
    variable tracks {}
    variable pitch [grove::units 0.6]
    variable track_pitch [grove::units 0.7]
    variable track_width [grove::units 0.34]
    variable stub_width [grove::units 0.28]
}

# Take one size of design/csa_sizes.tcl
proc layout::size {device key} {
    return [dict get [set ::csa::$device] $key]
}

# Place a primitive with its origin at x y and keep its offset
proc layout::put {label cell x y} {
    variable placed
    grove::place $cell $x $y
    dict set placed $label [list $cell $x $y]
    return $cell
}

# Span of one bus or the rail of a placed primitive, as left right and middle height
proc layout::line {label net} {
    variable placed
    lassign [dict get $placed $label] cell x y
    set outline [grove::outline $cell]
    if {$net eq "rail"} {
        lassign [dict get $outline rail] y1 y2
    } else {
        lassign [dict get $outline buses $net] y1 y2
    }
    return [list [expr {[dict get $outline left] + $x}] [expr {[dict get $outline right] + $x}] [expr {($y1 + $y2) / 2 + $y}]]
}

# Riser of a placed primitive, as x low and high
proc layout::riser {label net} {
    variable placed
    lassign [dict get $placed $label] cell x y
    lassign [dict get [grove::outline $cell] risers $net] riser low high
    return [list [expr {$riser + $x}] [expr {$low + $y}] [expr {$high + $y}]]
}

# Draw a via2 between metal2 and metal3
# Pad metal2 by 0.045 um above and below, the overlap that via2.4a asks in one direction.
proc layout::via2 {x y} {
    set half [expr {[grove::units 0.28] / 2}]
    set pad [expr {$half + [grove::units 0.045]}]
    set cap [expr {$half + [grove::units 0.025]}]
    grove::paint metal2 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    grove::paint metal3 [expr {$x - $cap}] [expr {$y - $cap}] [expr {$x + $cap}] [expr {$y + $cap}]
    grove::paint via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Keep stubs out of a box
proc layout::block {box} {
    variable blocked
    lappend blocked $box
}

# Tell whether a vertical metal2 run would touch one already drawn or a blocked box
# Let a stub leave a blocked box that it starts in.
proc layout::clear {x low high {origin ""}} {
    variable stubs
    variable blocked
    variable pitch
    foreach box $blocked {
        lassign $box x1 y1 x2 y2
        if {$origin ne "" && $x >= $x1 && $x <= $x2 && $origin >= $y1 && $origin <= $y2} {
            continue
        }
        if {$x > $x1 - $pitch && $x < $x2 + $pitch && $low < $y2 && $high > $y1} {
            return 0
        }
    }
    foreach stub $stubs {
        lassign $stub other bottom top
        if {abs($other - $x) < $pitch && $low < $top + $pitch && $high > $bottom - $pitch} {
            return 0
        }
    }
    return 1
}

# Keep a vertical metal2 run out of later stubs
proc layout::reserve {x low high} {
    variable stubs
    lappend stubs [list $x [expr {min($low, $high)}] [expr {max($low, $high)}]]
}

# Find a free column for a stub along a line, starting from a preferred x
proc layout::column {left right preferred low high {origin ""}} {
    variable pitch
    set margin [grove::units 1.0]
    set left [expr {$left + $margin}]
    set right [expr {$right - $margin}]
    set preferred [expr {min(max($preferred, $left), $right)}]
    for {set step 0} {$step < 2000} {incr step} {
        foreach x [list [expr {$preferred + $step * $pitch}] [expr {$preferred - $step * $pitch}]] {
            if {$x >= $left && $x <= $right && [clear $x $low $high $origin]} {
                return $x
            }
        }
    }
    error "layout: no free column between $left and $right for a stub from $low to $high"
}

# Run metal2 from a height to its net's track, and keep the column from the lowest point it holds
proc layout::drop {net x y {low ""}} {
    variable tracks
    variable ends
    variable stub_width
    set track [dict get $tracks $net]
    set half [expr {$stub_width / 2}]
    grove::paint metal2 [expr {$x - $half}] [expr {min($y, $track)}] [expr {$x + $half}] [expr {max($y, $track)}]
    layout::via2 $x $track
    reserve $x [expr {$low eq "" ? $y : $low}] $track
    dict lappend ends $net $x
}

# Run a stub from a metal1 line down or up to its net's track
proc layout::stub {net x y} {
    grove::via1 $x $y
    drop $net $x $y
}

# Connect a placed primitive's bus or rail to its net
proc layout::connect {label line net} {
    variable tracks
    lassign [layout::line $label $line] left right y
    if {[catch {column $left $right [expr {($left + $right) / 2}] [expr {min($y, [dict get $tracks $net])}] [expr {max($y, [dict get $tracks $net])}] $y} x]} {
        error "$x, for $label $line on $net"
    }
    stub $net $x $y
}

# Connect a riser's end to its net
proc layout::connect_riser {label riser net} {
    variable tracks
    lassign [layout::riser $label $riser] x low high
    set track [dict get $tracks $net]
    drop $net $x [expr {$track > $high ? $high : $low}] [expr {$track > $high ? $low : $high}]
}

# Connect one side of a ring to its net
proc layout::connect_ring {box side net} {
    variable tracks
    lassign $box x1 y1 x2 y2
    set band [grove::ring_band 1]
    set y [expr {$side eq "bottom" ? $y1 + $band / 2 : $y2 - $band / 2}]
    set x [column [expr {$x1 + $band}] [expr {$x2 - $band}] [expr {($x1 + $x2) / 2}] [expr {min($y, [dict get $tracks $net])}] [expr {max($y, [dict get $tracks $net])}] $y]
    stub $net $x $y
}

# Draw each net's track across its stubs
proc layout::draw_tracks {{extend {}}} {
    variable tracks
    variable ends
    variable track_width
    set half [expr {$track_width / 2}]
    set reach [grove::units 0.2]
    dict for {net y} $tracks {
        if {![dict exists $ends $net]} {
            error "layout: net $net has a track and no stub"
        }
        set xs [dict get $ends $net]
        set low [expr {min([tcl::mathfunc::min {*}$xs], [dict exists $extend $net] ? [dict get $extend $net] : [tcl::mathfunc::min {*}$xs]) - $reach}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
        grove::paint metal3 $low [expr {$y - $half}] $high [expr {$y + $half}]
    }
}

# Draw the primitives
# Keep in's bus off vcp, vfb's bus off out and M4's drain behind a vss shield, because charge on vcp, vfb and ibias comes back as a tail on out.
set cell(m1) [grove::cascode p [layout::size m1 W] [layout::size m1 L] [layout::size m1 fingers] [layout::size m1 mult] [layout::size m2 L] 1 {g d m gc}]
set cell(m3) [grove::transistor n [layout::size m3 W] [layout::size m3 L] [layout::size m3 fingers] [layout::size m3 mult] {d s g} 1]
set cell(mirror) [grove::mirror n [layout::size m4 W] [layout::size m4 L] [layout::size m4 fingers] \
    [list $csa::reference_units [layout::size m4 units] $csa::cascode_units $csa::replica_units] 3 {ref out2 out3 vss out1}]
set cell(cf) [grove::mimarray [layout::size cf W] [layout::size cf L] [layout::size cf fingers] [layout::size cf mult]]
set cell(mf) [grove::transistor p [layout::size mf W] [layout::size mf L] [layout::size mf fingers] [layout::size mf mult] {g s d}]
foreach {label device polarity} {
    vcp_top vcp_top p  vcp_diode vcp_diode p  level_shift level_shift p
    follower_top follower_top p  follower_cascode follower_cascode p  follower follower p
    vcn_copy_top vcn_copy_top p  vcn_copy_diode vcn_copy_diode p
    vcn_diode vcn_diode n  vcn_middle vcn_bottom n  vcn_bottom vcn_bottom n
    replica_input replica_input p  replica_feedback replica_feedback p
} {
    set cell($label) [grove::transistor $polarity [layout::size $device W] [layout::size $device L] \
        [layout::size $device fingers] [layout::size $device mult] {g s d} [expr {$polarity eq "n"}]]
}

# Draw the bypass capacitors as gate-capacitor rows of two rows each
foreach {label device} {vcn_bypass vcn_bypass reference_bypass reference_bypass shift_bypass reference_bypass} {
    set gates [expr {[layout::size $device fingers] * [layout::size $device mult]}]
    set cell($label) [grove::gatecap p [layout::size $device W] [layout::size $device L] [expr {$gates / 2}] 2 2]
}

puts "csa: drew [array size cell] primitives"
grove::new_cell csa

# Place cells left to right with their boxes' bottoms at y
# Return the box of the row.
proc layout::row {labels x y gap} {
    global cell
    set left $x
    set top $y
    foreach label $labels {
        lassign [grove::outline_box $cell($label)] x1 y1 x2 y2
        put $label $cell($label) [expr {$x - $x1}] [expr {$y - $y1}]
        set top [expr {max($top, $y + $y2 - $y1)}]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    return [list $left $y [expr {$x - $gap}] $top]
}

# Height of a row of cells
proc layout::height {labels} {
    global cell
    set height 0
    foreach label $labels {
        lassign [grove::outline_box $cell($label)] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

# Join boxes
proc layout::around {args} {
    set boxes $args
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box $boxes {
        lassign $box b1 b2 b3 b4
        set x1 [expr {min($x1, $b1)}]
        set y1 [expr {min($y1, $b2)}]
        set x2 [expr {max($x2, $b3)}]
        set y2 [expr {max($y2, $b4)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Plan the channel's tracks from the bottom, ibias and vfb low under a vss track and in at the top
# Keep ibias and vfb off the tracks that out's stubs from the PMOS band cross, because both nets recover over hundreds of nanoseconds.
# Leave a free track on each side of out and below in, which takes about 4 fF off each of them.
set nets {ibias vss vfb shift {} out {} load_source vcn_tail vcn_stack vcn replica vcn_copy follower_stack vcp_stack vcp vcp_reference vdd {} in}
foreach net $nets index [lsearch -all $nets *] {
    if {$net eq ""} continue
    dict set layout::tracks $net [expr {($index + 1) * $layout::track_pitch}]
}
set channel_top [expr {([llength $nets] + 1) * $layout::track_pitch}]
set gap [grove::units 1.5]
set well_gap [grove::rule well_ring_gap]
set band [grove::ring_band 1]

# Place M3 and the vcn stack under the channel and the load mirror under them
# Keep M3's stubs off the mirror, whose gate runs under every row.
# The NMOS devices here are drawn with taps under their rails, because no ring or mirror tap lies within the 15 um of LU.2.
set nmos [list m3 vcn_diode vcn_middle vcn_bottom]
set nmos_box [layout::row $nmos 0 [expr {-$gap - [layout::height $nmos]}] $gap]
set mirror_box [layout::row mirror 0 [expr {[lindex $nmos_box 1] - $gap - [layout::height mirror]}] 0]
puts "csa: placed the NMOS band"

# Place cells in a row inside rings, the types from the inside out
# Return the boxes of the rings.
proc layout::ringed {labels x y types} {
    set band [grove::ring_band 1]
    set margin [expr {[grove::rule ring_clearance] + $band + ([llength $types] - 1) * ([grove::rule well_ring_gap] + $band)}]
    set box [row $labels [expr {$x + $margin}] [expr {$y + $margin}] [grove::units 1.5]]
    set boxes {}
    set clearance [grove::rule ring_clearance]
    foreach type $types {
        set box [grove::ring_around $type $box 1 1 $clearance]
        lappend boxes $box
        set clearance [grove::rule well_ring_gap]
    }
    return $boxes
}

# Place M1 and Mf in a ring on vdd inside a ring on vss, the MIM array beside them
set y [expr {$channel_top + $gap}]
set cf_box [layout::row cf 0 $y 0]
set x [expr {[lindex $cf_box 2] + $gap}]
set input_rings [layout::ringed {m1 mf} $x $y {n p}]
set input_well [lindex $input_rings 0]
set input_outer [lindex $input_rings 1]

# Place the level shift and the follower in wells on their own sources
set x [expr {[lindex $input_outer 2] + [grove::well_ring_space]}]
set shift_ring [lindex [layout::ringed level_shift $x $y {{n vcp_reference}}] 0]
set x [expr {[lindex $shift_ring 2] + [grove::well_ring_space]}]
set follower_ring [lindex [layout::ringed follower $x $y {{n vcp}}] 0]

# Place the diodes of the stacks in a ring on vdd
set x [expr {[lindex $follower_ring 2] + [grove::well_ring_space]}]
set diode_ring [lindex [layout::ringed {vcp_diode follower_cascode vcn_copy_diode} $x $y n] 0]
set first_top [lindex [layout::around $cf_box $input_outer $shift_ring $follower_ring $diode_ring] 3]

# Place the tops of the stacks, the replica and the bypass capacitors in rows in one ring on vdd
set y [expr {$first_top + [grove::well_ring_space]}]
set margin [expr {[grove::rule ring_clearance] + $band}]
set rows {
    {vcp_top follower_top vcn_copy_top}
    {replica_feedback replica_input reference_bypass}
    {vcn_bypass shift_bypass}
}
set inner [expr {$y + $margin}]
set boxes {}
foreach labels $rows {
    set box [layout::row $labels $margin $inner $gap]
    lappend boxes $box
    set inner [expr {[lindex $box 3] + $gap}]
}
set bias_ring [grove::ring_around n [layout::around {*}$boxes] 1 1 [grove::rule ring_clearance]]
puts "csa: placed the PMOS band"

# Ring the whole block on vss
set block [layout::around $mirror_box $nmos_box $cf_box $input_outer $shift_ring $follower_ring $diode_ring $bias_ring]
set outer [grove::ring_around p $block 1 1 $well_gap]
grove::substrate_pin $outer
puts "csa: block box [lmap value $outer {format %.2f [expr {$value * $grove::grid}]}]"

# Keep stubs off the risers and the MIM array
# Let stubs cross the input pair's buses, where each crossing adds a few attofarads, but not run under the MIM array's plates.
foreach label {mirror vcn_bypass reference_bypass shift_bypass} {
    lassign [dict get $layout::placed $label] name dx dy
    dict for {net riser} [dict get [grove::outline $name] risers] {
        lassign $riser x low high
        layout::reserve [expr {$x + $dx}] [expr {$low + $dy}] [expr {$high + $dy}]
    }
}
layout::block $cf_box

# Connect the input pair, Mf and the MIM array
layout::connect m1 g in
layout::connect mf s in
layout::connect m1 d out
layout::connect mf d out
layout::connect m1 gc vcp
layout::connect mf g vfb
layout::connect m1 rail vdd
layout::connect mf rail vdd
layout::connect_ring $input_well bottom vdd
layout::connect_ring $input_outer bottom vss
puts "csa: routed the input pair"

# Connect Cf's bottom plates to out below the array
set stub_half [expr {$layout::stub_width / 2}]
lassign [dict get $layout::placed cf] name dx dy
set outline [grove::outline $name]
lassign [dict get $outline rail] r1 r2
set x [expr {($r1 + $r2) / 2 + $dx}]
set foot [expr {[dict get $outline bottom] + $dy}]
set via_y [expr {$foot - [grove::units 0.8]}]
grove::paint metal3 [expr {$r1 + $dx}] [expr {$via_y - $stub_half}] [expr {$r2 + $dx}] $foot
layout::via2 $x $via_y
layout::drop out $x $via_y

# Connect Cf's top plates to in beside the array
# Turn the top plates down on metal3 past the array's right edge, so that in runs beside the array and not under its bottom plates.
lassign [dict get $outline exit] e1 e2
set exit [expr {($e1 + $e2) / 2 + $dx}]
set crown [expr {[dict get $outline top] + $dy}]
set turn_y [expr {$crown + [grove::units 0.6]}]
set side [expr {[lindex $cf_box 2] + [grove::units 0.75]}]
grove::paint metal4 [expr {$e1 + $dx}] [expr {$crown - [grove::units 0.2]}] [expr {$e2 + $dx}] [expr {$turn_y + [grove::units 0.2]}]
set jog [expr {[grove::units 0.5] / 2}]
grove::paint metal3 [expr {$exit - $jog}] [expr {$turn_y - $jog}] [expr {$side + $stub_half}] [expr {$turn_y + $jog}]
grove::via3 $exit $turn_y
layout::via2 $side $turn_y
layout::drop in $side $turn_y

# Connect the load mirror on its risers
foreach {riser net} {vss vss ref ibias out1 load_source out2 shift out3 vfb} {
    layout::connect_riser mirror $riser $net
}

# Connect M3 and the vcn stack
foreach {label line net} {
    m3 d out  m3 g vcn  m3 s load_source  m3 rail vss
    vcn_diode g vcn  vcn_diode d vcn  vcn_diode s vcn_stack  vcn_diode rail vss
    vcn_middle g vcn  vcn_middle d vcn_stack  vcn_middle s vcn_tail  vcn_middle rail vss
    vcn_bottom g vcn  vcn_bottom d vcn_tail  vcn_bottom s vss  vcn_bottom rail vss
} {
    layout::connect $label $line $net
}
puts "csa: routed the NMOS band"

# Connect the level shift, the follower and the stack diodes
foreach {label line net} {
    level_shift g shift  level_shift d shift  level_shift s vcp_reference  level_shift rail vcp_reference
    follower g shift  follower d vss  follower s vcp  follower rail vcp
    vcp_diode g vcp_reference  vcp_diode d vcp_reference  vcp_diode s vcp_stack  vcp_diode rail vdd
    follower_cascode g vcp_reference  follower_cascode d vcp  follower_cascode s follower_stack  follower_cascode rail vdd
    vcn_copy_diode g vcp_reference  vcn_copy_diode d vcn  vcn_copy_diode s vcn_copy  vcn_copy_diode rail vdd
} {
    layout::connect $label $line $net
}
layout::connect_ring $shift_ring bottom vcp_reference
layout::connect_ring $follower_ring bottom vcp
layout::connect_ring $diode_ring bottom vdd

# Connect the stack tops, the replica and the bypass capacitors
foreach {label line net} {
    vcp_top g vcp_reference  vcp_top d vcp_stack  vcp_top s vdd  vcp_top rail vdd
    follower_top g vcp_reference  follower_top d follower_stack  follower_top s vdd  follower_top rail vdd
    vcn_copy_top g vcp_reference  vcn_copy_top d vcn_copy  vcn_copy_top s vdd  vcn_copy_top rail vdd
    replica_feedback g vfb  replica_feedback d vfb  replica_feedback s replica  replica_feedback rail vdd
    replica_input g replica  replica_input d replica  replica_input s vdd  replica_input rail vdd
} {
    layout::connect $label $line $net
}
foreach {label net} {vcn_bypass vcn reference_bypass vcp_reference shift_bypass shift} {
    layout::connect_riser $label g $net
    layout::connect_riser $label b vdd
}
layout::connect_ring $bias_ring bottom vdd
layout::connect_ring $outer bottom vss
puts "csa: routed the PMOS band"

# Draw the tracks and bring the ports out at the left edge
set edge [lindex $outer 0]
set ports {vdd vss ibias in out}
layout::draw_tracks [dict create {*}[concat {*}[lmap port $ports {list $port $edge}]]]
set half [expr {$layout::track_width / 2}]
foreach port $ports {
    set y [dict get $layout::tracks $port]
    grove::pin $port metal3 $edge [expr {$y - $half}] [expr {$edge + $layout::track_width}] [expr {$y + $half}]
}
puts "csa: drew [dict size $layout::tracks] tracks and [llength $layout::stubs] stubs"

grove::write_views csa
