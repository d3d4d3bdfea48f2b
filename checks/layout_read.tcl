# Flat layout and extraction for the layout check

cd $::env(LAYOUT_FOLDER)

# Read the GDS and flatten its top cell
if {[catch {gds read $::env(LAYOUT_GDS)} message]} {
    puts "layout_check: Magic cannot read $::env(LAYOUT_GDS): $message"
    quit -noprompt
}
if {[cellname list exists csa] eq "0"} {
    puts "layout_check: $::env(LAYOUT_GDS) holds no cell csa"
    quit -noprompt
}
load csa
select top cell
flatten csa_flat
load csa_flat
save csa_flat

# Extract the devices and their nets
extract do all
extract no resistance
extract all
puts "layout_check: done"
quit -noprompt
