# CSA transient noise check

source [file join [file dirname [file normalize [info script]]] .. sizing models.tcl]

namespace eval trnoise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Noise sweep of the bench and band of the fit
    variable sweep {dec 50 10 1g}
    variable band {1e3 30e6}
    variable least_points 20

    # Transient noise sources and run
    # Step the sources every 10 ns, which keeps the loss of their linear interpolation under 1 % up to 3 MHz, ten times the shaper's peak frequency.
    variable step 10e-9
    variable length 1e-3
    variable settle 20e-6
    variable least_samples 10000

    # Run the transient as the first process of its own process namespace
    # ngspice-45 seeds the generator of trnoise from its process id and ignores the seed option and setseed, so the id is held at 1 to fix the seed.
    variable launcher {unshare --user --map-root-user --pid --fork --kill-child}

    # Window of the ratio
    variable window {0.85 1.15}
}

# Stop with a message
proc trnoise::fail {message} {
    error "trnoise: $message"
}

# Say one step
proc trnoise::say {text} {
    puts "trnoise: $text"
    flush stdout
}

# Refuse a word where a number belongs
proc trnoise::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "$what '$value' is not a number"
    }
    return $value
}

# Take the noise bench's elements with the series source's position
# Move the detector's ground side to the node detector, where the series source goes.
# Leave out the charge source, because .noise refers to the series source and the transient holds no charge.
proc trnoise::bench_elements {path} {
    set lines [split [grove::read_whole $path "trnoise: no noise bench at $path"] \n]
    set elements {}
    set detectors 0
    set closed 0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {[string match .control* $first]} {
            set closed 1
            break
        }
        if {$first eq "icharge"} continue
        if {$first eq "cdet"} {
            if {[lrange $words 1 2] ne {in 0}} {
                fail "$path puts cdet between '[lrange $words 1 2]', not between in and 0"
            }
            incr detectors
            set line [join [lreplace $words 2 2 detector]]
        }
        lappend elements $line
    }
    if {!$closed} {
        fail "$path has no control block"
    }
    if {![regexp -line {^xdut\s} [join $elements \n]]} {
        fail "$path instantiates no xdut before its control block"
    }
    if {$detectors != 1} {
        fail "$path has $detectors detector capacitors cdet, not one"
    }
    return [dict create elements $elements position {detector 0}]
}

# Write the head of a CSA deck at tt
proc trnoise::csa_header {netlist options} {
    if {![file readable $netlist]} {
        fail "no CSA netlist at $netlist, run make build/netlist/csa.spice"
    }
    return [list [grove::tt_header $options] ".include [file normalize $netlist]"]
}

# Write the .noise deck
# Write the densities in V/sqrt(Hz) and the integrated output noise in V.
proc trnoise::noise_deck {title header elements position output} {
    variable sweep
    lassign $position plus minus
    return [join [list "* $title" {*}$header {*}$elements \
        "" \
        "* Refer the noise to a series voltage source" \
        "vnoise $plus $minus dc 0 ac 1" \
        "" \
        .control \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "noise v($output) vnoise $sweep" \
        "print onoise_total > total.txt" \
        "setplot noise1" \
        "wrdata density.data inoise_spectrum onoise_spectrum" \
        .endc \
        .end] \n]\n
}

