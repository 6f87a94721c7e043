# run in batch magic with the kit's magicrc; coordinates in um

set out [lindex $argv end]

# devices: name, kind, total w, l, fingers, x, and the nets of drain, gate and source
set devices {
    M13 nmos 0.5  0.13 1 35.0 {sbd s_in avss}
    M11 nmos 2    0.13 1 37.4 {pull sbd avss}
    M2  nmos 0.15 0.5  1 39.8 {sb s_in avss}
    M4  nmos 2.5  0.13 1 42.2 {cb sb avss}
    M7  nmos 1    0.13 1 44.6 {nx s_in cb}
    M8  nmos 0.5  0.13 1 47.0 {nx vgate cb}
    M10 nmos 4    0.13 1 49.4 {vgate avdd pull}
    M9  nmos 2    0.13 1 51.8 {cb vgate vin}
    M12 pmos 0.4  0.2  1 36.2 {sbd s_in avdd}
    M1  pmos 1    0.13 1 38.6 {sb s_in avdd}
    M6  pmos 0.5  0.13 1 43.4 {nx vgate ct}
    M3  pmos 3    0.13 2 45.8 {avdd vgate ct}
    M5  pmos 2    0.13 1 48.2 {vgate nx ct}
}

# boost capacitor west of the devices, its centre and plate size
set capacitor {15.6 5.4 30 30}

# metal3 tracks, bottom up: under the nmos row (its drains and sources), between the rows
# (gates) and over the pmos row (its drains and sources)
set channels {
    lower  {-9.0 {avss vin cb sb nx sbd pull vgate}}
    middle {0.6 {sbd sb s_in avdd vgate nx}}
    upper  {7.0 {sb sbd nx vgate ct avdd}}
}
set track_pitch 0.6
set nmos_gate_y 0.0
set pmos_gate_y 4.2

# metal4 links between the channels of one net
set links {avdd 34.2 sb 40.6 sbd 41.4 nx 50.6 vgate 53.0}

# taps: net, diffusion, y, x range, well and the x of each riser to its track
set taps {
    avss psd -9.8 {34.0 53.6} {}          {36.2 41.0 45.8 50.6}
    avdd nsd 10.8 {35.6 39.2} {35.0 39.8} {37.4}
    ct   nsd 10.8 {42.8 49.0} {42.2 49.6} {44.6 47.0}
}
set well_bottom 3.9
set well_top 11.6

# plate contacts: bottom plate up from its track under the plate, top plate down beside it
set bottom_plate_x 30.4
set top_plate_x 32.4
set east_edge 54.2

source [file join [file dirname [info script]] shapes.tcl]

proc port_label {net layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    select area label
    port make
    select clear
}

proc track_y {channel net} {
    global channels track_pitch
    lassign [dict get $channels $channel] base tracks
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {error "no $net track in the $channel channel"}
    return [expr {$base + $track_pitch * $index}]
}

# generated cells
# metal2 riser from a terminal to its track; every riser is kept for the spacing check
proc riser {channel net x y} {
    global risers track_points
    set target [track_y $channel $net]
    set over [expr {$target < $y ? -0.2 : 0.2}]
    set low [expr {min($y, $target + $over)}]
    set high [expr {max($y, $target + $over)}]
    rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    square via2 $x $target 0.2
    lappend risers [list $net $x $low $high]
    lappend track_points($channel/$net) $x
}

set top_cell bootstrap
load $top_cell
drc off

