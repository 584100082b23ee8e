# The cell is drawn afresh, since a saved one refers to generated cells of an earlier run.
file delete -force qvco_core.mag
load qvco_core
units internal

# GEOMETRY HELPERS
# Every drawing call takes a local coordinate u. The current frame maps it to x = ox + mx*u,
# so one half core is drawn once and placed mirrored.
set ox 0
set mx 1

proc grid {v} {expr {round($v * 200.0) / 200.0}}
proc X {u} {global ox mx; grid [expr {$ox + $mx * $u}]}

proc rect {layer u1 y1 u2 y2} {
    set x1 [X $u1]
    set x2 [X $u2]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    lassign [lsort -real [list [grid $y1] [grid $y2]]] ya yb
    box values ${x1}um ${ya}um ${x2}um ${yb}um
    paint $layer
}

proc centred {u y w h} {
    set x [X $u]
    box values [grid [expr {$x - $w / 2.0}]]um [grid [expr {$y - $h / 2.0}]]um \
        [grid [expr {$x + $w / 2.0}]]um [grid [expr {$y + $h / 2.0}]]um
}

proc via12 {u y} {centred $u $y 0.26 0.26; sky130::via1_draw}

# via1 with its wider metal1 enclosure above and below, for stripes at minimum pitch
proc via12v {u y} {
    centred $u $y 0.26 0.26
    paint via1
    centred $u $y 0.26 0.36
    paint metal1
    centred $u $y 0.26 0.5
    paint metal2
}
proc via23 {u y} {centred $u $y 0.3 0.3; sky130::via2_draw}
proc via34 {u y} {centred $u $y 0.4 0.4; sky130::via3_draw}
proc via13 {u y} {via12 $u $y; via23 $u $y}

# bounding box of one layer inside a generated cell, in the cell's own microns
proc lbox {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    units microns
    set b [select bbox]
    units internal
    select clear
    load qvco_core
    return $b
}

# generated cell placed with its origin at local (u, y), mirrored with the frame
proc place {cell u y} {
    global mx
    set x [X $u]
    if {$mx > 0} {
        getcell $cell child 0 0 parent ${x}um [grid $y]um
    } else {
        getcell $cell h child 0 0 parent ${x}um [grid $y]um
    }
}

proc device {name args} {
    return [magic::gencell_makecell sky130::$name {*}$args]
}

# CHANNEL
# Each net has one metal2 track. Risers are metal3 (metal4 from MIM top plates) and end on their
# track with a via, and a track spans only its own risers.
set track_base 60.0 ;# keeps the top track 4.5 um under the MIM row
set track_pitch 1.6
set coupling_nets {px_ip bx_ip px_qp bx_qp px_in bx_in px_qn bx_qn}
# A gap of 4 um (marked -) stands between tracks that swing against each other. Each coupling pair
# (px and bx of one half) is driven by one tap, so it sits at the pitch, and neighbouring pairs are
# a quarter period apart. The tank and tap tracks are nearest the MIM row, where most of their
# risers come from.
# A vss shield (marked |) sits in the middle of each gap of the coupling stack.
set track_names [list vss vdd vctrl vbb pgb vvb vb1 vb2 vb3 dtop enb ibias tgate en_slow byp en vbp | \
    px_ip bx_ip | px_qp bx_qp | px_in bx_in | px_qn bx_qn | \
    cs bd pb pg vg1 vg2 vg3 tank_p - tank_n - tap]
set y [expr {$track_base - $track_pitch}]
set step $track_pitch
set shield_ys {}
foreach name $track_names {
    if {$name eq "-" || $name eq "|"} {
        if {$name eq "|"} {lappend shield_ys [expr {$y + 2.0}]}
        set step 4.0
        continue
    }
    set y [expr {$y + $step}]
    set track_y($name) $y
    set step $track_pitch
}
set risers {}

proc track_of {net} {
    global track_class
    if {[info exists track_class($net)]} {return $track_class($net)}
    return $net
}

proc ty {net} {global track_y; return $track_y([track_of $net])}

