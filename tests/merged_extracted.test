# Merged extraction against Magic's per-finger extraction

source [file join [file dirname [info script]] setup.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join $root checks merge_fingers.tcl]
source [file join $root benches step.tcl]
puts "merged: stepping the CSA's merged extraction and Magic's per-finger extraction at tt"

set folder [file join $root build simulations merged]
set magic [file join $root build extraction magic csa.spice]
set merged [file join $root build extraction csa_merged.spice]
set options [grove::spice_options [file join $root signoff csa.toml]]

# Step one netlist at tt and read the post script's figures
proc stepped {name netlist} {
    global folder options root
    set deck [tt_deck "CSA step on the $name extraction" $options $netlist [text_of [file join $root benches step.sp] stepped]]
    set began [clock milliseconds]
    spice_run [file join $folder $name] $deck
    puts [format "merged: the step on the %s extraction took %.1f s" $name [expr {([clock milliseconds] - $began) / 1000.0}]]
    set figures {}
    foreach entry [dict get [step::figures [file join $folder $name]] figures] {
        lassign $entry figure value charge
        dict set figures "$figure $charge" $value
    }
    return $figures
}

# Name Magic's netlist csa with the schematic's ports, its fingers kept
file mkdir $folder
set channel [open $magic]
set text [merge::renamed [read $channel] csa {vdd vss ibias in out}]
close $channel
set fingers [file join $folder csa_fingers.spice]
grove::write_whole $fingers $text

set per_finger [stepped fingers $fingers]
set joined [stepped merged $merged]

test merged-step {every step figure of the merged extraction lies within 0.2 % of Magic's per-finger extraction} -body {
    set worst 0.0
    dict for {name value} $per_finger {
        set other [dict get $joined $name]
        set off [expr {abs($other / $value - 1) * 100}]
        puts [format "merged: %-22s %.6g per finger, %.6g merged, %.4f %%" $name $value $other $off]
        set worst [expr {max($worst, $off)}]
    }
    expr {$worst <= 0.2}
} -result 1

cleanupTests
