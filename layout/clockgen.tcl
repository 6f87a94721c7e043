# run in batch magic with the kit's magicrc; coordinates in um

set out [lindex $argv end]
set gate_length 0.13

# columns left to right: gate net, then the pmos above and the nmos below, each as name,
# total width, fingers and the nets of its diffusion strips from left to right
set columns {
    comp_en  {Mnandpb 1 1 {avdd clkc_b}}     {Mnandnb 1 1 {avss nand_mid}}
    clk      {Mnandpa 1 1 {avdd clkc_b}}     {Mnandna 1 1 {nand_mid clkc_b}}
    clkc_b   {Mclkcp 4 2 {avdd clkc avdd}}   {Mclkcn 2 2 {avss clkc avss}}
    sample   {Msampp 2 1 {avdd sample_b}}    {Msampn 1 1 {avss sample_b}}
    sample_b {Mstopp 4 2 {avdd s_top avdd}}  {Mstopn 3 2 {avss s_top avss}}
    s_in_b   {Msinp 4 2 {avdd s_in avdd}}    {Msinn 3 2 {avss s_in avss}}
}

# rc delay: rppd between sample_b (upper head) and s_in_b (lower head), mim from s_in_b to avss
set resistor {0.5 6.5}
set capacitor {5 5}

# channel tracks on metal2, bottom up; where a strip of the pmos and one of the nmos below it
# carry different nets, the nmos net's track must be the lower
set tracks {nand_mid s_in_b clk comp_en sample clkc_b sample_b}
set inputs {clk comp_en sample}

# outputs leave upwards on metal3, the phases wide for their long wires across the array
set outputs {clkc 0.4 s_top 0.8 s_in 0.8}

set half_width {1 0.9 2 1.2}
set riser_width 0.28
set track_pitch 0.6
set track_width 0.3
set nmos_gate_y 0.0
set channel [expr {0.45 * 2 + $track_pitch * ([llength $tracks] - 1)}]
set pmos_gate_y $channel

source [file join [file dirname [info script]] shapes.tcl]