# riser from a terminal at y up or down to the net's track
proc riser {net u y {layer metal3}} {
    global risers
    set yt [ty $net]
    if {$layer eq "metal3"} {
        rect metal3 [expr {$u - 0.2}] $y [expr {$u + 0.2}] $yt
    } else {
        rect metal4 [expr {$u - 0.5}] $y [expr {$u + 0.5}] $yt
    }
    lappend risers [list $net [X $u] $layer $y $yt]
}

proc draw_tracks {} {
    global risers track_y ox mx coupling_nets
    set ox 0
    set mx 1
    foreach entry $risers {
        lassign $entry net x layer
        if {$layer eq "none"} continue
        lappend xs($net) $x
        lappend kinds($net) $layer
    }
    # The eight coupling tracks cross the block on one common span, so that every coupling net
    # carries the same track capacitance whatever the distance between its two cores.
    set all {}
    foreach net $coupling_nets {lappend all {*}$xs($net)}
    foreach net [array names xs] {
        set yt [ty $net]
        set width 0.6
        if {$net eq "vdd" || $net eq "vss"} {set width 1.0}
        set span [expr {$net in $coupling_nets ? $all : $xs($net)}]
        set lo [tcl::mathfunc::min {*}$span]
        set hi [tcl::mathfunc::max {*}$span]
        rect metal2 [expr {$lo - 0.5}] [expr {$yt - $width / 2}] [expr {$hi + 0.5}] [expr {$yt + $width / 2}]
        foreach x $xs($net) layer $kinds($net) {
            via23 $x $yt
            if {$layer eq "metal4"} {
                via34 $x $yt
                rect metal3 [expr {$x - 0.35}] [expr {$yt - 0.35}] [expr {$x + 0.35}] [expr {$yt + 0.35}]
            }
        }
        set label_x($net) [expr {$lo - 0.2}]
    }
    return [array get label_x]
}

