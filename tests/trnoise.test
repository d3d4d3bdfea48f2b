# Transient noise check

source [file join [file dirname [info script]] setup.tcl]
source [file join $root checks trnoise.tcl]
puts "trnoise: checking the transient noise check's sources, fit, readers and comparison"

set cases [file join $root tests cases trnoise]
set runs [file join $root build trnoise tests]

# Shaper of 0.5 us and what it passes
# Take |H|^2 = x^2 / (1 + x^2)^3 with x = 2 pi f tau, which passes a white density S as S / (32 tau) and a density K / f as K / 4.
set tau 0.5e-6
set white_gain [expr {1.0 / (32 * $tau)}]
set flicker_gain 0.25

# Resistor network, 1 MOhm at 27 C with 4e-9 V^2 of flicker
set resistor_white [expr {4 * 1.380649e-23 * 300.15 * 1e6}]
set resistor_flicker 4e-9

# Read the element lines of case files
proc elements {args} {
    global cases
    set lines {}
    foreach name $args {
        set path [file join $cases $name]
        lappend lines {*}[split [string trim [grove::read_whole $path "elements: no file at $path"]] \n]
    }
    return $lines
}

# Measure the sources alone through the shaper
# Run 8 ms, which holds the statistical spread of the RMS near 0.8 %.
proc source_alone {case white flicker} {
    global runs
    set sources [trnoise::sources $white $flicker]
    puts "trnoise: $case drives the shaper with trnoise([format %.4g [dict get $sources white]] $trnoise::step 0 0) and trnoise(0 $trnoise::step 1 [format %.4g [dict get $sources flicker]])"
    set length $trnoise::length
    set trnoise::length 8e-3
    try {
        set measured [trnoise::transient [file join $runs $case] "sources alone" {} [elements shaper.sp] {out 0} shaped $sources]
    } finally {
        set trnoise::length $length
    }
    return [dict get $measured rms]
}

# Build a density S(f) = white + flicker / f through the shaper
# Ripple the input density by 0.5 % in alternate points, so that the fit has to average.
proc synthetic {white flicker ripple} {
    global tau
    set frequencies {}
    set inputs {}
    set outputs {}
    set sign 1
    for {set index 0} {$index <= 400} {incr index} {
        set frequency [expr {10.0 * 10 ** ($index / 50.0)}]
        set x [expr {2 * acos(-1) * $frequency * $tau}]
        set input [expr {($white + $flicker / $frequency) * (1 + $sign * $ripple)}]
        lappend frequencies $frequency
        lappend inputs $input
        lappend outputs [expr {$input * $x * $x / (1 + $x * $x) ** 3}]
        set sign [expr {-$sign}]
    }
    return [list $frequencies $inputs $outputs]
}

# Say how far a figure lies from its aim
proc deviation {name value aim} {
    set off [expr {$value / $aim - 1}]
    puts "trnoise: $name [format %.5g $value], aim [format %.5g $aim], [format %+.2f [expr {$off * 100}]] %"
    return $off
}

# Comparison just inside and just past each limit
test judge-low-inside {a ratio of 0.851 lies inside} -body {
    dict get [trnoise::judge [expr {0.851 * 58.45e-6}] 58.45e-6] inside
} -result 1
test judge-low-past {a ratio of 0.849 lies outside} -body {
    dict get [trnoise::judge [expr {0.849 * 58.45e-6}] 58.45e-6] inside
} -result 0
test judge-high-inside {a ratio of 1.149 lies inside} -body {
    dict get [trnoise::judge [expr {1.149 * 58.45e-6}] 58.45e-6] inside
} -result 1
test judge-high-past {a ratio of 1.151 lies outside} -body {
    dict get [trnoise::judge [expr {1.151 * 58.45e-6}] 58.45e-6] inside
} -result 0
test judge-zero-noise {a .noise RMS of zero fails} -body {
    refused {trnoise::judge 58.45e-6 0} "trnoise: cannot compare a transient RMS of * with a .noise RMS of 0 V"
} -result refused
test judge-garbled {a transient RMS of nan fails} -body {
    refused {trnoise::judge nan 58.45e-6} "trnoise: the transient RMS 'nan' is not a number"
} -result refused

