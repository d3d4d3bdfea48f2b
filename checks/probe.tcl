# CSA loop gain

source [file join [file dirname [file normalize [info script]]] .. sizing files.tcl]

namespace eval probe {
    variable start 10
    variable stop 10e9
    variable per_decade 50
    variable reference 1e3
    variable inductance 1e15
    variable ports {vdd vss ibias in out}
    variable voltages {v(out) v(feedback)}
    variable currents {i(vprobe) i_feedback}
    variable capacitors {mimarray sky130_fd_pr__cap_mim_m3_1}
    variable bode_header "# frequency_hz magnitude_db phase_deg"

    # Drain and source positions among the nodes of each feedback device
    variable transistors {transistor_p {1 2} sky130_fd_pr__pfet_g5v0d10v5 {0 2}}
}

# Stop with a message
proc probe::fail {message} {
    error "probe: $message"
}

# Say one step
proc probe::say {text} {
    puts "probe: $text"
    flush stdout
}

# Refuse a word where a number belongs
proc probe::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "$what '$value' is not a number"
    }
    return $value
}

# Read one setting of signoff
proc probe::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set, run the probe through signoff or set it"
    }
    return $env($name)
}

# Join continued lines into whole ones
# Keep comment lines where they are, so that a comment between a line and its continuation does not end the line.
proc probe::whole_lines {text} {
    set lines {}
    set last -1
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && $last >= 0} {
            lset lines $last "[lindex $lines $last] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        set trimmed [string trim $line]
        if {$trimmed ne "" && [string index $trimmed 0] ne "*"} {
            set last [expr {[llength $lines] - 1}]
        }
    }
    return $lines
}

# Split a line into its words before the first parameter and the parameters
proc probe::fields {line} {
    set equals [string first = $line]
    if {$equals < 0} {
        return [list [regexp -all -inline {\S+} $line] ""]
    }
    if {![regexp {^(.*\s|)\S+\s*$} [string range $line 0 $equals-1] -> head]} {
        set head ""
    }
    set words [regexp -all -inline {\S+} $head]
    return [list $words [string trim [string range $line [string length $head] end]]]
}

# Tell whether two nodes are in and out in either order
proc probe::across {first second} {
    set pair [string tolower [list $first $second]]
    return [expr {$pair eq {in out} || $pair eq {out in}}]
}

# Move a node on out to another node
proc probe::moved {words index node} {
    if {[string equal -nocase [lindex $words $index] out]} {
        lset words $index $node
    }
    return $words
}

# Find the feedback path in one element line of the csa
# Return the kind, cf, mf or wiring, with the line moved off out, or nothing for any other line.
proc probe::feedback_element {line} {
    variable capacitors
    variable transistors
    lassign [fields $line] words parameters
    set kind [string tolower [string index [lindex $words 0] 0]]
    set model [string tolower [lindex $words end]]
    set found {}
    if {$kind eq "c" && [llength $words] >= 3 && [across {*}[lrange $words 1 2]]} {
        set found [expr {[llength $words] == 4 && $model in $capacitors ? "cf" : "wiring"}]
        set words [moved [moved $words 1 feedback] 2 feedback]
    } elseif {$kind eq "x" && $model in $capacitors && [llength $words] == 4 && [across {*}[lrange $words 1 2]]} {
        set found cf
        set words [moved [moved $words 1 feedback] 2 feedback]
    } elseif {$kind in {x m} && [dict exists $transistors $model] && [llength $words] == 6} {
        lassign [dict get $transistors $model] drain source
        set drain [expr {$drain + 1}]
        set source [expr {$source + 1}]
        if {[across [lindex $words $drain] [lindex $words $source]]} {
            set found mf
            set words [moved [moved $words $drain feedback_dc] $source feedback_dc]
        }
    }
    if {$found eq ""} {
        return {}
    }
    return [list $found [string trimright "[join $words] $parameters"]]
}

