cellname create bank
load bank
snap internal
drc off

proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# VIAS
# Each pad is longer in y, for the directional enclosures.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.21}] [expr {$x + 0.15}] [expr {$y + 0.21}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.21}] [expr {$x + 0.15}] [expr {$y + 0.21}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc pin {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

proc tag {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# Places a kit generator's cell with its bounding box centred on (x, y), optionally flipped, and
# returns the box's half width and half height.
proc place {name device x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip ne ""} { $flip }
    select cell $name
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
    move to [u [expr {$x - $width / 2}]] [u [expr {$y - $height / 2}]]
    select clear
    return [list [expr {$width / 2}] [expr {$height / 2}]]
}

# One finger with its gate contact on top only. Its source runs down into the guard ring's metal,
# whose top edge lands on y_guard, and its drain leaves sideways towards `toward` to a via.
# Returns the drain via's x and y and the gate pad's top.
proc finger {name device x y_guard width toward} {
    set shift [expr {$device eq "pfet_01v8" ? -0.18 : -0.155}]
    set pad [expr {$device eq "pfet_01v8" ? 0.205 : 0.16}]
    set half [expr {$width / 2.0}]
    set centre [expr {$y_guard + 0.36 + $half}]
    place $name sky130_fd_pr__$device $x [expr {$centre - $shift}] "" \
        w $width l 0.15 nf 1 topc 1 botc 0 viagb 100
    set source [expr {$x - 0.22 * $toward}]
    set drain [expr {$x + 0.22 * $toward}]
    set out [expr {$x + 1.0 * $toward}]
    rect metal1 [expr {$source - 0.115}] [expr {$centre - $half}] [expr {$source + 0.115}] [expr {$y_guard - 0.1}]
    rect metal1 $drain [expr {$centre - 0.115}] $out [expr {$centre + 0.115}]
    via1 $out $centre
    return [list $out $centre [expr {$centre + $half + $pad + 0.23}]]
}

# Several fingers with contact rows above and below, both joined by metal1 bars that meet down
# each side. Returns the diffusion's half height and the outer strips' offset.
proc fingers {name device x y flip width count} {
    set pad [expr {$device eq "pfet_01v8" ? 0.205 : 0.16}]
    set half [expr {ceil($width * 100) / 200.0}]
    place $name sky130_fd_pr__$device $x $y $flip w $width l 0.15 nf $count topc 1 botc 1 viagb 100
    set outer [expr {$count * 0.24}]
    set reach [expr {$half + $pad + 0.23}]
    foreach side {1 -1} {
        set y_bar [expr {$y + $side * ($half + $pad + 0.115)}]
        rect metal1 [expr {$x - $outer - 0.53}] [expr {$y_bar - 0.115}] [expr {$x + $outer + 0.53}] [expr {$y_bar + 0.115}]
        rect metal1 [expr {$x + $side * ($outer + 0.3)}] [expr {$y - $reach}] [expr {$x + $side * ($outer + 0.53)}] [expr {$y + $reach}]
    }
    return [list $half $outer]
}

# A snake resistor's end contacts carry no metal1 from the generator.
proc contacts {x y} {
    rect viali [expr {$x - 0.095}] [expr {$y - 0.95}] [expr {$x + 0.095}] [expr {$y + 0.95}]
    rect metal1 [expr {$x - 0.125}] [expr {$y - 1.03}] [expr {$x + 0.125}] [expr {$y + 1.03}]
}

proc strip {x outer index} { return [expr {$x - $outer + 0.48 * $index}] }

# BITS
# bit {cap_w nx ny  switch_nf finger_w switches  pulldown_w  pfet_w pfet_nf  nfet_w  r_segments r_segment_l}
# The switch is one odd-finger device (two for bit 5), so its outer strips are one on each plate.
# A snake extracts 1.2 um plus 0.13 um a bend longer than its segments, taken off the segments.
set bits {
    {3.48 1 1   3 4.0    1  0.42  1 1  0.42  7 11.72}
    {3.32 1 2   3 8.0    1  0.42  1 1  0.42  5 8.06}
    {3.23 1 4   7 6.855  1  0.42  1 1  0.42  3 6.51}
    {3.17 2 4  15 6.4    1  0.5   2 2  0.5   1 10.5}
    {3.14 4 4  31 6.195  1  1     4 2  1     1 5.25}
    {3.13 8 4  31 6.195  2  2     4 4  2     1 2.625}
}

