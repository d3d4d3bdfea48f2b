# Noise of the CSA schematic against a hand calculation

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] mim.tcl]
source [file join $root xschem csa_values.tcl]
puts "noise_csa: running the noise bench on the CSA schematic at tt and comparing enc_e with hand calculations"

set netlist [file join $root build netlist csa.spice]
set bench [file join $root benches noise.sp]
set folder [file join $root build simulations noise_csa]
set models [file join [file dirname [grove::model_library]] continuous]
set options [grove::spice_options [file join $root signoff csa.toml]]
set boltzmann 1.380649e-23
set electron 1.602176634e-19
set kelvin 300.15
set tau 0.5e-6
set detector 100e-15
set gamma [expr {2.0 / 3.0}]
set input_device m.xdut.x1.xm1.msky130_fd_pr__pfet_g5v0d10v5
set mirror_output m.xdut.x3.xm1.msky130_fd_pr__nfet_g5v0d10v5
set mirror_reference m.xdut.x3.xm0.msky130_fd_pr__nfet_g5v0d10v5
csa_values::load [file join $root design csa_sizes.tcl]

# Read one number that ngspice printed
proc printed {output name} {
    regsub -all {[][{}()*+?.\\^$|]} $name {\\&} quoted
    if {![regexp -line "^$quoted\\s*=\\s*(\\S+)" $output -> value]} {
        error "noise_csa: ngspice printed no $name"
    }
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "noise_csa: $name = '$value' is not a number"
    }
    return $value
}

# Run the noise bench unchanged at tt
puts "noise_csa: running benches/noise.sp on the schematic at tt"
set bench_output [spice_run [file join $folder bench] [tt_deck "CSA noise bench at tt" $options $netlist [text_of $bench noise_csa]]]
set enc [printed $bench_output enc_e]
set noise_uv [printed $bench_output noise_uv]
puts "noise_csa: enc_e = [format %.3f $enc], noise_uv = [format %.3f $noise_uv]"

# Read the operating point and each device's share of the output noise
# Ask .noise for a summary of every device, which the bench leaves out to keep its log short.
set lines [bench_elements $bench]
lappend lines .control op \
    "print @$input_device\[gm\] @$input_device\[cgg\] @$mirror_output\[gm\] @$mirror_reference\[gm\]" \
    {print v(in) v(xdut.input_drain)} \
    {noise v(shaped) icharge dec 50 10 1g 1} {setplot noise2} {print all} .endc .end
puts "noise_csa: reading the operating point and the noise of each device"
set summary [spice_run [file join $folder summary] [tt_deck "CSA noise summary at tt" $options $netlist [join $lines \n]]]
set shares {}
foreach {line device value} [regexp -all -inline -line {^onoise_total\.(\S+)\s*=\s*(\S+)$} $summary] {
    dict set shares $device $value
}
set total_uv [expr {1e6 * [printed $summary onoise_total]}]

# Read M1's 1/f coefficient from a deck of M1 alone at its bias
# Take the coefficient at the shaper's centre, 1/(2 pi tau), because the kit's 1/f exponent is not 1.
proc flicker_coefficient {gate drain} {
    global options netlist folder input_device tau
    set centre [expr {1.0 / (2.0 * acos(-1) * $tau)}]
    set body [join [list \
        "vsource source 0 3.3" \
        "vgate gate 0 dc $gate ac 1" \
        "vdrain drain 0 dc $drain" \
        "hsense sense 0 vdrain 1" \
        "x1 gate drain source source transistor_p W=[csa_value m1 W] L=[csa_value m1 L] nf=[csa_value m1 fingers] mult=[csa_value m1 mult]" \
        .control op {print @m.x1.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]} \
        "noise v(sense) vgate lin 1 $centre $centre 1" \
        {print onoise.m.x1.xm1.msky130_fd_pr__pfet_g5v0d10v5.1overf} .endc .end] \n]
    puts "noise_csa: reading M1's 1/f noise alone at [format %.1f [expr {$centre / 1e3}]] kHz"
    set output [spice_run [file join $folder input_device] [tt_deck "M1 alone at tt" $options $netlist $body]]
    set gm [printed $output {@m.x1.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]}]
    set density [printed $output onoise.m.x1.xm1.msky130_fd_pr__pfet_g5v0d10v5.1overf]
    return [expr {($density / $gm) ** 2 * $centre}]
}