# MOS
# Stripes alternate from the left: even stripes are the source, odd the drain. With l under
# 0.26 um the generator contacts the gates alternately at the top and bottom, so both gate rows
# are barred in metal1 and joined by a metal3 spine that also serves as the gate's riser.
proc mos {type w l nf u y args} {
    set opts [dict create gate_u 0 source_u {} drain_u {} body_u {} body_tie 0]
    set opts [dict merge $opts $args]
    set cell [device sky130_fd_pr__$type w $w l $l nf $nf viagt 100]
    set diffc [expr {[string match nfet* $type] ? "ndiffc" : "pdiffc"}]
    set tapc [expr {[string match nfet* $type] ? "psubdiffcont" : "nsubdiffcont"}]
    lassign [lbox $cell $diffc] dx1 dy1 dx2 dy2
    lassign [lbox $cell polycont] px1 py1 px2 py2
    lassign [lbox $cell $tapc] rx1 ry1 rx2 ry2
    place $cell $u $y
    set pitch [expr {($dx2 - $dx1 - 0.17) / $nf}]
    set x0 [expr {$dx1 + 0.085}]
    set alternate [expr {$nf > 1 && $l < 0.26}]

    # gate bars
    set top [expr {$py2 - 0.085}]
    set bottom [expr {$py1 + 0.085}]
    set first [expr {$x0 + 0.5 * $pitch}]
    set last [expr {$x0 + ($nf - 0.5) * $pitch}]
    set half [expr {$l < 0.26 ? 0.145 : $l / 2.0 - 0.02}]
    rect metal1 [expr {$u + $first - $half}] [expr {$y + $top - 0.115}] \
        [expr {$u + $last + $half}] [expr {$y + $top + 0.205}]
    set gu [expr {$u + [dict get $opts gate_u]}]
    via13 $gu [expr {$y + $top + 0.045}]
    set spine_bottom [expr {$y + $top}]
    if {$alternate || $nf == 1} {
        rect metal1 [expr {$u + $first - $half}] [expr {$y + $bottom + 0.115}] \
            [expr {$u + $last + $half}] [expr {$y + $bottom - 0.205}]
    }
    if {$alternate} {
        via13 $gu [expr {$y + $bottom - 0.045}]
        set spine_bottom [expr {$y + $bottom - 0.2}]
    }

    # source and drain straps
    set strap_y(0) [expr {$y - $w / 4.0}]
    set strap_y(1) [expr {$y + $w / 4.0}]
    if {$w < 3} {
        set strap_y(0) $y
        set strap_y(1) $y
    }
    for {set k 0} {$k <= $nf} {incr k} {
        if {$nf == 1} {
            via12v [expr {$u + $x0 + $k * $pitch}] $strap_y($k)
        } else {
            via12 [expr {$u + $x0 + $k * $pitch}] $strap_y([expr {$k % 2}])
        }
    }
    set left [expr {$u + $x0}]
    set right [expr {$u + $x0 + $nf * $pitch}]
    set ends [dict create 0 [dict get $opts source_u] 1 [dict get $opts drain_u]]
    foreach k {0 1} {
        set end [dict get $ends $k]
        if {$end eq ""} continue
        set from $u
        if {$w < 3} {
            # one finger: the source leaves to the left, the drain to the right
            set from [expr {$k == 0 ? $left : $right}]
        }
        rect metal2 [expr {$from}] [expr {$strap_y($k) - 0.25}] $end [expr {$strap_y($k) + 0.25}]
        via23 $end $strap_y($k)
    }
    if {$w >= 3} {
        rect metal2 [expr {$left - 0.13}] [expr {$strap_y(0) - 0.25}] [expr {$right + 0.13}] [expr {$strap_y(0) + 0.25}]
        rect metal2 [expr {$left - 0.13}] [expr {$strap_y(1) - 0.25}] [expr {$right + 0.13}] [expr {$strap_y(1) + 0.25}]
    }

    # body taps on the guard ring
    set ring_top [expr {$y + $ry2 - 0.085}]
    set body_u [dict get $opts body_u]
    if {$body_u ne ""} {
        rect metal1 [expr {$body_u - 0.25}] [expr {$ring_top - 0.1}] [expr {$body_u + 0.25}] [expr {$ring_top + 0.45}]
        via13 $body_u [expr {$ring_top + 0.2}]
    }
    set tie [dict get $opts body_tie]
    if {$tie != 0} {
        # source joined to the ring past the ring's top corner, on the side the drain does not leave
        set ring_u [expr {$tie < 0 ? $u + $rx1 - 0.085 : $u + $rx2 + 0.085}]
        set out [expr {$ring_u + 0.8 * $tie}]
        rect metal1 [expr {$ring_u - 0.2 * $tie}] [expr {$ring_top - 0.2}] [expr {$out + 0.25 * $tie}] [expr {$ring_top + 0.2}]
        via12 $out $ring_top
        rect metal2 [expr {$out - 0.2}] $ring_top [expr {$out + 0.2}] $strap_y(0)
        set from [expr {$nf == 1 ? $u + $x0 : $u}]
        rect metal2 $from [expr {$strap_y(0) - 0.25}] [expr {$out + 0.2 * $tie}] [expr {$strap_y(0) + 0.25}]
    }
    return [dict create spine_u $gu spine_y $spine_bottom ring_top $ring_top \
        strap_s $strap_y(0) strap_d $strap_y(1)]
}

# RESISTOR
# Vertical, top head riser straight up, bottom head jogged on metal2 to a riser beside the body.
proc res {name l nx u y top_net bottom_net side} {
    set cell [device $name l $l nx $nx]
    lassign [lbox $cell xpolycontact] hx1 hy1 hx2 hy2
    place $cell $u $y
    set head_top [expr {$y + $hy2 - 1.08}]
    set head_bottom [expr {$y + $hy1 + 1.08}]
    if {$nx > 1} {
        rect metal1 [expr {$u + $hx1 + 0.1}] [expr {$head_top - 0.3}] [expr {$u + $hx2 - 0.1}] [expr {$head_top + 0.3}]
        rect metal1 [expr {$u + $hx1 + 0.1}] [expr {$head_bottom - 0.3}] [expr {$u + $hx2 - 0.1}] [expr {$head_bottom + 0.3}]
    }
    via13 $u $head_top
    riser $top_net $u $head_top
    via12 $u $head_bottom
    set out [expr {$u + $side}]
    rect metal2 $u [expr {$head_bottom - 0.25}] $out [expr {$head_bottom + 0.25}]
    via23 $out $head_bottom
    riser $bottom_net $out $head_bottom
}

