# run by make layout in batch magic with the kit's magicrc; coordinates in um

set out [lindex $argv end]
set pitch 14.0
set unit 10.0

# bridge, leg and switch sizes, written by xschem/split_dac.py from the schematic's
source split_dac_sizes.tcl

# unit columns of each row, common centroid about the row centre; b1 at the inner end of the
# x1 row and b2 above it, at the inner end of the x2 row
set rows {
    0 {1 b8 2 b7 3 b8 4 b6 5 bs 6 b8 7 b7 8 b8}
    1 {2 b5 3 b4 4 b5 5 b3 6 b5 7 b4 8 b5}
    2 {2 b2 3 b1 4 b2 5 b0 6 b2 7 b1 8 b2 9 avss}
}
set row_buses {
    0 {b8 b7 b6 bs}
    1 {b5 b4 b3}
    2 {b2 b1 b0 avss}
}

# shorted dummies inside the ring
set inner_dummies {{0 9} {0 10} {1 9} {1 10} {2 10}}

# channels below the array
set gate_tracks {s_top tie s_in_b vm_gate8 vm_gate7 vm_gate6 vm_gate5 vm_gate4 vm_gate3 vm_gate2 vm_gate1
    vm_gate0 vss8 vss7 vss6 vss5 vss4 vss3 vss2 vss1 vss0 vg}
set plate_tracks {x2 x1 top avss vm vin bs b8 b7 b6 b5 b4 b3 b2 b1 b0 vref}
set ref_tracks {ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0}
set gate_top -22.0
set plate_top -48.5
set ref_top -68.0
set track_pitch 0.6
set nmos_gate_y -36.0
set pmos_gate_y -64.0
set ptap_y -46.8
set ntap_y -65.9
set slot_pitch 2.4

source [file join [file dirname [info script]] shapes.tcl]

proc port_label {net layer x y} {
    global ports
    if {[info exists ports($net)]} {return}
    set ports($net) 1
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    select area label
    port make
    select clear
}

# side sign: p to the left of the centre line, n to the right
proc xs {side u} {
    return [expr {$side eq "p" ? -$u : $u}]
}

proc column_u {column} {
    global pitch
    return [expr {$pitch / 2.0 + $pitch * $column}]
}

proc row_y {row} {
    global pitch
    return [expr {$pitch * $row}]
}

# side-specific net names
proc net {side name} {
    set other [expr {$side eq "p" ? "n" : "p"}]
    if {[regexp {^ref([0-9])$} $name -> k]} {
        return [expr {$side eq "p" ? "up_ref_b$k" : "dn_ref_b$k"}]
    }
    if {[regexp {^vss([0-9])$} $name -> k]} {
        return [expr {$side eq "p" ? "dn_vss$k" : "up_vss$k"}]
    }
    if {[regexp {^(b[0-9s]|top|x1|x2|vin|vg)$} $name]} {
        return "$name$side"
    }
    return $name
}

proc track_y {name} {
    global gate_tracks plate_tracks ref_tracks gate_top plate_top ref_top track_pitch
    foreach {tracks top} [list $gate_tracks $gate_top $plate_tracks $plate_top $ref_tracks $ref_top] {
        set index [lsearch -exact $tracks $name]
        if {$index >= 0} {
            return [expr {$top - $track_pitch * $index}]
        }
    }
    error "no track for $name"
}

proc tap {side name x {via via2}} {
    global taps
    set full [net $side $name]
    lappend taps($full) [list $x [track_y $name] $via]
}

# generated cells
proc device_cell {kind w l} {
    if {$kind eq "nmos"} {
        return [make_cell sg13g2::sg13_lv_nmos w $w l $l nf 1 guard 0 topc 1 botc 0]
    } elseif {$kind eq "pmos"} {
        return [make_cell sg13g2::sg13_lv_pmos w $w l $l nf 1 guard 0 topc 0 botc 1]
    }
    return [make_cell sg13g2::cap_cmim w $w l $l]
}

