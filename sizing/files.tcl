# Files and ngspice runs

namespace eval grove {}

# Read a whole file or fail naming it
proc grove::read_whole {path message} {
    if {![file readable $path]} {
        error $message
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file whole or not at all
# Write beside it and rename, so that make never sees half a file from a run that failed.
proc grove::write_whole {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# Write a table of comma-separated rows
proc grove::write_csv {path header rows} {
    set lines [list [join $header ,]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    grove::write_whole $path "[join $lines \n]\n"
}

# Run one deck in its own folder
# Give ngspice one thread, so that make -j spreads the runs over the cores.
proc grove::ngspice {folder deck log {launcher {}}} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$launcher env OMP_NUM_THREADS=1 ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on [file join $folder $deck]: $message"
    }
    return [file join $folder $log]
}
