# CSA netlist build against broken sizes files

source [file join [file dirname [info script]] setup.tcl]
puts "csa_netlist: building the CSA netlist from broken sizes files"

set cases tests/cases/csa_sizes
set scratch build/tests/csa_netlist

# Run a command in the project folder
# Return the exit status and the output, stderr included, without the line that Tcl adds for a failed child.
proc run {args} {
    global root
    set here [pwd]
    cd $root
    set status [catch {exec {*}$args 2>@1} output]
    cd $here
    if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
        set status [lindex $::errorCode 2]
        regsub {\n?child process exited abnormally$} $output "" output
    } elseif {$status} {
        error "csa_netlist: cannot run '$args': $output"
    }
    return [list $status $output]
}

# Build the netlist with one sizes file in a scratch folder
# Give stale to leave an old netlist in the folder first, as a build with other sizes would.
proc build {name sizes {stale 0}} {
    global root scratch
    set folder $scratch/$name
    file delete -force [file join $root $folder]
    file mkdir [file join $root $folder]
    set netlist [file join $root $folder csa.spice]
    if {$stale} {
        set channel [open $netlist w]
        puts $channel "* stale netlist"
        close $channel
        file mtime $netlist 946684800
    }
    puts "csa_netlist: make with CSA_SIZES=$sizes into $folder"
    lassign [run make --no-print-directory CSA_SIZES=$sizes XSCHEM_NETLIST_DIR=$folder $folder/csa.spice] status output
    return [list $status [file exists $netlist] $output]
}

# Match the outcome of a build
proc outcome {result pattern} {
    lassign $result status left output
    if {![string match $pattern $output]} {
        return "status $status, netlist left $left, output '$output'"
    }
    return [list $status $left]
}

# Build with the committed sizes
test netlist-good {the committed sizes give a netlist} -body {
    outcome [build good design/csa_sizes.tcl] "*sizes: design/csa_sizes.tcl gives every value of the CSA schematic*"
} -result {0 1}

# Build with broken sizes
test netlist-missing {a missing sizes file stops the build and leaves no netlist} -body {
    outcome [build missing $cases/none.tcl] "*No rule to make target '$cases/none.tcl'*"
} -result {2 0}
test netlist-word {a word where a size belongs stops the build and leaves no netlist} -body {
    outcome [build word $cases/word.tcl] "*sizes: $cases/word.tcl gives W of m1 as 'four', not a positive number*"
} -result {2 0}
test netlist-no-m3 {sizes without csa::m3 stop the build and leave no netlist} -body {
    outcome [build no_m3 $cases/no_m3.tcl] "*sizes: $cases/no_m3.tcl defines no csa::m3*"
} -result {2 0}
test netlist-word-stale {a word where a size belongs removes an older netlist} -body {
    outcome [build word_stale $cases/word.tcl 1] "*sizes: $cases/word.tcl gives W of m1 as 'four', not a positive number*"
} -result {2 0}

# Check the sizes files alone
test values-good {the committed sizes pass the check} -body {
    run tclsh xschem/csa_values.tcl design/csa_sizes.tcl
} -result {0 {sizes: design/csa_sizes.tcl gives every value of the CSA schematic}}
test values-missing {a missing sizes file fails the check} -body {
    run tclsh xschem/csa_values.tcl $cases/none.tcl
} -result [list 1 "sizes: no sizes file at $cases/none.tcl"]
test values-word {a word where a size belongs fails the check} -body {
    run tclsh xschem/csa_values.tcl $cases/word.tcl
} -result [list 1 "sizes: $cases/word.tcl gives W of m1 as 'four', not a positive number"]
test values-no-m3 {sizes without csa::m3 fail the check} -body {
    run tclsh xschem/csa_values.tcl $cases/no_m3.tcl
} -result [list 1 "sizes: $cases/no_m3.tcl defines no csa::m3"]
test values-usage {the check without a file fails} -body {
    run tclsh xschem/csa_values.tcl
} -result {2 {usage: tclsh xschem/csa_values.tcl SIZES.tcl}}

file delete -force [file join $root $scratch]
cleanupTests
