# Column readout sizing: the bias sink of each column line and the gain
# select comparator at its foot

namespace eval ::pausize::column {
    namespace path [linsert [namespace path] end ::pausize::size]
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable targets [dict create \
        vdd 3.3 \
        rows_column 1204 \
        rows_patch 8 \
        wiring_row_fF 4.5 \
        step_V 1.0 \
        settle_fraction 1e-3 \
        settle_limit_us 2.0 \
        settle_share 0.65 \
        current_step_uA 0.5 \
        current_limit_uA 10.0 \
        sink_unit n2 \
        sink_vds_margin_V 0.15 \
        step_vds_margin_V 0.05 \
        threshold_fraction 0.8 \
        pair_unit n1 \
        load_unit p1 \
        tail_unit n2 \
        comparator_current_uA 2.0 \
        cap_side_um 7.0 \
        gate_wiring_fF 3.0 \
        attenuation_floor 0.85 \
        switch_w_um 0.42 \
        switch_l_um 0.5 \
        inverter_wp_um 0.84 \
        inverter_wn_um 0.42 \
        inverter_l_um 0.5 \
    ]

    # The wiring allowance of a row is the extracted wiring of the first
    # patch's column line, 34.6 fF over its 8 rows, rounded up. Most of it is
    # the crossings of the row lines.

    variable ports {col vthr azb cbias lg vdd vss}
    variable work [file join $root build column threshold]
    variable cells {gain_select}
    variable limits [file join $root signoff pixel.limits.toml]
}
source [file join $::pausize::column::root blocks pixel size.tcl]

# Operating point of the follower with the line at one level
#
# The follower's source is the line; SEL is a resistance in series. The
# result holds the small-signal conductance that the line sees and the sense
# node level that puts the line there.
proc ::pausize::column::follower_at {corner current line} {
    variable targets
    set vdd [dict get $targets vdd]
    set unit [dict get $::pausize::pixel::targets follower_unit]
    set vds [expr {$vdd - $line}]
    set lowest [dict get [::pausize::table::at $corner $unit 0.0 $vds $line] id]
    if {$current <= $lowest} {
        set vgs 0.0
    } else {
        set vgs [::pausize::table::vgs_for_id $corner $unit $current $vds $line]
    }
    set point [::pausize::table::at $corner $unit $vgs $vds $line]
    set g [expr {[dict get $point gm] + [dict get $point gmb] + [dict get $point gds]}]

    # SEL in its linear region: the n05 finger at a small drain voltage,
    # scaled to SEL's width
    set sel_w [dict get $::pausize::pixel::targets sel_w_um]
    set finger [::pausize::table::at $corner n05 [expr {$vdd - $line}] 0.025 [expr {min($line, 2.0)}]]
    set r_sel [expr {1.0 / ([dict get $finger gds] * $sel_w / [::pausize::devices::get n05 w])}]
    return [dict create vgs $vgs g $g r_sel $r_sel sense [expr {$line + $vgs}]]
}

# Capacitance of the column line at a corner, in F
#
# Each row adds its wiring and SEL's source junction on the line; the foot
# adds the comparator's input capacitor, taken whole, and the sink's drain.
proc ::pausize::column::line_cap {corner record_pixel level} {
    variable targets
    dict with targets {}
    set sel [dict get $record_pixel devices sel00]
    set reverse $level
    set junction [::pausize::pixel::junction_cap [dict get $sel as] [dict get $sel ps] $reverse]
    set row [expr {$wiring_row_fF * 1e-15 * [cap_factor $corner] + $junction}]
    set side $cap_side_um
    set cin [::pausize::pixel::mim_cap $side $side $corner]
    set drain [::pausize::devices::geometry $sink_unit]
    set sink [::pausize::pixel::junction_cap [dict get $drain ad] [dict get $drain pd] $reverse]
    return [dict create row $row total [expr {$rows_column * $row + $cin + $sink}]]
}

