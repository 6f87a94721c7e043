# drawing on the 5 nm grid, shared by the block scripts; coordinates in um

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# name of the cell that magic::gencell has just drawn as proto, deleted again from the edit cell
proc generated_name {} {
    select cell proto
    set name [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    return $name
}

# box of a label in a generated cell, read with that cell loaded
proc label_box {cell text} {
    global top_cell
    load $cell
    box 0 0 0 0
    findlabel $text
    set b [box values]
    load $top_cell
    return $b
}

# a label's box is one grid step wide, so its lower left corner is taken as its point
proc label_at {cell text} {
    return [lrange [label_box $cell $text] 0 1]
}

# a kit device cell, drawn once for each set of generator parameters and reused
proc make_cell {generator args} {
    global cells top_cell
    set key [list $generator {*}$args]
    if {[info exists cells($key)]} {return $cells($key)}
    load $top_cell
    box 0 0 0 0
    magic::gencell $generator proto {*}$args
    set cells($key) [generated_name]
    return $cells($key)
}

proc place {cell x y {orientation ""}} {
    getcell $cell {*}$orientation child 0 0 parent [snap $x]um [snap $y]um
}

proc via_stack {x y from to} {
    set layers {m1 via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}
    set sizes {m1 0.4 via1 0.2 m2 0.4 via2 0.2 m3 0.4 via3 0.3 m4 0.6 via4 0.3 m5 1.2 via5 0.62 m6 2.0}
    foreach layer [lrange $layers [lsearch $layers $from] [lsearch $layers $to]] {
        square $layer $x $y [dict get $sizes $layer]
    }
}
