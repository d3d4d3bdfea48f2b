# Noise bench on stand-ins

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
puts "noise: running the noise bench on a stand-in CSA of ideal elements with a known series noise"

set cases [file join $root tests cases noise]
set boltzmann 1.380649e-23
set electron 1.602176634e-19
set kelvin 300.15
set tau 0.5e-6
set detector 100e-15
set feedback 25e-15

# Run the noise bench on the stand-in
proc noise_bench {case parameters} {
    global root cases
    set output [standin_bench [file join $root build simulations noise $case] noise \
        [file join $cases csa_series.spice] $parameters]
    return [figures $output {noise_uv shaper_peak_mv shaper_peak_ns enc_e}]
}

# Hand ENC of a series density through CR-RC2
# Take the white integral as S/(32 tau) and the 1/f integral as K/4, and the peak as 2/e^2 of the step Q/Cf.
proc hand_enc {white flicker capacitance} {
    global tau electron
    set peak_factor [expr {2.0 / exp(2.0)}]
    set output_rms [expr {sqrt($white / (32.0 * $tau) + $flicker / 4.0)}]
    return [expr {$capacitance * $output_rms / $peak_factor / $electron}]
}

# Peak of the shaped 1 fC step
test shaper-peak {the shaper peaks 2 tau after the charge at 2/e^2 of the step} -body {
    set result [noise_bench shaper-peak {series 1meg current 0 coefficient 0}]
    set step_mv [expr {1e-15 / $feedback * 1e3}]
    set height [expr {$step_mv * 2.0 / exp(2.0)}]
    set time [expr {2.0 * $tau * 1e9}]
    puts "noise: peak [format %.4f [dict get $result shaper_peak_mv]] mV at [format %.2f [dict get $result shaper_peak_ns]] ns,\
        by hand [format %.4f $height] mV at [format %.2f $time] ns"
    list [expr {abs([dict get $result shaper_peak_mv] / $height - 1) < 0.01}] \
        [expr {abs([dict get $result shaper_peak_ns] / $time - 1) < 0.01}]
} -result {1 1}

# White series noise of 1.16 MOhm
test enc-white {a series resistor's thermal noise gives the hand ENC within 1 %} -body {
    set resistance 1.16e6
    set result [noise_bench enc-white [dict create series $resistance current 0 coefficient 0]]
    set white [expr {4.0 * $boltzmann * $kelvin * $resistance}]
    set hand [hand_enc $white 0.0 [expr {$detector + $feedback}]]
    puts "noise: white enc_e = [format %.3f [dict get $result enc_e]], by hand [format %.3f $hand]"
    expr {abs([dict get $result enc_e] / $hand - 1) < 0.01}
} -result 1

# 1/f series noise of a 1 kOhm resistor at 1 mA
test enc-flicker {a series resistor's 1/f noise gives the hand ENC within 1 %} -body {
    set resistance 1e3
    set current 1e-3
    set coefficient 4.8e-9
    set result [noise_bench enc-flicker [dict create series $resistance current $current coefficient $coefficient]]
    set white [expr {4.0 * $boltzmann * $kelvin * $resistance}]
    set flicker [expr {$coefficient * $current ** 2 * $resistance ** 2}]
    set hand [hand_enc $white $flicker [expr {$detector + $feedback}]]
    puts "noise: 1/f enc_e = [format %.3f [dict get $result enc_e]], by hand [format %.3f $hand]"
    expr {abs([dict get $result enc_e] / $hand - 1) < 0.01}
} -result 1

# Twice the resistance reads as twice the noise power
test enc-double {twice the series resistance raises the ENC by the square root of 2} -body {
    set single [dict get [noise_bench enc-single {series 0.5meg current 0 coefficient 0}] enc_e]
    set double [dict get [noise_bench enc-double {series 1meg current 0 coefficient 0}] enc_e]
    puts "noise: enc_e [format %.3f $single] at 0.5 MOhm and [format %.3f $double] at 1 MOhm"
    expr {abs($double / $single / sqrt(2.0) - 1) < 0.01}
} -result 1

# Stand-in that cannot run
test standin-garbled {a stand-in that ngspice cannot read fails} -body {
    refused {standin_bench [file join $root build simulations noise garbled] noise \
        [file join $root tests cases benches csa_garbled.spice]} "spice_run: ngspice failed on *"
} -result refused

cleanupTests