# Write the transient deck
# Put the white and the 1/f source in series in the position of the series source, each with its own random sequence.
# Interpolate the output onto the sources' step, so that the data hold one row a step.
proc trnoise::transient_deck {title header elements position output sources} {
    variable step
    variable length
    lassign $position plus minus
    set white [format %.6g [dict get $sources white]]
    set flicker [format %.6g [dict get $sources flicker]]
    return [join [list "* $title" {*}$header ".option interp" {*}$elements \
        "" \
        "* Drive the series position with white and 1/f noise" \
        "vwhite $plus noise_between dc 0 trnoise($white $step 0 0)" \
        "vflicker noise_between $minus dc 0 trnoise(0 $step 1 $flicker)" \
        "" \
        .control \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran $step $length" \
        "wrdata shaped.data v($output)" \
        .endc \
        .end] \n]\n
}

# Refuse an ngspice output that reports a failure
# Refuse a singular matrix and a failed source stepping too, because ngspice then goes on with another operating point and writes its vectors all the same.
# Refuse an element line that ngspice ignored, because it warns and runs the rest of the circuit.
proc trnoise::check_log {path} {
    set text [grove::read_whole $path "trnoise: ngspice left no output at $path"]
    set failures [regexp -all -inline -line {^(?:[ \t]*Error.*|Warning:.*ignored.*|.*(?:ingular matrix|source stepping failed|imestep too small|aborted|noise data exhausted).*)$} $text]
    if {[llength $failures]} {
        fail "ngspice reported '[join [lsort -unique $failures] {' and '}]' in $path"
    }
    return $text
}

# Run one deck in its own folder
# Delete the last run's files first, so that a failed run leaves none to read.
proc trnoise::run {folder deck files {launcher {}}} {
    file mkdir $folder
    foreach name [concat $files ngspice.log] {
        file delete [file join $folder $name]
    }
    grove::write_whole [file join $folder deck.sp] $deck
    set start [clock milliseconds]
    if {[catch {grove::ngspice $folder deck.sp ngspice.log $launcher} message]} {
        set errors {}
        set log [file join $folder ngspice.log]
        if {[file readable $log]} {
            set errors [regexp -all -inline -line {^[ \t]*Error.*$} [grove::read_whole $log "trnoise: no log at $log"]]
        }
        fail "$message [join $errors {, }]"
    }
    check_log [file join $folder ngspice.log]
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# Read columns that ngspice wrote
# Check the header, so that a column that ngspice left out or moved cannot be read as another, and refuse a first column that falls.
proc trnoise::read_columns {path columns} {
    if {![file readable $path]} {
        fail "no data at $path"
    }
    set lines [split [string trim [grove::read_whole $path "trnoise: no data at $path"]] \n]
    if {[llength $lines] < 3} {
        fail "$path holds no data"
    }
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        fail "$path has the columns '[string trim [lindex $lines 0]]', not '[join $columns]'"
    }
    set count [llength $columns]
    foreach name $columns {
        set values($name) {}
    }
    set number 1
    set previous {}
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} length] || $length != $count} {
            fail "line $number of $path has not $count values"
        }
        foreach name $columns value $line {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                fail "value on line $number of $path '$value' is not a number"
            }
            lappend values($name) $value
        }
        set scale [lindex $line 0]
        if {$previous ne "" && $scale < $previous} {
            fail "[lindex $columns 0] runs backwards on line $number of $path"
        }
        set previous $scale
    }
    set result {}
    foreach name $columns {
        dict set result $name $values($name)
    }
    return $result
}

# Read the figure that a print command wrote
proc trnoise::printed {path name} {
    set text [grove::read_whole $path "trnoise: ngspice wrote no $name at $path"]
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
        fail "$path gives no $name"
    }
    return [number $value "$name in $path"]
}

# Give each frequency its share of the sweep for the trapezoid rule
proc trnoise::spans {frequencies} {
    set count [llength $frequencies]
    set spans {}
    for {set index 0} {$index < $count} {incr index} {
        set low [lindex $frequencies [expr {max($index - 1, 0)}]]
        set high [lindex $frequencies [expr {min($index + 1, $count - 1)}]]
        lappend spans [expr {0.5 * ($high - $low)}]
    }
    return $spans
}

# Run .noise and read the input and output densities in V^2/Hz and the output noise in V
proc trnoise::noise {folder title header elements position output} {
    set seconds [run $folder [noise_deck $title $header $elements $position $output] {density.data total.txt}]
    set data [read_columns [file join $folder density.data] {frequency inoise_spectrum onoise_spectrum}]
    set total [printed [file join $folder total.txt] onoise_total]
    if {$total <= 0} {
        fail "ngspice gives an output noise of $total V"
    }
    set inputs [lmap value [dict get $data inoise_spectrum] {expr {$value * $value}}]
    set outputs [lmap value [dict get $data onoise_spectrum] {expr {$value * $value}}]
    say "ran .noise in [format %.1f $seconds] s, [llength $inputs] frequencies, [format %.4g [expr {$total * 1e6}]] uV rms at $output"
    return [dict create frequency [dict get $data frequency] input $inputs output $outputs total $total seconds $seconds]
}

