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

# Read the options of a configuration's [spice] table
proc spice_options {path} {
    set inside 0
    foreach line [split [text_of $path spice_options] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[spice]}}]
        } elseif {$inside && [regexp {^options\s*=\s*"([^"]*)"$} $line -> options]} {
            return $options
        }
    }
    error "spice_options: $path has no options in its \[spice\] table"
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

# Write a deck of the CSA netlist at tt as signoff does
# Put the models, options, temperature, supply and cell before the body, and take 27 C, the temperature of the specification's tt corner.
proc tt_deck {title options netlist body} {
    if {![file readable $netlist]} {
        error "tt_deck: no CSA netlist at $netlist, run make build/netlist/csa.spice"
    }
    set lines [list "* $title" \
        [grove::model_cards tt] \
        ".option $options" \
        ".temp 27" \
        ".param vdd=3.3" \
        ".include [file normalize $netlist]" \
        $body]
    return [join $lines \n]
}
