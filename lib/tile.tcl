# Row tiler for Magic

namespace eval ::pausize::tile {
    variable ring_width 0.6
    variable ring_gap 0.7
    variable finger_gap 0.6
    variable track_pitch 0.8
    variable track_width 0.4
    variable stub_width 0.3
    variable riser_pitch 0.8
    variable riser_spacing 0.8
    variable riser_guard 3.0
    variable riser_noise_guard 6.0
    variable riser_end_gap 1.0
    variable row_width_max 64.0
    variable bboxes [dict create]

    # Pins collected for each channel, as {net x y layer}
    variable channels {}
}

# Paint one rectangle in um
proc ::pausize::tile::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a leaf cell with its origin at x, y in um
proc ::pausize::tile::place {cell x y} {
    variable bboxes
    if {![dict exists $bboxes $cell]} {
        error "leaf cell '$cell' has no outline; run ::pausize::tile::outlines first"
    }
    lassign [dict get $bboxes $cell] llx lly
    box [expr {$x + $llx}]um [expr {$y + $lly}]um [expr {$x + $llx}]um [expr {$y + $lly}]um
    getcell $cell
}

# Size of one internal database unit in um
proc ::pausize::tile::um_per_unit {} {
    box 0 0 1um 1um
    return [expr {1.0 / [lindex [box values] 2]}]
}

# Record the bounding box of every leaf cell in um
proc ::pausize::tile::outlines {cells} {
    variable bboxes
    foreach cell $cells {
        load $cell
        select top cell
        set values [box values]
        set scale [um_per_unit]
        set outline {}
        foreach value $values {
            lappend outline [expr {$value * $scale}]
        }
        dict set bboxes $cell $outline
    }
}

# Split a row of tokens into rows no wider than the limit
proc ::pausize::tile::fold {tokens record} {
    variable finger_gap
    variable row_width_max
    set rows {}
    set row {}
    set width 0.0
    foreach token $tokens {
        set unit [token_unit $token $record]
        set pitch [expr {[dict get [::pausize::devices::outline $unit] width] + $finger_gap}]
        if {[llength $row] > 0 && $width + $pitch > $row_width_max} {
            lappend rows $row
            set row {}
            set width 0.0
        }
        lappend row $token
        set width [expr {$width + $pitch}]
    }
    if {[llength $row] > 0} {
        lappend rows $row
    }
    return $rows
}

# Unit finger of a token, which is a device name or 'dummy'
proc ::pausize::tile::token_unit {token record} {
    if {$token eq "dummy"} {
        return n1
    }
    return [dict get $record devices $token unit]
}

# Repeat each device name once for each of its fingers
proc ::pausize::tile::expand {record names} {
    set tokens {}
    foreach name $names {
        lappend tokens {*}[lrepeat [dict get $record devices $name fingers] $name]
    }
    return $tokens
}

# Interleave the fingers of two matched devices, with a dummy at each end
proc ::pausize::tile::interdigitate {record first second} {
    set count [dict get $record devices $first fingers]
    if {$count != [dict get $record devices $second fingers]} {
        error "'$first' and '$second' must have equal fingers to interleave"
    }
    set tokens {dummy}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            lappend tokens $first $second
        } else {
            lappend tokens $second $first
        }
    }
    lappend tokens dummy
    return $tokens
}

# Draw one row of fingers inside its tap ring; return its pins and top
proc ::pausize::tile::row {record type tokens y0} {
    variable ring_width
    variable ring_gap
    variable finger_gap

    # Place the fingers
    set x [expr {$ring_width + $ring_gap}]
    set origin_y [expr {$y0 + $ring_width + $ring_gap + 0.3}]
    set pins {}
    set top 0.0
    foreach token $tokens {
        set unit [token_unit $token $record]
        set cell [expr {$token eq "dummy" ? "dummy_$unit" : "fin_$unit"}]
        place $cell $x $origin_y
        set outline [::pausize::devices::outline $unit]
        set top [expr {max($top, [dict get $outline top])}]
        dict for {terminal point} [::pausize::devices::pins $unit] {
            lassign $point px py
            if {$token eq "dummy"} {
                if {$terminal ne "g"} continue
                set net vss
            } else {
                set net [dict get $record devices $token $terminal]
            }
            lappend pins [list $net [expr {$x + $px}] [expr {$origin_y + $py}] metal2]
        }
        set x [expr {$x + [dict get $outline width] + $finger_gap}]
    }

    # Draw the tap ring around them
    set inner_right [expr {$x - $finger_gap + $ring_gap}]
    set columns [expr {int(ceil($inner_right + $ring_width))}]
    set inner_top [expr {$origin_y + $top + $ring_gap}]
    set rows [expr {int(ceil($inner_top - ($y0 + $ring_width)))}]
    set y1 [expr {$y0 + 2 * $ring_width + $rows}]
    set tap [expr {$type eq "n" ? "tap_p" : "tap_n"}]
    for {set i 0} {$i < $columns} {incr i} {
        place $tap $i $y0
        place $tap $i [expr {$y1 - $ring_width}]
    }
    for {set j 0} {$j < $rows} {incr j} {
        set y [expr {$y0 + $ring_width + $j}]
        place ${tap}_v 0 $y
        place ${tap}_v [expr {$columns - $ring_width}] $y
    }

    # Cover a PMOS row with one n-well
    if {$type eq "p"} {
        rect nwell -0.4 [expr {$y0 - 0.4}] [expr {$columns + 0.4}] [expr {$y1 + 0.4}]
    }

    # Bring the ring out through a via1 on its top strip
    set px 0.6
    rect via1 [expr {$px - 0.13}] [expr {$y1 - 0.43}] [expr {$px + 0.13}] [expr {$y1 - 0.17}]
    rect metal2 [expr {$px - 0.13}] [expr {$y1 - 0.46}] [expr {$px + 0.13}] [expr {$y1 - 0.14}]
    lappend pins [list [expr {$type eq "n" ? "vss" : "vdd"}] $px [expr {$y1 - 0.14}] metal2]
    return [dict create pins $pins top $y1 right $columns]
}