# Fit white and 1/f parts to the input density
# Fit S(f) = white + flicker / f by least squares on the relative residual (S(f) - density) / density.
# Weight each point by the output noise it carries, its output density times its share of the sweep, so that the fit holds where the shaper passes the noise.
proc trnoise::fit {frequencies inputs outputs} {
    variable band
    variable least_points
    lassign $band low high
    set count [llength $frequencies]
    if {$count != [llength $inputs] || $count != [llength $outputs]} {
        fail "the fit needs one input and one output density at each of the $count frequencies"
    }

    # Sum the normal equations over the band
    set suu 0.0
    set suv 0.0
    set svv 0.0
    set su 0.0
    set sv 0.0
    set weights 0.0
    set points {}
    foreach frequency $frequencies input $inputs output $outputs span [spans $frequencies] {
        if {$frequency < $low || $frequency > $high} continue
        if {$input <= 0 || $output < 0} {
            fail "the densities at [format %.4g $frequency] Hz are $input and $output V^2/Hz"
        }
        set weight [expr {$output * $span}]
        set u [expr {1.0 / $input}]
        set v [expr {1.0 / ($frequency * $input)}]
        set suu [expr {$suu + $weight * $u * $u}]
        set suv [expr {$suv + $weight * $u * $v}]
        set svv [expr {$svv + $weight * $v * $v}]
        set su [expr {$su + $weight * $u}]
        set sv [expr {$sv + $weight * $v}]
        set weights [expr {$weights + $weight}]
        lappend points $frequency $input $weight
    }
    set used [expr {[llength $points] / 3}]
    if {$used < $least_points} {
        fail "the band from [format %.4g $low] Hz to [format %.4g $high] Hz holds $used points, fewer than $least_points"
    }

    # Solve for both parts
    # Refuse a determinant lost in rounding, which points at one frequency or no output noise give.
    set determinant [expr {$suu * $svv - $suv * $suv}]
    if {!($determinant > 1e-9 * $suu * $svv)} {
        fail "the fit over $used points is singular"
    }
    set white [expr {($su * $svv - $sv * $suv) / $determinant}]
    set flicker [expr {($sv * $suu - $su * $suv) / $determinant}]
    foreach {name value unit} [list white $white V^2/Hz flicker $flicker V^2] {
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            fail "the fit gives a $name coefficient of $value $unit, not a positive number"
        }
    }

    # Measure the residual
    set squares 0.0
    set worst 0.0
    set worst_frequency {}
    foreach {frequency input weight} $points {
        set residual [expr {($white + $flicker / $frequency) / $input - 1}]
        set squares [expr {$squares + $weight * $residual * $residual}]
        if {$worst_frequency eq "" || abs($residual) > abs($worst)} {
            set worst $residual
            set worst_frequency $frequency
        }
    }
    return [dict create white $white flicker $flicker points $used \
        residual [expr {sqrt($squares / $weights)}] worst $worst worst_frequency $worst_frequency]
}

# Work out what the fit and the band hold of the output noise
# Carry the fitted density through the gain that .noise gives, output over input density, and integrate by trapezoids.
proc trnoise::coverage {frequencies inputs outputs fitted} {
    variable band
    lassign $band low high
    set white [dict get $fitted white]
    set flicker [dict get $fitted flicker]
    set total 0.0
    set inside 0.0
    set model 0.0
    foreach frequency $frequencies input $inputs output $outputs span [spans $frequencies] {
        set total [expr {$total + $output * $span}]
        if {$frequency >= $low && $frequency <= $high} {
            set inside [expr {$inside + $output * $span}]
        }
        set model [expr {$model + ($white + $flicker / $frequency) * $output / $input * $span}]
    }
    if {$total <= 0} {
        fail "the output density integrates to $total V^2"
    }
    return [dict create band_share [expr {$inside / $total}] model_ratio [expr {sqrt($model / $total)}]]
}

