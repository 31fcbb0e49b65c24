# Pixel group and patch floorplan

source [file join $root blocks pixel leaf.tcl]

namespace eval ::pausize::pixel {
    namespace path [linsert [namespace path] end ::pausize::tile]

    # Foot of the column lines: the bottom of the sink fingers' diffusion,
    # the x of the reference finger and the strap of the reset supply
    variable foot_y -9.0
    variable reference_x 3.0
    variable strap_x -1.0
}

# Label a port of the patch at a point
proc ::pausize::pixel::port_label {name x y layer ports} {
    variable labelled
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
    lappend labelled $name
}

# Draw a met1 stub over the left end of a line of the groups and label it
proc ::pausize::pixel::edge_label {name y ports} {
    rect metal1 -0.6 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    port_label $name -0.3 $y metal1 $ports
}

# Draw one unit finger of the foot with its pins brought to their nets
#
# The drain rises on met2 to the line above, the gate to the met1 bias line
# and the source through via2 to the met3 ground over the foot.
proc ::pausize::pixel::foot_finger {unit x drain_top gate_line diode} {
    variable foot_y
    set pins [::pausize::devices::pins $unit]
    place fin_$unit $x $foot_y
    lassign [dict get $pins d] dx dy
    lassign [dict get $pins g] gx gy
    lassign [dict get $pins s] sx sy
    set drain [expr {$x + $dx}]
    set gate [expr {$x + $gx}]
    set source [expr {$x + $sx}]
    set pad_top [expr {$foot_y + $dy}]
    set gate_top [expr {$foot_y + $gy}]

    # Gate up to the bias line
    rect metal2 [expr {$gate - 0.13}] [expr {$gate_top - 0.3}] [expr {$gate + 0.13}] [expr {$gate_line + 0.16}]
    rect metal1 [expr {$gate - 0.13}] [expr {$gate_line - 0.16}] [expr {$gate + 0.13}] [expr {$gate_line + 0.16}]
    box [expr {$gate - 0.13}]um [expr {$gate_line - 0.13}]um [expr {$gate + 0.13}]um [expr {$gate_line + 0.13}]um
    paint via1

    # Drain to its line, or to the bias line for the reference diode
    if {$diode} {
        rect metal2 [expr {$drain - 0.13}] [expr {$pad_top - 0.3}] [expr {$drain + 0.13}] [expr {$gate_line + 0.16}]
        rect metal1 [expr {$drain - 0.13}] [expr {$gate_line - 0.16}] [expr {$drain + 0.13}] [expr {$gate_line + 0.16}]
        box [expr {$drain - 0.13}]um [expr {$gate_line - 0.13}]um [expr {$drain + 0.13}]um [expr {$gate_line + 0.13}]um
        paint via1
    } else {
        rect metal2 [expr {$drain - 0.15}] [expr {$pad_top - 0.3}] [expr {$drain + 0.15}] $drain_top
    }

    # Source up through via2 to the ground on met3
    set via_y [expr {$pad_top + 0.5}]
    rect metal2 [expr {$source - 0.13}] [expr {$pad_top - 0.3}] [expr {$source + 0.13}] [expr {$via_y + 0.185}]
    rect metal2 [expr {$source - 0.185}] [expr {$via_y - 0.185}] [expr {$source + 0.185}] [expr {$via_y + 0.185}]
    box [expr {$source - 0.14}]um [expr {$via_y - 0.14}]um [expr {$source + 0.14}]um [expr {$via_y + 0.14}]um
    paint via2
    return [dict create drain $drain gate $gate source $source]
}

