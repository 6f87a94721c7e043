# run by make layout in batch magic with the kit's magicrc from build/layout/comparator;
# coordinates in um, with the input pair's axis at x = 0

set out [lindex $argv end]
set netlist ../../xschem/comparator.spice
set track_pitch 0.7

# channels of metal3 tracks, top down from the first track; a name after a colon marks a second
# track of the same net, nets joined by a bar share a track position and must not meet in x, and
# every supply track spans its neighbours as a shield
set channels {
    top    {0.0   {tailb}}
    input  {-2.4  {tail avdd inp inn avdd:lower}}
    drain  {-15.5 {tail avdd dn dp avdd:middle sn|sp avss}}
    gate   {-21.9 {avss:upper sp sn avss clkb avss:lower snb outp outn spb avss:bottom clkc|en}}
    source {-31.4 {avdd snb|spb outp|outn avdd:lower nandn_mid|nandp_mid avss:middle clkb|tailb avss}}
}

# tracks of the two sides: a jumper to any of a group runs on to the group's far track, and
# the tracks of a mirrored pair span mirror images
set groups {
    input  {{inp inn}}
    drain  {{dn dp}}
    gate   {{sp sn} {outp outn} {snb spb}}
}
set mirrored_nets {inp inn dn dp sn sp snb spb outp outn nandn_mid nandp_mid}

# device rows: side of the gate contacts, gate contact y, channel of the gates and of the
# sources and drains
set rows {
    tail    {up   -1.0  top   input}
    pair    {up   -6.3  input drain}
    latch   {down -21.2 gate  drain}
    digital {up   -30.0 gate  source}
}

# device, row, gate x, flipped; the p side is the mirror image of the n side, and the inverter
# and nand of each latch output sit below the latch gates that it drives, which keeps sn and sp short
set placement {
    Mtail    tail     0.0   0
    Mlatnn   latch   -0.7   0
    Mlatnp   latch    0.7   1
    Mrstsn   latch   -1.9   0
    Mrstsp   latch    1.9   1
    Mlatpn   latch   -3.5   0
    Mlatpp   latch    3.5   1
    Mrstdn   latch   -6.85  1
    Mrstdp   latch    6.85  0
    Minvspn  digital -1.3   0
    Minvsnn  digital  1.3   1
    Minvspp  digital -2.9   0
    Minvsnp  digital  2.9   1
    Mnandpa  digital -4.5   0
    Mnandpc  digital  4.5   1
    Mnandpb  digital -6.1   0
    Mnandpd  digital  6.1   1
    Menp     digital -7.7   0
    Mclkp    digital  7.7   1
    Mnandna  digital -10.6  0
    Mnandnc  digital  10.6  1
    Mnandnb  digital -11.8  0
    Mnandnd  digital  11.8  1
    Menn     digital -13.0  0
    Mclkn    digital  13.0  1
}

# input pair: two-finger units with the drain in the middle, common centroid about x = 0 with a
# shorted dummy at each end; the well tie runs under the pair and meets every source jumper
set pair_pitch 2.4
set pair_fingers 4
set pair_units {dummy Minp Minn Minn Minp dummy}
set pair_tie_y -15.5
set pair_tie_span {-7.3 7.3}

# neutralising capacitors: top-plate via stack and plate centre
set neutralisers {
    Cneutp -9.5 -13.0
    Cneutn  9.5  13.0
}

# wells with their ties: net, well rectangle, tie centres, channel of the tie jumpers
set wells {
    avdd {-0.9 -2.1 3.3 -0.65}          {{2.4 -1.34}}                input
    tail {-7.6 -16.15 7.6 -5.95}        {}                           drain
    dn   {-2.65 -21.55 -6.1 -18.6}      {{-5.3 -20.2}}               drain
    dp   {2.65 -21.55 6.1 -18.6}        {{5.3 -20.2}}                drain
    avdd {-2.1 -32.6 -9.85 -28.7}       {{-9.05 -30.6}}              source
    avdd {2.1 -32.6 9.85 -28.7}         {{9.05 -30.6}}               source
}
set substrate_tie_y -36.7
set substrate_tie_span {-14.6 14.6}
set substrate_tie_jumpers {-14.2 -10.0 -8.5 -5.3 -0.5 0.5 5.3 8.5 10.0 14.2}

