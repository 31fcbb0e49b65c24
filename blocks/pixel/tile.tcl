# Pixel group and patch floorplan

source [file join $root blocks pixel leaf.tcl]
source [file join $root blocks column leaf.tcl]

namespace eval ::pausize::pixel {
    namespace path [linsert [namespace path] end ::pausize::tile]

    # Foot of the column lines: the bottom of the sink fingers' diffusion,
    # the gap between fingers, the strap of the reset supply and the gap
    # from the patch's right edge to the comparators' supply strap
    variable foot_y -9.0
    variable finger_gap 0.6
    variable strap_x -1.0
    variable supply_gap 1.5

    # The comparators' capacitors keep this far under the foot's ground
    # plane, past the 1.34 um that a MiM keeps from other met3
    variable cap_clearance 1.5

    variable column_record [file join $root build column record.dict]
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

# Draw a via1 with its met1 and met2 pads at a centre
proc ::pausize::pixel::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Draw one unit finger of the foot with its pins brought to their nets
#
# The gate rises on met2 to the met1 bias line and the source through via2
# to the met3 ground over the foot. A diode's drain rises to the bias line
# too; a sink's drain gets a via1 at its foot for the line's drain bus.
proc ::pausize::pixel::foot_finger {unit x gate_line diode} {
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
    via1 $gate $gate_line

    # Drain to the bias line for a diode, or to the foot of its strip
    if {$diode} {
        rect metal2 [expr {$drain - 0.13}] [expr {$pad_top - 0.3}] [expr {$drain + 0.13}] [expr {$gate_line + 0.16}]
        via1 $drain $gate_line
    } else {
        via1 $drain [expr {$foot_y + 0.45}]
    }

    # Source up through via2 to the ground on met3
    set via_y [expr {$pad_top + 0.5}]
    rect metal2 [expr {$source - 0.13}] [expr {$pad_top - 0.3}] [expr {$source + 0.13}] [expr {$via_y + 0.185}]
    rect metal2 [expr {$source - 0.185}] [expr {$via_y - 0.185}] [expr {$source + 0.185}] [expr {$via_y + 0.185}]
    box [expr {$source - 0.14}]um [expr {$via_y - 0.14}]um [expr {$source + 0.14}]um [expr {$via_y + 0.14}]um
    paint via2
    return [dict create drain $drain gate $gate source $source]
}

# Read the column's design record and check that the pixel's was sized from it
proc ::pausize::pixel::column_record {record} {
    variable column_record
    if {![file exists $column_record]} {
        error "no column design record at '$column_record' (run 'pausize size column' first)"
    }
    set column [::pausize::record::read $column_record]
    foreach key {unit fingers current} {
        if {[dict get $column column $key] ne [dict get $record column $key]} {
            error "the pixel record has sink $key [dict get $record column $key], the column record\
                [dict get $column column $key] (run 'pausize size pixel' again)"
        }
    }
    return $column
}

# Draw the patch: groups in rows and columns, the sinks at the line foot and
# a gain select comparator under each line
proc ::pausize::pixel::patch {record cell pairs ports} {
    variable labelled {}
    variable foot_y
    variable finger_gap
    variable strap_x
    variable supply_gap
    variable cap_clearance
    set pitch $::pixel::pitch
    set side [expr {2 * $pitch}]
    set groups [dict get $record groups]
    set width [expr {$pairs * $side}]
    set unit [dict get $record column unit]
    set fingers [dict get $record column fingers]
    set bias_unit [dict get $record column comparator_unit]
    set outline [::pausize::devices::outline $unit]
    set finger_pitch [expr {[dict get $outline width] + $finger_gap}]
    if {$fingers * $finger_pitch > $pitch + 1e-9} {
        error "the foot holds [expr {int(($pitch + 1e-9) / $finger_pitch)}] $unit fingers a line,\
            the record asks for $fingers"
    }

    set comparator [::column::gain_select [column_record $record]]
    set pins [dict get $comparator pins]
    ::leaf::finger $unit
    ::leaf::finger $bias_unit
    ::leaf::tap p
    outlines [lsort -unique [list fin_$unit fin_$bias_unit tap_p gain_select]]
    load $cell -silent
    for {set group 0} {$group < $groups} {incr group} {
        for {set pair 0} {$pair < $pairs} {incr pair} {
            box [expr {$pair * $side}]um [expr {$group * $side}]um [expr {$pair * $side}]um [expr {$group * $side}]um
            getcell pixel_quad
        }
    }

    # Place the fingers: the sinks from each line's x to the right, the
    # ibias diode with as many fingers and the cbias diode left of line 0
    set x_col [dict get $::pixel::columns col]
    set drain_x [lindex [dict get [::pausize::devices::pins $unit] d] 0]
    set first [expr {$x_col - $drain_x}]
    set references {}
    for {set i $fingers} {$i > 0} {incr i -1} {
        lappend references [expr {$first - $i * $finger_pitch}]
    }
    set bias_x [expr {[lindex $references 0] - [dict get [::pausize::devices::outline $bias_unit] width] - $finger_gap}]
    set left [expr {$bias_x - $finger_gap}]
    set right [expr {(2 * $pairs - 1) * $pitch + $first + $fingers * $finger_pitch - $finger_gap}]

    # Ground over the foot on met3, joined to the groups' plane
    set gate_line [expr {$foot_y + [dict get $outline top] + 0.7}]
    set tap_y [expr {$foot_y - 1.6}]
    set ground_y [expr {$tap_y - 0.2}]
    rect metal3 [expr {$bias_x - 1.0}] $ground_y $width 0.0

    # Comparator row under the foot
    set row_y [expr {$ground_y - $cap_clearance - [dict get $comparator cap_top]}]
    set row_top [expr {$row_y + [dict get $comparator height]}]

    # Diodes on their bias lines
    foreach x $references {
        foot_finger $unit $x $gate_line 1
    }
    set bias [foot_finger $bias_unit $bias_x $gate_line 1]
    rect metal1 [expr {[lindex $references 0] - 0.2}] [expr {$gate_line - 0.16}] [expr {$right + 0.2}] [expr {$gate_line + 0.16}]
    port_label ibias [expr {[lindex $references 0] + 0.2}] $gate_line metal1 $ports

    # Sinks and comparators, each line's drains on a met2 bus at their foot
    # and the line run down through it to the comparator's col pin
    set crossings [list $left]
    set bus_y [expr {$foot_y + 0.45}]
    for {set line 0} {$line < 2 * $pairs} {incr line} {
        set x_line [expr {$line * $pitch + $x_col}]
        for {set i 0} {$i < $fingers} {incr i} {
            set drain [dict get [foot_finger $unit [expr {$x_line - $drain_x + $i * $finger_pitch}] $gate_line 0] drain]
        }
        rect metal2 [expr {$x_line - 0.15}] [expr {$bus_y - 0.15}] [expr {$drain + 0.15}] [expr {$bus_y + 0.15}]
        rect metal2 [expr {$x_line - 0.15}] [expr {$row_top - 0.4}] [expr {$x_line + 0.15}] 0.0
        port_label col$line $x_line [expr {$gate_line + 1.0}] metal2 $ports
        lappend crossings $x_line

        place gain_select [expr {$line * $pitch}] $row_y
        lassign [dict get $pins lg] layer px py
        set x [expr {$line * $pitch + $px}]
        set y [expr {$row_y + $py}]
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        port_label lg$line $x $y $layer $ports
    }

    # Bias and threshold lines of the comparators out to the left, cbias
    # down from its diode on met2
    set cells_right [expr {2 * $pairs * $pitch}]
    foreach name {cbias vthr azb} {
        set y [expr {$row_y + [lindex [dict get $pins $name] 2]}]
        set x [expr {$name eq "cbias" ? $left : -1.2}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
        port_label $name -0.9 $y metal1 $ports
    }
    set y_cbias [expr {$row_y + [lindex [dict get $pins cbias] 2]}]
    rect metal1 [expr {$left - 0.13}] [expr {$gate_line - 0.16}] [expr {[dict get $bias drain] + 0.13}] [expr {$gate_line + 0.16}]
    via1 $left $gate_line
    rect metal2 [expr {$left - 0.13}] $y_cbias [expr {$left + 0.13}] $gate_line
    via1 $left $y_cbias

    # Comparators' ground: their top rail joined on met1 to the tap row
    set tap_right [expr {$right + 0.5}]
    set y_vss [expr {$row_y + [lindex [dict get $pins vss] 2]}]
    rect metal1 0.0 [expr {$y_vss - 0.2}] [expr {min($cells_right, $tap_right)}] [expr {$tap_y + 0.3}]

    # Comparators' supply: their rail out to a met2 strap up the right side
    # to the groups' supply line
    set supply_x [expr {$width + $supply_gap}]
    set y_vdd [expr {$row_y + [lindex [dict get $pins vdd] 2]}]
    set y_top [dict get $::pixel::rows vdd]
    rect metal1 [expr {$cells_right - 0.5}] [expr {$y_vdd - 0.3}] [expr {$supply_x + 0.3}] [expr {$y_vdd + 0.3}]
    rect metal1 [expr {$width - 0.5}] [expr {$y_top - 0.15}] [expr {$supply_x + 0.3}] [expr {$y_top + 0.15}]
    rect metal2 [expr {$supply_x - 0.3}] [expr {$y_vdd - 0.3}] [expr {$supply_x + 0.3}] [expr {$y_top + 0.3}]
    via1 $supply_x $y_vdd
    via1 $supply_x $y_top

    # Tap row under the fingers, tied up to the ground clear of the lines
    # that cross it on met2
    for {set x [expr {$left - 0.5}]} {$x + 1.0 <= $tap_right} {set x [expr {$x + 1.0}]} {
        place tap_p $x $tap_y
    }
    set y [expr {$tap_y + 0.3}]
    for {set x [expr {$left + 1.0}]} {$x < $tap_right - 1.0} {set x [expr {$x + 6.0}]} {
        foreach crossing $crossings {
            if {abs($x - $crossing) < 0.7} {
                set x [expr {$crossing + 0.7}]
            }
        }
        via1 $x $y
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
        box [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
        paint via2
    }
    port_label vss [lindex $references 0] [expr {$tap_y - 0.1}] metal3 $ports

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
            error "port '$port' of $cell has no label"
        }
    }
    save $cell
    set scale [um_per_unit]
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [dict create width [expr {($x2 - $x1) * $scale}] height [expr {($y2 - $y1) * $scale}]]
}

# Draw the group, the patch and the strip and write their layouts
#
# The strip is one group wide and as tall as the patch, with the foot of its
# two lines, for the benches that need one line's pixels and comparator.
proc ::pausize::pixel::tile {record out_dir} {
    set quad [::pixel::quad [dict get $record sizes] [dict get $record ports]]
    set groups [dict get $record groups]
    set patch [patch $record pixel_patch $groups [dict get $record patch_ports]]
    set strip [patch $record pixel_strip 1 [dict get $record strip_ports]]

    file mkdir $out_dir
    set here [pwd]
    cd $out_dir
    writeall force
    foreach cell {pixel_quad pixel_patch pixel_strip} {
        load $cell
        gds write $cell.gds
    }
    cd $here
    return [format "pixel_quad %.1f x %.1f um, pixel_patch %.1f x %.1f um, pixel_strip %.1f x %.1f um" \
        [dict get $quad width] [dict get $quad height] [dict get $patch width] [dict get $patch height] \
        [dict get $strip width] [dict get $strip height]]
}