# MIM
# Top plate on metal4 leaves 3 um in from the plate's left edge, the bottom plate on metal3
# 1 um in from its right edge, both straight down to the channel.
# The first MIM placed sets the row's bottom edge, and every other MIM stands on it, so that the
# small plates' risers are as short as the tap capacitor's.
set mim_row_bottom ""
proc mim {size nx ny u y top_net bottom_net} {
    global mim_row_bottom
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $size l $size nx $nx ny $ny]
    lassign [lbox $cell mimcapcontact] tx1 ty1 tx2 ty2
    lassign [lbox $cell metal3] bx1 by1 bx2 by2
    if {$mim_row_bottom eq ""} {set mim_row_bottom [expr {$y + $by1}]}
    set y [expr {$mim_row_bottom - $by1}]
    place $cell $u $y
    riser $top_net [expr {$u + $tx1 + 3.0}] [expr {$y + $ty1 + 1.0}] metal4
    riser $bottom_net [expr {$u + $bx2 - 1.0}] [expr {$y + $by1 + 0.5}]
    if {$nx == 2} {
        # the generator joins an array's rows but not its columns
        riser $top_net [expr {$u + $tx2 - $size + 3.4}] [expr {$y + $ty1 + 1.0}] metal4
        riser $bottom_net [expr {$u - 1.6}] [expr {$y + $by1 + 0.5}]
    }
}

# VARACTOR WELL
# Deep n-well with the kit's n-well ring, tied to vdd at one point of its top edge. The ring's
# inner edge bounds one p-well island for the units of a half, held at vvb by their own rings.
proc varactor_well {u1 y1 u2 y2 tap_u} {
    set x1 [X $u1]
    set x2 [X $u2]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::deep_nwell_draw
    set yt [expr {$y2 + 0.03}]
    centred $tap_u $yt 0.6 0.17
    paint mcon
    centred $tap_u $yt 0.8 0.4
    paint metal1
    via13 $tap_u $yt
    riser vdd $tap_u $yt
}