proc vertical {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc port_label {net layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    select area label
    port make
    select clear
}

proc track_y {net} {
    global tracks track_pitch nmos_gate_y
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {error "no track for $net"}
    return [expr {$nmos_gate_y + 0.45 + $track_pitch * $index}]
}

# generated cells and their label positions, relative to the cell origin
# Magic writes no EXTBlock (111/0) for rppd, so a GDS cell holding only that layer is written
# here and read back read-only, which makes Magic copy it unchanged into the output
proc extblock_cell {name x1 y1 x2 y2} {
    global top_cell
    set record {{type format args} {
        set body [binary format $format {*}$args]
        return [binary format SS [expr {4 + [string length $body]}] $type]$body
    }}
    set stamp {2025 1 1 0 0 0 2025 1 1 0 0 0}
    set text [expr {[string length $name] % 2 ? "$name\0" : $name}]
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    set data [apply $record 0x0002 S 600]
    append data [apply $record 0x0102 S12 $stamp]
    append data [apply $record 0x0206 a* $text]
    append data [apply $record 0x0305 H32 3E4189374BC6A7EF3944B82FA09B5A53]
    append data [apply $record 0x0502 S12 $stamp]
    append data [apply $record 0x0606 a* $text]
    append data [apply $record 0x0800 a* ""]
    append data [apply $record 0x0D02 S 111]
    append data [apply $record 0x0E02 S 0]
    append data [apply $record 0x1003 I10 $points]
    append data [apply $record 0x1100 a* ""]
    append data [apply $record 0x0700 a* ""]
    append data [apply $record 0x0400 a* ""]
    set file [open $name.gds wb]
    puts -nonewline $file $data
    close $file
    gds readonly true
    gds read $name.gds
    gds readonly false
    load $top_cell
    return $name
}

# metal3 riser onto its metal2 track
proc track_tap {net x} {
    global taps
    square via2 $x [track_y $net] 0.2
    square m3 $x [track_y $net] 0.3
    lappend taps($net) $x
}

# mos placed by its first gate contact; returns strip x positions and the strip contact y
proc mos {kind x gate_y w fingers} {
    global gate_length
    set finger [expr {$w / double($fingers)}]
    if {$kind eq "nmos"} {
        set cell [make_cell sg13g2::sg13_lv_nmos w $finger l $gate_length nf $fingers guard 0 topc 1 botc 0 viagate 0]
    } else {
        set cell [make_cell sg13g2::sg13_lv_pmos w $finger l $gate_length nf $fingers guard 0 topc 0 botc 1 viagate 0]
    }
    if {$fingers == 1} {
        lassign [label_at $cell G] gx gy
        set strips [list [label_at $cell D] [label_at $cell S]]
    } else {
        lassign [label_at $cell G0] gx gy
        lassign [label_at $cell G1] g1x g1y
        lassign [label_at $cell D0] d0x d0y
        lassign [label_at $cell S1] s1x s1y
        set strips [list [list $d0x $d0y] [list $s1x $s1y] [list [expr {2 * $s1x - $d0x}] $s1y]]
    }
    set origin_y [expr {$gate_y - $gy}]
    place $cell $x $origin_y
    set bounds [box values]
    if {$fingers == 2} {
        rect m1 [expr {$x + $gx - 0.13}] [expr {$gate_y - 0.105}] [expr {$x + $g1x + 0.13}] [expr {$gate_y + 0.105}]
    }
    set result {}
    foreach strip $strips {
        lappend result [list [expr {$x + [lindex $strip 0]}] [expr {$origin_y + [lindex $strip 1]}]]
    }
    return [list [expr {$x + $gx}] $result $bounds]
}

set top_cell clockgen
load $top_cell
drc off

# transistor columns
set x 0.0
set last_half 0.0
set nmos_bottom 0.0
set pmos_top 0.0
set left_edge 0.0
foreach {gate pmos nmos} $columns {
    lassign $pmos p_name p_w p_fingers p_nets
    lassign $nmos n_name n_w n_fingers n_nets
    set half [dict get $half_width $p_fingers]
    set x [expr {$x + $last_half + $half}]
    set last_half $half
    lassign [mos nmos $x $nmos_gate_y $n_w $n_fingers] gate_x n_strips bounds
    set nmos_bottom [expr {min($nmos_bottom, [lindex $bounds 1])}]
    lassign [mos pmos $x $pmos_gate_y $p_w $p_fingers] gate_x p_strips bounds
    set pmos_top [expr {max($pmos_top, [lindex $bounds 3])}]
    if {$left_edge == 0.0} {set left_edge [lindex $bounds 0]}

    # gate line on metal1 across the channel, via1 at its track
    vertical m1 $gate_x $nmos_gate_y $pmos_gate_y 0.2
    square m1 $gate_x [track_y $gate] 0.3
    square via1 $gate_x [track_y $gate] 0.2
    lappend taps($gate) $gate_x

    foreach n_net $n_nets p_net $p_nets n_strip $n_strips p_strip $p_strips {
        lassign $n_strip sx n_y
        set p_y [lindex $p_strip 1]
        set supply_n [expr {$n_net eq "avss"}]
        set supply_p [expr {$p_net eq "avdd"}]
        if {$supply_n} {lappend supply_strips [list avss $sx $n_y]}
        if {$supply_p} {lappend supply_strips [list avdd $sx $p_y]}
        if {$n_net eq $p_net} {
            set width $riser_width
            set high $p_y
            if {[dict exists $outputs $n_net]} {
                set width [dict get $outputs $n_net]
                set output_x($n_net) $sx
            } else {
                track_tap $n_net $sx
            }
            square via2 $sx $n_y 0.2
            square via2 $sx $p_y 0.2
            vertical m3 $sx [expr {$n_y - 0.15}] [expr {$p_y + 0.15}] $width
            continue
        }
        if {!$supply_n} {
            square via2 $sx $n_y 0.2
            vertical m3 $sx [expr {$n_y - 0.15}] [expr {[track_y $n_net] + 0.15}] $riser_width
            track_tap $n_net $sx
        }
        if {!$supply_p} {
            if {!$supply_n && [track_y $n_net] >= [track_y $p_net]} {error "tracks of $n_net and $p_net"}
            square via2 $sx $p_y 0.2
            vertical m3 $sx [expr {[track_y $p_net] - 0.15}] [expr {$p_y + 0.15}] $riser_width
            track_tap $p_net $sx
        }
    }
}
set devices_right [expr {$x + $last_half}]

# rc delay beyond the n-well
set resistor_x [expr {$devices_right + 1.5}]
set resistor_cell [make_cell sg13g2::rppd w [lindex $resistor 0] l [lindex $resistor 1] bar 0 guard 0]
set middle [expr {($nmos_gate_y + $pmos_gate_y) / 2.0}]
place $resistor_cell $resistor_x $middle
load $resistor_cell
select top cell
lassign [box values] x1 y1 x2 y2
load $top_cell
set margin 0.18
place [extblock_cell rppd_extblock [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]] $resistor_x $middle
foreach head {R1 R2} net {sample_b s_in_b} {
    set y [expr {$middle + [lindex [label_at $resistor_cell $head] 1]}]
    square via2 $resistor_x $y 0.2
    square m2 $resistor_x $y 0.4
    vertical m3 $resistor_x $y [track_y $net] $riser_width
    square m3 $resistor_x $y 0.3
    track_tap $net $resistor_x
}

set plate_y [track_y s_in_b]
set via_x [expr {$resistor_x + 2.0}]
set half_plate [expr {[lindex $capacitor 0] / 2.0 + 0.6}]
set capacitor_x [expr {$via_x + 1.6 + $half_plate}]
place [make_cell sg13g2::cap_cmim w [lindex $capacitor 0] l [lindex $capacitor 1]] $capacitor_x $plate_y
via_stack $via_x $plate_y m2 m6
rect m6 [expr {$via_x - 1.0}] [expr {$plate_y - 1.0}] $capacitor_x [expr {$plate_y + 1.0}]
lappend taps(s_in_b) $via_x

# supply rails on metal1 over their taps
set right_edge [expr {$capacitor_x + $half_plate}]
set avss_y [expr {$nmos_bottom - 0.7}]
set avdd_y [expr {$pmos_top + 0.7}]
set well_right [expr {$devices_right + 0.4}]
foreach {net y diffusion contact right} [list avss $avss_y psd psc [expr {$right_edge + 0.4}] avdd $avdd_y nsd nsc $devices_right] {
    rect $diffusion [expr {$left_edge - 0.4}] [expr {$y - 0.4}] $right [expr {$y + 0.4}]
    rect $contact [expr {$left_edge - 0.2}] [expr {$y - 0.2}] [expr {$right - 0.2}] [expr {$y + 0.2}]
    rect m1 [expr {$left_edge - 0.4}] [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    port_label $net m1 [expr {$left_edge - 0.2}] $y
}
rect nwell [expr {$left_edge - 0.8}] [expr {$pmos_gate_y - 0.09}] $well_right [expr {$avdd_y + 0.8}]
foreach strip $supply_strips {
    lassign $strip net x y
    vertical m1 $x $y [set ${net}_y] 0.26
}

# lower plate down to avss
rect m5 [expr {$capacitor_x - 0.6}] $avss_y [expr {$capacitor_x + 0.6}] [expr {$plate_y - $half_plate + 0.3}]
via_stack $capacitor_x $avss_y m1 m5

# tracks, inputs from the left edge
foreach net $tracks {
    set low [expr {[tcl::mathfunc::min {*}$taps($net)] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$taps($net)] + 0.15}]
    if {$net in $inputs} {
        set low [expr {$left_edge - 0.4}]
        port_label $net m2 [expr {$low + 0.15}] [track_y $net]
    }
    set y [track_y $net]
    rect m2 $low [expr {$y - $track_width / 2.0}] $high [expr {$y + $track_width / 2.0}]
}

# outputs up past the avdd rail
set top_y [expr {$avdd_y + 2.0}]
foreach {net width} $outputs {
    vertical m3 $output_x($net) $pmos_gate_y $top_y $width
    port_label $net m3 $output_x($net) [expr {$top_y - 0.3}]
}

select top cell
gds write $out
quit -noprompt
