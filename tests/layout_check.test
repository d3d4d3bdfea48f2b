# Layout check on small layouts

source [file join [file dirname [info script]] setup.tcl]
source [file join $root checks layout_check.tcl]
puts "layout_check: drawing small layouts and checking their rings and dummies"

set cases [file join $root tests cases layout_check]
set runs [file join $root build tests layout_check]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]

# Draw one variant and run the check on it
# Return the check's status and its last message.
proc variant {name} {
    global cases runs pdk_root pdk
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    exec env LAYOUT_VARIANT=$name LAYOUT_OUT=$folder magic -dnull -noconsole \
        -rcfile [file join $pdk_root $pdk libs.tech magic $pdk.magicrc] [file join $cases draw.tcl] < /dev/null > [file join $folder draw.log] 2>@1
    if {![file exists [file join $folder csa.gds]]} {
        error "variant: Magic drew no $name"
    }
    return [checked [file join $folder csa.gds] [file join $folder check]]
}

# Run the check and return its status and message
proc checked {gds folder} {
    set status [catch {layout_check::check $gds $folder} message]
    if {$status} {
        puts "layout_check: refused with '$message'"
    }
    return [list $status [expr {$status ? $message : ""}]]
}

test rings-present {a layout with both rings and both dummies passes} -body {
    variant good
} -result {0 {}}
test n-ring-cut-left {an n-tap ring cut by one grid step on its left fails} -body {
    lassign [variant n_cut_left] status message
    list $status [string match "*n-tap ring is open or missing*" $message]
} -result {1 1}
test n-ring-cut-right {the same cut on the right fails} -body {
    lassign [variant n_cut_right] status message
    list $status [string match "*n-tap ring is open or missing*" $message]
} -result {1 1}
test p-ring-cut-left {a p-tap ring cut by one grid step fails} -body {
    lassign [variant p_cut_left] status message
    list $status [string match "*p-tap ring is open or missing*" $message]
} -result {1 1}
test dummy-left-missing {a mirror row without its left dummy fails} -body {
    lassign [variant no_left_dummy] status message
    list $status [string match "*ends on its left in a unit*" $message]
} -result {1 1}
test dummy-right-missing {a mirror row without its right dummy fails} -body {
    lassign [variant no_right_dummy] status message
    list $status [string match "*ends on its right in a unit*" $message]
} -result {1 1}
test dummy-wrong-net {a dummy on vdd rather than vss fails} -body {
    lassign [variant dummy_wrong_net] status message
    list $status [string match "*not a dummy on vss*" $message]
} -result {1 1}
test input-other-net {an input device whose gate is on another net is refused} -body {
    lassign [variant input_other_net] status message
    list $status [string match "*no PMOS has its gate on in*" $message]
} -result {1 1}
test layout-missing {a missing layout fails} -body {
    lassign [checked [file join $runs nowhere.gds] [file join $runs missing]] status message
    list $status [string match "*no layout at*" $message]
} -result {1 1}
test layout-garbled {a layout that is not a GDS fails} -body {
    file mkdir [file join $runs garbled]
    set gds [file join $runs garbled csa.gds]
    set channel [open $gds w]
    puts $channel "not a stream file"
    close $channel
    lassign [checked $gds [file join $runs garbled check]] status message
    list $status [string match "layout_check: *" $message]
} -result {1 1}
test extraction-garbled {a device line that cannot be read fails} -body {
    refused {layout_check::devices [file join $cases garbled_extraction.txt]} "layout_check: cannot read line 2 of *"
} -result refused
test encloses-both-orders {a loop encloses a point inside and not one outside, in either order} -body {
    set ring {{0 0 10 2} {0 8 10 10} {0 0 2 10} {8 0 10 10}}
    list [layout_check::encloses $ring {{5 5}}] [layout_check::encloses $ring {{5 5} {20 5}}] [layout_check::encloses $ring {{20 5} {5 5}}]
} -result {1 0 0}

cleanupTests