# HALF CORE
# Local nets carry the half's suffix (ip, in, qp, qn). Core nets (tank, tap, tail source) are passed in.
proc half {core side} {
    global track_class
    set s ${core}${side}
    set other [expr {$side eq "p" ? "n" : "p"}]
    set tank ${core}_${side}
    set tank_other ${core}_${other}
    set tap t${core}_${side}
    # The half's tap drives the body and n-well of the half it couples to. Its coupling capacitors
    # sit here beside the tap, so the long track to that half hangs on their far plates.
    set far [expr {$core eq "i" ? "q" : "i"}]
    set driven ${far}[expr {$core eq "i" ? $other : $side}]
    set cs cs_${core}
    set track_class($tap) tap
    foreach net {bd pb pg vg1 vg2 vg3} {set track_class(${net}_$s) $net}

    # coupled nmos, own p-well in the deep n-well
    set n [mos nfet_01v8 5 0.15 32 45 8 source_u 34 drain_u 56 body_u 40]
    riser $tank_other [dict get $n spine_u] [dict get $n spine_y]
    riser vss 34 [dict get $n strap_s]
    riser $tap 56 [dict get $n strap_d]
    riser bd_$s 40 [dict get $n ring_top]

    # class-c pmos, own n-well
    set p [mos pfet_01v8 5 0.15 48 75 30 source_u 88.8 drain_u 60 body_u 70]
    riser pg_$s [dict get $p spine_u] [dict get $p spine_y]
    riser $cs 88.8 [dict get $p strap_s]
    riser $tap 60 [dict get $p strap_d]
    riser pb_$s 70 [dict get $p ring_top]

    # varactors, channel and ends on vctrl, bodies on vvb
    # The units stand clear of the PMOS n-well by the deep n-well's 4.5 um (nwell.7), and the third
    # gate and the well's vdd tap stay off the pg coupler's riser at 108.4.
    foreach k {1 2 3} {
        set u [expr {91 + 5 * $k}]
        set v [mos nfet_01v8 5 0.5 2 $u 30 source_u 111 drain_u 111 body_u [expr {$u - 1.2}]]
        riser vg${k}_$s [dict get $v spine_u] [dict get $v spine_y]
        riser vvb [expr {$u - 1.2}] [dict get $v ring_top]
    }
    riser vctrl 111 28.75
    varactor_well 92.9 24.9 109.1 35.1 93.5

    # resistors
    res sky130_fd_pr__res_high_po_0p35 30 1 116 40 pg_$s pgb 2.5
    res sky130_fd_pr__res_high_po_2p85 3.36 1 123 40 $tank $tap 5.5 ;# clear of the vg1 riser
    res sky130_fd_pr__res_high_po_1p41 3.98 1 131 40 pb_$s $cs 3
    res sky130_fd_pr__res_high_po_1p41 3.98 1 138 40 bd_$s vbb 3
    res sky130_fd_pr__res_high_po_0p35 10 1 145 40 vg1_$s vb1 2.5
    res sky130_fd_pr__res_high_po_0p35 10 1 150 40 vg2_$s vb2 2.5
    res sky130_fd_pr__res_high_po_0p35 10 1 156 40 vg3_$s vb3 2.5
    res sky130_fd_pr__res_high_po_5p73 11.94 3 170 40 px_$s pb_$s 11
    res sky130_fd_pr__res_high_po_5p73 11.94 3 195 40 bx_$s bd_$s 11

    # MIMs
    mim 27.41 2 2 44 162 $tank $tap
    mim 30 1 1 93.5 162 $tank_other pg_$s
    foreach k {1 2 3} {
        mim 15.5 1 1 [expr {100.25 + 19 * $k}] 162 $tank vg${k}_$s
    }
    mim 7 1 1 172.5 162 $tap vss
    mim 14 1 1 187 162 $tap px_$driven
    mim 12 1 1 204 162 $tap bx_$driven
}

# CORE
# Tail at the core's axis, tail mirror below its enable switch, tail capacitor in the MIM row.
proc core {c} {
    set t [mos pfet_01v8 5 0.5 68 0 30 gate_u 20 drain_u -31 body_u -20 body_tie 1]
    riser tgate 20 [dict get $t spine_y]
    riser vdd -20 [dict get $t ring_top]

    set e [mos pfet_01v8 5 0.15 40 0 46 source_u -31 drain_u 24 body_u -6]
    rect metal3 -31.2 [dict get $t strap_d] -30.8 [dict get $e strap_s]
    lappend ::risers [list ct_$c [X -31] none [dict get $t strap_d] [dict get $e strap_s]]
    set ::ct_label($c) [list [X -31] [expr {([dict get $t strap_d] + [dict get $e strap_s]) / 2.0}]]
    riser enb 0 [dict get $e spine_y]
    riser cs_$c 24 [dict get $e strap_d]
    riser vdd -6 [dict get $e ring_top]

    mim 21.87 1 2 0 162 cs_$c vss
}

