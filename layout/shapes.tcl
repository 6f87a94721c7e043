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
