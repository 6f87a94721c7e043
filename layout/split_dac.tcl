# run by make layout in batch magic with the kit's magicrc; coordinates in um

set out [lindex $argv end]
set pitch 14.0
set unit 10.0
set bridge1 {10.78 10.675}
set bridge2 {10.645 10.545}

# bits: node row, legs vref vss vm in (um), input leg only on the t row
set legs {
    8 {0 3.45 1.0 8.8 2.4}
    7 {0 1.75 0.6 4.4 1.2}
    6 {0 0.85 0.6 2.2 0.6}
    5 {1 2.4 0.7 6.05 0}
    4 {1 1.2 0.6 3.05 0}
    3 {1 0.6 0.6 1.5 0}
    2 {2 1.6 0.6 4.05 0}
    1 {2 0.8 0.6 2.0 0}
    0 {2 0.6 0.6 1.0 0}
}

# unit columns of each row, common centroid about the row centre
set rows {
    0 {2 b8 3 b7 4 b8 5 b6 6 bs 7 b8 8 b7 9 b8}
    1 {3 b5 4 b4 5 b5 6 b3 7 b5 8 b4 9 b5}
    2 {3 b2 4 b1 5 b2 6 b0 7 b2 8 b1 9 b2 10 avss}
}
set row_buses {
    0 {b8 b7 b6 bs}
    1 {b5 b4 b3}
    2 {b2 b1 b0 avss}
}