# Copy the netlist with the loop of the csa opened at out
# Bring Cf's terminal on out out as the port feedback, and hold Mf's on out through a large inductor, so that the operating point stays and Mf leaves the AC loop.
proc probe::opened {text} {
    variable ports
    variable inductance
    set lines [whole_lines $text]
    set begin [lsearch -regexp -nocase $lines {^\s*\.subckt\s+csa(\s|$)}]
    if {$begin < 0} {
        fail "the netlist has no .subckt csa"
    }

    # Check the ports
    lassign [fields [lindex $lines $begin]] words parameters
    if {[string tolower [lrange $words 2 end]] ne $ports} {
        fail ".subckt csa has the ports '[lrange $words 2 end]', not '$ports'"
    }
    lset lines $begin [string trimright ".subckt csa_probe [join $ports] feedback $parameters"]

    # Find the end of the csa, past any subcircuit inside it
    set depth 0
    set end -1
    for {set index $begin} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {[regexp -nocase {^\.subckt\s} $line]} {
            incr depth
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            incr depth -1
            if {$depth == 0} {
                set end $index
                break
            }
        }
    }
    if {$end < 0} {
        fail ".subckt csa on line [expr {$begin + 1}] has no .ends"
    }

    # Move the feedback elements off out
    set found {cf {} mf {} wiring {}}
    set depth 0
    for {set index [expr {$begin + 1}]} {$index < $end} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {[regexp -nocase {^\.subckt\s} $line]} {
            incr depth
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            incr depth -1
        }
        if {$depth > 0 || $line eq "" || [string index $line 0] in {* .}} continue
        lassign [fields $line] words
        foreach node {feedback feedback_dc} {
            if {[lsearch -exact -nocase [lrange $words 1 end] $node] >= 0} {
                fail "the csa already has a node named $node, on '$line'"
            }
        }
        set element [feedback_element $line]
        if {$element ne ""} {
            lassign $element kind rewritten
            dict lappend found $kind [lindex $words 0]
            lset lines $index $rewritten
        }
    }
    if {[llength [dict get $found cf]] == 0} {
        fail "no Cf on out, .subckt csa has no mimarray or sky130_fd_pr__cap_mim_m3_1 between in and out"
    }
    if {[llength [dict get $found mf]] == 0} {
        fail "no Mf on out, .subckt csa has no transistor_p or sky130_fd_pr__pfet_g5v0d10v5 with its drain and source on in and out"
    }

    # Close the copy
    # The inductor still carries out to in past the probe, which reads T some 1 % high at 10 Hz and a millionth high at 1 kHz on the test network.
    set close [string trim [lindex $lines $end]]
    if {[regexp -nocase {^\.ends\s+csa$} $close]} {
        set close ".ends csa_probe"
    }
    set lines [lreplace $lines $end $end "lprobe_dc feedback_dc out $inductance" $close]
    return [dict merge $found [dict create text "[join $lines \n]\n"]]
}

# Write the deck of the two injections
proc probe::deck {header cells} {
    variable start
    variable stop
    variable per_decade
    set sweep "ac dec $per_decade $start $stop"
    return [join [list \
        "* CSA loop gain by Tian's probe" \
        ".include $header" \
        ".include $cells" \
        "xdut vdd 0 ibias in out feedback csa_probe" \
        "vdd vdd 0 {vdd}" \
        "iref vdd ibias 0.5u" \
        "cdet in 0 100f" \
        "cload out 0 250f" \
        "" \
        "* Break the loop at out, vprobe giving v(feedback) - v(out) and iprobe feeding feedback" \
        "vprobe feedback out dc 0 ac 1" \
        "iprobe 0 feedback dc 0 ac 0" \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "" \
        "* Inject the voltage" \
        $sweep \
        "wrdata voltage.data v(out) v(feedback)" \
        "" \
        "* Inject the current" \
        "* Take i2 = 1 - i(vprobe) here, because wrdata's nine digits round i(vprobe) to one where the loop gain is high." \
        "alter @vprobe\[acmag\] = 0" \
        "alter @iprobe\[acmag\] = 1" \
        $sweep \
        "let i_feedback = 1 - i(vprobe)" \
        "wrdata current.data i(vprobe) i_feedback" \
        ".endc" \
        ".end"] \n]\n
}

# Refuse an ngspice output that reports a failure or holds nothing
# Refuse a singular matrix and a failed source stepping too, because ngspice then goes on with another operating point and writes its vectors all the same.
proc probe::check_log {path} {
    set text [grove::read_whole $path "probe: ngspice left no output at $path"]
    if {[string trim $text] eq ""} {
        fail "ngspice printed nothing into $path"
    }
    set failures [regexp -all -inline -line {^(?:[ \t]*Error.*|.*(?:ingular matrix|source stepping failed|imestep too small|aborted).*)$} $text]
    if {[llength $failures]} {
        fail "ngspice reported '[join [lsort -unique $failures] {' and '}]' in $path"
    }
}