proc label_centre {cell text} {
    set b [label_box $cell $text]
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

proc mim {x y w l} {
    place [device_cell cap $w $l] $x $y
}

# mos with jumpers on metal2 to its tracks: nmos gates go up, pmos gates down; the n side
# is the mirror image of the p side, so its cells are flipped about their gate
proc mos {side kind u w l drain gate source} {
    global nmos_gate_y pmos_gate_y terminals
    set cell [device_cell $kind $w $l]
    if {![info exists terminals($cell)]} {
        set terminals($cell) [list [label_centre $cell D] [label_centre $cell G] [label_centre $cell S]]
    }
    lassign $terminals($cell) d g s
    set x [xs $side $u]
    set flip [expr {$side eq "n" ? -1 : 1}]
    set gate_y [expr {$kind eq "nmos" ? $nmos_gate_y : $pmos_gate_y}]
    set y [expr {$gate_y - [lindex $g 1]}]
    place $cell [expr {$x - $flip * [lindex $g 0]}] $y [expr {$side eq "n" ? "h" : ""}]
    foreach terminal [list $d $g $s] name [list $drain $gate $source] {
        set offset [expr {[lindex $terminal 0] - [lindex $g 0]}]
        set tx [expr {$x + $flip * $offset}]
        set ty [expr {$y + [lindex $terminal 1]}]
        set outward [expr {$offset == 0 ? 0 : ($flip * $offset > 0 ? 1 : -1)}]
        jumper $side $name $tx $ty $outward
    }
}

# source and drain jumpers meet their tracks through two vias on a pad that points away
# from the gate
proc jumper {side name x y {outward 0}} {
    set target [track_y $name]
    set over [expr {$target < $y ? -0.2 : 0.2}]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$target + $over}]
    tap $side $name $x
    if {$outward != 0} {
        set far [expr {$x + $outward * 0.5}]
        rect m2 [expr {$x - $outward * 0.1}] [expr {$target - 0.15}] [expr {$far + $outward * 0.15}] [expr {$target + 0.15}]
        tap $side $name $far
    }
}

# via stack from a top-metal route down to a metal3 track
proc stack {side name u y_from} {
    set x [xs $side $u]
    set y [track_y $name]
    rect m7 [expr {$x - 1.2}] $y_from [expr {$x + 1.2}] [expr {$y - 1.2}]
    square m6 $x $y 2.4
    square m5 $x $y 1.2
    square m4 $x $y 0.6
    square via6 $x $y 2.0
    square via5 $x $y 1.0
    square via4 $x $y 0.3
    tap $side $name $x via3
}

set top_cell split_dac
load $top_cell
drc off