# CENTRE
# Enable inverter, tail bias diode, PMOS gate bias switches and the varactor gate bias divider.
proc centre {} {
    set d [mos pfet_01v8 2 0.5 1 -34 30 source_u -37 drain_u -31 body_tie -1]
    riser vdd -37 30
    riser ibias -31 30
    riser ibias [dict get $d spine_u] [dict get $d spine_y]

    set d [mos pfet_01v8 2 0.15 1 -24 30 source_u -27 drain_u -21 body_tie -1]
    riser vdd -27 30
    riser enb -21 30
    riser en [dict get $d spine_u] [dict get $d spine_y]

    set d [mos nfet_01v8 0.5 1 1 -14 30 source_u -17.5 drain_u -10.5 body_tie -1]
    riser vss -17.5 30
    riser enb -10.5 30
    riser en [dict get $d spine_u] [dict get $d spine_y]

    set d [mos nfet_01v8 1 0.15 1 8 30 source_u 5.5 drain_u 10.5]
    riser pgb 5.5 30
    riser vbp 10.5 30
    riser en [dict get $d spine_u] [dict get $d spine_y]

    set d [mos nfet_01v8 1 0.5 1 18 30 source_u 15.5 drain_u 20.5 body_tie -1]
    riser vss 15.5 30
    riser pgb 20.5 30
    riser enb [dict get $d spine_u] [dict get $d spine_y]

    # varactor gate bias divider, switched at its top
    set d [mos pfet_01v8 8 0.15 2 28 30 source_u 25 drain_u 31 body_tie -1]
    riser vdd 25 [dict get $d strap_s]
    riser dtop 31 [dict get $d strap_d]
    riser enb [dict get $d spine_u] [dict get $d spine_y]
    res sky130_fd_pr__res_high_po_0p69 1.55 1 36 40 dtop vb3 2.5
    res sky130_fd_pr__res_high_po_0p69 6.2 1 42 40 vb3 vb2 2.5
    res sky130_fd_pr__res_high_po_0p69 7.0 1 -5 40 vb2 vb1 2.5
    res sky130_fd_pr__res_high_po_0p69 15.5 1 -47 40 vb1 vvb 2.5
    res sky130_fd_pr__res_high_po_0p69 8.5 1 -42 40 vvb vss 2.5
}

# TAIL GATE FILTER
# In the MIM row between the two cores: the bypass inverter, the bypass and the timer's reset on the
# left, the two resistors in the middle and the timer capacitor on the right. The inverter stands
# above the small MIM row's top edge, its PMOS over its NMOS, sharing their drain riser, with
# the supply risers on the x of the centre's own vss and vdd risers.
proc tail_filter {} {
    mim 30 1 1 26 162 en_slow vss
    res sky130_fd_pr__res_xhigh_po_0p35 50 1 -7.75 161.5 ibias tgate 4.0
    res sky130_fd_pr__res_xhigh_po_0p35 40 1 -1.25 155 en en_slow 2.0

    set d [mos nfet_01v8 0.42 1 1 -38 150 source_u -39.5 drain_u -34 body_tie -1]
    riser vss -39.5 150
    riser byp -34 150
    riser en_slow [dict get $d spine_u] [dict get $d spine_y]

    set d [mos pfet_01v8 0.42 1 1 -35.5 158 source_u -37 drain_u -34 body_tie -1]
    riser vdd -37 158
    riser byp -34 158
    riser en_slow [dict get $d spine_u] [dict get $d spine_y]

    set d [mos nfet_01v8 2 0.15 1 -30 150 source_u -32.5 drain_u -25.5]
    riser ibias -32.5 150
    riser tgate -25.5 150
    riser byp [dict get $d spine_u] [dict get $d spine_y]

    set d [mos nfet_01v8 1 0.15 1 -19 150 source_u -22.5 drain_u -15.75 body_tie -1]
    riser vss -22.5 150
    riser en_slow -15.75 150
    riser enb [dict get $d spine_u] [dict get $d spine_y]
}

# DEEP N-WELL
# One deep n-well under the four coupled NMOS, filled with n-well except an island of p-well
# around each device, so that every body is its own net.
proc deep_well {xc} {
    global ox mx
    set ox 0
    set mx 1
    set edge [expr {$xc + 60}]
    rect dnwell -$edge 0.5 $edge 15.5
    centred 0 8 [expr {2 * $edge}] 15
    sky130::deep_nwell_draw
    rect nwell [expr {-$edge - 0.4}] 0.1 [expr {$edge + 0.4}] 15.9
    foreach x [list [expr {-$xc - 45}] [expr {-$xc + 45}] [expr {$xc - 45}] [expr {$xc + 45}]] {
        box values [grid [expr {$x - 10}]]um 3.6um [grid [expr {$x + 10}]]um 12.4um
        erase nwell
    }

    # tap to vdd at the centre of the top edge
    centred 0 15.53 0.6 0.17
    paint mcon
    centred 0 15.53 0.8 0.4
    paint metal1
    via13 0 15.53
    riser vdd 0 15.53
}

