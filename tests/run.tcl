# Unit test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set magicrc [file join $pdk_root $pdk libs.tech magic $pdk.magicrc]
set stage [expr {$argc > 0 ? [lindex $argv 0] : "unit"}]
set tally [file join $root build tests unit.count]
if {$stage ni {unit extracted}} {
    puts "tests: unknown stage '$stage', give unit or extracted"
    exit 1
}

# Read the listed misses
set misses {}
set listed [file join $here misses]
if {[file exists $listed]} {
    set channel [open $listed]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

# Run one file and collect its results
proc run_file {path} {
    global magicrc root here env
    if {[string match *_magic.test $path]} {
        set env(GROVE_TEST) $path
        set command [list magic -dnull -noconsole -rcfile $magicrc [file join $here magic_boot.tcl]]
    } else {
        set command [list tclsh $path]
    }
    set status [catch {exec -ignorestderr {*}$command < /dev/null 2>@1} output]
    return [list $status $output]
}

set passed 0
set failed 0
set missed 0
set broken {}
set unlisted {}
cd $root

# Pick the files of this stage
# Files named *_extracted.test read what signoff extracted, so they run after it.
set paths {}
foreach path [lsort [glob -directory $here *.test]] {
    set late [string match *_extracted.test $path]
    if {$late == ($stage eq "extracted")} {
        lappend paths $path
    }
}

foreach path $paths {
    set file [file tail $path]
    puts "tests: running $file"
    flush stdout
    lassign [run_file $path] status output
    set count 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr passed
            incr count
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            incr failed
            incr count
            if {$name in $misses} {
                incr missed
                puts "  listed miss: $name"
            } else {
                lappend unlisted $name
                puts "  FAILED: $name"
            }
        } elseif {[regexp {^---- |^==== Contents|^---- Result|^---- Test generated error} $line]} {
            puts "  $line"
        } elseif {[regexp {^[a-z_]+: } $line]} {
            puts "  $line"
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $file
        puts "  $file did not finish:"
        puts [join [lrange [split $output \n] end-15 end] \n]
    } elseif {$skip > 0} {
        lappend broken $file
        puts "  $file skipped $skip tests"
    } elseif {$count == 0} {
        lappend broken $file
        puts "  $file ran no test"
    }
    puts "tests: $file done, $count cases"
}

# Add the unit stage to the extracted one, so the last line counts both
if {$stage eq "unit"} {
    file mkdir [file dirname $tally]
    set channel [open $tally w]
    puts $channel [list $passed $failed $missed]
    close $channel
} elseif {[catch {open $tally} channel]} {
    lappend broken "the unit stage's count ($tally)"
} else {
    set earlier [read -nonewline $channel]
    close $channel
    if {[llength $earlier] != 3 || ![string is integer -strict [join $earlier ""]]} {
        lappend broken "the unit stage's count, which reads '$earlier'"
    } else {
        puts "tests: adding the unit stage's [lindex $earlier 0] passed and [lindex $earlier 1] failed"
        incr passed [lindex $earlier 0]
        incr failed [lindex $earlier 1]
        incr missed [lindex $earlier 2]
    }
}

# Report
if {[llength $broken]} {
    puts "tests: files that did not run whole: [join $broken {, }]"
}
puts "$passed passed, $failed failed ($missed listed misses)"
if {[llength $broken] || [llength $unlisted]} {
    exit 1
}