set stack_x 11.6       ;# plate vias from metal2 to metal4
set resistor_x 12.2    ;# inner edge of the resistors
set inverter_x 22.0    ;# bias inverter, pfet on the p side and nfet on the n side
set trunk_x 23.1       ;# hold (p side) and vss (n side) on metal3
set array_x 23.8       ;# inner edge of the bit 5 array
set widest [expr {8 * ([lindex $bits 5 0] + 1.86) + 7 * 1.2}]
set rail_x [expr {$array_x + $widest + 0.8}]

# HOLD DIODE AND BLEED
set y_guard -10.0
set y_hold -1.6
# drains on the upper bus and the gates up to hold, sources on the lower bus down to the guard (vdd)
set x [expr {-$inverter_x + 0.96}]
set y [expr {$y_guard + 0.715 + 2.0}]
fingers hold pfet_01v8 $x $y "" 4 4
for {set index 0} {$index <= 4} {incr index} {
    via1 [strip $x 0.96 $index] [expr {$index % 2 == 1 ? $y + 1.0 : $y - 1.0}]
}
rect metal2 [strip $x 0.96 1] [expr {$y + 0.8}] [strip $x 0.96 3] [expr {$y + 1.2}]
rect metal2 [expr {[strip $x 0.96 3] - 0.13}] [expr {$y + 1.0}] [expr {[strip $x 0.96 3] + 0.13}] $y_hold
rect metal2 [expr {$x - 2.0}] [expr {$y - 1.2}] [strip $x 0.96 4] [expr {$y - 0.8}]
via1 [expr {$x - 2.0}] [expr {$y - 1.0}]
rect metal1 [expr {$x - 2.13}] $y_guard [expr {$x - 1.87}] [expr {$y - 1.0}]
set rise [expr {[strip $x 0.96 1] + 0.24}]
rect metal1 [expr {$rise - 0.16}] [expr {$y + 2.205}] [expr {$rise + 0.16}] $y_hold
via1 $rise $y_hold
rect metal1 [expr {-$trunk_x - 0.3}] [expr {$y_guard - 0.23}] [expr {$x + 1.7}] $y_guard
pin vdd metal1 [expr {-$trunk_x}] [expr {$y_guard - 0.115}]
rect metal2 [expr {-$trunk_x - 0.2}] [expr {$y_hold - 0.2}] [expr {$resistor_x + 1.2}] [expr {$y_hold + 0.2}]
via2 [expr {-$trunk_x}] $y_hold

lassign [place bleed sky130_fd_pr__res_xhigh_po_0p35 [expr {$resistor_x + 1.835}] -7.0 "" \
    l 4.01 nx 3 snake 1] half_w half_h
foreach {x y} [list [expr {$resistor_x + 1.835 - 0.83}] [expr {-7.0 - $half_h + 1.9}] \
                   [expr {$resistor_x + 1.835 + 0.83}] [expr {-7.0 + $half_h - 1.9}]] {
    contacts $x $y
}
set x [expr {$resistor_x + 1.835 - 0.83}]
via1 $x [expr {-7.0 - $half_h + 2.4}]
rect metal2 [expr {$x - 0.13}] [expr {-7.0 - $half_h + 2.4}] [expr {$x + 0.13}] $y_hold
set x [expr {$resistor_x + 1.835 + 0.83}]
set y [expr {-7.0 + $half_h - 1.9}]
via1 $x $y
rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$trunk_x + 0.2}] [expr {$y + 0.2}]
via2 $trunk_x $y
set vss_bottom $y

