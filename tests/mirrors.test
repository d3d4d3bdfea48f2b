# Mirror symbols and schematics written by xschem/mirrors.tcl

source [file join [file dirname [info script]] setup.tcl]
puts "mirrors: writing the mirror symbols and schematics afresh"
set fresh [makeDirectory mirrors_fresh]
file delete {*}[glob -nocomplain -directory $fresh *]
exec tclsh [file join $root xschem mirrors.tcl] $fresh

# Read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set names {}
foreach polarity {n p} {
    for {set outputs 1} {$outputs <= 6} {incr outputs} {
        lappend names mirror${outputs}_$polarity.sym mirror${outputs}_$polarity.sch
    }
}
test mirrors-written {the script writes a symbol and a schematic for 1 to 6 outputs of each polarity} -body {
    lsort [lmap path [glob -directory $fresh *] {file tail $path}]
} -result [lsort $names]

foreach name $names {
    test mirrors-committed-$name "the committed $name is what the script writes" -body {
        expr {[slurp [file join $root xschem $name]] eq [slurp [file join $fresh $name]]}
    } -result 1
    test mirrors-stamp-$name "$name names the script on its first comment line" -body {
        set lines [split [slurp [file join $root xschem $name]] \n]
        lindex $lines [lsearch -glob $lines #*]
    } -result "# Written by xschem/mirrors.tcl, change the script and run it again rather than this file"
}

# Netlist one mirror schematic and read its pins and devices
proc netlisted {name} {
    global root env
    set folder [makeDirectory mirrors_netlists]
    set rc [file join $env(PDK_ROOT) $env(PDK) libs.tech xschem xschemrc]
    file mkdir [file join $env(HOME) .xschem]
    set setup "set undo_type memory; set bespice_listen_port {}; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[file join $root xschem]"
    exec xschem -n -s -q -x --rcfile $rc --tcl $setup -o $folder -N $name.spice \
        -l [file join $folder $name.log] [file join $root xschem $name.sch] >/dev/null 2>@1
    set text [slurp [file join $folder $name.spice]]
    if {![regexp -line {^\.subckt (\S+) (.*?)\s*$} $text -> cell pins]} {
        error "netlisted: $name.spice has no .subckt line"
    }
    set devices {}
    foreach {line device drain gate source body} [regexp -all -inline -line \
            {^(XM\d+) (\S+) (\S+) (\S+) (\S+) \S+ .*} $text] {
        lappend devices [list $device $drain $gate $source $body]
    }
    set counts [regexp -all -inline -line {^\+ m=\{(units\d+)\}$} $text]
    return [list $cell $pins $devices [lmap {line count} $counts {set count}]]
}

puts "mirrors: netlisting every mirror schematic"
foreach polarity {n p} {
    set rail [expr {$polarity eq "n" ? "vss" : "vdd"}]
    for {set outputs 1} {$outputs <= 6} {incr outputs} {
        set pins {ref}
        set devices [list [list XM0 ref ref $rail $rail]]
        set counts {units0}
        for {set output 1} {$output <= $outputs} {incr output} {
            lappend pins out$output
            lappend devices [list XM$output out$output ref $rail $rail]
            lappend counts units$output
        }
        lappend pins $rail
        test mirrors-netlist-$outputs$polarity "mirror${outputs}_$polarity netlists ref, $outputs outputs and $rail with a device of each count" -body {
            netlisted mirror${outputs}_$polarity
        } -result [list mirror${outputs}_$polarity $pins $devices $counts]
    }
}

cleanupTests
