# Pixel leaf cells

namespace eval ::pixel {
    variable pitch 18.5

    # Offset of the pixel being drawn, in um
    variable dx 0.0
    variable dy 0.0

    # Full-height met2 lines and the row lines on met1, as x or y centres
    variable columns [dict create vdd 10.425 col 12.875 fj 9.125]
    variable rows [dict create lo 6.85 bin 7.45 sel 8.05 fj 8.65 rst 9.25 vrst 9.85 vdd 17.9]

    # Device sizes that the strips are drawn for, and the largest capacitors
    # and photodiode that their frames hold, in um
    variable drawn [dict create switch_w 0.84 switch_l 0.5 sel_w 1.0 sf_w 1.0 sf_l 0.6]
    variable largest [dict create pd_side 5.0 c0_side 2.85 c1_w 17.0 c1_h 10.4]
}

# Check that a design record's sizes fit the drawn pixel
proc ::pixel::check_sizes {sizes} {
    variable drawn
    variable largest
    dict for {name value} $drawn {
        if {![dict exists $sizes $name] || abs([dict get $sizes $name] - $value) > 1e-9} {
            error "the pixel is drawn with $name $value um, the record asks for\
                [expr {[dict exists $sizes $name] ? [dict get $sizes $name] : "none"}]"
        }
    }
    dict for {name value} $largest {
        if {![dict exists $sizes $name] || [dict get $sizes $name] > $value + 1e-9
                || [dict get $sizes $name] <= 0} {
            error "the pixel holds $name up to $value um, the record asks for\
                [expr {[dict exists $sizes $name] ? [dict get $sizes $name] : "none"}]"
        }
    }
}

# Set the box to a rectangle of the pixel being drawn
proc ::pixel::frame {x1 y1 x2 y2} {
    variable dx
    variable dy
    box [format %.3fum [expr {$x1 + $dx}]] [format %.3fum [expr {$y1 + $dy}]] \
        [format %.3fum [expr {$x2 + $dx}]] [format %.3fum [expr {$y2 + $dy}]]
}

# Paint one rectangle of the pixel being drawn
proc ::pixel::rect {layer x1 y1 x2 y2} {
    frame $x1 $y1 $x2 $y2
    paint $layer
}

# Erase one layer in a rectangle of the pixel being drawn
proc ::pixel::erase_rect {layer x1 y1 x2 y2} {
    frame $x1 $y1 $x2 $y2
    erase $layer
}

# Draw a contact of one layer at a centre, with its cut layer 0.17 um square
proc ::pixel::cut {layer x y {half 0.085}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw li, mcon and a met1 pad over a contact at a centre
proc ::pixel::up_to_met1 {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    cut mcon $x $y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Draw a via1 with its met1 and met2 pads at a centre
#
# Both pads reach 0.03 um past the cut in y, as the enclosure rules ask in
# one direction.
proc ::pixel::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut via1 $x $y 0.13
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Draw a via2 with its met2 and met3 pads at a centre
proc ::pixel::via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    cut via2 $x $y 0.14
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Draw a via3 with its met3 and met4 pads at a centre
proc ::pixel::via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via3 $x $y 0.16
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw a MiM plate on the met3 plane with its contacts up to a met4 top plate
proc ::pixel::plate {x y w h} {
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $h}]
    rect mimcc [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $w - 0.4}] [expr {$y + $h - 0.4}]
    rect metal4 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $h - 0.2}]
}

