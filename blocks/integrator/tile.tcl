# Integrator floorplan

namespace eval ::pausize::integrator {
    namespace path [linsert [namespace path] end ::pausize::tile]
    variable cap_columns 4
    variable cap_gap 1.7

    # Nets that keep other tracks and risers at a distance, because what
    # couples into them lands on Ci, the nets that swing the most, and the
    # bias lines that float through phase 2, which keep the swinging risers
    # at a distance and empty tracks beside them
    variable quiet {vsum ct vout}
    variable noisy_pattern {^(phi|sel|dac|rst|wake|pd|vin)}
    variable held {vbn vbnc vbpc}
}

# Assign the capacitor units, inside a ring of dummies
#
# Ci takes the even squares of a checkerboard. The odd squares pair up about
# the centre of the array, and the pairs go to Csa and Csb in turn, so all
# three capacitors share one centroid.
proc ::pausize::integrator::capacitors {record} {
    variable cap_columns
    set csa [dict get $record caps csa units]
    set csb [dict get $record caps csb units]
    set ci [dict get $record caps ci units]
    if {$csa != $csb || $ci != $csa + $csb} {
        error "the array needs equal halves of Cs and Ci equal to Cs, got $csa, $csb and $ci units"
    }
    if {$csa % 2} {
        error "the array needs an even number of units in each half of Cs, got $csa"
    }
    set columns $cap_columns
    set rows [expr {2 * $ci / $columns}]
    if {$rows * $columns != 2 * $ci || ($rows + $columns) % 2} {
        error "[expr {2 * $ci}] capacitor units do not fill a symmetric array $columns wide"
    }

    # Fill the checkerboard and pair the odd squares about the centre
    set grid [lrepeat $rows [lrepeat $columns ci]]
    set half a
    for {set r 0} {$r < $rows / 2} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {($r + $c) % 2 == 0} continue
            lset grid $r $c cs$half
            lset grid [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}] cs$half
            set half [expr {$half eq "a" ? "b" : "a"}]
        }
    }

    # Ring the array with dummy units
    set layout [list [lrepeat [expr {$columns + 2}] dummy]]
    foreach line $grid {
        lappend layout [list dummy {*}$line dummy]
    }
    lappend layout [lrepeat [expr {$columns + 2}] dummy]

    # Give ring places to the decoupling capacitors, row by row
    set places {}
    foreach row [lsearch -all $layout *] {
        foreach column [lsearch -all -exact [lindex $layout $row] dummy] {
            lappend places [list $row $column]
        }
    }
    dict for {name cap} [dict get $record caps] {
        if {$name in {csa csb ci}} continue
        for {set i 0} {$i < [dict get $cap units]} {incr i} {
            if {![llength $places]} {
                error "the ring of [llength [join $layout]] capacitor places has no room left for $name"
            }
            set places [lassign $places place]
            lset layout {*}$place $name
        }
    }
    return $layout
}