# Predict both steps of the line at one corner and one bias current
#
# Falling: the follower turns off and the sink alone discharges the line at
# I/C until the line is within I/g of its level, then the line settles with
# the time constant of the follower's conductance and SEL in series.
# Rising: the follower drives the line up faster than its small-signal
# conductance would, so the whole step at that time constant bounds it.
proc ::pausize::column::steps {corner current c_line top} {
    variable targets
    set step [dict get $targets step_V]
    set error [expr {[dict get $targets settle_fraction] * $step}]
    set bottom [expr {$top - $step}]
    set low [follower_at $corner $current $bottom]
    set high [follower_at $corner $current $top]
    set tau_fall [expr {$c_line * (1.0 / [dict get $low g] + [dict get $low r_sel])}]
    set linear [expr {min($step, $current / [dict get $low g])}]
    set slew [expr {$c_line * ($step - $linear) / $current}]
    set fall [expr {$slew + $tau_fall * log($linear / $error)}]
    set tau_rise [expr {$c_line * (1.0 / [dict get $high g] + [dict get $high r_sel])}]
    set rise [expr {$tau_rise * log($step / $error)}]
    return [dict create fall $fall rise $rise slew $slew tau_fall $tau_fall tau_rise $tau_rise \
        sense_bottom [dict get $low sense] g_bottom [dict get $low g] r_sel [dict get $low r_sel]]
}

# The line's level with the pixel at reset, from the follower
proc ::pausize::column::reset_level {corner current} {
    set vrst [dict get $::pausize::pixel::targets vrst]
    return [dict get [::pausize::pixel::follower $corner \
        [dict get $::pausize::pixel::targets follower_unit] $current $vrst] column]
}

# Choose the bias current: the least step for which the slower step of
# every corner settles within the share of the limit
proc ::pausize::column::choose_current {record_pixel} {
    variable targets
    dict with targets {}
    set budget [expr {$settle_share * $settle_limit_us * 1e-6}]
    for {set current $current_step_uA} {$current <= $current_limit_uA + 1e-9} \
            {set current [expr {$current + $current_step_uA}]} {
        set amps [expr {$current * 1e-6}]
        set worst 0.0
        foreach corner [::pausize::corners::all] {
            set top [reset_level $corner $amps]
            set cap [dict get [line_cap $corner $record_pixel [expr {$top - $step_V}]] total]
            set result [steps $corner $amps $cap $top]
            set worst [expr {max($worst, [dict get $result fall], [dict get $result rise])}]
        }
        if {$worst <= $budget} {
            return $amps
        }
    }
    error [format "no bias current up to %.1f uA settles a %.1f V step within %.2f us" \
        $current_limit_uA $step_V [expr {1e6 * $budget}]]
}

# Fewest sink fingers that stay saturated with a margin
#
# At the bottom of the range in use the sink keeps the full margin over its
# VDSAT; at the low level of the 1 V step, which lies below that range, it
# keeps the step margin.
proc ::pausize::column::sink_fingers {current levels} {
    variable targets
    set unit [dict get $targets sink_unit]
    for {set fingers 1} {$fingers <= 8} {incr fingers} {
        set ok 1
        dict for {corner pair} $levels {
            lassign $pair bottom low
            set vgs [diode_vgs $corner $unit $fingers $current]
            set vdsat [dict get [::pausize::table::at $corner $unit $vgs $vgs 0] vdsat]
            if {$bottom - $vdsat < [dict get $targets sink_vds_margin_V]
                    || $low - $vdsat < [dict get $targets step_vds_margin_V]} {
                set ok 0
            }
        }
        if {$ok} {
            return $fingers
        }
    }
    error "no sink of up to 8 $unit fingers stays saturated at the bottom of the range and of the step"
}

# Add one device of the comparator
#
# A unit device is whole fingers of a table's unit; a switch or an inverter
# device is drawn at its own size and named by its model.
proc ::pausize::column::add {recordVar name unit fingers d g s b role {w ""} {l ""}} {
    upvar 1 $recordVar record
    if {$w eq ""} {
        set model [::pausize::devices::get $unit model]
        set w [::pausize::devices::get $unit w]
        set l [::pausize::devices::get $unit l]
        set geometry [::pausize::devices::geometry $unit]
    } else {
        set model $unit
        set length 0.45
        set geometry [dict create ad [expr {$length * $w}] as [expr {$length * $w}] \
            pd [expr {2.0 * ($length + $w)}] ps [expr {2.0 * ($length + $w)}]]
    }
    set device [dict create unit $unit fingers $fingers model $model w $w l $l d $d g $g s $s b $b role $role]
    dict for {key value} $geometry {
        dict set device $key [format %.4g $value]
    }
    dict set record devices $name $device
}