# TOP
foreach c {i q} {
    set track_class(${c}_p) tank_p
    set track_class(${c}_n) tank_n
    set track_class(cs_$c) cs
}
set xc 255.0
set frames [list i p $xc -1  i n $xc 1  q p -$xc 1  q n -$xc -1]
foreach {c side o m} $frames {
    set ox $o
    set mx $m
    half $c $side
}
foreach {c o} [list i $xc q -$xc] {
    set ox $o
    set mx [expr {$c eq "i" ? 1 : -1}]
    core $c
}
set ox 0
set mx 1
centre
tail_filter
deep_well $xc

# COUPLING SHIELDS
# Without them each coupling pair coupled 12.8 fF to the pair beside it, a ring of four with one
# link missing, and the extracted core read -1.16 deg of I/Q error with no mismatch. The shields
# give every pair the same neighbours. They are tied to the vss track beyond both ends of the span.
set coupling_xs {}
foreach entry $risers {
    lassign $entry net x layer
    if {$net in $coupling_nets && $layer ne "none"} {lappend coupling_xs $x}
}
set shield_lo [expr {[tcl::mathfunc::min {*}$coupling_xs] - 0.5}]
set shield_hi [expr {[tcl::mathfunc::max {*}$coupling_xs] + 0.5}]
foreach y $shield_ys {
    rect metal2 [expr {$shield_lo - 2.0}] [expr {$y - 0.3}] [expr {$shield_hi + 2.0}] [expr {$y + 0.3}]
}
foreach x [list [expr {$shield_lo - 1.7}] [expr {$shield_hi + 1.7}]] {
    riser vss $x [tcl::mathfunc::max {*}$shield_ys]
    foreach y $shield_ys {via23 $x $y}
}

# RISER CHECK
# Two risers of different nets on one layer closer than 0.9 um with overlapping spans are a short.
set spans {}
foreach entry $risers {
    lassign $entry net x layer y1 y2
    if {$layer eq "metal4"} {
        lappend spans [list $net $x metal4 $y1 $y2]
        lappend spans [list $net $x metal3 [expr {$y2 - 0.4}] [expr {$y2 + 0.4}]]
    } else {
        lappend spans [list $net $x metal3 $y1 $y2]
    }
}
set shorts 0
foreach a $spans {
    foreach b $spans {
        lassign $a na xa la ya1 ya2
        lassign $b nb xb lb yb1 yb2
        if {$la ne $lb || $na eq $nb || abs($xa - $xb) >= 0.9} continue
        if {$xa > $xb || ($xa == $xb && $na > $nb)} continue
        set alo [expr {min($ya1, $ya2)}]
        set ahi [expr {max($ya1, $ya2)}]
        set blo [expr {min($yb1, $yb2)}]
        set bhi [expr {max($yb1, $yb2)}]
        if {$alo < $bhi + 0.4 && $blo < $ahi + 0.4} {
            puts "riser short: $na at $xa and $nb at $xb on $la"
            incr shorts
        }
    }
}

# No GDS is written over a short, so make stops here.
if {$shorts > 0} {
    quit -noprompt
}

set label_x [draw_tracks]

# PORTS
set ports {ti_p ti_n tq_p tq_n i_p i_n q_p q_n vctrl vbp vbb ibias en vdd vss}
set index 1
foreach {net x} $label_x {set at($net) $x}
foreach net $ports {
    set y [ty $net]
    box values [grid $at($net)]um [grid $y]um [grid $at($net)]um [grid $y]um
    label $net c metal2
    port make $index
    incr index
}

# INNER NET LABELS
# netgen cannot tell the symmetric units apart, so every inner net is named on its own track
# and the benches can probe it in the extracted core.
foreach {net x} $label_x {
    if {$net in $ports} continue
    set y [ty $net]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c metal2
}
foreach c {i q} {
    lassign $ct_label($c) x y
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label ct_$c c metal3
}

select top cell
writeall force
gds write qvco_core
quit -noprompt