# vertical metal4 links between the tracks of a net
set links {
    tail  0.0  {input/tail drain/tail}
    avdd -15.0 {input/avdd input/avdd:lower drain/avdd drain/avdd:middle source/avdd source/avdd:lower}
    avdd  15.0 {input/avdd input/avdd:lower drain/avdd drain/avdd:middle source/avdd source/avdd:lower}
    avss -13.6 {drain/avss gate/avss:upper gate/avss gate/avss:lower gate/avss:bottom source/avss:middle source/avss}
    avss  13.6 {drain/avss gate/avss:upper gate/avss gate/avss:lower gate/avss:bottom source/avss:middle source/avss}
    sn   -0.5  {drain/sn gate/sn}
    sp    0.5  {drain/sp gate/sp}
    snb   3.7  {source/snb gate/snb}
    spb  -3.7  {source/spb gate/spb}
    outn  5.3  {source/outn gate/outn}
    outp -5.3  {source/outp gate/outp}
    clkb  9.05 {source/clkb gate/clkb}
    tailb -15.8 {top/tailb source/tailb}
}

# device sizes and nets from the schematic's netlist
proc microns {value} {
    if {[regexp {^([-0-9.e]+)u$} $value -> number]} {return $number}
    return [expr {$value * 1e6}]
}