# Draw the patch: groups in rows and columns, and the sinks at the line foot
proc ::pausize::pixel::patch {record} {
    variable labelled {}
    variable foot_y
    variable reference_x
    variable strap_x
    set pitch $::pixel::pitch
    set side [expr {2 * $pitch}]
    set groups [dict get $record groups]
    set width [expr {$groups * $side}]
    set ports [dict get $record patch_ports]
    set unit [dict get $record column unit]
    if {[dict get $record column fingers] != 1} {
        error "the foot draws one finger a sink, the record asks for [dict get $record column fingers]"
    }

    ::leaf::finger $unit
    ::leaf::tap p
    outlines [list fin_$unit tap_p]
    load pixel_patch -silent
    for {set group 0} {$group < $groups} {incr group} {
        for {set pair 0} {$pair < $groups} {incr pair} {
            box [expr {$pair * $side}]um [expr {$group * $side}]um [expr {$pair * $side}]um [expr {$group * $side}]um
            getcell pixel_quad
        }
    }

    # Ground over the foot on met3, joined to the groups' plane
    set outline [::pausize::devices::outline $unit]
    set gate_line [expr {$foot_y + [dict get $outline top] + 0.7}]
    set tap_y [expr {$foot_y - 1.6}]
    rect metal3 [expr {$reference_x - 1.0}] [expr {$tap_y - 0.2}] $width 0.0

    # Reference diode and one sink under each column line
    set x_col [dict get $::pixel::columns col]
    set drain_x [lindex [dict get [::pausize::devices::pins $unit] d] 0]
    foot_finger $unit $reference_x 0.0 $gate_line 1
    set right $reference_x
    for {set line 0} {$line < 2 * $groups} {incr line} {
        set x [expr {$line * $pitch + $x_col - $drain_x}]
        set pins [foot_finger $unit $x 0.0 $gate_line 0]
        port_label col$line [dict get $pins drain] [expr {$gate_line + 1.0}] metal2 $ports
        set right [expr {$x + [dict get $outline width]}]
    }
    rect metal1 [expr {$reference_x - 0.2}] [expr {$gate_line - 0.16}] [expr {$right + 0.2}] [expr {$gate_line + 0.16}]
    port_label ibias [expr {$reference_x + 0.2}] $gate_line metal1 $ports

    # Tap row under the fingers, tied up to the ground
    set tap_right [expr {$right + 0.5}]
    for {set x [expr {$reference_x - 0.5}]} {$x + 1.0 <= $tap_right} {set x [expr {$x + 1.0}]} {
        place tap_p $x $tap_y
    }
    for {set x [expr {$reference_x + 0.5}]} {$x < $tap_right - 1.0} {set x [expr {$x + 6.0}]} {
        set y [expr {$tap_y + 0.3}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
        paint via1
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
        box [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
        paint via2
    }
    port_label vss $reference_x [expr {$tap_y - 0.1}] metal3 $ports

    # Reset supply: one strap on met2 joining each group row's line
    set rows $::pixel::rows
    set low [expr {[dict get $rows vrst]}]
    set high [expr {($groups - 1) * $side + [dict get $rows vrst]}]
    rect metal2 [expr {$strap_x - 0.15}] [expr {$low - 0.16}] [expr {$strap_x + 0.15}] [expr {$high + 0.16}]
    for {set group 0} {$group < $groups} {incr group} {
        set y [expr {$group * $side + [dict get $rows vrst]}]
        rect metal1 [expr {$strap_x - 0.13}] [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
        rect metal1 [expr {$strap_x - 0.13}] [expr {$y - 0.16}] [expr {$strap_x + 0.13}] [expr {$y + 0.16}]
        box [expr {$strap_x - 0.13}]um [expr {$y - 0.13}]um [expr {$strap_x + 0.13}]um [expr {$y + 0.13}]um
        paint via1
    }
    port_label vrst $strap_x [expr {$low + 1.0}] metal2 $ports

    # Row lines and the supply, labelled at the left edge
    for {set group 0} {$group < $groups} {incr group} {
        set y0 [expr {$group * $side}]
        edge_label rst$group [expr {$y0 + [dict get $rows rst]}] $ports
        foreach half {0 1} {
            set row [expr {2 * $group + $half}]
            foreach name {lo bin sel} {
                edge_label $name$row [expr {$y0 + $half * $pitch + [dict get $rows $name]}] $ports
            }
        }
    }
    edge_label vdd [dict get $rows vdd] $ports

    variable labelled
    foreach port $ports {
        if {$port ni $labelled} {
            error "port '$port' of the patch has no label"
        }
    }
    save pixel_patch
    return [dict create width $width height [expr {$groups * $side - $tap_y}]]
}

# Draw the group and the patch and write both layouts
proc ::pausize::pixel::tile {record out_dir} {
    set quad [::pixel::quad [dict get $record sizes] [dict get $record ports]]
    set patch [patch $record]

    file mkdir $out_dir
    set here [pwd]
    cd $out_dir
    writeall force
    load pixel_quad
    gds write pixel_quad.gds
    load pixel_patch
    gds write pixel_patch.gds
    cd $here
    return [format "pixel_quad %.1f x %.1f um, pixel_patch %.1f x %.1f um" \
        [dict get $quad width] [dict get $quad height] [dict get $patch width] [dict get $patch height]]
}