# Definitions of the sources, checked on the sources alone
test source-white {a white source sized for 1e-14 V^2/Hz gives S / (32 tau) through the shaper within 4 %} -body {
    set rms [source_alone source-white 1e-14 0]
    expr {abs([deviation "white rms through the shaper" $rms [expr {sqrt(1e-14 * $white_gain)}]]) < 0.04}
} -result 1
test source-flicker {a 1/f source sized for 4e-9 V^2 gives K / 4 through the shaper within 4 %} -body {
    set rms [source_alone source-flicker 0 4e-9]
    expr {abs([deviation "1/f rms through the shaper" $rms [expr {sqrt(4e-9 * $flicker_gain)}]]) < 0.04}
} -result 1
# Fixed seed of the transient
test source-repeats {two runs of the same sources give the same RMS} -body {
    set first [source_alone source-repeat-first 1e-14 0]
    set second [source_alone source-repeat-second 1e-14 0]
    puts "trnoise: two runs read [format %.9g $first] and [format %.9g $second] V"
    expr {$first == $second}
} -result 1

test source-negative {a negative flicker coefficient cannot size a source} -body {
    refused {trnoise::sources 1e-14 -4e-9} "trnoise: cannot size sources for a white density of 1e-14 V^2/Hz and a flicker coefficient of -4e-9 V^2"
} -result refused

# Fit of synthetic densities
test fit-synthetic {the fit recovers 6e-16 V^2/Hz and 7e-10 V^2 within 1 % through a ripple of 0.5 %} -body {
    lassign [synthetic 6e-16 7e-10 0.005] frequencies inputs outputs
    set fitted [trnoise::fit $frequencies $inputs $outputs]
    set white [deviation "fitted white" [dict get $fitted white] 6e-16]
    set flicker [deviation "fitted flicker" [dict get $fitted flicker] 7e-10]
    list [expr {abs($white) < 0.01}] [expr {abs($flicker) < 0.01}] [dict get $fitted points]
} -result {1 1 224}
test fit-worst-later {a point 5 % low after one 3 % high is the worst, the fit lying above it} -body {
    lassign [synthetic 6e-16 7e-10 0] frequencies inputs outputs
    lset inputs 150 [expr {[lindex $inputs 150] * 1.03}]
    lset inputs 200 [expr {[lindex $inputs 200] * 0.95}]
    set fitted [trnoise::fit $frequencies $inputs $outputs]
    list [expr {[dict get $fitted worst_frequency] == [lindex $frequencies 200]}] [expr {[dict get $fitted worst] > 0.04}]
} -result {1 1}
test fit-worst-earlier {a point 5 % low before one 3 % high is the worst, the fit lying above it} -body {
    lassign [synthetic 6e-16 7e-10 0] frequencies inputs outputs
    lset inputs 150 [expr {[lindex $inputs 150] * 0.95}]
    lset inputs 200 [expr {[lindex $inputs 200] * 1.03}]
    set fitted [trnoise::fit $frequencies $inputs $outputs]
    list [expr {[dict get $fitted worst_frequency] == [lindex $frequencies 150]}] [expr {[dict get $fitted worst] > 0.04}]
} -result {1 1}
test fit-negative {a density that rises with frequency gives a negative flicker coefficient and fails} -body {
    lassign [synthetic 6e-16 0 0] frequencies inputs outputs
    set inputs [lmap frequency $frequencies input $inputs {expr {$input * sqrt($frequency / 1e5)}}]
    refused {trnoise::fit $frequencies $inputs $outputs} "trnoise: the fit gives a flicker coefficient of -* V^2, not a positive number"
} -result refused
test fit-few {a sweep of two points a decade holds too few points in the band and fails} -body {
    lassign [synthetic 6e-16 7e-10 0] frequencies inputs outputs
    set sparse {{} {} {}}
    foreach frequency $frequencies input $inputs output $outputs index [lsearch -all $frequencies *] {
        if {$index % 25 == 0} {
            lset sparse 0 end+1 $frequency
            lset sparse 1 end+1 $input
            lset sparse 2 end+1 $output
        }
    }
    refused {trnoise::fit {*}$sparse} "trnoise: the band from 1000 Hz to 3e+07 Hz holds 9 points, fewer than 20"
} -result refused
test fit-no-output {a sweep without output noise gives no fit and fails} -body {
    lassign [synthetic 6e-16 7e-10 0] frequencies inputs outputs
    refused {trnoise::fit $frequencies $inputs [lmap output $outputs {expr {0.0}}]} "trnoise: the fit over 224 points is singular"
} -result refused
test fit-lengths {densities of unequal lengths fail} -body {
    lassign [synthetic 6e-16 7e-10 0] frequencies inputs outputs
    refused {trnoise::fit $frequencies [lrange $inputs 1 end] $outputs} "trnoise: the fit needs one input and one output density at each of the 401 frequencies"
} -result refused