# Size the trnoise sources from the fit
# Take ngspice's white source as samples of rms NA every NT, joined by straight lines, whose one-sided density is 2 NA^2 NT.
# Take its 1/f source as Kasdin's filter of white samples of rms NAMP, whose one-sided density for an exponent of one is NAMP^2 / (pi f) at any NT.
proc trnoise::sources {white flicker} {
    variable step
    if {$white < 0 || $flicker < 0} {
        fail "cannot size sources for a white density of $white V^2/Hz and a flicker coefficient of $flicker V^2"
    }
    return [dict create white [expr {sqrt($white / (2.0 * $step))}] flicker [expr {sqrt(acos(-1) * $flicker)}]]
}

# Work out the RMS of a waveform after its start
# Integrate the straight lines between the samples exactly, about their time-weighted mean.
proc trnoise::rms {times values from} {
    variable least_samples
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $from} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    set count [llength $kept_times]
    if {$count < $least_samples} {
        fail "the waveform holds $count samples from [format %.4g $from] s, fewer than $least_samples"
    }
    set span [expr {[lindex $kept_times end] - [lindex $kept_times 0]}]
    if {$span <= 0} {
        fail "the waveform's $count samples from [format %.4g $from] s span no time"
    }

    # Take the mean first
    set sum 0.0
    foreach t1 [lrange $kept_times 0 end-1] t2 [lrange $kept_times 1 end] v1 [lrange $kept_values 0 end-1] v2 [lrange $kept_values 1 end] {
        set sum [expr {$sum + 0.5 * ($v1 + $v2) * ($t2 - $t1)}]
    }
    set mean [expr {$sum / $span}]

    # Integrate the square about it
    set sum 0.0
    foreach t1 [lrange $kept_times 0 end-1] t2 [lrange $kept_times 1 end] v1 [lrange $kept_values 0 end-1] v2 [lrange $kept_values 1 end] {
        set a [expr {$v1 - $mean}]
        set b [expr {$v2 - $mean}]
        set sum [expr {$sum + ($a * $a + $a * $b + $b * $b) / 3.0 * ($t2 - $t1)}]
    }
    return [dict create rms [expr {sqrt($sum / $span)}] samples $count span $span]
}

# Estimate the statistical spread of a measured RMS
# Take a Gaussian noise of the output density S over a time T, for which the variance of the measured square is the integral of S^2 over T.
proc trnoise::spread {frequencies outputs span} {
    set power 0.0
    set squares 0.0
    foreach output $outputs width [spans $frequencies] {
        set power [expr {$power + $output * $width}]
        set squares [expr {$squares + $output * $output * $width}]
    }
    return [expr {0.5 * sqrt($squares / $span) / $power}]
}

# Run the transient and measure the RMS at the output
proc trnoise::transient {folder title header elements position output sources} {
    variable settle
    variable length
    if {$settle >= $length} {
        fail "the run of [format %.4g $length] s ends before the start-up of [format %.4g $settle] s is over"
    }
    variable launcher
    set seconds [run $folder [transient_deck $title $header $elements $position $output $sources] shaped.data $launcher]
    set data [read_columns [file join $folder shaped.data] [list time v($output)]]
    set measured [rms [dict get $data time] [dict get $data v($output)] $settle]
    say "ran the transient of [format %.4g [expr {$length * 1e6}]] us in [format %.1f $seconds] s, [dict get $measured samples] samples after [format %.4g [expr {$settle * 1e6}]] us"
    return [dict merge $measured [dict create seconds $seconds]]
}

# Compare the transient RMS with the .noise RMS
proc trnoise::judge {transient noise} {
    variable window
    lassign $window low high
    number $transient "the transient RMS"
    number $noise "the .noise RMS"
    if {$noise <= 0 || $transient < 0} {
        fail "cannot compare a transient RMS of $transient V with a .noise RMS of $noise V"
    }
    set ratio [expr {double($transient) / $noise}]
    return [dict create ratio $ratio inside [expr {$ratio >= $low && $ratio <= $high}]]
}