# Read the complex vectors of one run
# Check the header, so that a column that ngspice left out or moved cannot be read as another.
proc probe::read_data {path vectors} {
    if {![file readable $path]} {
        fail "no data at $path"
    }
    set lines [split [string trim [grove::read_whole $path "probe: no data at $path"]] \n]
    set columns [list frequency]
    foreach name $vectors {
        lappend columns $name $name
    }
    if {[llength $lines] < 3} {
        fail "$path holds no data"
    }
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        fail "$path has the columns '[string trim [lindex $lines 0]]', not '[join $columns]'"
    }
    set result [dict create frequency {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            fail "line $number of $path has not [llength $columns] values"
        }
        foreach value $values {
            number $value "value on line $number of $path"
        }
        set frequency [lindex $values 0]
        if {$frequency <= 0 || ([llength [dict get $result frequency]] && $frequency <= [lindex [dict get $result frequency] end])} {
            fail "the frequency on line $number of $path does not rise"
        }
        dict lappend result frequency $frequency
        foreach name $vectors {re im} [lrange $values 1 end] {
            dict lappend result $name [list $re $im]
        }
    }
    return $result
}

# Multiply two complex numbers
proc probe::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Divide two complex numbers
proc probe::over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        fail "the loop gain divides by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Work out the loop gain from the two injections
# Take Middlebrook's double injection, with i1 = i(vprobe) flowing into out and i2 into feedback.
proc probe::loop_gain {voltage current} {
    set frequencies [dict get $voltage frequency]
    if {$frequencies ne [dict get $current frequency]} {
        fail "the voltage and current runs have different frequencies"
    }
    set gains {}
    foreach frequency $frequencies v1 [dict get $voltage v(out)] v2 [dict get $voltage v(feedback)] \
            i1 [dict get $current i(vprobe)] i2 [dict get $current i_feedback] {
        set tv [over [list [expr {-[lindex $v1 0]}] [expr {-[lindex $v1 1]}]] $v2]
        set ti [over $i1 $i2]
        lassign [times $tv $ti] pr pi
        set numerator [list [expr {$pr - 1}] $pi]
        set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lappend gains $frequency [over $numerator $denominator]
    }
    return $gains
}

# Turn the loop gain into magnitude and phase
# Unwrap the phase from the low-frequency end, where a loop that feeds back negatively starts near zero.
proc probe::bode {gains} {
    set degrees [expr {180.0 / acos(-1)}]
    set bode {}
    set previous {}
    foreach {frequency gain} $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            fail "the loop gain is zero at [format %.4g $frequency] Hz"
        }
        set phase [expr {atan2($im, $re) * $degrees}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        set previous $phase
        lappend bode [list $frequency [expr {20 * log10($magnitude)}] $phase]
    }
    if {abs([lindex $bode 0 2]) > 90} {
        fail "the loop gain has a phase of [format %.1f [lindex $bode 0 2]] degrees at [format %.4g [lindex $bode 0 0]] Hz, so the loop does not feed back negatively"
    }
    return $bode
}

# Find every crossing of unity loop gain
# Interpolate in log frequency, and give the phase margin at each.
proc probe::crossings {bode} {
    set found {}
    foreach low [lrange $bode 0 end-1] high [lrange $bode 1 end] {
        lassign $low f1 m1 p1
        lassign $high f2 m2 p2
        if {($m1 >= 0) == ($m2 >= 0)} continue
        set fraction [expr {double($m1) / ($m1 - $m2)}]
        set frequency [expr {exp(log($f1) + $fraction * (log($f2) - log($f1)))}]
        lappend found [list $frequency [expr {180 + $p1 + $fraction * ($p2 - $p1)}]]
    }
    return $found
}

# Pick the crossing of the least phase margin
proc probe::margin {bode} {
    set found [crossings $bode]
    if {[llength $found] == 0} {
        set magnitudes [lmap point $bode {lindex $point 1}]
        fail "the loop gain never crosses 1, it runs from [format %.2f [tcl::mathfunc::min {*}$magnitudes]] dB to [format %.2f [tcl::mathfunc::max {*}$magnitudes]] dB"
    }
    return [lindex [lsort -real -index 1 $found] 0]
}

