# Whole-file writing

namespace eval grove {}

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