# Draw a horizontal strip of thick-oxide n diffusion with its gates
#
# Each item is {c} for a contacted node, {g L type} for a gate of length L
# (type mvnfet or nnfet), or {s length} for an uncontacted node. The result
# lists the x centre of every item in order.
proc ::pixel::strip {x y w items} {
    set centres {}
    set x0 $x
    foreach item $items {
        switch -- [lindex $item 0] {
            c {
                set length 0.45
                set centre [expr {$x + $length / 2.0}]
                rect mvndc [expr {$centre - 0.085}] [expr {$y + 0.06}] [expr {$centre + 0.085}] [expr {$y + $w - 0.06}]
                rect locali [expr {$centre - 0.085}] [expr {$y - 0.02}] [expr {$centre + 0.085}] [expr {$y + $w + 0.02}]
            }
            g {
                lassign $item _ length type
                set centre [expr {$x + $length / 2.0}]
            }
            s {
                set length [lindex $item 1]
                set centre [expr {$x + $length / 2.0}]
            }
        }
        lappend centres $centre
        set x [expr {$x + $length}]
    }
    rect mvndiff $x0 $y $x [expr {$y + $w}]

    # Paint the gates over the diffusion last, with poly end caps both ways
    foreach item $items centre $centres {
        if {[lindex $item 0] eq "g"} {
            lassign $item _ length type
            set x1 [expr {$centre - $length / 2.0}]
            set x2 [expr {$centre + $length / 2.0}]
            rect poly $x1 [expr {$y - 0.2}] $x2 [expr {$y + $w + 0.2}]
            rect $type $x1 $y $x2 [expr {$y + $w}]
        }
    }
    return $centres
}

# Run a gate's poly from the diffusion edge to a poly contact below or above
#
# The contact sits with its centre at yc; the result is its centre.
proc ::pixel::gate_contact {x length edge yc} {
    set half [expr {$length / 2.0}]
    if {$yc < $edge} {
        rect poly [expr {$x - $half}] [expr {$yc - 0.165}] [expr {$x + $half}] $edge
    } else {
        rect poly [expr {$x - $half}] $edge [expr {$x + $half}] [expr {$yc + 0.165}]
    }
    cut polycont $x $yc
    rect locali [expr {$x - 0.165}] [expr {$yc - 0.165}] [expr {$x + 0.165}] [expr {$yc + 0.165}]
    return [list $x $yc]
}

