# Wiring of the CSA's extraction against its schematic

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join $root checks wiring.tcl]
puts "wiring: reading the wiring capacitance of the CSA's merged extraction and stepping both netlists at tt"

set folder [file join $root build simulations wiring]
set merged [file join $root build extraction csa_merged.spice]
set schematic [file join $root build netlist csa.spice]
set options [grove::spice_options [file join $root signoff csa.toml]]

# Step one netlist at tt and read cf_eff_ff
proc cf_eff {name netlist} {
    global folder options root
    spice_run [file join $folder $name] [tt_deck "CSA step on the $name" $options $netlist [text_of [file join $root benches step.sp] cf_eff]]
    foreach entry [dict get [step::figures [file join $folder $name]] figures] {
        lassign $entry figure value
        if {$figure eq "cf_eff_ff"} {
            return $value
        }
    }
    error "wiring: the post script gave no cf_eff_ff for the $name"
}

lassign [wiring::sums $merged] nets pairs
set named [dict create in in out out "M4's drain" [wiring::mirror_drain $merged]]
dict for {label net} $named {
    puts [format "wiring: %-12s %8.2f fF of wiring in all, on the extraction's net %s" $label [dict get $nets $net] $net]
}

test wiring-in-out {the extraction's cf_eff_ff exceeds the schematic's by the wiring between in and out within 2 %} -body {
    set coupling [dict get $pairs {in out}]
    set extracted [cf_eff extraction $merged]
    set drawn [cf_eff schematic $schematic]
    set difference [expr {$extracted - $drawn}]
    puts [format "wiring: cf_eff_ff %.4f fF extracted and %.4f fF on the schematic, %.4f fF apart, against %.4f fF of wiring between in and out" \
        $extracted $drawn $difference $coupling]
    expr {abs($difference / $coupling - 1) <= 0.02}
} -result 1

# Coupling of the slow bias nodes to the signal nodes
# Charge that out's swing puts on ibias, vfb or the shift node leaves over hundreds of nanoseconds and comes back as a tail on out.
# In a scratch run at tt, 1.94 fF from out to vfb alone took settle_ns from 133 to 316 ns.
# Find each bias node by its devices, ibias as the mirror's gate, vfb as Mf's gate and the shift node as the diode between shift and vcp_reference.
proc bias_nodes {path} {
    set found {}
    foreach line [split [text_of $path bias_nodes] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match X* $line]} continue
        lassign $words name drain gate source body model
        if {$model eq "sky130_fd_pr__pfet_g5v0d10v5" && [lsort [list $drain $source]] eq {in out}} {
            dict set found vfb $gate
        }
        if {$model eq "sky130_fd_pr__pfet_g5v0d10v5" && $drain eq $gate && $drain ne $source && $source eq $body && $source ne "vdd" && "l=1" in $words} {
            dict set found shift $gate
        }
    }
    dict set found ibias ibias
    foreach node {vfb shift} {
        if {![dict exists $found $node]} {
            error "bias_nodes: $path has no device that names $node"
        }
    }
    return $found
}
test wiring-bias-signal {out couples to ibias, vfb and the shift node by under a femtofarad each} -body {
    set worst 0.0
    dict for {label node} [bias_nodes $merged] {
        set pair [lsort [list $node out]]
        set coupling [expr {[dict exists $pairs $pair] ? [dict get $pairs $pair] : 0.0}]
        puts [format "wiring: %-6s couples to out by %.3f fF, on the extraction's net %s" $label $coupling $node]
        set worst [expr {max($worst, $coupling)}]
    }
    expr {$worst < 1.0}
} -result 1

cleanupTests
