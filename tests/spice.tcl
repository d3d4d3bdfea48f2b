# ngspice runs for tests

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing files.tcl]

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