# Draw one pixel at an offset, without the group's shared parts
#
# The sizes come from the design record: the photodiode's side, C0's side,
# C1's width and height, and the follower's width and length.
proc ::pixel::pixel {x y sizes} {
    variable dx
    variable dy
    variable pitch
    variable columns
    variable rows
    set dx $x
    set dy $y
    check_sizes $sizes
    dict with sizes {}
    set pd_low 0.6
    set pd_high [expr {$pd_low + $pd_side}]
    set sn_stack {7.225 4.8}
    set on_stack {8.175 6.2}

    # Cut the group's met3 plane around the photodiode and the two via stacks
    # first, because erasing met3 later would take the vias with it
    erase_rect metal3 [expr {$pd_low - 0.3}] [expr {$pd_low - 0.3}] [expr {$pd_high + 0.3}] [expr {$pd_high + 0.3}]
    foreach stack [list $sn_stack $on_stack] {
        lassign $stack sx sy
        erase_rect metal3 [expr {$sx - 0.7}] [expr {$sy - 0.7}] [expr {$sx + 0.7}] [expr {$sy + 0.7}]
    }

    # Photodiode in the lower-left corner, contacted at its inner corner
    rect ndiode $pd_low $pd_low $pd_high $pd_high
    set corner [expr {$pd_high - 0.235}]
    cut ndic $corner $corner
    rect locali [expr {$corner - 0.165}] [expr {$corner - 0.165}] [expr {$corner + 0.165}] [expr {$corner + 0.165}]
    cut mcon $corner $corner
    rect metal1 [expr {$corner - 0.145}] [expr {$corner - 0.145}] [expr {$corner + 0.145}] [expr {$corner + 0.145}]

    # LO and BIN on one strip, gates contacted below it
    set strip_b [strip 7.0 1.0 0.84 {c {g 0.5 mvnfet} c {g 0.5 mvnfet} c}]
    lassign $strip_b x_sn x_lo x_on x_bin x_fj
    set lo_pin [gate_contact $x_lo 0.5 1.0 0.38]
    set bin_pin [gate_contact $x_bin 0.5 1.0 0.38]

    # Follower and SEL on one strip, gates contacted below it
    set strip_a [strip 10.2 3.2 1.0 [list c [list g $sf_l nnfet] {s 0.9} {g 0.5 mvnfet} c]]
    lassign $strip_a x_vdd x_sf _ x_sel x_col
    set sf_pin [gate_contact $x_sf $sf_l 3.2 2.6]
    set sel_pin [gate_contact $x_sel 0.5 3.2 2.6]

    # Sense node on li from the LO source to the follower gate
    rect locali [expr {$x_sn - 0.085}] 1.84 [expr {$x_sn + 0.085}] 2.685
    rect locali [expr {$x_sn - 0.085}] 2.515 [expr {$x_sf + 0.165}] 2.685
    up_to_met1 $x_sn 2.6

    # Sense node on met1 from there to the photodiode and to C0's via stack
    rect metal1 [expr {$x_sn - 0.145}] 2.455 [expr {$x_sn + 0.145}] [expr {$corner + 0.145}]
    rect metal1 [expr {$corner - 0.145}] [expr {$corner - 0.145}] [expr {$x_sn + 0.145}] [expr {$corner + 0.145}]
    via1 {*}$sn_stack
    via2 {*}$sn_stack
    via3 {*}$sn_stack

    # Gate risers on met2 up to the row lines
    foreach {pin row} [list $lo_pin lo $bin_pin bin $sel_pin sel] {
        lassign $pin px py
        set top [dict get $rows $row]
        up_to_met1 $px $py
        via1 $px $py
        rect metal2 [expr {$px - 0.145}] $py [expr {$px + 0.145}] $top
        via1 $px $top
    }

    # Overflow node up to C1's via stack
    up_to_met1 $x_on 1.42
    via1 $x_on 1.42
    rect metal2 [expr {$x_on - 0.145}] 1.42 [expr {$x_on + 0.145}] 6.2
    via2 {*}$on_stack
    via3 {*}$on_stack

    # Group node at the BIN drain, on the met2 column that the group joins
    up_to_met1 $x_fj 1.42
    via1 $x_fj 1.42

    # Supply and column line contacts on their full-height met2 lines
    foreach x [list $x_vdd $x_col] {
        up_to_met1 $x 3.7
        via1 $x 3.7
        rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $pitch
    }

    # Row lines across the pixel
    foreach row {lo bin sel} {
        set yc [dict get $rows $row]
        rect metal1 0 [expr {$yc - 0.15}] $pitch [expr {$yc + 0.15}]
    }

    # Substrate tap, tied up to the met3 plane
    rect mvpsd 13.8 1.0 14.4 1.6
    cut mvpsc 14.1 1.3
    up_to_met1 14.1 1.3
    via1 14.1 1.3
    via2 14.1 1.3

    # C0 in the lower band, its top plate reaching the sense node's stack
    set c0_x1 14.9
    plate $c0_x1 3.6 $c0_side $c0_side
    lassign $sn_stack sx sy
    rect metal4 [expr {$sx - 0.2}] [expr {$sy - 0.2}] [expr {$c0_x1 + 0.6}] [expr {$sy + 0.2}]

    # C1 over the upper band, its top plate reaching the overflow node's stack
    set c1_y1 7.8
    plate 0.75 $c1_y1 $c1_w $c1_h
    lassign $on_stack ox oy
    rect metal4 [expr {$ox - 0.2}] [expr {$oy - 0.2}] [expr {$ox + 0.2}] [expr {$c1_y1 + 0.6}]

    return [dict create sn [list $x_sn 3.5] on [list $x_on 3.0] fj [list $x_fj 1.42] \
        col [list $x_col 3.7] vdd [list $x_vdd 3.7] sn_stack $sn_stack on_stack $on_stack \
        pd [list $pd_low $pd_high]]
}

