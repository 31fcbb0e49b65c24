# Gain select comparator leaf cell

namespace eval ::column {
    variable width 18.5
    variable height 17.7

    # Mirror axis of the input pair, the loads, the switches and the
    # capacitors, and the x of the column line
    variable axis 10.125
    variable col_x 12.875

    # Left ends of the device strips; the pair and its load centre on the axis
    variable starts [dict create inverter 0.5 stage 2.5 left_switch 6.45 pair 8.45 right_switch 12.4]

    # Bottoms of the device rows and the centres of the lines and rails, in y
    variable rows [dict create \
        azb 0.3 vdd 1.1 p_bottom 2.2 p_top 7.2 well_top 7.85 n_bottom 8.65 n_top 13.65 \
        cbias 14.1 vthr 15.0 cap_bottom 9.8 plate_via 17.1 vss 17.4]

    # Devices and capacitors that the cell is drawn for
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    variable drawn [dict create \
        m1 [list model $nfet w 5 l 1 fingers 1 d d1 g g1 s tail b vss] \
        m2 [list model $nfet w 5 l 1 fingers 1 d o1 g g2 s tail b vss] \
        m3 [list model $pfet w 5 l 1 fingers 1 d d1 g d1 s vdd b vdd] \
        m4 [list model $pfet w 5 l 1 fingers 1 d o1 g d1 s vdd b vdd] \
        m5 [list model $nfet w 5 l 2 fingers 1 d tail g cbias s vss b vss] \
        m6 [list model $pfet w 5 l 1 fingers 2 d o2 g o1 s vdd b vdd] \
        m7 [list model $nfet w 5 l 2 fingers 1 d o2 g cbias s vss b vss] \
        s1 [list model $pfet w 0.42 l 0.5 fingers 1 d g1 g azb s d1 b vdd] \
        s2 [list model $pfet w 0.42 l 0.5 fingers 1 d g2 g azb s o1 b vdd] \
        m8 [list model $pfet w 0.84 l 0.5 fingers 1 d lg g o2 s vdd b vdd] \
        m9 [list model $nfet w 0.42 l 0.5 fingers 1 d lg g o2 s vss b vss]]
    variable drawn_caps [dict create \
        cin {w 7 l 7 top g1 bottom col} \
        ct {w 7 l 7 top g2 bottom vthr}]
}

# Check that a design record's comparator is the one drawn
#
# Sizes compare as numbers, nets and models as names; the record may hold
# neither more nor fewer devices and capacitors than the cell.
proc ::column::check_sizes {record} {
    variable drawn
    variable drawn_caps
    foreach {section table} [list devices $drawn caps $drawn_caps] {
        set given [dict get $record $section]
        if {[lsort [dict keys $given]] ne [lsort [dict keys $table]]} {
            error "the gain select is drawn with $section [lsort [dict keys $table]],\
                the record has [lsort [dict keys $given]]"
        }
        dict for {name fields} $table {
            dict for {field value} $fields {
                set asked [dict get $given $name $field]
                if {[string is double -strict $value]} {
                    set differs [expr {abs($asked - $value) > 1e-9}]
                } else {
                    set differs [expr {$asked ne $value}]
                }
                if {$differs} {
                    error "the gain select is drawn with $name $field $value, the record asks for $asked"
                }
            }
        }
    }
}

# Paint one rectangle in um
proc ::column::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a square of one layer at a centre
proc ::column::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw li, mcon and a met1 pad over a contact at a centre
proc ::column::up_to_met1 {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square mcon $x $y 0.085
    square metal1 $x $y 0.145
}

# Draw a via1 with its met1 and met2 pads at a centre
proc ::column::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Draw a via2 with its met2 and met3 pads at a centre
proc ::column::via2 {x y} {
    square metal2 $x $y 0.185
    square via2 $x $y 0.14
    square metal3 $x $y 0.25
}

# Draw a via3 with its met3 and met4 pads at a centre
proc ::column::via3 {x y} {
    square metal3 $x $y 0.25
    square via3 $x $y 0.16
    square metal4 $x $y 0.2
}

# Draw a poly contact with its li pad at a centre; the poly is the caller's
proc ::column::poly_contact {x y} {
    square polycont $x $y 0.085
    square locali $x $y 0.165
}