# Count the tracks that a channel needs for its nets, empty ones included
proc ::pausize::tile::track_count {nets alone} {
    set count 0
    set spaced 1
    foreach net $nets {
        if {$net in $alone} {
            incr count [expr {$spaced ? 2 : 3}]
            set spaced 1
        } else {
            incr count
            set spaced 0
        }
    }
    return $count
}

# Draw the tracks and stubs of one channel; return its tracks
#
# Pins below the channel rise to it and pins above it fall to it. A met2
# stub lands on its track with a via2, a met4 stub with a via3. A net listed
# as alone has an empty track on each side.
proc ::pausize::tile::channel {pins y0 direction {alone {}}} {
    variable track_pitch
    variable track_width
    variable stub_width

    # Give each net one track
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set tracks [dict create]
    set index 0
    set spaced 1
    foreach net $nets {
        if {$net in $alone && !$spaced} {
            incr index
        }
        set centre [expr {$y0 + $track_pitch / 2.0 + $index * $track_pitch}]
        if {$direction eq "down"} {
            set centre [expr {$y0 - $track_pitch / 2.0 - $index * $track_pitch}]
        }
        dict set tracks $net [dict create y $centre low Inf high -Inf]
        incr index
        set spaced 0
        if {$net in $alone} {
            incr index
            set spaced 1
        }
    }

    # Draw each stub and its via
    set half [expr {$stub_width / 2.0}]
    foreach pin $pins {
        lassign $pin net x y layer
        set centre [dict get $tracks $net y]
        if {$layer eq "metal2"} {
            if {$direction eq "up"} {
                rect metal2 [expr {$x - $half}] [expr {$y - 0.32}] [expr {$x + $half}] [expr {$centre + 0.19}]
            } else {
                rect metal2 [expr {$x - $half}] [expr {$centre - 0.19}] [expr {$x + $half}] $y
            }
            rect via2 [expr {$x - 0.14}] [expr {$centre - 0.14}] [expr {$x + 0.14}] [expr {$centre + 0.14}]
        } else {
            rect metal4 [expr {$x - 0.2}] [expr {$centre - 0.165}] [expr {$x + 0.2}] $y
            rect via3 [expr {$x - 0.16}] [expr {$centre - 0.16}] [expr {$x + 0.16}] [expr {$centre + 0.16}]
        }
        dict set tracks $net low [expr {min([dict get $tracks $net low], $x)}]
        dict set tracks $net high [expr {max([dict get $tracks $net high], $x)}]
    }
    set extent [expr {[track_count $nets $alone] * $track_pitch}]
    return [dict create tracks $tracks extent $extent]
}

# Draw the met3 of every track, out to its riser where it has one
proc ::pausize::tile::draw_tracks {channels risers} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    foreach channel $channels {
        dict for {net track} [dict get $channel tracks] {
            set low [expr {[dict get $track low] - 0.35}]
            set high [expr {[dict get $track high] + 0.35}]
            if {[dict exists $risers $net]} {
                set low [expr {min($low, [dict get $risers $net] - 0.35)}]
                set high [expr {max($high, [dict get $risers $net] + 0.35)}]
            }
            if {$high - $low < 1.0} {
                set high [expr {$low + 1.0}]
            }
            set y [dict get $track y]
            rect metal3 $low [expr {$y - $half}] $high [expr {$y + $half}]
        }
    }
}