# The comparator's devices and capacitors
#
# The column sample reaches the pair through cin and the threshold step
# through ct. With azb low the switches close each input on its own drain,
# which stores the high-gain sample and the pair's offset on the capacitors.
# After the reset sample and the threshold step, the pair compares the rise
# of the column with the threshold: lg goes high when the signal is above it.
proc ::pausize::column::comparator {} {
    variable targets
    variable ports
    dict with targets {}
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set record [dict create ports $ports devices {} caps {}]
    add record m1 $pair_unit 1 d1 g1 tail vss pair
    add record m2 $pair_unit 1 o1 g2 tail vss pair
    add record m3 $load_unit 1 d1 d1 vdd vdd load
    add record m4 $load_unit 1 o1 d1 vdd vdd load
    add record m5 $tail_unit 1 tail cbias vss vss tail
    add record m6 $load_unit 2 o2 o1 vdd vdd gain
    add record m7 $tail_unit 1 o2 cbias vss vss sink
    add record s1 $pfet 1 g1 azb d1 vdd switch $switch_w_um $switch_l_um
    add record s2 $pfet 1 g2 azb o1 vdd switch $switch_w_um $switch_l_um
    add record m8 $pfet 1 lg o2 vdd vdd inverter $inverter_wp_um $inverter_l_um
    add record m9 $nfet 1 lg o2 vss vss inverter $inverter_wn_um $inverter_l_um
    dict set record caps cin [dict create top g1 bottom col w $cap_side_um l $cap_side_um]
    dict set record caps ct [dict create top g2 bottom vthr w $cap_side_um l $cap_side_um]
    return $record
}

# Operating point of the comparator at one corner, with both inputs at the
# level that the switches set
proc ::pausize::column::comparator_point {corner current} {
    variable targets
    dict with targets {}
    set half [expr {$current / 2.0}]
    set vsg [diode_vgs $corner $load_unit 1 $half]
    set d1 [expr {$vdd - $vsg}]
    set tail 0.5
    for {set i 0} {$i < 40} {incr i} {
        set vgs [::pausize::table::vgs_for_id $corner $pair_unit $half [expr {$d1 - $tail}] [expr {min($tail, 2.0)}]]
        set next [expr {$d1 - $vgs}]
        if {abs($next - $tail) < 1e-6} break
        set tail $next
    }
    set pair [::pausize::table::at $corner $pair_unit $vgs [expr {$d1 - $tail}] [expr {min($tail, 2.0)}]]
    set load [::pausize::table::at $corner $load_unit $vsg $vsg 0]
    set first [expr {[dict get $pair gm] / ([dict get $pair gds] + [dict get $load gds])}]

    # Second stage: m6 at the load's VSG carries twice a load's current,
    # which m7 sinks; its output sits mid-supply when the first stage is
    # balanced
    set level [expr {$vdd / 2.0}]
    set gain_device [::pausize::table::at $corner $load_unit $vsg [expr {$vdd - $level}] 0]
    set vgs_sink [diode_vgs $corner $tail_unit 1 $current]
    set sink [::pausize::table::at $corner $tail_unit $vgs_sink $level 0]
    set second [expr {2.0 * [dict get $gain_device gm] / (2.0 * [dict get $gain_device gds] + [dict get $sink gds])}]

    set cin [::pausize::pixel::mim_cap $cap_side_um $cap_side_um $corner]
    set parasitic [expr {[dict get $pair cgg] + $gate_wiring_fF * 1e-15}]
    set attenuation [expr {$cin / ($cin + $parasitic)}]
    set kt [expr {1.380649e-23 * ([dict get [::pausize::corners::get $corner] temp] + 273.15)}]
    return [dict create input $d1 tail $tail first $first second $second \
        attenuation $attenuation cin $cin noise [expr {sqrt(2.0 * $kt / $cin) / $attenuation}] \
        resolution [expr {$vdd / 2.0 / ($first * $second * $attenuation)}]]
}