# Draw the 2x2 group: four pixels, the shared reset and the group node
#
# Row 0 is the lower pair and column 0 the left pair. The group node joins
# the four BIN drains on the met2 column of each column pair and one met1
# link in row 0, where the reset transistor, its two lines and the supply
# strap of the group lie too.
proc ::pixel::quad {sizes ports} {
    variable pitch
    variable columns
    variable rows
    variable dx
    variable dy
    load pixel_quad -silent
    set side [expr {2 * $pitch}]

    # Ground plane on met3, the bottom plate of every capacitor
    box 0 0 ${side}um ${side}um
    paint metal3

    set pins [dict create]
    foreach row {0 1} {
        foreach column {0 1} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            dict set pins $row$column [pixel $x $y $sizes]
        }
    }

    # Group node: each column's met2 from the row 0 BIN drain to the row 1 one
    set dy 0.0
    set x_fj [dict get $columns fj]
    foreach column {0 1} {
        set dx [expr {$column * $pitch}]
        rect metal2 [expr {$x_fj - 0.145}] 1.42 [expr {$x_fj + 0.145}] [expr {$pitch + 1.42}]
        via1 $x_fj [dict get $rows fj]
    }
    set dx 0.0
    set y_link [dict get $rows fj]
    rect metal1 [expr {$x_fj - 0.145}] [expr {$y_link - 0.15}] [expr {$pitch + $x_fj + 0.145}] [expr {$y_link + 0.15}]

    # Shared reset transistor in pixel 00, between the group node and vrst
    lassign [strip 8.9 10.4 0.84 {c {g 0.5 mvnfet} c}] x_source x_rst x_drain
    set rst_pin [gate_contact $x_rst 0.5 11.24 11.65]
    up_to_met1 {*}$rst_pin
    via1 {*}$rst_pin
    set y_rst [dict get $rows rst]
    rect metal2 [expr {$x_rst - 0.145}] $y_rst [expr {$x_rst + 0.145}] [lindex $rst_pin 1]
    via1 $x_rst $y_rst
    up_to_met1 $x_source 10.82
    via1 $x_source 10.82
    up_to_met1 $x_drain 10.82
    set y_vrst [dict get $rows vrst]
    rect metal1 [expr {$x_drain - 0.145}] $y_vrst [expr {$x_drain + 0.145}] 10.965

    # Lines of the group across both columns, and the supply strap
    foreach row {rst vrst vdd} {
        set yc [dict get $rows $row]
        rect metal1 0 [expr {$yc - 0.15}] $side [expr {$yc + 0.15}]
    }
    foreach column {0 1} {
        via1 [expr {$column * $pitch + [dict get $columns vdd]}] [dict get $rows vdd]
    }

    # Port labels on metal in the top cell, and the probed inner nets
    set labels [dict create]
    foreach row {0 1} {
        set y [expr {$row * $pitch}]
        foreach name {lo bin sel} {
            dict set labels $name$row [list metal1 0.3 [expr {$y + [dict get $rows $name]}]]
        }
        foreach column {0 1} {
            set x [expr {$column * $pitch}]
            set pixel [dict get $pins $row$column]
            lassign [dict get $pixel sn] px py
            dict set labels sn$row$column [list metal1 [expr {$x + $px}] [expr {$y + $py}]]
            lassign [dict get $pixel on] px py
            dict set labels on$row$column [list metal2 [expr {$x + $px}] [expr {$y + $py}]]
        }
    }
    foreach column {0 1} {
        set x [expr {$column * $pitch}]
        dict set labels col$column [list metal2 [expr {$x + [dict get $columns col]}] 12.0]
    }
    dict set labels vdd [list metal1 0.3 [dict get $rows vdd]]
    dict set labels rst [list metal1 0.3 [dict get $rows rst]]
    dict set labels vrst [list metal1 0.3 [dict get $rows vrst]]
    dict set labels fj [list metal2 [dict get $columns fj] 5.0]
    dict set labels vss [list metal3 18.0 14.0]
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
            error "port '$port' has no label"
        }
    }
    save pixel_quad
    return [dict create width $side height $side]
}