# array, both sides mirrored about x = 0
set half_channel [expr {$pitch / 2.0}]
set strip_low 2.8
set strip_high 4.8
set strip_y 3.8
foreach side {p n} {
    foreach {row entries} $rows {
        set y [row_y $row]
        foreach {column plate} $entries {
            mim [xs $side [column_u $column]] $y $unit $unit
        }
    }
    set u_bridge [column_u 1]
    mim [xs $side $u_bridge] [row_y 1] {*}$bridge1
    mim [xs $side $u_bridge] [row_y 2] {*}$bridge2

    # top plates joined by a TopMetal1 strip in the upper half of each row, half a channel
    # past the end units, so that every unit carries the same strip and the lower plates'
    # buses stay under the far half; x1 also joins b1 to b2
    set first [column_u 1]
    set last [column_u 8]
    rect m6 [xs $side [expr {$first - $half_channel}]] $strip_low [xs $side [expr {$last + $half_channel}]] $strip_high
    set y [row_y 1]
    rect m6 [xs $side $u_bridge] [expr {$y + $strip_low}] [xs $side [expr {$last + $half_channel}]] [expr {$y + $strip_high}]
    rect m6 [xs $side [expr {$u_bridge - 1.0}]] $y [xs $side [expr {$u_bridge + 1.0}]] [row_y 2]
    set y [row_y 2]
    rect m6 [xs $side [expr {[column_u 2] - $half_channel}]] [expr {$y + $strip_low}] [xs $side [expr {[column_u 9] + $half_channel}]] [expr {$y + $strip_high}]

    # b1's lower plate meets the t strip in the channel beside the ring, and b2's the x2 strip
    # in the channel beside b2; each via keeps the TopMetal1 space to the next top plate
    set t_via_u [expr {$first - $half_channel + 0.1}]
    rect m6 [xs $side [expr {$t_via_u - 0.65}]] $strip_low [xs $side $first] $strip_high
    square via5 [xs $side $t_via_u] $strip_y 0.62
    rect m5 [xs $side [expr {$t_via_u - 0.31}]] [expr {$strip_y - 0.31}] [xs $side [expr {$t_via_u + 0.31}]] [expr {[row_y 1] - 4.4}]
    rect m5 [xs $side [expr {$t_via_u - 0.31}]] [expr {[row_y 1] - 6.2}] [xs $side [expr {$u_bridge - 5.4}]] [expr {[row_y 1] - 4.4}]
    set y [expr {[row_y 2] + $strip_y}]
    set via_u [expr {[column_u 2] - $half_channel + 0.45}]
    rect m6 [xs $side [expr {$via_u - 0.65}]] [expr {$y - 1.0}] [xs $side [column_u 2]] [expr {$y + 1.0}]
    square via5 [xs $side $via_u] $y 0.62
    rect m5 [xs $side [expr {$u_bridge + 5.4}]] [expr {$y - 0.5}] [xs $side [expr {$via_u + 0.31}]] [expr {$y + 0.5}]

    # avss screen on metal5 between the rows and round b1, so that t on b1's lower plate
    # faces no lower plate of a unit and no part of x2
    set screen_low [expr {$half_channel - 0.4}]
    set screen_high [expr {$half_channel + 0.4}]
    rect m5 [xs $side [expr {$t_via_u + 0.6}]] $screen_low [xs $side [expr {[column_u 9] - 5.4}]] $screen_high
    set y [row_y 1]
    rect m5 [xs $side [expr {[column_u 0] + 5.4}]] [expr {$y + $screen_low}] [xs $side [expr {[column_u 9] - 5.4}]] [expr {$y + $screen_high}]
    set u [expr {$u_bridge + $half_channel}]
    rect m5 [xs $side [expr {$u - 0.4}]] $screen_low [xs $side [expr {$u + 0.4}]] [expr {$y + $screen_high}]

    # ring of shorted dummies
    set ring {}
    for {set column 0} {$column <= 11} {incr column} {
        lappend ring [list -1 $column] [list 3 $column]
    }
    foreach row {0 1 2} {
        lappend ring [list $row 0] [list $row 11]
    }
    set dummies [concat $ring $inner_dummies]
    foreach position $dummies {
        lassign $position row column
        mim [xs $side [column_u $column]] [row_y $row] $unit $unit
    }
    foreach a $dummies {
        foreach b $dummies {
            lassign $a row_a column_a
            lassign $b row_b column_b
            set x_a [xs $side [column_u $column_a]]
            set x_b [xs $side [column_u $column_b]]
            if {$row_a == $row_b && $column_b == $column_a + 1} {
                set y [row_y $row_a]
                rect m5 $x_a [expr {$y - 5.6}] $x_b [expr {$y + 5.6}]
                rect m6 $x_a [expr {$y - 1.0}] $x_b [expr {$y + 1.0}]
                square via5 [expr {($x_a + $x_b) / 2.0}] $y 1.0
            }
            if {$column_a == $column_b && $row_b == $row_a + 1} {
                rect m5 [expr {$x_a - 5.6}] [row_y $row_a] [expr {$x_a + 5.6}] [row_y $row_b]
                rect m6 [expr {$x_a - 1.0}] [row_y $row_a] [expr {$x_a + 1.0}] [row_y $row_b]
            }
        }
    }

    # lower plates: a metal4 bus per bit under the far half of each row, reaching each plate
    # through a via under its own metal5, dropped at the outer edge
    set drop_u [expr {[column_u 11] - 5.0}]
    foreach {row buses} $row_buses {
        set y [row_y $row]
        set offset 0
        foreach bus $buses {
            set bus_y [expr {$y - 4.6 + 0.8 * $offset}]
            set first 1000.0
            set columns {}
            foreach {column plate} [dict get $rows $row] {
                if {$plate eq $bus} {lappend columns $column}
            }
            if {$bus eq "avss"} {lappend columns 11}
            foreach column $columns {
                set u [expr {[column_u $column] - 5.0}]
                set first [expr {min($first, $u)}]
                square via4 [xs $side $u] $bus_y 0.3
                square via4 [xs $side [expr {$u + 0.5}]] $bus_y 0.3
            }
            rect m4 [xs $side [expr {$first - 0.15}]] [expr {$bus_y - 0.15}] [xs $side [expr {$drop_u + 0.15}]] [expr {$bus_y + 0.15}]
            set track [track_y $bus]
            rect m4 [xs $side [expr {$drop_u - 0.15}]] [expr {$bus_y + 0.15}] [xs $side [expr {$drop_u + 0.15}]] [expr {$track - 0.15}]
            rect m4 [xs $side [expr {$drop_u - 0.15}]] [expr {$track - 0.15}] [xs $side [expr {$drop_u + 0.65}]] [expr {$track + 0.15}]
            tap $side $bus [xs $side $drop_u] via3
            tap $side $bus [xs $side [expr {$drop_u + 0.5}]] via3
            set drop_u [expr {$drop_u + 1.2}]
            incr offset
        }
    }

    # top-node routes on TopMetal2: t over the ring's inner column down to its switches, x1 and
    # x2 outward
    set t_u [expr {[column_u 0] - 0.4}]
    set u [expr {$first - $half_channel + 2.0}]
    square via6 [xs $side $u] $strip_y 2.0
    rect m7 [xs $side [expr {$t_u - 1.2}]] [expr {$strip_y - 1.2}] [xs $side [expr {$u + 1.2}]] [expr {$strip_y + 1.2}]
    stack $side top $t_u [expr {$strip_y + 1.2}]
    foreach {node column route_u} {x1 8 182.0 x2 9 187.0} {
        set y [expr {[row_y [expr {$node eq "x1" ? 1 : 2}]] + $strip_y}]
        set u [column_u $column]
        square via6 [xs $side $u] $y 2.0
        rect m7 [xs $side $u] [expr {$y - 1.2}] [xs $side [expr {$route_u + 1.2}]] [expr {$y + 1.2}]
        stack $side $node $route_u [expr {$y + 1.2}]
    }
    port_label [net $side top] m7 [xs $side $t_u] -10.0

    # switches, inner to outer; t's two devices first, so that its short track meets only
    # vm and avss, and the input legs begin 7 um away
    set u 3.0
    mos $side nmos $u {*}[dict get $switches tie] top tie avss
    set u [expr {$u + $slot_pitch}]
    mos $side nmos $u {*}[dict get $switches top] top s_top vm
    set u [expr {$u + $slot_pitch}]
    mos $side nmos $u {*}[dict get $switches vm_tie] vm tie avss
    set u [expr {$u + $slot_pitch}]
    mos $side nmos $u {*}[dict get $switches cs_vm] bs s_in_b vm
    set u [expr {$u + $slot_pitch}]
    mos $side nmos $u {*}[dict get $switches cs_input] bs vg vin
    foreach {k leg} $legs {
        lassign $leg w_ref w_vss w_vm w_in
        set u [expr {$u + $slot_pitch}]
        mos $side pmos $u $w_ref 0.13 b$k ref$k vref
        set u [expr {$u + $slot_pitch}]
        mos $side nmos $u $w_vss 0.13 b$k vss$k avss
        set u [expr {$u + $slot_pitch}]
        mos $side nmos $u $w_vm $vm_leg_length b$k vm_gate$k vm
        if {$w_in > 0} {
            set u [expr {$u + $slot_pitch}]
            mos $side nmos $u $w_in 0.13 b$k vg vin
        }
    }
    set u 170.0
    foreach node {x1 x2} {
        mos $side nmos $u {*}[dict get $switches x] $node s_top vm
        mos $side nmos [expr {$u + $slot_pitch}] {*}[dict get $switches tie] $node tie avss
        set u [expr {$u + 2 * $slot_pitch}]
    }
}

