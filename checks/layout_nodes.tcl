# Net names at points of the flat layout

cd $::env(LAYOUT_FOLDER)
load csa_flat
set channel [open points.txt]
set points [split [string trim [read $channel]] \n]
close $channel

# Name the node under each point
foreach point $points {
    lassign $point x y
    box values ${x}i ${y}i [expr {$x + 1}]i [expr {$y + 1}]i
    select box
    set name [getnode]
    puts "layout_check: node $x $y $name"
}
puts "layout_check: done"
quit -noprompt