# Read one process section of the kit's model library as lines
#
# ngspice takes about 9 s to find a section through .lib, and under half a
# second for the same files included directly, so the section's lines are
# copied with each include made absolute.
proc ::pausize::column::kit_section {process} {
    set library [::pausize::table::library]
    if {![file readable $library]} {
        error "no model library at '$library'"
    }
    set channel [open $library]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            set inside [expr {[string tolower [lindex $words 0]] eq ".lib" && [lindex $words 1] eq $process}]
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".endl"} {
            return $lines
        }
        if {[string tolower [lindex $words 0]] eq ".include"} {
            set path [string trim [lindex $words 1] {"'}]
            lappend lines ".include \"[file normalize [file join [file dirname $library] $path]]\""
        } elseif {[llength $words] > 0 && [string index [lindex $words 0] 0] ne "*"} {
            lappend lines $line
        }
    }
    error "the model library '$library' has no complete section '$process'"
}

# Run the follower, SEL and the sink of one line at tt in ngspice
#
# The tables put the follower's gain about 1.5 % high over the threshold's
# share of the range, which moves the trip by over 1 % of the range, so the
# threshold step comes from a DC run of the schematic devices. The table's
# figure is kept in the record beside it.
proc ::pausize::column::threshold_step {record_pixel current fingers drop} {
    variable work
    variable targets
    set vrst [dict get $::pausize::pixel::targets vrst]
    set unit [dict get $targets sink_unit]
    set folder $work
    file mkdir $folder
    ::pausize::table::spiceinit $folder
    set corner [::pausize::corners::get tt]
    set sink [format "%s w=%s l=%s m=%d" [::pausize::devices::get $unit model] \
        [::pausize::devices::get $unit w] [::pausize::devices::get $unit l] $fingers]
    set geometry [::pausize::devices::geometry $unit]
    foreach key {ad as pd ps} {
        append sink [format " %s=%.4g" $key [dict get $geometry $key]]
    }
    set lines [list "* follower path of one column line at tt" \
        {*}[kit_section [dict get $corner process]] ".temp [dict get $corner temp]" \
        "Vdd vdd 0 [dict get $targets vdd]" "Vsel sel 0 [dict get $targets vdd]" "Vsn sn 0 $vrst" \
        [format "Ibias vdd ibias %.6g" $current]]
    foreach name {sf00 sel00} {
        set device [dict get $record_pixel devices $name]
        set nets [string map {sn00 sn sf00 sf sel0 sel col0 col} \
            [list [dict get $device d] [dict get $device g] [dict get $device s] vss]]
        set line "X$name [string map {vss 0} [join $nets]] [dict get $device model]"
        foreach key {w l ad as pd ps} {
            append line " $key=[dict get $device $key]"
        }
        lappend lines $line
    }
    lappend lines "Xref ibias ibias 0 0 $sink" "Xsink col ibias 0 0 $sink" \
        ".control" "set num_threads=1" \
        "op" "let top = v(col)" "set top = \"\$&top\"" \
        "alter vsn dc = [expr {$vrst - $drop}]" "op" "let bottom = v(col)" \
        "echo \"threshold \$top \$&bottom\"" ".endc" ".end"
    set deck [file join $folder threshold.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b threshold.sp 2>@1]
    } finally {
        cd $here
    }
    if {![regexp -line {^threshold\s+(\S+)\s+(\S+)\s*$} $log -> top bottom]
            || ![string is double -strict $top] || ![string is double -strict $bottom]} {
        error "the threshold run in $folder printed no levels"
    }
    set unit [dict get $::pausize::pixel::targets follower_unit]
    set high [dict get [::pausize::pixel::follower tt $unit $current $vrst] column]
    set low [dict get [::pausize::pixel::follower tt $unit $current [expr {$vrst - $drop}]] column]
    return [dict create drop [expr {$top - $bottom}] top $top table [expr {$high - $low}]]
}

