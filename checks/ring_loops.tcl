# Closed loops of a layer in a Magic cell

# Read the rectangles of some layers from a .mag file

proc ring_rects {path layers} {
    if {![file readable $path]} {
        error "ring_loops: cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "ring_loops: $path is not a Magic cell"
    }

    set rects {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set inside [expr {$layer in $layers}]
            continue
        }
        if {!$inside || $line eq ""} continue
        if {[scan $line "rect %d %d %d %d%s" x1 y1 x2 y2 rest] != 4} {
            error "ring_loops: $path line $number is not a rectangle: '$line'"
        }
        lappend rects [list $x1 $y1 $x2 $y2]
    }
    return $rects
}

# Label the free regions that the rectangles leave
# Compress the coordinates, with a free margin all round and a cell for each point, and flood the free cells
# through corners too, so that shapes touching only at a corner do not close a loop. Return the count of free
# regions, the outside one included, and each point's region, 0 for the outside or covered where a shape holds it.

proc ring_regions {rects {points {}}} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    foreach point $points {
        lassign $point x y
        lappend xs $x [expr {$x + 1}]
        lappend ys $y [expr {$y + 1}]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # Mark the cells that the layer covers
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -exact -integer -sorted $xs $x1]
        set i2 [lsearch -exact -integer -sorted $xs $x2]
        set j1 [lsearch -exact -integer -sorted $ys $y1]
        set j2 [lsearch -exact -integer -sorted $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                set covered($i,$j) 1
            }
        }
    }

    # Flood each free region from its first cell, the outside first
    set regions 0
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {[info exists covered($i,$j)] || [info exists seen($i,$j)]} continue
            set seen($i,$j) $regions
            set stack [list [list $i $j]]
            while {[llength $stack]} {
                lassign [lindex $stack end] a b
                set stack [lrange $stack 0 end-1]
                foreach {da db} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                    set p [expr {$a + $da}]
                    set q [expr {$b + $db}]
                    if {$p < 0 || $q < 0 || $p >= $columns || $q >= $rows} continue
                    if {[info exists covered($p,$q)] || [info exists seen($p,$q)]} continue
                    set seen($p,$q) $regions
                    lappend stack [list $p $q]
                }
            }
            incr regions
        }
    }

    # Give each point's region
    set found {}
    foreach point $points {
        lassign $point x y
        set i [lsearch -exact -integer -sorted $xs $x]
        set j [lsearch -exact -integer -sorted $ys $y]
        lappend found [expr {[info exists covered($i,$j)] ? "covered" : $seen($i,$j)}]
    }
    return [list $regions $found]
}

# Count the holes that the rectangles enclose

proc ring_count {rects} {
    if {[llength $rects] == 0} {
        return 0
    }
    return [expr {[lindex [ring_regions $rects] 0] - 1}]
}

proc ring_loops {path layers} {
    return [ring_count [ring_rects $path $layers]]
}