# Fit the input density of one network and size its sources
proc trnoise::sized {folder title header elements position output} {
    variable band
    set noise [noise [file join $folder noise] $title $header $elements $position $output]
    set frequencies [dict get $noise frequency]
    set inputs [dict get $noise input]
    set outputs [dict get $noise output]

    # Fit the input density
    set fitted [fit $frequencies $inputs $outputs]
    set white [dict get $fitted white]
    set flicker [dict get $fitted flicker]
    set covered [coverage $frequencies $inputs $outputs $fitted]
    say "fit S(f) = white + flicker / f over [format %.4g [lindex $band 0]] Hz to [format %.4g [lindex $band 1]] Hz, [dict get $fitted points] points weighted by their output noise"
    say "white = [format %.4g $white] V^2/Hz ([format %.4g [expr {sqrt($white) * 1e9}]] nV/sqrt(Hz)), flicker = [format %.4g $flicker] V^2"
    say "weighted rms residual [format %.2f [expr {[dict get $fitted residual] * 100}]] %, worst [format %+.1f [expr {[dict get $fitted worst] * 100}]] % at [format %.4g [dict get $fitted worst_frequency]] Hz"
    say "the band holds [format %.2f [expr {[dict get $covered band_share] * 100}]] % of the output noise, and the fit through the same gain gives [format %.4f [dict get $covered model_ratio]] of its RMS"
    return [dict create noise $noise fitted $fitted covered $covered sources [sources $white $flicker]]
}

# Run one network's transient with its sources and compare
proc trnoise::measure {folder title header elements position output sizing driven} {
    variable step
    set noise [dict get $sizing noise]
    set fitted [dict get $sizing fitted]
    set covered [dict get $sizing covered]
    say "sources trnoise([format %.4g [dict get $driven white]] $step 0 0) and trnoise(0 $step 1 [format %.4g [dict get $driven flicker]])"

    # Run the transient and compare
    set measured [transient [file join $folder transient] $title $header $elements $position $output $driven]
    set spread [spread [dict get $noise frequency] [dict get $noise output] [dict get $measured span]]
    say "a transient of this length reads the RMS to about [format %.1f [expr {$spread * 100}]] % (one sigma)"
    set judged [judge [dict get $measured rms] [dict get $noise total]]
    return [dict create noise [dict get $noise total] transient [dict get $measured rms] \
        ratio [dict get $judged ratio] inside [dict get $judged inside] \
        white [dict get $fitted white] flicker [dict get $fitted flicker] residual [dict get $fitted residual] \
        worst [dict get $fitted worst] worst_frequency [dict get $fitted worst_frequency] \
        model_ratio [dict get $covered model_ratio] band_share [dict get $covered band_share] sources $driven spread $spread \
        seconds [expr {[dict get $noise seconds] + [dict get $measured seconds]}]]
}

# Fit, size and run one network
proc trnoise::compare {folder title header elements position output} {
    set sizing [sized $folder $title $header $elements $position $output]
    return [measure $folder $title $header $elements $position $output $sizing [dict get $sizing sources]]
}

# Check the CSA schematic at tt
proc trnoise::check {netlist signoff bench folder} {
    set header [csa_header $netlist [grove::spice_options $signoff]]
    set taken [bench_elements $bench]
    say "comparing transient noise with .noise for $netlist at tt, the series source in place of the ground side of cdet in $bench"
    return [compare $folder "CSA noise at tt" $header [dict get $taken elements] [dict get $taken position] shaped]
}

# Print the figures of a comparison
proc trnoise::report {result} {
    variable window
    say "transient RMS over .noise RMS [format %.4f [dict get $result ratio]], window [lindex $window 0] to [lindex $window 1]"
    puts "noise_uv = [format %.6g [expr {[dict get $result noise] * 1e6}]]"
    puts "trnoise_uv = [format %.6g [expr {[dict get $result transient] * 1e6}]]"
    puts "trnoise_ratio = [format %.6g [dict get $result ratio]]"
}

if {[info exists argv0] && [file tail $argv0] eq "trnoise.tcl"} {
    if {$argc != 0} {
        puts stderr "usage: tclsh checks/trnoise.tcl"
        exit 2
    }
    set root $trnoise::root
    if {[catch {trnoise::check [file join $root build netlist csa.spice] [file join $root signoff csa.toml] \
            [file join $root benches noise.sp] [file join $root build trnoise csa]} result]} {
        puts stderr $result
        exit 1
    }
    trnoise::report $result
    if {![dict get $result inside]} {
        puts stderr "trnoise: the ratio [format %.4f [dict get $result ratio]] lies outside [lindex $trnoise::window 0] to [lindex $trnoise::window 1]"
        exit 1
    }
}