# Read the magnitude at one frequency, interpolated in log frequency
proc probe::magnitude_at {bode frequency} {
    foreach low [lrange $bode 0 end-1] high [lrange $bode 1 end] {
        lassign $low f1 m1
        lassign $high f2 m2
        if {$frequency >= $f1 && $frequency <= $f2} {
            return [expr {$m1 + ($m2 - $m1) * log($frequency / $f1) / log($f2 / $f1)}]
        }
    }
    fail "the sweep from [lindex $bode 0 0] Hz to [lindex $bode end 0] Hz does not reach [format %.4g $frequency] Hz"
}

# Write the Bode data for a plot
proc probe::write_bode {path bode} {
    variable bode_header
    set lines [list $bode_header]
    foreach point $bode {
        lappend lines [format "%.6e %.6f %.6f" {*}$point]
    }
    grove::write_whole $path "[join $lines \n]\n"
}

# Read the Bode data back
proc probe::read_bode {path} {
    variable bode_header
    set lines [split [string trim [grove::read_whole $path "probe: no Bode data at $path"]] \n]
    if {[lindex $lines 0] ne $bode_header} {
        fail "$path begins with '[lindex $lines 0]', not '$bode_header'"
    }
    if {[llength $lines] < 3} {
        fail "$path holds no data"
    }
    set bode {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} {
            fail "line $number of $path has not 3 values"
        }
        foreach value $values {
            number $value "value on line $number of $path"
        }
        lappend bode $values
    }
    return $bode
}

# Work out the figures of one run folder
proc probe::figures {folder} {
    variable reference
    variable voltages
    variable currents
    set voltage [read_data [file join $folder voltage.data] $voltages]
    set current [read_data [file join $folder current.data] $currents]
    set bode [bode [loop_gain $voltage $current]]
    write_bode [file join $folder loop.data] $bode
    set found [crossings $bode]
    if {[llength $found] > 1} {
        foreach crossing $found {
            say "|T| crosses 1 at [format %.4g [expr {[lindex $crossing 0] / 1e6}]] MHz with a margin of [format %.2f [lindex $crossing 1]] degrees"
        }
    }
    lassign [margin $bode] frequency phase_margin
    return [dict create pm_deg $phase_margin ugf_mhz [expr {$frequency / 1e6}] \
        loop_gain_db [magnitude_at $bode $reference]]
}

# Open the loop and run both injections
proc probe::run {} {
    global env
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set folder [file normalize [setting SIGNOFF_DIR]]
    if {![file readable $header]} {
        fail "no header at $header"
    }

    # Name the run
    set given {}
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED} {
        if {[info exists env($name)] && $env($name) ne ""} {
            lappend given "[string tolower [string range $name 8 end]] $env($name)"
        }
    }
    say "running in $folder[expr {[llength $given] ? " at [join $given {, }]" : ""}]"

    # Copy the netlist with the loop opened
    set opened [opened [grove::read_whole $netlist "probe: no netlist at $netlist"]]
    say "Cf is [join [dict get $opened cf] {, }], Mf is [join [dict get $opened mf] {, }]"
    if {[llength [dict get $opened wiring]]} {
        say "moving the wiring capacitance [join [dict get $opened wiring] {, }] between in and out to feedback"
    }
    file mkdir $folder
    set cells [file join $folder probe_cells.spice]
    grove::write_whole $cells [dict get $opened text]
    grove::write_whole [file join $folder probe.sp] [deck $header $cells]

    # Run ngspice
    foreach stale {voltage.data current.data loop.data probe.log} {
        file delete [file join $folder $stale]
    }
    say "running ngspice on [file join $folder probe.sp]"
    if {[catch {grove::ngspice $folder probe.sp probe.log} message]} {
        set log [file join $folder probe.log]
        if {[file readable $log]} {
            set errors [lsort -unique [regexp -all -inline -line {^[ \t]*Error.*$} [grove::read_whole $log ""]]]
            if {[llength $errors]} {
                append message ", reporting '[join [lmap error $errors {string trim $error}] {' and '}]'"
            }
        }
        fail $message
    }
    check_log [file join $folder probe.log]
    return [figures $folder]
}

# Print the figures
proc probe::report {} {
    set figures [run]
    say "wrote the Bode data to [file join [file normalize [setting SIGNOFF_DIR]] loop.data]"
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "probe.tcl"} {
    if {$argc != 0} {
        puts stderr "usage: tclsh checks/probe.tcl, with SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR set"
        exit 2
    }
    if {[catch {probe::report} message]} {
        puts stderr $message
        exit 1
    }
}