# RMS of written waveforms
test rms-lines {straight lines between +1 and -1 have an RMS of 1/sqrt(3)} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 20000} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend values [expr {$index % 2 ? -1.0 : 1.0}]
    }
    set measured [trnoise::rms $times $values 0]
    format %.9f [expr {[dict get $measured rms] * sqrt(3)}]
} -result 1.000000000
test rms-start {samples before the start do not count} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 30000} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend values [expr {$index < 10000 ? 1e3 * $index : ($index % 2 ? -1.0 : 1.0)}]
    }
    set measured [trnoise::rms $times $values 10e-6]
    list [format %.9f [expr {[dict get $measured rms] * sqrt(3)}]] [dict get $measured samples]
} -result {1.000000000 20001}
test rms-no-time {samples that all share one time fail} -body {
    set times [lrepeat 20000 1e-6]
    set values [lrepeat 20000 1.0]
    refused {trnoise::rms $times $values 0} "trnoise: the waveform's 20000 samples from 0 s span no time"
} -result refused
test rms-few {a waveform of 9999 samples after the start fails} -body {
    set times {}
    set values {}
    for {set index 0} {$index < 10999} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend values [expr {$index % 2 ? -1.0 : 1.0}]
    }
    refused {trnoise::rms $times $values 1e-6} "trnoise: the waveform holds 9999 samples from 1e-06 s, fewer than 10000"
} -result refused

# Data that ngspice wrote
set density {frequency inoise_spectrum onoise_spectrum}
test read-good {a density file is read by its columns} -body {
    dict get [trnoise::read_columns [file join $cases density_good.data] $density] inoise_spectrum
} -result {5.557539540000e-05 5.431015220000e-05 5.307282430000e-05}
test read-missing {a missing density file fails} -body {
    refused {trnoise::read_columns [file join $cases nowhere.data] $density} "trnoise: no data at *nowhere.data"
} -result refused
test read-garbled {a garbled value fails} -body {
    refused {trnoise::read_columns [file join $cases density_garbled.data] $density} \
        "trnoise: value on line 3 of *density_garbled.data '5.43101522-05' is not a number"
} -result refused
test read-nan {a value of nan fails} -body {
    refused {trnoise::read_columns [file join $cases density_nan.data] $density} "trnoise: value on line 3 of *density_nan.data 'nan' is not a number"
} -result refused
test read-short {a line with a value left out fails} -body {
    refused {trnoise::read_columns [file join $cases density_short.data] $density} "trnoise: line 3 of *density_short.data has not 3 values"
} -result refused
test read-columns {a file without the input density fails} -body {
    refused {trnoise::read_columns [file join $cases density_columns.data] $density} \
        "trnoise: *density_columns.data has the columns 'frequency        onoise_spectrum', not 'frequency inoise_spectrum onoise_spectrum'"
} -result refused
test read-empty {a file of a header only fails} -body {
    refused {trnoise::read_columns [file join $cases density_empty.data] $density} "trnoise: *density_empty.data holds no data"
} -result refused
test read-backwards {time that runs backwards fails} -body {
    refused {trnoise::read_columns [file join $cases shaped_backwards.data] {time v(shaped)}} "trnoise: time runs backwards on line 4 of *shaped_backwards.data"
} -result refused
test printed-good {the output noise is read} -body {
    trnoise::printed [file join $cases total_good.txt] onoise_total
} -result 5.845297e-05
test printed-nan {an output noise of nan fails} -body {
    refused {trnoise::printed [file join $cases total_nan.txt] onoise_total} "trnoise: onoise_total in *total_nan.txt 'nan' is not a number"
} -result refused
test printed-missing {a file without the output noise fails} -body {
    refused {trnoise::printed [file join $cases total_missing.txt] onoise_total} "trnoise: *total_missing.txt gives no onoise_total"
} -result refused