# Tile the integrator from its design record
proc ::pausize::integrator::tile {record out_dir} {
    variable cap_gap
    variable quiet
    variable noisy_pattern
    variable held
    set side [dict get $record cap_unit side]
    set cap_pitch [expr {$side + $cap_gap}]

    ::leaf::all
    ::leaf::capunit $side
    set cells {fin_n05 fin_n1 fin_n2 fin_p05 fin_p1 fin_p2 fin_p8 dummy_n1
        tap_p tap_n tap_p_v tap_n_v cap_unit}
    outlines $cells
    load integrator -silent
    box 0 0 0 0

    # Device rows, bottom to top
    set devices [dict get $record devices]
    set groups [list \
        n [expand $record {mref mnb mnc1 mnc2 msund msupc msunc1 msunc2 mtail mbank}] \
        n [concat [interdigitate $record m1 m2] [expand $record mcomp]] \
        n [interdigitate $record m3 m4] \
        n [expand $record [lsort [dict keys [dict filter $devices \
            script {name device} {expr {[dict get $device unit] eq "n05"}}]]]] \
        p [expand $record {m5 m6}] \
        p [expand $record {m7 m8}] \
        p [expand $record [lsort [dict keys [dict filter $devices \
            script {name device} {expr {[dict get $device unit] in {p05 p8}}}]]]] \
    ]
    set channels {}
    set y 0.0
    set right 0.0
    foreach {type tokens} $groups {
        foreach tokens_row [fold $tokens $record] {
            set drawn [row $record $type $tokens_row $y]
            set channel_y [expr {[dict get $drawn top] + 0.8}]
            set channel [channel [dict get $drawn pins] $channel_y up [concat $quiet $held]]
            dict set channel kind row
            lappend channels $channel
            set right [expr {max($right, [dict get $drawn right])}]
            set y [expr {$channel_y + [dict get $channel extent] + 0.8}]
        }
    }

    # Capacitor array, each row with its channel below it
    set layout [capacitors $record]
    set nets [dict create dummy {vss vss}]
    dict for {name cap} [dict get $record caps] {
        dict set nets $name [list [dict get $cap top] [dict get $cap bottom]]
    }
    set x0 1.0
    foreach line $layout {
        set pins {}
        foreach kind $line column [lsearch -all $line *] {
            lassign [dict get $nets $kind] top bottom
            lappend pins [list $bottom [expr {$x0 + $column * $cap_pitch + 1.5}] 0 metal2]
            lappend pins [list $top [expr {$x0 + $column * $cap_pitch + $side - 1.5}] 0 metal4]
        }
        set used {}
        foreach pin $pins {
            if {[lindex $pin 0] ni $used} {lappend used [lindex $pin 0]}
        }
        set depth [expr {[track_count $used [concat $quiet $held]] * $::pausize::tile::track_pitch}]
        set unit_y [expr {$y + $depth + 2.3}]
        set placed {}
        foreach pin $pins {
            lassign $pin net x _ layer
            set top [expr {$layer eq "metal2" ? $unit_y - 0.66 : $unit_y - 1.6}]
            lappend placed [list $net $x $top $layer]
        }
        foreach column [lsearch -all $line *] {
            place cap_unit [expr {$x0 + $column * $cap_pitch}] $unit_y
        }
        set channel [channel $placed [expr {$unit_y - 2.3}] down [concat $quiet $held]]
        dict set channel kind cap
        lappend channels $channel
        set right [expr {max($right, $x0 + [llength $line] * $cap_pitch)}]
        set y [expr {$unit_y + $side + 1.5}]
    }

    # Risers near the pins of each net; capacitor nets pass between the units
    #
    # Each gap between capacitor columns holds two risers, each 0.45 um from
    # the wide met4 of the units beside it. The summing node, the top plate
    # of Cs and the output keep a gap each, because a riser beside them
    # through the array adds to Ci or Cs.
    set ports [dict get $record ports]
    set gaps {}
    set offset [expr {$::pausize::tile::riser_spacing / 2.0}]
    for {set column 0} {$column <= [llength [lindex $layout 0]]} {incr column} {
        set middle [expr {$x0 + $column * $cap_pitch - $cap_gap / 2.0}]
        lappend gaps [expr {$middle - $offset}] [expr {$middle + $offset}]
    }
    set columns {}
    for {set x 1.0} {$x < $right + 20.0} {set x [expr {$x + $::pausize::tile::riser_pitch}]} {
        lappend columns $x
    }
    set names {}
    foreach channel $channels {
        lappend names {*}[dict keys [dict get $channel tracks]]
    }
    set noisy [lsearch -all -inline -regexp [lsort -unique $names] $noisy_pattern]
    set risers [place_risers $channels $ports $gaps $columns $quiet $noisy $held {vsum}]
    foreach port $ports {
        if {![dict exists $risers $port]} {
            error "port '$port' is not connected to any device"
        }
    }
    set right [expr {max($right, [tcl::mathfunc::max {*}[dict values $risers]])}]
    draw_tracks $channels $risers
    draw_risers $channels $risers $ports {vsum vbn vbr vbnc vbncr vbpc vbpr wake}

    # Write the layout
    file mkdir $out_dir
    set here [pwd]
    cd $out_dir
    writeall force
    gds write integrator.gds
    cd $here
    return [dict create width [expr {$right + 0.5}] height $y]
}