# Hand ENC of a series density through CR-RC2
# Take the white integral as S/(32 tau) and the 1/f integral as K/4, and the peak as 2/e^2 of the step Q/Cf.
proc hand_enc {white flicker capacitance} {
    global tau electron
    set output_rms [expr {sqrt($white / (32.0 * $tau) + $flicker / 4.0)}]
    return [expr {$capacitance * $output_rms * exp(2.0) / 2.0 / $electron}]
}

# Gather the hand terms
set gm1 [printed $summary "@$input_device\[gm\]"]
set cgg1 [printed $summary "@$input_device\[cgg\]"]
set gm4 [printed $summary "@$mirror_output\[gm\]"]
set gm0 [printed $summary "@$mirror_reference\[gm\]"]
lassign [kit_terms $models nom] ca dw
set cf [expr {1e-15 * [dict get [hand_capacitance $ca $dw [csa_value cf W] [csa_value cf L] \
    [expr {[csa_value cf fingers] * [csa_value cf mult]}]] total]}]
set capacitance [expr {$detector + $cf + $cgg1}]
set flicker [flicker_coefficient [printed $summary v(in)] [printed $summary v(xdut.input_drain)]]
set white_input [expr {4.0 * $boltzmann * $kelvin * $gamma / $gm1}]
set white_mirror [expr {4.0 * $boltzmann * $kelvin * $gamma * $gm4 * (1.0 + $gm4 / $gm0) / $gm1 ** 2}]
puts [format "noise_csa: gm of M1 %.2f uS, of M4 %.2f uS, of the mirror reference %.3f uS" [expr {1e6 * $gm1}] [expr {1e6 * $gm4}] [expr {1e6 * $gm0}]]
puts [format "noise_csa: input capacitance %.2f fF, of it Cf %.2f fF from the kit's MIM terms and M1's cgg %.2f fF" \
    [expr {1e15 * $capacitance}] [expr {1e15 * $cf}] [expr {1e15 * $cgg1}]]
puts [format "noise_csa: M1's white density %.3e V2/Hz with gamma 2/3, its 1/f coefficient %.3e V2, the mirror's white density at the input %.3e V2/Hz" \
    $white_input $flicker $white_mirror]
foreach device [list $input_device $mirror_output $mirror_reference] name {M1 M4 {the mirror reference}} {
    if {![dict exists $shares $device]} {
        error "noise_csa: the summary has no noise of $device"
    }
    puts [format "noise_csa: %s gives %.1f %% of the output noise power" $name [expr {100.0 * ([dict get $shares $device] / 1e-6 / $total_uv) ** 2}]]
}

# Compare in percent
proc within {value reference percent} {
    return [expr {abs(100.0 * ($value / $reference - 1)) <= $percent}]
}

# Keep the kit's negative thermal noise out
test noise-positive {no device of the noise deck gives negative or undefined noise} -body {
    set bad {}
    dict for {device value} $shares {
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value < 0} {
            lappend bad "$device $value"
        }
    }
    puts "noise_csa: [dict size $shares] noise sources read, [llength $bad] negative or undefined"
    if {[dict size $shares] < 20} {
        error "noise_csa: the summary gave only [dict size $shares] noise sources"
    }
    set bad
} -result {}

# Hand ENC from M1 alone
test noise-hand-input {enc_e agrees with M1's white and 1/f noise within 25 %} -body {
    set hand [hand_enc $white_input $flicker $capacitance]
    puts [format "noise_csa: enc_e %.2f against %.2f from M1 alone, %+.1f %%" $enc $hand [expr {100.0 * ($enc / $hand - 1)}]]
    within $enc $hand 25
} -result 1

# Hand ENC from M1 and the load mirror
test noise-hand-mirror {enc_e agrees with M1's noise and the load mirror's white noise within 25 %} -body {
    set hand [hand_enc [expr {$white_input + $white_mirror}] $flicker $capacitance]
    puts [format "noise_csa: enc_e %.2f against %.2f from M1 and the load mirror, %+.1f %%" $enc $hand [expr {100.0 * ($enc / $hand - 1)}]]
    within $enc $hand 25
} -result 1

cleanupTests