# Choose the x of the met4 riser of every net in several channels or a port
#
# Longer risers choose first, each taking the free column nearest the middle
# of its tracks. A net with a track among the capacitors may only use a gap
# between capacitor columns, because the units carry met4 top plates. A net
# listed as quiet keeps every other riser at least riser_guard away, and
# every noisy one at least riser_noise_guard away, so that none runs beside
# it. A net listed as held keeps every noisy riser riser_guard away, and no
# noisy riser passes over the pins of a net listed as pinned in a channel
# that it crosses. Two risers of nets that are not quiet may share a column
# where their spans lie riser_end_gap apart or more in y, because neither
# then runs beside the other. A net that finds no free column is moved ahead
# of the others and the placement starts again, because on a smaller design
# a net confined to the gaps between capacitors can find them all taken.
proc ::pausize::tile::place_risers {channels ports gaps columns {quiet {}} {noisy {}} {held {}} {pinned {}}} {
    set count [dict create]
    set middle [dict create]
    set span [dict create]
    set among_caps {}
    foreach channel $channels {
        dict for {net track} [dict get $channel tracks] {
            dict incr count $net
            dict lappend middle $net [expr {0.5 * ([dict get $track low] + [dict get $track high])}]
            set y [dict get $track y]
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] low high
                dict set span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
            } else {
                dict set span $net [list $y $y]
            }
            if {[dict get $channel kind] eq "cap" && $net ni $among_caps} {
                lappend among_caps $net
            }
        }
    }
    set nets {}
    dict for {net number} $count {
        if {$number > 1 || $net in $ports} {
            lappend nets [list $net $number]
        }
    }
    set nets [lsort -index 0 $nets]
    set nets [lsort -integer -decreasing -index 1 $nets]
    set nets [lmap entry $nets {lindex $entry 0}]

    # Collect the pin extents of the pinned nets in each channel
    set pinned_pins {}
    foreach channel $channels {
        dict for {net track} [dict get $channel tracks] {
            if {$net in $pinned} {
                lappend pinned_pins [list [dict get $track y] [dict get $track low] [dict get $track high]]
            }
        }
    }

    # Place the risers, the nets that found no column first
    set ahead {}
    for {set attempt 0} {$attempt <= [llength $nets]} {incr attempt} {
        set order [concat $ahead [lmap net $nets {expr {$net in $ahead ? [continue] : $net}}]]
        set risers [try_risers $order $middle $span $among_caps $pinned_pins $gaps $columns \
            $quiet $noisy $held]
        if {![dict exists $risers failed]} {
            return $risers
        }
        set net [dict get $risers failed]
        if {$net eq [lindex $order 0]} {
            break
        }
        set ahead [linsert [lsearch -all -inline -not -exact $ahead $net] 0 $net]
    }
    error "no free riser column for net '$net'"
}

# Place the risers in the given order, or name the first net without a column
proc ::pausize::tile::try_risers {order middle span among_caps pinned_pins gaps columns quiet noisy held} {
    variable riser_spacing
    variable riser_guard
    variable riser_noise_guard
    variable riser_end_gap
    set risers [dict create]
    foreach net $order {
        set values [dict get $middle $net]
        set centre [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}]
        set candidates [expr {$net in $among_caps ? $gaps : $columns}]
        set best ""
        foreach x $candidates {
            set free 1
            if {$net in $noisy} {
                lassign [dict get $span $net] low high
                foreach pins $pinned_pins {
                    lassign $pins y first last
                    if {$y >= $low && $y <= $high && $x > $first - $riser_spacing && $x < $last + $riser_spacing} {
                        set free 0
                        break
                    }
                }
            }
            dict for {other taken} $risers {
                lassign [dict get $span $net] low high
                lassign [dict get $span $other] other_low other_high
                if {$net ni $quiet && $other ni $quiet && ($low - $other_high >= $riser_end_gap + 1.0 - 1e-6
                        || $other_low - $high >= $riser_end_gap + 1.0 - 1e-6)} {
                    continue
                }
                set distance $riser_spacing
                if {$net in $quiet || $other in $quiet} {
                    set distance $riser_guard
                    if {$net in $noisy || $other in $noisy} {
                        set distance $riser_noise_guard
                    }
                } elseif {($net in $held && $other in $noisy) || ($net in $noisy && $other in $held)} {
                    set distance $riser_guard
                }
                if {abs($x - $taken) < $distance - 1e-6} {
                    set free 0
                    break
                }
            }
            if {$free && ($best eq "" || abs($x - $centre) < abs($best - $centre))} {
                set best $x
            }
        }
        if {$best eq ""} {
            return [dict create failed $net]
        }
        dict set risers $net $best
    }
    return $risers
}

# Draw the met4 risers that join a net's tracks, and label the ports
proc ::pausize::tile::draw_risers {channels risers ports labels} {
    dict for {net x} $risers {
        set ys {}
        foreach channel $channels {
            if {[dict exists $channel tracks $net]} {
                set y [dict get $channel tracks $net y]
                lappend ys $y
                rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
        if {[llength $ys] == 0} {
            error "net '$net' has a riser but no track"
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high

        # Label the port or the probed net on its riser
        if {$net in $ports || $net in $labels} {
            box [expr {$x - 0.2}]um ${low}um [expr {$x + 0.2}]um ${high}um
            label $net c metal4
            if {$net in $ports} {
                port make [expr {[lsearch $ports $net] + 1}]
            }
        }
    }
}