# Draw a horizontal strip of thick-oxide diffusion with its gates
#
# Each item is c for a contact column up to met1 or {g L} for a gate of
# length L, whose poly reaches 0.2 um past the diffusion both ways. The
# result lists the x centre of every item in order.
proc ::column::strip {type x y w items} {
    set centres {}
    set x0 $x
    foreach item $items {
        set length [expr {[lindex $item 0] eq "c" ? 0.45 : [lindex $item 1]}]
        lappend centres [expr {$x + $length / 2.0}]
        set x [expr {$x + $length}]
    }
    rect mv${type}diff $x0 $y $x [expr {$y + $w}]

    # Contact columns, as long as the width allows
    set inset [expr {min(0.2, ($w - 0.17) / 2.0)}]
    set low [expr {$y + $inset}]
    set high [expr {$y + $w - $inset}]
    foreach item $items centre $centres {
        if {[lindex $item 0] ne "c"} continue
        set x1 [expr {$centre - 0.085}]
        set x2 [expr {$centre + 0.085}]
        rect mv${type}dc $x1 $low $x2 $high
        rect locali $x1 [expr {$low - 0.08}] $x2 [expr {$high + 0.08}]
        rect mcon $x1 $low $x2 $high
        rect metal1 [expr {$centre - 0.145}] [expr {$low - 0.06}] [expr {$centre + 0.145}] [expr {$high + 0.06}]
    }

    # Paint the gates over the diffusion last
    foreach item $items centre $centres {
        if {[lindex $item 0] ne "g"} continue
        set half [expr {[lindex $item 1] / 2.0}]
        set x1 [expr {$centre - $half}]
        set x2 [expr {$centre + $half}]
        rect poly $x1 [expr {$y - 0.2}] $x2 [expr {$y + $w + 0.2}]
        rect mv${type}fet $x1 $y $x2 [expr {$y + $w}]
    }
    return $centres
}

# Draw a tap strip across the cell with a contact every um and its met1 rail
#
# An n-tap stops 0.35 um short of the sides, inside the well that runs on.
proc ::column::tap_rail {type y} {
    variable width
    set inset [expr {$type eq "n" ? 0.35 : 0.0}]
    rect mv${type}sd $inset [expr {$y - 0.3}] [expr {$width - $inset}] [expr {$y + 0.3}]
    rect locali 0 [expr {$y - 0.085}] $width [expr {$y + 0.085}]
    rect metal1 0 [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    for {set x 0.75} {$x < $width} {set x [expr {$x + 1.0}]} {
        square mv${type}sc $x $y 0.085
        square mcon $x $y 0.085
    }
}

# Draw a met1 line across the cell
proc ::column::line {y} {
    variable width
    rect metal1 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

# Draw a MiM capacitor with its met3 bottom plate reaching up to a via2
proc ::column::capacitor {x y side via_x via_y} {
    rect metal3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $side + 0.14}] [expr {$via_y + 0.25}]
    rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    rect mimcc [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $side - 0.4}] [expr {$y + $side - 0.4}]
    rect metal4 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]
    via2 $via_x $via_y
}