# substrate ties under the nmos row, tied to avss at both ends and the centre
set edge [expr {190.0}]
rect psd [expr {-$edge}] [expr {$ptap_y - 0.4}] $edge [expr {$ptap_y + 0.4}]
rect psc [expr {-$edge + 0.2}] [expr {$ptap_y - 0.2}] [expr {$edge - 0.2}] [expr {$ptap_y + 0.2}]
foreach x [list [expr {-$edge + 1.0}] 0.0 [expr {$edge - 1.0}]] {
    square via1 $x $ptap_y 0.2
    rect m2 [expr {$x - 0.1}] [expr {$ptap_y + 0.2}] [expr {$x + 0.1}] [expr {[track_y avss] - 0.2}]
    lappend taps(avss) [list $x [track_y avss] via2]
}

# n-well and its tap under the pmos row
set well_edge 150.0
rect nwell [expr {-$well_edge}] -59.0 $well_edge -66.8
rect nsd [expr {-$well_edge + 0.6}] [expr {$ntap_y - 0.4}] [expr {$well_edge - 0.6}] [expr {$ntap_y + 0.4}]
rect nsc [expr {-$well_edge + 0.8}] [expr {$ntap_y - 0.2}] [expr {$well_edge - 0.8}] [expr {$ntap_y + 0.2}]
port_label avdd m1 [expr {-$well_edge + 1.0}] $ntap_y

# tracks on metal3 with their vias and port labels
foreach net [lsort [array names taps]] {
    set xs_all {}
    foreach point $taps($net) {
        lappend xs_all [lindex $point 0]
        set y [lindex $point 1]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs_all] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$xs_all] + 0.3}]
    rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    foreach point $taps($net) {
        lassign $point x y via
        square $via $x $y [expr {$via eq "via2" ? 0.2 : 0.3}]
    }
    if {![regexp {^(b[0-9s][pn]|x[12][pn]|top[pn])$} $net]} {
        port_label $net m3 [expr {$left + 0.1}] $y
    }
}

select top cell
gds write $out
quit -noprompt