# Size the column readout and predict it at every corner
proc ::pausize::column::size {} {
    variable targets
    variable root
    dict with targets {}
    set record_pixel [::pausize::pixel::choose]
    set current [choose_current $record_pixel]

    set record [comparator]
    set lowest {}
    set levels {}
    set swing [dict get $::pausize::pixel::targets swing_V]
    set vrst [dict get $::pausize::pixel::targets vrst]
    set unit [dict get $::pausize::pixel::targets follower_unit]
    foreach corner [::pausize::corners::all] {
        set top [reset_level $corner $current]
        set bottom [dict get [::pausize::pixel::follower $corner $unit $current [expr {$vrst - $swing}]] column]
        dict set lowest $corner [expr {$top - $step_V}]
        dict set levels $corner [list $bottom [expr {$top - $step_V}]]
        dict set bottoms $corner $bottom
    }
    set fingers [sink_fingers $current $levels]
    dict set record column [dict create unit $sink_unit fingers $fingers current $current \
        rows $rows_column rows_patch $rows_patch wiring_row_fF $wiring_row_fF]
    set cmp_current [expr {$comparator_current_uA * 1e-6}]

    # The threshold step: the line's drop for the threshold's share of the
    # sense node's range, from a DC run of the schematic path at tt
    set step [threshold_step $record_pixel $current $fingers [expr {$threshold_fraction * $swing}]]
    dict set record threshold [dict create fraction $threshold_fraction range_V $swing \
        step_V [format %.4f [dict get $step drop]] current $cmp_current \
        table_step_V [format %.4f [dict get $step table]]]

    foreach corner [::pausize::corners::all] {
        set top [reset_level $corner $current]
        set caps [line_cap $corner $record_pixel [dict get $lowest $corner]]
        set result [steps $corner $current [dict get $caps total] $top]
        set vgs [diode_vgs $corner $sink_unit $fingers $current]
        set vdsat [dict get [::pausize::table::at $corner $sink_unit $vgs $vgs 0] vdsat]
        set point [comparator_point $corner $cmp_current]
        dict set record corners $corner [dict create \
            line_top $top line_bottom [dict get $lowest $corner] \
            c_row_fF [expr {1e15 * [dict get $caps row]}] c_line_pF [expr {1e12 * [dict get $caps total]}] \
            t_fall_us [expr {1e6 * [dict get $result fall]}] t_rise_us [expr {1e6 * [dict get $result rise]}] \
            slew_us [expr {1e6 * [dict get $result slew]}] tau_fall_ns [expr {1e9 * [dict get $result tau_fall]}] \
            tau_rise_ns [expr {1e9 * [dict get $result tau_rise]}] sense_bottom [dict get $result sense_bottom] \
            g_bottom_uS [expr {1e6 * [dict get $result g_bottom]}] r_sel_kohm [expr {1e-3 * [dict get $result r_sel]}] \
            line_range_bottom [dict get $bottoms $corner] \
            sink_vgs $vgs sink_vdsat $vdsat sink_headroom [expr {[dict get $bottoms $corner] - $vdsat}] \
            sink_step_headroom [expr {[dict get $lowest $corner] - $vdsat}] \
            cmp_input [dict get $point input] cmp_first [dict get $point first] cmp_second [dict get $point second] \
            cmp_attenuation [dict get $point attenuation] cmp_cin_fF [expr {1e15 * [dict get $point cin]}] \
            cmp_noise_uV [expr {1e6 * [dict get $point noise]}] \
            cmp_resolution_uV [expr {1e6 * [dict get $point resolution]}]]
        if {[dict get $point attenuation] < $attenuation_floor} {
            error [format "the comparator's input keeps %.3f of the column step at %s, under %.2f" \
                [dict get $point attenuation] $corner $attenuation_floor]
        }
    }
    return $record
}

