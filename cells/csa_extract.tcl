# CSA extraction for the sign-off

set root [file dirname [file dirname [file normalize [info script]]]]
set build [expr {[info exists ::env(GROVE_BUILD)] ? $::env(GROVE_BUILD) : "build"}]
set folder [file join $root $build extraction magic]
file mkdir $folder

# Read the drawn GDS and flatten it into one cell
gds read [file join $root $build gds csa.gds]
if {[cellname list exists csa] eq "0"} {
    puts "csa_extract: the GDS holds no cell csa"
    quit -noprompt
}
load csa
select top cell
flatten csa_flat
load csa_flat
select top cell

# Extract devices and wiring capacitance, without resistance
extract path $folder
extract do all
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice -p $folder -o [file join $folder csa.spice] csa_flat
puts "csa_extract: wrote [file join $folder csa.spice]"
quit -noprompt