# transistors: nmos gates up to the middle channel, pmos gates down to it
foreach {name kind w l fingers x nets} $devices {
    lassign $nets drain gate source
    set sign [expr {$kind eq "nmos" ? 1 : -1}]
    set own_gate [expr {$w < 0.6}]
    if {$own_gate} {
        set contacts {topc 0 botc 0}
    } elseif {$kind eq "nmos"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set cell [make_cell sg13g2::sg13_lv_$kind w [expr {$w / double($fingers)}] l $l nf $fingers guard 0 {*}$contacts]
    set gate_y [expr {$kind eq "nmos" ? $nmos_gate_y : $pmos_gate_y}]
    set strip_channel [expr {$kind eq "nmos" ? "lower" : "upper"}]
    if {$fingers == 1} {
        set strips [list [concat [label_at $cell D] $drain] [concat [label_at $cell S] $source]]
    } else {
        lassign [label_at $cell D0] d0x d0y
        lassign [label_at $cell S1] s1x s1y
        set strips [list [list $d0x $d0y $drain] [list $s1x $s1y $source] [list [expr {2 * $s1x - $d0x}] $s1y $drain]]
    }

    # a device under 0.6 um gets its gate contact 0.5 um past the diffusion, because the
    # generator's own contact breaks the metal1 and metal2 spacing to the drain and source
    if {$own_gate} {
        set edge [expr {[lindex $strips 0 1] + $sign * $w / 2.0}]
        set origin_y [expr {$gate_y - $edge - $sign * 0.5}]
        place $cell $x $origin_y
        set half [expr {max(0.15, $l / 2.0)}]
        rect poly [expr {$x - $l / 2.0}] [expr {$origin_y + $edge + $sign * 0.1}] [expr {$x + $l / 2.0}] $gate_y
        rect poly [expr {$x - $half}] [expr {$gate_y - 0.15}] [expr {$x + $half}] [expr {$gate_y + 0.15}]
        square pc $x $gate_y 0.16
        square m1 $x $gate_y 0.3
        square via1 $x $gate_y 0.2
        rect m2 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] [expr {$gate_y - $sign * 0.15}]
        set gates [list [list 0 0]]
    } else {
        if {$fingers == 1} {
            set gates [list [label_at $cell G]]
        } else {
            set gates [list [label_at $cell G0] [label_at $cell G1]]
        }
        set origin_y [expr {$gate_y - [lindex $gates 0 1]}]
        place $cell $x $origin_y
    }
    if {$fingers > 1} {
        rect m1 [expr {$x + [lindex $gates 0 0] - 0.13}] [expr {$gate_y - 0.105}] [expr {$x + [lindex $gates end 0] + 0.13}] [expr {$gate_y + 0.105}]
    }
    foreach g $gates {
        riser middle $gate [expr {$x + [lindex $g 0]}] $gate_y
    }
    foreach strip $strips {
        lassign $strip sx sy net
        set sx [expr {$x + $sx}]
        set sy [expr {$origin_y + $sy}]
        # the generator leaves the contacts of a narrow device under the metal1 minimum area
        if {$own_gate} {
            rect m1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] [expr {$sy - $sign * 0.5}]
        }
        riser $strip_channel $net $sx $sy
    }
}

# wells and taps
foreach {net diffusion y span well risers_x} $taps {
    lassign $span left right
    set contact [expr {$diffusion eq "psd" ? "psc" : "nsc"}]
    rect $diffusion $left [expr {$y - 0.4}] $right [expr {$y + 0.4}]
    rect $contact [expr {$left + 0.2}] [expr {$y - 0.2}] [expr {$right - 0.2}] [expr {$y + 0.2}]
    rect m1 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    if {$well ne ""} {
        rect nwell [lindex $well 0] $well_bottom [lindex $well 1] $well_top
    }
    set channel [expr {$diffusion eq "psd" ? "lower" : "upper"}]
    foreach rx $risers_x {
        square via1 $rx $y 0.2
        rect m2 [expr {$rx - 0.1}] [expr {$y - 0.2}] [expr {$rx + 0.1}] [expr {$y + 0.2}]
        riser $channel $net $rx $y
    }
    if {$net ne "ct"} {
        port_label $net m1 [expr {$left + 0.3}] $y
    }
}

# boost capacitor: bottom plate on its track under the plate, top plate over to a stack
# beside the plate
lassign $capacitor cap_x cap_y cap_w cap_l
place [make_cell sg13g2::cap_cmim w $cap_w l $cap_l] $cap_x $cap_y
set y [track_y lower cb]
square via3 $bottom_plate_x $y 0.3
square m4 $bottom_plate_x $y 0.6
square via4 $bottom_plate_x $y 0.3
lappend track_points(lower/cb) $bottom_plate_x
set y [track_y upper ct]
via_stack $top_plate_x $y m3 m6
rect m6 [expr {$top_plate_x - 4.0}] [expr {$y - 1.0}] [expr {$top_plate_x + 1.0}] [expr {$y + 1.0}]
lappend track_points(upper/ct) $top_plate_x

# links between channels
foreach {net x} $links {
    set ys {}
    foreach channel {lower middle upper} {
        if {[info exists track_points($channel/$net)]} {
            set y [track_y $channel $net]
            lappend ys $y
            square via3 $x $y 0.3
            lappend track_points($channel/$net) $x
        }
    }
    rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# outputs to the east edge, s_in from the west end of its track
lappend track_points(lower/vin) $east_edge
lappend track_points(middle/vgate) $east_edge
foreach key [lsort [array names track_points]] {
    lassign [split $key /] channel net
    set y [track_y $channel $net]
    set left [expr {[tcl::mathfunc::min {*}$track_points($key)] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$track_points($key)] + 0.3}]
    rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    if {$key in {lower/vin middle/vgate}} {
        port_label $net m3 [expr {$right - 0.2}] $y
    } elseif {$key eq "middle/s_in"} {
        port_label $net m3 [expr {$left + 0.2}] $y
    }
}

# risers of different nets must keep the metal2 space
foreach a $risers {
    foreach b $risers {
        lassign $a net_a x_a low_a high_a
        lassign $b net_b x_b low_b high_b
        if {$net_a ne $net_b && abs($x_a - $x_b) < 0.41 && $low_a < $high_b + 0.21 && $low_b < $high_a + 0.21} {
            error "risers of $net_a and $net_b too close at x = $x_a"
        }
    }
}

select top cell
gds write $out
quit -noprompt