# shorted dummies inside the ring
set inner_dummies {{0 10} {1 10} {2 1}}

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
proc make_cell {kind w l} {
    global cells
    set key "$kind/$w/$l"
    if {[info exists cells($key)]} {return $cells($key)}
    box 0 0 0 0
    if {$kind eq "nmos"} {
        magic::gencell sg13g2::sg13_lv_nmos proto w $w l $l nf 1 guard 0 topc 1 botc 0
    } elseif {$kind eq "pmos"} {
        magic::gencell sg13g2::sg13_lv_pmos proto w $w l $l nf 1 guard 0 topc 0 botc 1
    } else {
        magic::gencell sg13g2::cap_cmim proto w $w l $l
    }
    select cell proto
    set name [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    set cells($key) $name
    return $name
}

proc label_at {cell text} {
    global top_cell
    load $cell
    box 0 0 0 0
    findlabel $text
    set b [box values]
    load $top_cell
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

proc mim {x y w l} {
    place [make_cell cap $w $l] $x $y
}

# mos with jumpers on metal2 to its tracks: nmos gates go up, pmos gates down
proc mos {side kind u w l drain gate source} {
    global nmos_gate_y pmos_gate_y terminals
    set cell [make_cell $kind $w $l]
    if {![info exists terminals($cell)]} {
        set terminals($cell) [list [label_at $cell D] [label_at $cell G] [label_at $cell S]]
    }
    lassign $terminals($cell) d g s
    set x [xs $side $u]
    set gate_y [expr {$kind eq "nmos" ? $nmos_gate_y : $pmos_gate_y}]
    set y [expr {$gate_y - [lindex $g 1]}]
    place $cell [expr {$x - [lindex $g 0]}] $y
    foreach terminal [list $d $g $s] name [list $drain $gate $source] {
        set tx [expr {$x - [lindex $g 0] + [lindex $terminal 0]}]
        set ty [expr {$y + [lindex $terminal 1]}]
        jumper $side $name $tx $ty
    }
}

proc jumper {side name x y} {
    set target [track_y $name]
    set over [expr {$target < $y ? -0.2 : 0.2}]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$target + $over}]
    tap $side $name $x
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
foreach side {p n} {
    foreach {row entries} $rows {
        set y [row_y $row]
        foreach {column plate} $entries {
            mim [xs $side [column_u $column]] $y $unit $unit
        }
    }

    # bridges and the pads that join their lower plates to t and x2
    set u1 [column_u 1]
    set u2 [column_u 2]
    mim [xs $side $u1] [row_y 1] {*}$bridge1
    mim [xs $side $u2] [row_y 1] {*}$bridge2
    rect m5 [xs $side [expr {$u1 - 1.5}]] -1.5 [xs $side [expr {$u1 + 1.5}]] [row_y 1]
    rect m5 [xs $side [expr {$u2 - 1.5}]] [row_y 1] [xs $side [expr {$u2 + 1.5}]] [expr {[row_y 2] + 1.5}]
    square m6 [xs $side $u1] -1.5 2.4
    rect m6 [xs $side [expr {$u1 - 1.2}]] -4.2 [xs $side [expr {$u1 + 1.2}]] 1.0
    square via5 [xs $side $u1] 0 1.0
    square m6 [xs $side $u2] [row_y 2] 2.4
    square via5 [xs $side $u2] [row_y 2] 1.0

    # top plates joined along each row
    rect m6 [xs $side $u1] -1.0 [xs $side [column_u 9]] 1.0
    rect m6 [xs $side $u1] [expr {[row_y 1] - 1.0}] [xs $side [column_u 9]] [expr {[row_y 1] + 1.0}]
    rect m6 [xs $side $u2] [expr {[row_y 2] - 1.0}] [xs $side [column_u 10]] [expr {[row_y 2] + 1.0}]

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

    # lower plates: a metal4 bus per bit under each row, dropped at the outer edge
    set drop_u [expr {[column_u 11] - 5.0}]
    foreach {row buses} $row_buses {
        set y [row_y $row]
        set offset 0
        foreach bus $buses {
            set bus_y [expr {$y - 3.6 + 1.2 * $offset}]
            set first 1000.0
            foreach {column plate} [dict get $rows $row] {
                if {$plate ne $bus} continue
                set u [expr {[column_u $column] - 6.0}]
                set first [expr {min($first, $u)}]
                rect m5 [xs $side [expr {$u - 0.35}]] [expr {$bus_y - 0.35}] [xs $side [expr {$u + 0.4}]] [expr {$bus_y + 0.35}]
                square via4 [xs $side $u] $bus_y 0.3
            }
            if {$bus eq "avss"} {
                set u [expr {[column_u 11] - 6.0}]
                rect m5 [xs $side [expr {$u - 0.35}]] [expr {$bus_y - 0.35}] [xs $side [expr {$u + 0.4}]] [expr {$bus_y + 0.35}]
                square via4 [xs $side $u] $bus_y 0.3
            }
            rect m4 [xs $side [expr {$first - 0.15}]] [expr {$bus_y - 0.15}] [xs $side [expr {$drop_u + 0.15}]] [expr {$bus_y + 0.15}]
            set track [track_y $bus]
            rect m4 [xs $side [expr {$drop_u - 0.15}]] [expr {$bus_y + 0.15}] [xs $side [expr {$drop_u + 0.15}]] [expr {$track - 0.15}]
            tap $side $bus [xs $side $drop_u] via3
            set drop_u [expr {$drop_u + 0.8}]
            incr offset
        }
    }

    # top-node routes on TopMetal2: t inward, x1 and x2 outward
    set x [xs $side $u1]
    square via6 $x -3.0 2.0
    stack $side top $u1 -3.0
    set u [column_u 9]
    square via6 [xs $side $u] [row_y 1] 2.0
    rect m7 [xs $side $u] [expr {[row_y 1] - 1.2}] [xs $side 183.2] [expr {[row_y 1] + 1.2}]
    stack $side x1 182.0 [expr {[row_y 1] + 1.2}]
    set u [column_u 10]
    square via6 [xs $side $u] [row_y 2] 2.0
    rect m7 [xs $side $u] [expr {[row_y 2] - 1.2}] [xs $side 188.2] [expr {[row_y 2] + 1.2}]
    stack $side x2 187.0 [expr {[row_y 2] + 1.2}]
    port_label [net $side top] m7 [xs $side $u1] -10.0

    # switches, inner to outer
    set u 3.0
    if {$side eq "p"} {
        mos $side nmos $u 4.0 0.13 vm tie avss
    }
    set u [expr {$u + $slot_pitch}]
    mos $side nmos $u 6.0 0.5 top s_top vm
    set u [expr {$u + $slot_pitch}]
    mos $side nmos $u 0.6 0.13 top tie avss
    set u [expr {$u + $slot_pitch}]
    mos $side nmos $u 0.6 0.13 bs vg vin
    set u [expr {$u + $slot_pitch}]
    mos $side nmos $u 2.2 0.5 bs s_in_b vm
    foreach {k leg} $legs {
        lassign $leg row w_ref w_vss w_vm w_in
        set u [expr {$u + $slot_pitch}]
        mos $side pmos $u $w_ref 0.13 b$k ref$k vref
        set u [expr {$u + $slot_pitch}]
        mos $side nmos $u $w_vss 0.13 b$k vss$k avss
        set u [expr {$u + $slot_pitch}]
        mos $side nmos $u $w_vm 0.5 b$k vm_gate$k vm
        if {$w_in > 0} {
            set u [expr {$u + $slot_pitch}]
            mos $side nmos $u $w_in 0.13 b$k vg vin
        }
    }
    set u 170.0
    mos $side nmos $u 2.0 0.5 x1 s_top vm
    mos $side nmos [expr {$u + $slot_pitch}] 0.6 0.13 x1 tie avss
    mos $side nmos [expr {$u + 2 * $slot_pitch}] 2.0 0.5 x2 s_top vm
    mos $side nmos [expr {$u + 3 * $slot_pitch}] 0.6 0.13 x2 tie avss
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