set file [open $netlist]
foreach line [split [read $file] \n] {
    if {[regexp {^X(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name d g s b model params]} {
        set device($name) [dict create nets [list $d $g $s $b] model $model ng 1]
    } elseif {[regexp {^X(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name top bottom model params]} {
        set device($name) [dict create nets [list $top $bottom] model $model]
    } else {
        continue
    }
    foreach {key value} [regsub -all {=} $params " "] {
        if {$key in {w l}} {set value [microns $value]}
        dict set device($name) $key $value
    }
}
close $file

source [file join [file dirname [info script]] shapes.tcl]

proc net_label {net layer x y {port 0}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

proc track_index {tracks track} {
    set index 0
    foreach position $tracks {
        if {$track in [split $position |]} {return $index}
        incr index
    }
    return -1
}

proc track_y {channel track} {
    global channels track_pitch
    lassign [dict get $channels $channel] top tracks
    set index [track_index $tracks $track]
    if {$index < 0} {error "no track $track in $channel"}
    return [expr {$top - $track_pitch * $index}]
}

proc track_net {track} {
    return [lindex [split $track :] 0]
}

# the net's track nearest to y, and the far track of its group as seen from y
proc route {channel net y} {
    global channels groups
    set best ""
    foreach track [split [join [lindex [dict get $channels $channel] 1] |] |] {
        if {[track_net $track] ne $net} continue
        if {$best eq "" || abs([track_y $channel $track] - $y) < abs([track_y $channel $best] - $y)} {
            set best $track
        }
    }
    if {$best eq ""} {error "no track for $net in $channel"}
    set end $best
    if {[dict exists $groups $channel]} {
        foreach group [dict get $groups $channel] {
            if {$best ni $group} continue
            foreach track $group {
                if {abs([track_y $channel $track] - $y) > abs([track_y $channel $end] - $y)} {
                    set end $track
                }
            }
        }
    }
    return [list $best $end]
}

# generated cells; below 0.58 um the generator's source and drain vias reach the gate contact,
# so narrow devices are drawn without them and contacted below their diffusion instead
proc device_cell {kind w l nf gate} {
    if {$kind eq "cap"} {
        return [make_cell sg13g2::cap_cmim w $w l $l]
    }
    set contacts [expr {$gate eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    if {$w < 0.58} {
        lappend contacts viasrc 0 viadrn 0
    }
    return [make_cell sg13g2::sg13_lv_$kind w $w l $l nf $nf guard 0 {*}$contacts]
}

# a metal2 jumper from a terminal to its track
proc jumper {net x y channel} {
    global taps jumpers
    lassign [route $channel $net $y] track far
    set end [track_y $channel $far]
    set end [expr {$end < $y ? $end - 0.2 : $end + 0.2}]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
    lappend taps($channel/$track) [list $x via2]
    lappend jumpers [list $net $x [expr {min($y, $end)}] [expr {max($y, $end)}]]
}

proc mos {name row x mirrored} {
    global device rows terminals
    set params $device($name)
    lassign [dict get $rows $row] gate gate_y gate_channel body_channel
    regexp {(pmos|nmos)$} [dict get $params model] -> kind
    set cell [device_cell $kind [dict get $params w] [dict get $params l] 1 $gate]
    if {![info exists terminals($cell)]} {
        set terminals($cell) [list [label_at $cell D] [label_at $cell G] [label_at $cell S]]
    }
    lassign $terminals($cell) d g s
    set flip [expr {$mirrored ? -1 : 1}]
    set y [expr {$gate_y - [lindex $g 1]}]
    place $cell [expr {$x - $flip * [lindex $g 0]}] $y [expr {$mirrored ? "h" : ""}]
    lassign [dict get $params nets] drain_net gate_net source_net
    set w [dict get $params w]
    foreach terminal [list $d $s] net [list $drain_net $source_net] {
        set tx [expr {$x + $flip * ([lindex $terminal 0] - [lindex $g 0])}]
        set ty [expr {$y + [lindex $terminal 1]}]
        if {$w < 0.58} {
            set away [expr {$gate eq "up" ? -1 : 1}]
            set via_y [expr {$ty + $away * ($w / 2.0 + 0.3)}]
            rect m1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$via_y + $away * 0.15}]
            square via1 $tx $via_y 0.2
            square m2 $tx $via_y 0.3
            set ty $via_y
        }
        jumper $net $tx $ty $body_channel
    }
    jumper $gate_net $x $gate_y $gate_channel
}

# input pair unit; a dummy has every pad joined on metal2
proc pair_unit {name x} {
    global device rows pair_terminals pair_sources
    lassign [dict get $rows pair] gate gate_y gate_channel body_channel
    if {$name eq "dummy"} {
        set params $device(Minp)
        lassign {tail tail tail} drain_net gate_net source_net
    } else {
        set params $device($name)
        lassign [dict get $params nets] drain_net gate_net source_net
    }
    global pair_fingers
    set cell [device_cell pmos [expr {[dict get $params w] / $pair_fingers}] [dict get $params l] 2 $gate]
    if {![info exists pair_terminals]} {
        set pair_terminals [list [label_at $cell D0] [label_at $cell S1] [label_at $cell G0]]
    }
    lassign $pair_terminals end middle finger
    set y [expr {$gate_y - [lindex $finger 1]}]
    place $cell $x $y
    set body_y [expr {$y + [lindex $end 1]}]
    foreach side {1 -1} {
        set source_x [expr {$x + $side * [lindex $end 0]}]
        jumper $source_net $source_x $body_y $body_channel
        lappend pair_sources $source_x
    }
    jumper $drain_net [expr {$x + [lindex $middle 0]}] $body_y $body_channel
    if {$name eq "dummy"} {
        set outer [expr {abs([lindex $end 0]) + 0.1}]
        rect m2 [expr {$x - $outer}] [expr {$body_y - 0.9}] [expr {$x + $outer}] [expr {$gate_y + 0.14}]
    } else {
        foreach side {1 -1} {
            jumper $gate_net [expr {$x + $side * [lindex $finger 0]}] $gate_y $gate_channel
        }
    }
}

# neutralising capacitor: top plate up from its input track through a via stack, bottom plate
# down to the clkb track on metal4 from its outer edge
proc neutraliser {name stack_x plate_x} {
    global device taps
    set params $device($name)
    lassign [dict get $params nets] top bottom
    set y [track_y input [lindex [route input $top 0.0] 0]]
    place [device_cell cap [dict get $params w] [dict get $params l] 1 up] $plate_x $y
    rect m6 $plate_x [expr {$y - 1.0}] $stack_x [expr {$y + 1.0}]
    square m6 $stack_x $y 2.4
    square via5 $stack_x $y 1.0
    square m5 $stack_x $y 1.2
    square via4 $stack_x $y 0.3
    square m4 $stack_x $y 0.6
    lappend taps(input/$top) [list $stack_x via3]
    set edge [expr {$plate_x + ($plate_x < 0 ? -1.2 : 1.2)}]
    square via4 $edge $y 0.3
    set target [track_y gate [lindex [route gate $bottom 0.0] 0]]
    rect m4 [expr {$edge - 0.15}] [expr {$y + 0.25}] [expr {$edge + 0.15}] [expr {$target - 0.25}]
    lappend taps(gate/$bottom) [list $edge via3]
}

proc tie {type x y} {
    if {$type eq "n"} {
        rect nsd [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 0.4}]
        rect nsc [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    }
    square via1 $x $y 0.2
    square m2 $x $y 0.3
}

set top_cell comparator
load $top_cell
drc off

# devices
foreach {name row x mirrored} $placement {
    mos $name $row $x $mirrored
}
set count [llength $pair_units]
for {set index 0} {$index < $count} {incr index} {
    pair_unit [lindex $pair_units $index] [expr {($index - ($count - 1) / 2.0) * $pair_pitch}]
}
foreach {name stack_x plate_x} $neutralisers {
    neutraliser $name $stack_x $plate_x
}

# wells and their ties
foreach {net area ties channel} $wells {
    rect nwell {*}$area
    foreach point $ties {
        lassign $point x y
        tie n $x $y
        jumper $net $x $y $channel
    }
}
lassign $pair_tie_span left right
rect nsd $left [expr {$pair_tie_y - 0.4}] $right [expr {$pair_tie_y + 0.4}]
rect nsc [expr {$left + 0.2}] [expr {$pair_tie_y - 0.2}] [expr {$right - 0.2}] [expr {$pair_tie_y + 0.2}]
foreach x $pair_sources {
    square via1 $x $pair_tie_y 0.2
}

# substrate tie under the nmos row
lassign $substrate_tie_span left right
rect psd $left [expr {$substrate_tie_y - 0.4}] $right [expr {$substrate_tie_y + 0.4}]
rect psc [expr {$left + 0.2}] [expr {$substrate_tie_y - 0.2}] [expr {$right - 0.2}] [expr {$substrate_tie_y + 0.2}]
foreach x $substrate_tie_jumpers {
    tie p $x $substrate_tie_y
    jumper avss $x $substrate_tie_y source
}

# links
foreach {net x path} $links {
    foreach key $path {
        lappend link_ys($net) [track_y {*}[split $key /]]
    }
}
# a mirrored pair of links runs the length of both, so that each crosses the other's tracks alike
foreach {a b} $mirrored_nets {
    if {[info exists link_ys($a)] && [info exists link_ys($b)]} {
        set link_ys($a) [concat $link_ys($a) $link_ys($b)]
        set link_ys($b) $link_ys($a)
    }
}
foreach {net x path} $links {
    foreach key $path {
        lappend taps($key) [list $x via3]
    }
    set ys $link_ys($net)
    rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# jumpers of different nets must keep the metal2 space
foreach a $jumpers {
    foreach b $jumpers {
        lassign $a net_a x_a low_a high_a
        lassign $b net_b x_b low_b high_b
        if {$net_a ne $net_b && abs($x_a - $x_b) < 0.41 && $low_a < $high_b + 0.21 && $low_b < $high_a + 0.21} {
            error "metal2 jumpers of $net_a and $net_b meet at x = $x_a and $x_b"
        }
    }
}

# track spans
foreach key [array names taps] {
    set xs {}
    foreach point $taps($key) {
        lappend xs [lindex $point 0]
    }
    set span($key) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
}
foreach {a b} $mirrored_nets {
    foreach channel [dict keys $channels] {
        if {![info exists span($channel/$a)] || ![info exists span($channel/$b)]} continue
        lassign $span($channel/$a) a_left a_right
        lassign $span($channel/$b) b_left b_right
        set left [expr {min($a_left, -$b_right)}]
        set right [expr {max($a_right, -$b_left)}]
        set span($channel/$a) [list $left $right]
        set span($channel/$b) [list [expr {-$right}] [expr {-$left}]]
    }
}
foreach key [array names taps] {
    lassign [split $key /] channel track
    if {[track_net $track] ni {avdd avss}} continue
    set tracks [lindex [dict get $channels $channel] 1]
    set index [track_index $tracks $track]
    lassign $span($key) left right
    foreach step {-1 1} {
        set next [expr {$index + $step}]
        if {$next < 0} continue
        foreach neighbour [split [lindex $tracks $next] |] {
            if {[track_net $neighbour] in {avdd avss} || ![info exists span($channel/$neighbour)]} continue
            lassign $span($channel/$neighbour) n_left n_right
            set left [expr {min($left, $n_left)}]
            set right [expr {max($right, $n_right)}]
        }
    }
    set span($key) [list $left $right]
}

# tracks with their vias
foreach key [lsort [array names taps]] {
    lassign [split $key /] channel track
    set y [track_y $channel $track]
    lassign $span($key) left right
    rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    foreach point $taps($key) {
        lassign $point x via
        square $via $x $y [expr {$via eq "via2" ? 0.2 : 0.3}]
    }
    set ends($key) [list $left $right $y]
}

# port labels, and labels on the inner nets that benches probe
foreach {net key end} {
    avdd drain/avdd left  avss source/avss left  clkc gate/clkc right  en gate/en left
    inp input/inp left  inn input/inn right  outp source/outp left  outn source/outn right
} {
    lassign $ends($key) left right y
    set x [expr {$end eq "left" ? $left + 0.1 : $right - 0.1}]
    net_label $net m3 $x $y 1
}
foreach {net key} {tail drain/tail dn drain/dn dp drain/dp sn gate/sn sp gate/sp clkb gate/clkb tailb top/tailb} {
    lassign $ends($key) left right y
    net_label $net m3 [expr {$left + 0.1}] $y
}

select top cell
gds write $out
quit -noprompt