# Write the design record as a text report
proc ::pausize::column::report {record} {
    set lines [list "Column readout design record, written by pausize size from the gm/ID tables" ""]
    set column [dict get $record column]
    lappend lines [format "Bias sink: %d %s fingers a line, %.1f uA, mirrored 1:1 from the ibias diode" \
        [dict get $column fingers] [dict get $column unit] [expr {1e6 * [dict get $column current]}]]
    set threshold [dict get $record threshold]
    lappend lines [format "Gain select threshold: %.0f %% of the %.2f V high-gain range, a %.4f V step on vthr\
        (%.4f V from the tables)" [expr {100.0 * [dict get $threshold fraction]}] [dict get $threshold range_V] \
        [dict get $threshold step_V] [dict get $threshold table_step_V]]
    lappend lines [format "Comparator bias: %.1f uA into cbias, the same in its tail and second stage" \
        [expr {1e6 * [dict get $threshold current]}]]
    lappend lines "" [format "%-6s %-32s %5s %5s %3s  %-6s %-6s %-6s" device model w l m d g s]
    dict for {name device} [dict get $record devices] {
        lappend lines [format "%-6s %-32s %5.2f %5.2f %3d  %-6s %-6s %-6s" $name [dict get $device model] \
            [dict get $device w] [dict get $device l] [dict get $device fingers] [dict get $device d] \
            [dict get $device g] [dict get $device s]]
    }
    dict for {name cap} [dict get $record caps] {
        lappend lines [format "%-6s MiM %.2f x %.2f um, top %s, bottom %s" $name [dict get $cap w] \
            [dict get $cap l] [dict get $cap top] [dict get $cap bottom]]
    }
    dict for {corner data} [dict get $record corners] {
        lappend lines "" "Corner $corner"
        foreach {key label unit} {
            line_top "line at reset" V line_bottom "line after the 1 V fall" V
            c_row_fF "line capacitance a row" fF c_line_pF "line capacitance, 1,204 rows" pF
            slew_us "falling step, slewing" us tau_fall_ns "falling step, time constant" ns
            t_fall_us "falling step to 0.1 %" us tau_rise_ns "rising step, time constant" ns
            t_rise_us "rising step to 0.1 %" us sense_bottom "sense node for the low level" V
            g_bottom_uS "follower conductance, low level" uS r_sel_kohm "SEL resistance, low level" kOhm
            line_range_bottom "line at the bottom of the range" V
            sink_vgs "sink VGS" V sink_vdsat "sink VDSAT" V sink_headroom "sink headroom at the bottom of the range" V
            sink_step_headroom "sink headroom after the 1 V fall" V
            cmp_input "comparator inputs after the switches" V cmp_first "comparator first-stage gain" ""
            cmp_second "comparator second-stage gain" "" cmp_attenuation "comparator input share" ""
            cmp_cin_fF "comparator input capacitor" fF cmp_noise_uV "sampled noise at the column" uV
            cmp_resolution_uV "column step for half the supply" uV
        } {
            lappend lines [string trimright [format "  %-38s %10.4g %s" $label [dict get $data $key] $unit]]
        }
    }
    return "[join $lines \n]\n"
}

# Summarise the figures at every corner
proc ::pausize::column::summary {record} {
    set lines [list [format "%-11s %8s %8s %8s %8s %8s %8s" corner "C pF" "fall us" "rise us" \
        "head V" "cmp gain" "res uV"]]
    dict for {corner data} [dict get $record corners] {
        lappend lines [format "%-11s %8.3f %8.3f %8.3f %8.3f %8.0f %8.1f" $corner \
            [dict get $data c_line_pF] [dict get $data t_fall_us] [dict get $data t_rise_us] \
            [dict get $data sink_headroom] [expr {[dict get $data cmp_first] * [dict get $data cmp_second]}] \
            [dict get $data cmp_resolution_uV]]
    }
    return "[join $lines \n]\n"
}

# Format one device line of the comparator
proc ::pausize::column::device_line {name device} {
    set line [format "X%s %s %s %s %s %s w=%s l=%s" $name [dict get $device d] [dict get $device g] \
        [dict get $device s] [dict get $device b] [dict get $device model] [dict get $device w] \
        [dict get $device l]]
    if {[dict get $device fingers] > 1} {
        append line " m=[dict get $device fingers]"
    }
    foreach key {ad as pd ps} {
        append line " $key=[dict get $device $key]"
    }
    return $line
}

# Write the comparator's schematic netlist
proc ::pausize::column::netlist {folder record} {
    set cap_model $::pausize::mim::model
    set lines [list "* gain_select schematic, written by pausize netlist from the design record"]
    lappend lines ".subckt gain_select [join [dict get $record ports]]"
    dict for {name device} [dict get $record devices] {
        lappend lines [device_line $name $device]
    }
    dict for {name cap} [dict get $record caps] {
        lappend lines [format "X%s %s %s %s w=%s l=%s" $name [dict get $cap top] [dict get $cap bottom] \
            $cap_model [dict get $cap w] [dict get $cap l]]
    }
    lappend lines ".ends gain_select"
    set path [file join $folder gain_select.spice]
    file mkdir $folder
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [list $path]
}