# Bench, netlist and ngspice
test bench-position {the noise bench's detector is moved onto the series position and the charge source left out} -body {
    set taken [trnoise::bench_elements [file join $root benches noise.sp]]
    set elements [dict get $taken elements]
    list [lsearch -inline $elements cdet*] [llength [lsearch -all $elements icharge*]] [dict get $taken position]
} -result {{cdet in detector 100f} 0 {detector 0}}
test bench-no-detector {a bench with its detector on out fails} -body {
    refused {trnoise::bench_elements [file join $cases no_detector.sp]} "trnoise: *no_detector.sp puts cdet between 'out 0', not between in and 0"
} -result refused
test bench-no-control {a bench without a control block fails} -body {
    refused {trnoise::bench_elements [file join $cases no_control.sp]} "trnoise: *no_control.sp has no control block"
} -result refused
test bench-missing {a missing bench fails} -body {
    refused {trnoise::bench_elements [file join $cases nowhere.sp]} "trnoise: no noise bench at *nowhere.sp"
} -result refused
test netlist-missing {a missing CSA netlist fails} -body {
    refused {trnoise::check [file join $cases nowhere.spice] [file join $root signoff csa.toml] [file join $root benches noise.sp] \
        [file join $runs netlist-missing]} "trnoise: no CSA netlist at *nowhere.spice, run make build/netlist/csa.spice"
} -result refused
test ngspice-failure {a deck with an unknown cell fails} -body {
    refused {trnoise::noise [file join $runs ngspice-failure] "unknown cell" {} [elements unknown_cell.sp shaper.sp] {out 0} shaped} \
        "trnoise: ngspice failed on *deck.sp: * Error: unknown subckt: xmissing out 0 nowhere_cell*"
} -result refused
test ngspice-ignored {a deck with a resistor line that ngspice ignores fails} -body {
    refused {trnoise::noise [file join $runs ngspice-ignored] "garbled resistor" {} [elements garbled.sp shaper.sp] {out 0} shaped} \
        "trnoise: ngspice reported 'Warning: 'rbroken out' is not a valid resistor instance line, ignored!' in *ngspice.log"
} -result refused

# Resistor network, whose .noise figure is known
set network [elements resistor.sp shaper.sp]
set header [list ".temp 27"]
test network-noise {.noise of the resistor network gives 4kTR / (32 tau) + K / 4} -body {
    set noise [trnoise::noise [file join $runs network-noise] "resistor network" $header $network {low 0} shaped]
    set aim [expr {sqrt($resistor_white * $white_gain + $resistor_flicker * $flicker_gain)}]
    expr {abs([deviation "network .noise rms" [dict get $noise total] $aim]) < 0.005}
} -result 1
test network-fit {the fit of the resistor network recovers 4kTR and K within 1 %} -body {
    set noise [trnoise::noise [file join $runs network-fit] "resistor network" $header $network {low 0} shaped]
    set fitted [trnoise::fit [dict get $noise frequency] [dict get $noise input] [dict get $noise output]]
    set white [deviation "network white" [dict get $fitted white] $resistor_white]
    set flicker [deviation "network flicker" [dict get $fitted flicker] $resistor_flicker]
    list [expr {abs($white) < 0.01}] [expr {abs($flicker) < 0.01}]
} -result {1 1}
test network-sized {sources sized by the fit pass the comparison} -body {
    set result [trnoise::compare [file join $runs network-sized] "resistor network" $header $network {low 0} shaped]
    trnoise::report $result
    dict get $result inside
} -result 1
# Run the resistor network with its sources scaled
proc network_scaled {case scale} {
    global runs header network
    set folder [file join $runs $case]
    set sizing [trnoise::sized $folder "resistor network" $header $network {low 0} shaped]
    set driven [dict map {name value} [dict get $sizing sources] {expr {$scale * $value}}]
    puts "trnoise: $case drives the network with its sources $scale times their size"
    set result [trnoise::measure $folder "resistor network" $header $network {low 0} shaped $sizing $driven]
    trnoise::report $result
    return $result
}
test network-doubled {sources twice too large fail the comparison} -body {
    set result [network_scaled network-doubled 2.0]
    list [dict get $result inside] [expr {[dict get $result ratio] > 1.15}]
} -result {0 1}
test network-halved {sources half as large fail the comparison} -body {
    set result [network_scaled network-halved 0.5]
    list [dict get $result inside] [expr {[dict get $result ratio] < 0.85}]
} -result {0 1}

cleanupTests
