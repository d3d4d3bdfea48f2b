# ngspice runs for tests

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing models.tcl]

# Read a whole file
proc text_of {path what} {
    return [grove::read_whole $path "$what: no file at $path"]
}

# Read ngspice's output and refuse one that reports a failure
# Refuse a singular matrix and a failed source stepping too, because ngspice then falls back to a transient operating point and prints its figures all the same.
proc spice_output {path} {
    set text [text_of $path spice_output]
    set failures [regexp -all -inline -line {^(?:[ \t]*Error.*|.*(?:ingular matrix|source stepping failed|imestep too small|aborted).*)$} $text]
    if {[llength $failures]} {
        error "spice_output: ngspice reported '[join [lsort -unique $failures] {' and '}]' in $path"
    }
    return $text
}

# Run one deck in its own folder and return ngspice's output
proc spice_run {folder text} {
    file mkdir $folder
    set log [file join $folder ngspice.log]
    file delete $log
    grove::write_whole [file join $folder deck.sp] $text
    if {[catch {grove::ngspice $folder deck.sp ngspice.log} message]} {
        set errors {}
        if {[file readable $log]} {
            set errors [regexp -all -inline -line {^[ \t]*Error.*$} [text_of $log spice_run]]
        }
        error "spice_run: $message: [join $errors {, }]"
    }
    return [spice_output $log]
}

# Take a bench's elements, the lines between its title and its control block
proc bench_elements {path} {
    set lines {}
    foreach line [lrange [split [text_of $path bench_elements] \n] 1 end] {
        if {[string match -nocase .control* [string trim $line]]} {
            if {![regexp -line {^xdut\s} [join $lines \n]]} {
                error "bench_elements: $path instantiates no xdut before its control block"
            }
            return $lines
        }
        lappend lines $line
    }
    error "bench_elements: $path has no control block"
}

# Write a deck of the CSA netlist at tt
proc tt_deck {title options netlist body} {
    if {![file readable $netlist]} {
        error "tt_deck: no CSA netlist at $netlist, run make build/netlist/csa.spice"
    }
    return [join [list "* $title" [grove::tt_header $options] ".include [file normalize $netlist]" $body] \n]
}

# Run the loop probe on the CSA netlist at tt as signoff does
# Give the probe signoff's settings for the run and put back those of the caller.
proc tt_probe {folder netlist} {
    source [file join $::root checks probe.tcl]
    if {![file readable $netlist]} {
        error "tt_probe: no CSA netlist at $netlist, run make build/netlist/csa.spice"
    }
    file mkdir $folder
    set header [file join $folder header.spice]
    grove::write_whole $header [grove::tt_header [grove::spice_options [file join $::root signoff csa.toml]]]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_NETLIST [file normalize $netlist] SIGNOFF_HEADER $header \
        SIGNOFF_DIR [file normalize $folder] SIGNOFF_CORNER tt SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27]
    set status [catch {probe::run} result]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    if {$status} {
        error $result
    }
    return $result
}

# Run one bench deck unchanged on a stand-in
# Prepend only what signoff supplies and a stand-in uses, the supply's parameter and the cell, and leave out the kit's models.
proc standin_bench {folder name standin {parameters {}}} {
    set deck [text_of [file join $::root benches $name.sp] bench]
    set cell [text_of $standin bench]
    set label [file rootname [file tail $standin]]
    set lines [list "* $name bench on $label" ".param vdd=3.3"]
    dict for {parameter value} $parameters {
        lappend lines ".param $parameter=$value"
    }
    lappend lines $cell $deck
    puts "benches: running $name.sp on $label[expr {[dict size $parameters] ? " with $parameters" : ""}]"
    return [spice_run $folder [join $lines \n]]
}