# Draw the gain select comparator from the column's design record
#
# The pair and its mirror load sit one above the other about the axis, with
# the auto-zero switches beside the load and the capacitors over the n-channel
# row: ct with its top plate g2 on the left, cin with g1 on the right, so that
# both inputs run the same path. The second stage and the inverter take the
# left of the rows. Every line and rail runs across the whole width, so that
# abutted copies join them. The result holds the cell's size, the top of its
# capacitors and the place and layer of every label.
proc ::column::gain_select {record} {
    variable width
    variable height
    variable axis
    variable col_x
    variable rows
    variable starts
    check_sizes $record
    set ports [dict get $record ports]
    set devices [dict get $record devices]
    set side [dict get $record caps cin w]
    dict with rows {}
    dict with starts {}
    load gain_select -silent

    # Set the widths and lengths from the record
    foreach name [dict keys $devices] {
        set w($name) [dict get $devices $name w]
        set l($name) [dict get $devices $name l]
    }

    # Supply rails, n-well and bias lines
    tap_rail n $vdd
    tap_rail p $vss
    rect nwell 0 [expr {$vdd - 0.65}] $width $well_top
    foreach y [list $azb $cbias $vthr] {
        line $y
    }

    # P-channel row: inverter, second stage, switches and the mirror load
    set small_bottom [expr {$p_top - $w(s1)}]
    lassign [strip p $inverter [expr {$p_top - $w(m8)}] $w(m8) [list c [list g $l(m8)] c]] x_lg x_inverter x_m8_vdd
    lassign [strip p $stage $p_bottom $w(m6) [list c [list g $l(m6)] c [list g $l(m6)] c]] \
        x_o2 x_m6a x_m6_vdd x_m6b x_o2_right
    lassign [strip p $left_switch $small_bottom $w(s2) [list c [list g $l(s2)] c]] x_g2 x_s2 x_s2_o1
    lassign [strip p $pair $p_bottom $w(m4) [list c [list g $l(m4)] c [list g $l(m3)] c]] \
        x_o1 x_m4 x_p_vdd x_m3 x_d1
    lassign [strip p $right_switch $small_bottom $w(s1) [list c [list g $l(s1)] c]] x_s1_d1 x_s1 x_g1

    # N-channel row: inverter, sink and tail on one strip, the input pair
    lassign [strip n $inverter $n_bottom $w(m9) [list c [list g $l(m9)] c]] _ _ x_m9_vss
    lassign [strip n $stage $n_bottom $w(m7) [list c [list g $l(m7)] c [list g $l(m5)] c]] \
        _ x_m7 x_n_vss x_m5 x_m5_tail
    lassign [strip n $pair $n_bottom $w(m2) [list c [list g $l(m2)] c [list g $l(m1)] c]] \
        _ x_m2 x_tail x_m1 _

    # Sources down to the vdd rail and up to vss
    foreach {x top} [list $x_m8_vdd [expr {$p_top - $w(m8) + 0.3}] $x_m6_vdd [expr {$p_bottom + 0.5}] \
            $x_p_vdd [expr {$p_bottom + 0.5}]] {
        rect metal1 [expr {$x - 0.145}] $vdd [expr {$x + 0.145}] $top
    }
    foreach {x y} [list $x_m9_vss [expr {$n_bottom + $w(m9) / 2.0}] $x_n_vss [expr {$n_top - 0.35}]] {
        via1 $x $y
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $vss
        via1 $x $vss
    }

    # Inverter: one gate over both rows, contacted between them
    set half [expr {$l(m8) / 2.0}]
    rect poly [expr {$x_inverter - $half}] $p_top [expr {$x_inverter + $half}] $n_bottom
    set y_inverter [expr {$p_top + 0.7}]
    poly_contact $x_inverter $y_inverter
    up_to_met1 $x_inverter $y_inverter
    rect metal1 $x_inverter [expr {$y_inverter - 0.15}] [expr {$x_o2 + 0.145}] [expr {$y_inverter + 0.15}]
    rect metal1 [expr {$x_lg - 0.145}] [expr {$p_top - 0.7}] [expr {$x_lg + 0.145}] [expr {$n_bottom + 0.355}]

    # Output down to the cell's foot on met2
    set y_out [expr {$p_top - $w(m8) / 2.0}]
    via1 $x_lg $y_out
    rect metal2 [expr {$x_lg - 0.15}] 0 [expr {$x_lg + 0.15}] $y_out

    # Second stage output: both drains of m6, the drain of m7 and the inverter
    set y_o2 [expr {$p_top + 0.25}]
    rect metal1 [expr {$x_o2 - 0.145}] [expr {$y_o2 - 0.15}] [expr {$x_o2_right + 0.145}] [expr {$y_o2 + 0.15}]
    rect metal1 [expr {$x_o2_right - 0.145}] [expr {$p_top - 0.2}] [expr {$x_o2_right + 0.145}] [expr {$y_o2 + 0.15}]
    rect metal1 [expr {$x_o2 - 0.145}] [expr {$p_top - 0.2}] [expr {$x_o2 + 0.145}] [expr {$n_bottom + 0.2}]

    # Gates of m6 on a poly bar under the row, fed from o1 on met1
    set y_bar [expr {$p_bottom - 0.45}]
    rect poly [expr {$x_m6a - $l(m6) / 2.0}] [expr {$y_bar - 0.22}] [expr {$x_m6b + $l(m6) / 2.0}] [expr {$p_bottom - 0.1}]
    poly_contact $x_m6b $y_bar
    up_to_met1 $x_m6b $y_bar
    rect metal1 $x_m6b [expr {$y_bar - 0.15}] [expr {$x_o1 + 0.145}] [expr {$y_bar + 0.15}]
    rect metal1 [expr {$x_o1 - 0.145}] [expr {$y_bar - 0.15}] [expr {$x_o1 + 0.145}] [expr {$p_bottom + 0.5}]

    # Load gates on a poly bar over the row, contacted on the d1 column
    set y_load [expr {$p_top + 0.45}]
    rect poly [expr {$x_m4 - $l(m4) / 2.0}] [expr {$p_top + 0.1}] [expr {$x_d1 + 0.225}] [expr {$y_load + 0.17}]
    poly_contact $x_d1 $y_load
    rect locali [expr {$x_d1 - 0.085}] [expr {$p_top - 0.2}] [expr {$x_d1 + 0.085}] $y_load

    # Drains of the pair down to the load, and the switches' inner ends
    set y_small [expr {$p_top - $w(s1) / 2.0}]
    foreach {x inner} [list $x_o1 $x_s2_o1 $x_d1 $x_s1_d1] {
        rect metal1 [expr {$x - 0.145}] [expr {$p_top - 0.2}] [expr {$x + 0.145}] [expr {$n_bottom + 0.2}]
        rect metal1 [expr {min($x, $inner) - 0.145}] [expr {$y_small - 0.145}] \
            [expr {max($x, $inner) + 0.145}] [expr {$y_small + 0.145}]
    }

    # Tail: the drain of m5 to the middle of the pair on met2
    set y_tail [expr {$n_bottom + 2.5}]
    via1 $x_m5_tail $y_tail
    via1 $x_tail $y_tail
    rect metal2 $x_m5_tail [expr {$y_tail - 0.15}] $x_tail [expr {$y_tail + 0.15}]

    # Tail and sink gates on a poly bar over the row, under the cbias line
    rect poly [expr {$x_m7 - $l(m7) / 2.0}] [expr {$n_top + 0.1}] [expr {$x_m5 + $l(m5) / 2.0}] [expr {$cbias + 0.17}]
    foreach x [list $x_m7 $x_m5] {
        poly_contact $x $cbias
        up_to_met1 $x $cbias
    }

    # Switch gates contacted under their strips and taken down to azb
    set y_switch [expr {$small_bottom - 0.45}]
    foreach x [list $x_s2 $x_s1] {
        set half [expr {$l(s1) / 2.0}]
        rect poly [expr {$x - $half}] [expr {$y_switch - 0.135}] [expr {$x + $half}] $small_bottom
        poly_contact $x $y_switch
        up_to_met1 $x $y_switch
        via1 $x $y_switch
        rect metal2 [expr {$x - 0.15}] $azb [expr {$x + 0.15}] $y_switch
        via1 $x $azb
    }

    # Inputs: each pair gate to its switch and up to its capacitor's top plate
    #
    # The two paths are mirror images about the axis, so that g1 and g2 carry
    # the same wiring and cross the d1 and o1 columns alike.
    set y_gate [expr {$n_bottom - 0.45}]
    set y_drop [expr {$p_top + 0.55}]
    foreach {x_gate x_switch} [list $x_m2 $x_g2 $x_m1 $x_g1] {
        set half [expr {$l(m1) / 2.0}]
        rect poly [expr {$x_gate - $half}] [expr {$y_gate - 0.135}] [expr {$x_gate + $half}] $n_bottom
        poly_contact $x_gate $y_gate
        up_to_met1 $x_gate $y_gate
        via1 $x_gate $y_gate
        rect metal2 [expr {min($x_gate, $x_switch) - 0.15}] [expr {$y_gate - 0.15}] \
            [expr {max($x_gate, $x_switch) + 0.15}] [expr {$y_gate + 0.15}]
        via1 $x_switch $y_small
        rect metal2 [expr {$x_switch - 0.185}] $y_small [expr {$x_switch + 0.185}] $y_gate
        via2 $x_switch $y_drop
        via3 $x_switch $y_drop
        rect metal4 [expr {$x_switch - 0.2}] $y_drop [expr {$x_switch + 0.2}] [expr {$cap_bottom + 0.4}]
    }

    # Capacitors over the n-channel row, their bottom plates up to the via2
    # of vthr and of the column line
    set x_ct [expr {$axis - 0.75 - $side}]
    set x_cin [expr {$axis + 0.75}]
    set x_vthr [expr {2.0 * $axis - $col_x}]
    capacitor $x_ct $cap_bottom $side $x_vthr $plate_via
    capacitor $x_cin $cap_bottom $side $col_x $plate_via
    rect metal2 [expr {$x_vthr - 0.15}] $vthr [expr {$x_vthr + 0.15}] $plate_via
    via1 $x_vthr $vthr
    rect metal2 [expr {$col_x - 0.15}] $plate_via [expr {$col_x + 0.15}] $height

    # Port labels on metal, and the two inputs for probing
    set labels [dict create \
        col [list metal2 $col_x [expr {$height - 0.2}]] \
        vthr [list metal1 0.4 $vthr] \
        azb [list metal1 0.4 $azb] \
        cbias [list metal1 0.4 $cbias] \
        lg [list metal2 $x_lg 0.2] \
        vdd [list metal1 0.4 $vdd] \
        vss [list metal1 0.4 $vss] \
        g1 [list metal2 [expr {$x_m1 + 1.0}] $y_gate] \
        g2 [list metal2 [expr {$x_m2 - 1.0}] $y_gate]]
    dict for {name place} $labels {
        lassign $place layer x y
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $name c $layer
        set index [lsearch -exact $ports $name]
        if {$index >= 0} {
            port make [expr {$index + 1}]
        }
    }
    foreach port $ports {
        if {![dict exists $labels $port]} {
            error "port '$port' of the gain select has no label"
        }
    }
    save gain_select
    return [dict create width $width height $height cap_top [expr {$cap_bottom + $side}] pins $labels]
}