# ROWS
set y0 0.0
set hold_top 0
set vss_top 0
foreach bit {0 1 2 3 4 5} {
    lassign [lindex $bits $bit] cap_w nx ny switch_nf finger_w switches pulldown_w pfet_w pfet_nf nfet_w segments segment_l

    set pitch_x [expr {$cap_w + 3.06}]
    set array_w [expr {$nx * ($cap_w + 1.86) + ($nx - 1) * 1.2}]
    set array_h [expr {$ny == 1 ? $cap_w + 0.4 : $ny * ($cap_w + 1.6)}]
    set resistor_h [expr {$segment_l + ($segments == 1 ? 5.85 : 7.1)}]
    set resistor_w [expr {2.01 + 0.83 * ($segments - 1)}]
    set finger_h [expr {ceil($finger_w * 100) / 200.0}]
    set column_h [expr {$switches == 1 ? 3.6 + 2 * $finger_h : 6.8 + 4 * $finger_h}]
    set row_h [expr {max($array_h + 2.6, $resistor_h + 2.8, $column_h + 1.6)}]

    set y_bias [expr {$y0 + 0.7}]
    set y_guard [expr {$y0 + 1.53}]
    set y_tank [expr {$y0 + $row_h - 0.7}]
    set array_top [expr {$y_tank - 0.6}]
    set array_bottom [expr {$array_top - $array_h}]
    set y_plate [expr {$array_bottom - 0.6}]

    # SWITCHES
    set switch_y [list [expr {$y_guard + 0.67 + $finger_h}]]
    if {$switches == 2} {
        lappend switch_y [expr {[lindex $switch_y 0] + 2 * $finger_h + 2.4}]
    }
    set y_gate [expr {[lindex $switch_y 0] + $finger_h + 1.15}]
    set outer [expr {$switch_nf * 0.24}]
    set plate_y {}
    foreach y $switch_y index {0 1} {
        if {$y eq ""} { break }
        fingers switch${bit}_$index nfet_01v8 0 $y [expr {$index == 1 ? "upsidedown" : ""}] $finger_w $switch_nf
        set y_p [expr {$y + $finger_h / 2}]
        set y_n [expr {$y - $finger_h / 2}]
        lappend plate_y $y_p $y_n
        for {set index_strip 0} {$index_strip <= $switch_nf} {incr index_strip} {
            via1 [strip 0 $outer $index_strip] [expr {$index_strip % 2 == 0 ? $y_p : $y_n}]
        }
        rect metal2 [expr {-$stack_x}] [expr {$y_p - 0.2}] [expr {$outer - 0.35}] [expr {$y_p + 0.2}]
        rect metal2 [expr {-$outer + 0.35}] [expr {$y_n - 0.2}] $stack_x [expr {$y_n + 0.2}]
        set y_bar [expr {$index == 0 ? $y + $finger_h + 0.16 : $y - $finger_h - 0.16}]
        rect metal1 -0.16 $y_bar 0.16 $y_gate
    }
    via1 0 $y_gate

    # second switch's guard on top, taken to vss over metal2
    if {$switches == 2} {
        set y_top_guard [expr {[lindex $switch_y 1] + $finger_h + 0.785}]
        rect metal1 [expr {$outer - 0.5}] [expr {$y_top_guard - 0.115}] [expr {$outer + 1.2}] [expr {$y_top_guard + 0.115}]
        via1 [expr {$outer + 1.0}] $y_top_guard
        rect metal2 [expr {$outer + 1.0}] [expr {$y_top_guard - 0.2}] [expr {$trunk_x + 0.2}] [expr {$y_top_guard + 0.2}]
        via2 $trunk_x $y_top_guard
        set vss_top $y_top_guard
    }

    # PULL-DOWNS, RESISTORS AND ARRAYS
    # Dimensions are taken from the axis at x = 0, and s mirrors the p half (s = -1) into the n half.
    foreach s {-1 1} side {p n} {
        set x [expr {$s * ($outer + 2.555)}]
        lassign [finger pulldown_$side$bit nfet_01v8 $x $y_guard $pulldown_w [expr {-$s}]] drain_x drain_y gate_top
        set y_bus [expr {$s < 0 ? [lindex $plate_y 0] : [lindex $plate_y 1]}]
        rect metal2 [expr {$drain_x - 0.13}] $drain_y [expr {$drain_x + 0.13}] $y_bus
        rect metal1 [expr {$x - 0.145}] [expr {$gate_top - 0.23}] [expr {$x + 0.145}] $y_gate
        via1 $x $y_gate

        # plate vias and the riser to the plate bar
        set buses [expr {$s < 0 ? [list [lindex $plate_y 0] [lindex $plate_y 2]] : [list [lindex $plate_y 1] [lindex $plate_y 3]]}]
        set lowest $y_plate
        set highest $y_plate
        foreach y $buses {
            if {$y eq ""} { continue }
            via2 [expr {$s * $stack_x}] $y
            via3 [expr {$s * $stack_x}] $y
            set lowest [expr {min($lowest, $y)}]
            set highest [expr {max($highest, $y)}]
        }
        rect metal4 [expr {$s * ($stack_x - 0.3)}] [expr {$lowest - 0.3}] [expr {$s * ($stack_x + 0.3)}] [expr {$highest + 0.3}]

        # plate resistor; its outer end meets the bias rail and its inner end the plate bar
        set centre_x [expr {$s * ($resistor_x + $resistor_w / 2)}]
        set centre_y [expr {$y0 + 1.0 + $resistor_h / 2}]
        lassign [place resistor_$side$bit sky130_fd_pr__res_xhigh_po_0p35 $centre_x $centre_y \
            [expr {$s > 0 ? "sideways" : ""}] l $segment_l nx $segments snake 1] half_w half_h
        set offset [expr {0.83 * ($segments - 1) / 2.0}]
        set bias_x [expr {$centre_x + $s * $offset}]
        set plate_x [expr {$centre_x - $s * $offset}]
        set bias_y [expr {$centre_y - $half_h + 1.9}]
        set top_y [expr {$centre_y + $half_h - 1.9}]
        if {$segments > 1} {
            foreach {x y} [list $bias_x $bias_y $plate_x $top_y] { contacts $x $y }
        }
        via1 $bias_x [expr {$bias_y - 0.5}]
        rect metal2 [expr {$bias_x - 0.13}] $y_bias [expr {$bias_x + 0.13}] [expr {$bias_y - 0.5}]
        set y [expr {$top_y + 0.6}]
        via1 $plate_x $y
        via2 $plate_x $y
        via3 $plate_x $y
        rect metal4 [expr {$plate_x - 0.3}] [expr {min($y, $y_plate) - 0.3}] [expr {$plate_x + 0.3}] [expr {max($y, $y_plate) + 0.3}]

        # capacitor array against the tank rail, tank bar above and plate bar below
        # The array sits at the outer edge so that the tank bar spans only its own units. The plate
        # bar takes the length instead, where it loads an off bit only in series with its MIMs.
        # The MIM top plates face the tank and the metal3 bottom plates the switch, so the bottom
        # plates' substrate capacitance is shorted by an on bit and in series with an off one.
        set far_edge [expr {$rail_x - 0.8}]
        set centre_x [expr {$s * ($far_edge - $array_w / 2)}]
        place array_$side$bit sky130_fd_pr__cap_mim_m3_1 $centre_x [expr {($array_top + $array_bottom) / 2}] \
            [expr {$s > 0 ? "sideways" : ""}] w $cap_w l $cap_w nx $nx ny $ny
        rect metal4 [expr {$s * ($far_edge - $cap_w - 1.36)}] [expr {$y_plate - 0.3}] [expr {$s * ($stack_x - 0.3)}] [expr {$y_plate + 0.3}]
        rect metal4 [expr {$s * $rail_x}] [expr {$y_tank - 0.3}] [expr {$s * ($far_edge - $array_w)}] [expr {$y_tank + 0.3}]
        for {set column 0} {$column < $nx} {incr column} {
            set unit_edge [expr {$far_edge - $column * $pitch_x}]
            set top_plate [expr {$unit_edge - 0.2 - $cap_w / 2}]
            set bottom_plate [expr {$unit_edge - $cap_w - 1.86}]
            set reach [expr {$ny == 1 ? ($array_top + $array_bottom) / 2 : $array_top}]
            rect metal4 [expr {$s * ($top_plate - 0.26)}] $reach [expr {$s * ($top_plate + 0.26)}] $y_tank
            set reach [expr {$ny == 1 ? ($array_top + $array_bottom) / 2 : $array_bottom}]
            rect metal4 [expr {$s * ($bottom_plate + 0.02)}] $y_plate [expr {$s * ($bottom_plate + 0.5)}] $reach
        }
        tag plate_$side$bit metal4 [expr {$s * ($stack_x + 2.0)}] $y_plate
    }
    rect metal1 [expr {-$outer - 3.4}] [expr {$y_guard - 0.23}] [expr {$trunk_x + 0.3}] $y_guard
    via1 $trunk_x [expr {$y_guard - 0.115}]
    via2 $trunk_x [expr {$y_guard - 0.115}]

    # INVERTER
    if {$pfet_nf == 1} {
        set x [expr {-$inverter_x}]
        lassign [finger bias_p$bit pfet_01v8 $x $y_guard $pfet_w 1] drain_x drain_y gate_top
        rect metal2 [expr {$drain_x - 0.13}] $y_bias [expr {$drain_x + 0.13}] $drain_y
        rect metal1 [expr {$x - 0.145}] [expr {$gate_top - 0.23}] [expr {$x + 0.145}] $y_gate
        via1 $x $y_gate
        set guard_end [expr {$x + 0.77}]
        set hold_top $y_guard
    } else {
        # sources on the upper bus to hold, drains on the lower one down to the bias rail
        set outer_p [expr {$pfet_nf * 0.24}]
        set x [expr {-$inverter_x + $outer_p}]
        set half [expr {$pfet_w / 2.0}]
        set y [expr {$y_guard + 0.715 + $half}]
        fingers bias_p$bit pfet_01v8 $x $y "" $pfet_w $pfet_nf
        for {set index 0} {$index <= $pfet_nf} {incr index} {
            via1 [strip $x $outer_p $index] [expr {$index % 2 == 0 ? $y + $half / 2 : $y - $half / 2}]
        }
        rect metal2 [expr {-$trunk_x}] [expr {$y + $half / 2 - 0.2}] [strip $x $outer_p $pfet_nf] [expr {$y + $half / 2 + 0.2}]
        via2 [expr {-$trunk_x}] [expr {$y + $half / 2}]
        rect metal2 [strip $x $outer_p 1] [expr {$y - $half / 2 - 0.2}] [strip $x $outer_p [expr {$pfet_nf - 1}]] [expr {$y - $half / 2 + 0.2}]
        set drop [strip $x $outer_p [expr {$pfet_nf - 1}]]
        rect metal2 [expr {$drop - 0.13}] $y_bias [expr {$drop + 0.13}] [expr {$y - $half / 2}]
        set rise [expr {[strip $x $outer_p 1] + 0.24}]
        rect metal1 [expr {$rise - 0.16}] [expr {$y + $half + 0.205}] [expr {$rise + 0.16}] $y_gate
        via1 $rise $y_gate
        set guard_end [expr {$x + $outer_p + 0.7}]
        set hold_top [expr {$y + $half / 2}]
    }
    rect metal1 [expr {-$trunk_x - 0.3}] [expr {$y_guard - 0.23}] $guard_end $y_guard
    via1 [expr {-$trunk_x}] [expr {$y_guard - 0.115}]
    via2 [expr {-$trunk_x}] [expr {$y_guard - 0.115}]
    lassign [finger bias_n$bit nfet_01v8 $inverter_x $y_guard $nfet_w -1] drain_x drain_y gate_top
    rect metal2 [expr {$drain_x - 0.13}] $y_bias [expr {$drain_x + 0.13}] $drain_y
    rect metal1 [expr {$inverter_x - 0.145}] [expr {$gate_top - 0.23}] [expr {$inverter_x + 0.145}] $y_gate
    via1 $inverter_x $y_gate

    # BIT RAILS
    rect metal2 [expr {-$inverter_x - 0.3}] [expr {$y_bias - 0.2}] [expr {$inverter_x - 0.8}] [expr {$y_bias + 0.2}]
    rect metal2 [expr {-$inverter_x - 0.3}] [expr {$y_gate - 0.2}] [expr {$inverter_x + 0.3}] [expr {$y_gate + 0.2}]
    pin b$bit metal2 0 $y_gate
    tag bias$bit metal2 0 $y_bias

    if {$bit == 0} { set tank_bottom $y_tank }
    set tank_top $y_tank
    set y0 [expr {$y0 + $row_h}]
}

# TRUNKS AND TANK RAILS
rect metal3 [expr {-$trunk_x - 0.3}] [expr {$y_hold - 0.25}] [expr {-$trunk_x + 0.3}] [expr {$hold_top + 0.25}]
tag hold metal3 [expr {-$trunk_x}] 0
rect metal3 [expr {$trunk_x - 0.3}] [expr {$vss_bottom - 0.25}] [expr {$trunk_x + 0.3}] [expr {$vss_top + 0.25}]
pin vss metal3 $trunk_x 0
foreach s {-1 1} side {p n} {
    rect metal4 [expr {$s * $rail_x}] [expr {$tank_bottom - 0.3}] [expr {$s * ($rail_x + 2.0)}] [expr {$tank_top + 0.3}]
    pin $side metal4 [expr {$s * ($rail_x + 1.0)}] $tank_bottom
}

select top cell
writeall force
save bank
gds write bank.gds
quit -noprompt
