# Pixel group and patch sizing

namespace eval ::pausize::pixel {
    namespace path [linsert [namespace path] end ::pausize::size]
    variable targets [dict create \
        vdd 3.3 \
        vrst 1.5 \
        swing_V 1.0 \
        pitch_um 18.5 \
        pd_side_um 5.0 \
        c0_fF 15.0 \
        c1_fF 350.0 \
        c1_width_um 17.0 \
        switch_w_um 0.84 \
        switch_l_um 0.5 \
        sel_w_um 1.0 \
        follower_unit nv06 \
        rows_column 1204 \
        column_pixel_fF 2.0 \
        slew_share 0.5 \
        settle_limit_us 2.0 \
        sink_unit n2 \
        sink_vds_margin_V 0.15 \
        wiring_sn_fF 5.0 \
        wiring_on_fF 20.0 \
    ]

    # The wiring allowances are the extracted wiring of the first layout
    # rounded: 5.4 fF on a sense node and 20.2 fF on an overflow node, most
    # of it from C1's top plate to the ground plane around its edge.

    # Junction of n+ diffusion to the p-well, as the kit's diode_pw2nd_05v5
    # models it at its nominal corner (F/m2, F/m, V)
    variable junction [dict create cj 1.35e-3 mj 0.44 pb 0.729 cjsw 3.6e-11 mjsw 0.0009 php 0.2]

    variable quad_ports {vdd vss vrst rst sel0 sel1 lo0 lo1 bin0 bin1 col0 col1}
    variable cells {pixel_quad pixel_patch pixel_strip}
    variable groups 4
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable limits [file join $root signoff pixel.limits.toml]
}

# Ports of the patch: supplies and biases, the gain select's threshold and
# switch lines, row lines from the bottom row up, columns and the gain select
# outputs
proc ::pausize::pixel::patch_ports {{pairs ""}} {
    variable groups
    if {$pairs eq ""} {
        set pairs $groups
    }
    set ports {vdd vss vrst ibias cbias vthr azb}
    for {set group 0} {$group < $groups} {incr group} {
        lappend ports rst$group
    }
    foreach name {sel lo bin} {
        for {set row 0} {$row < 2 * $groups} {incr row} {
            lappend ports $name$row
        }
    }
    foreach name {col lg} {
        for {set column 0} {$column < 2 * $pairs} {incr column} {
            lappend ports $name$column
        }
    }
    return $ports
}

# Capacitance of a reverse-biased n+ junction in F, area in um2 and perimeter in um
proc ::pausize::pixel::junction_cap {area perimeter reverse} {
    variable junction
    dict with junction {
        set bottom [expr {$cj * $area * 1e-12 * pow(1.0 + $reverse / $pb, -$mj)}]
        set side [expr {$cjsw * $perimeter * 1e-6 * pow(1.0 + $reverse / $php, -$mjsw)}]
        return [expr {$bottom + $side}]
    }
}

# MiM capacitance in F at a corner, from its drawn width and length in um
proc ::pausize::pixel::mim_cap {w l corner} {
    set density $::pausize::mim::density
    set grow $::pausize::mim::grow
    return [expr {1e-15 * $density * ($w + $grow) * ($l + $grow) * [cap_factor $corner]}]
}

# Round a length up to the 0.05 um grid of the drawn sizes
proc ::pausize::pixel::grid {value} {
    return [expr {round(ceil($value / 0.05 - 1e-9) * 5) / 100.0}]
}

# Add one transistor of the group, with the diffusion areas it is drawn with
#
# A contacted end is 0.45 um long. An end shared with the next gate of the
# strip gives each device half of its diffusion.
proc ::pausize::pixel::transistor {recordVar name model w l d g s role drain_end source_end} {
    upvar 1 $recordVar record
    set ends [dict create end {0.45 1} shared {0.45 0.5}]
    set device [dict create unit $model fingers 1 model $model w $w l $l d $d g $g s $s b vss role $role]
    foreach {area perimeter end} [list ad pd $drain_end as ps $source_end] {
        lassign [dict get $ends $end] length share
        dict set device $area [format %.4g [expr {$length * $w * $share}]]
        if {$end eq "end"} {
            dict set device $perimeter [format %.4g [expr {2.0 * ($length + $w)}]]
        } else {
            dict set device $perimeter [format %.4g [expr {$length + $w}]]
        }
    }
    dict set record devices $name $device
}

# Choose every size of the group and the column's bias sink
proc ::pausize::pixel::choose {} {
    variable targets
    variable quad_ports
    set density $::pausize::mim::density
    set grow $::pausize::mim::grow
    dict with targets {}

    # C0 a square and C1 as wide as the pixel allows, both to their targets
    set c0_side [grid [expr {sqrt($c0_fF / $density) - $grow}]]
    set c1_h [grid [expr {$c1_fF / ($density * ($c1_width_um + $grow)) - $grow}]]
    set sizes [dict create pd_side $pd_side_um c0_side $c0_side c1_w $c1_width_um c1_h $c1_h \
        sf_w [::pausize::devices::get $follower_unit w] sf_l [::pausize::devices::get $follower_unit l] \
        switch_w $switch_w_um switch_l $switch_l_um sel_w $sel_w_um]

    set record [dict create ports $quad_ports sizes $sizes devices {} caps {} diodes {}]
    set follower_model [::pausize::devices::get $follower_unit model]
    set switch_model sky130_fd_pr__nfet_g5v0d10v5
    foreach row {0 1} {
        foreach column {0 1} {
            set pixel $row$column
            set sn sn$pixel
            set on on$pixel
            transistor record lo$pixel $switch_model $switch_w_um $switch_l_um \
                $on lo$row $sn switch shared end
            transistor record bin$pixel $switch_model $switch_w_um $switch_l_um \
                fj bin$row $on switch end shared
            transistor record sf$pixel $follower_model [dict get $sizes sf_w] [dict get $sizes sf_l] \
                vdd $sn sf$pixel follower end shared
            transistor record sel$pixel $switch_model $sel_w_um $switch_l_um \
                sf$pixel sel$row col$column switch shared end
            dict set record caps c0$pixel [dict create top $sn bottom vss w $c0_side l $c0_side]
            dict set record caps c1$pixel [dict create top $on bottom vss w $c1_width_um l $c1_h]
            dict set record diodes pd$pixel [dict create anode vss cathode $sn \
                area [expr {$pd_side_um ** 2}] perimeter [expr {4.0 * $pd_side_um}]]
        }
    }
    transistor record rst $switch_model $switch_w_um $switch_l_um vrst rst fj switch end end
    return $record
}

# Operating point of the follower at one sense node level
#
# The column line sits one VGS below the sense node, with the bias current
# in the follower and the line as its body bias. SEL's drop is left out.
# The native device can carry the bias current below VGS = 0, where the
# tables end; the line is then taken at the sense node's level, which errs
# low, and the result says so.
proc ::pausize::pixel::follower {corner unit current level} {
    set vdd [dict get $::pausize::pixel::targets vdd]
    set column [expr {$level - 0.1}]
    for {set step 0} {$step < 40} {incr step} {
        set bound 0
        set vds [expr {$vdd - $column}]
        set lowest [dict get [::pausize::table::at $corner $unit 0.0 $vds $column] id]
        if {$current <= $lowest} {
            set vgs 0.0
            set bound 1
        } else {
            set vgs [::pausize::table::vgs_for_id $corner $unit $current $vds $column]
        }
        set next [expr {$level - $vgs}]
        if {abs($next - $column) < 1e-6} {
            set column $next
            break
        }
        set column $next
    }
    if {$step >= 40} {
        error "the follower's level at $corner did not settle"
    }
    set point [::pausize::table::at $corner $unit $vgs [expr {$vdd - $column}] $column]
    set gain [expr {[dict get $point gm] / ([dict get $point gm] + [dict get $point gmb] + [dict get $point gds])}]
    return [dict create column $column vgs $vgs gain $gain cgg [dict get $point cgg] bound $bound]
}

# The column's bias sink, as the column readout's sizing chose it
#
# `pausize size column` sizes the sink from the falling step of a line with
# the full column load; the group's predictions and benches take its current
# and the line's capacitance at the typical corner.
proc ::pausize::pixel::column {} {
    variable root
    set path [file join $root build column record.dict]
    if {![file exists $path]} {
        error "no column design record at '$path' (run 'pausize size column' first)"
    }
    set record [::pausize::record::read $path]
    set sink [dict get $record column]
    if {![dict exists $record corners tt c_line_pF]} {
        error "column design record '$path' has no line capacitance at tt"
    }
    return [dict create unit [dict get $sink unit] fingers [dict get $sink fingers] \
        current [dict get $sink current] c_column [expr {1e-12 * [dict get $record corners tt c_line_pF]}] \
        comparator_unit [dict get $record devices m5 unit] \
        comparator_current [dict get $record threshold current]]
}

# Predict the group at one corner
proc ::pausize::pixel::predict {record corner} {
    variable targets
    dict with targets {}
    set sizes [dict get $record sizes]
    set current [dict get $record column current]
    set q 1.602176634e-19

    # Follower at the reset level and at the bottom of the range
    set top [follower $corner $follower_unit $current $vrst]
    set bottom [follower $corner $follower_unit $current [expr {$vrst - $swing_V}]]
    set gain [dict get $top gain]

    # Sense node: C0, the photodiode, the follower gate less its bootstrap
    # and LO's source junction
    set c0 [mim_cap [dict get $sizes c0_side] [dict get $sizes c0_side] $corner]
    set pd_side [dict get $sizes pd_side]
    set c_pd [junction_cap [expr {$pd_side ** 2}] [expr {4.0 * $pd_side}] $vrst]
    set c_sf [expr {[dict get $top cgg] * (1.0 - 2.0 * $gain / 3.0)}]
    set lo [dict get $record devices lo00]
    set c_lo [junction_cap [dict get $lo as] [dict get $lo ps] $vrst]
    set csn [expr {$c0 + $c_pd + $c_sf + $c_lo + $wiring_sn_fF * 1e-15}]

    # Overflow node: C1 and the shared diffusion of LO and BIN
    set c1 [mim_cap [dict get $sizes c1_w] [dict get $sizes c1_h] $corner]
    set c_shared [junction_cap [expr {2.0 * [dict get $lo ad]}] [expr {2.0 * [dict get $lo pd]}] $vrst]
    set con [expr {$c1 + $c_shared + $wiring_on_fF * 1e-15}]

    # Conversion gains at the column, full wells over the swing
    set binned [expr {4.0 * ($csn + $con)}]
    set prediction [dict create \
        column_reset [dict get $top column] column_bottom [dict get $bottom column] \
        column_reset_bound [dict get $top bound] column_bottom_bound [dict get $bottom bound] \
        follower_gain $gain follower_gain_bottom [dict get $bottom gain] \
        c0_fF [expr {1e15 * $c0}] c_pd_fF [expr {1e15 * $c_pd}] c_sf_fF [expr {1e15 * $c_sf}] \
        csn_fF [expr {1e15 * $csn}] c1_fF [expr {1e15 * $c1}] con_fF [expr {1e15 * $con}] \
        ratio [expr {($csn + $con) / $csn}] \
        cg_hg_uv [expr {1e6 * $gain * $q / $csn}] cg_lg_uv [expr {1e6 * $gain * $q / ($csn + $con)}] \
        well_hg_ke [expr {1e-3 * $csn * $swing_V / $q}] \
        well_lg_ke [expr {1e-3 * ($csn + $con) * $swing_V / $q}] \
        well_binned_ke [expr {1e-3 * $binned * $swing_V / $q}]]

    # Bias sink: its gate from the reference diode, its drain at the bottom
    set sink [dict get $record column]
    set vgs_sink [diode_vgs $corner [dict get $sink unit] [dict get $sink fingers] $current]
    set point [::pausize::table::at $corner [dict get $sink unit] $vgs_sink $vgs_sink 0]
    dict set prediction sink_vgs $vgs_sink
    dict set prediction sink_vdsat [dict get $point vdsat]
    dict set prediction sink_headroom [expr {[dict get $bottom column] - [dict get $point vdsat]}]
    return $prediction
}

# Size the group and the patch and predict them at every corner
proc ::pausize::pixel::size {} {
    variable targets
    set record [choose]
    dict set record column [column]
    dict set record groups $::pausize::pixel::groups
    dict set record patch_ports [patch_ports]
    dict set record strip_ports [patch_ports 1]
    set pitch [dict get $targets pitch_um]
    set side [dict get $record sizes pd_side]
    dict set record photodiode_share [expr {$side * $side / ($pitch * $pitch)}]
    foreach corner [::pausize::corners::all] {
        set prediction [predict $record $corner]
        if {[dict get $prediction sink_headroom] < [dict get $targets sink_vds_margin_V]} {
            error [format "the bias sink has %.3f V of headroom at the bottom of the range at %s" \
                [dict get $prediction sink_headroom] $corner]
        }
        dict set record corners $corner $prediction
    }
    return $record
}

# Write the design record as a text report
proc ::pausize::pixel::report {record} {
    set lines [list "Pixel group design record, written by pausize size from the gm/ID tables" ""]
    lappend lines [format "%-7s %-32s %5s %5s  %-6s %-6s %-6s" device model w l d g s]
    dict for {name device} [dict get $record devices] {
        lappend lines [format "%-7s %-32s %5.2f %5.2f  %-6s %-6s %-6s" $name [dict get $device model] \
            [dict get $device w] [dict get $device l] [dict get $device d] [dict get $device g] \
            [dict get $device s]]
    }
    dict for {name cap} [dict get $record caps] {
        lappend lines [format "%-7s MiM %.2f x %.2f um, top %s" $name [dict get $cap w] [dict get $cap l] \
            [dict get $cap top]]
    }
    dict for {name diode} [dict get $record diodes] {
        lappend lines [format "%-7s photodiode %.1f um2, cathode %s" $name [dict get $diode area] \
            [dict get $diode cathode]]
    }
    set column [dict get $record column]
    lappend lines "" [format "Photodiode area over the pixel %.2f %%, before the shading of its contact" \
        [expr {100.0 * [dict get $record photodiode_share]}]]
    lappend lines [format "Column bias sink, from the column readout's record: %d %s fingers, %.1f uA;\
        line capacitance %.2f pF at tt" \
        [dict get $column fingers] [dict get $column unit] [expr {1e6 * [dict get $column current]}] \
        [expr {1e12 * [dict get $column c_column]}]]
    lappend lines "Column levels marked (bound) are the sense node's own level, because the follower\
        carries the bias current below VGS = 0 there."
    dict for {corner data} [dict get $record corners] {
        lappend lines "" "Corner $corner"
        foreach {key label unit} {
            column_reset "column at reset" V column_bottom "column at the bottom of the range" V
            follower_gain "follower gain at reset" "" c0_fF C0 fF c_pd_fF "photodiode" fF
            c_sf_fF "follower gate, bootstrapped" fF csn_fF "sense node" fF c1_fF C1 fF
            con_fF "overflow node" fF ratio "HG/LG ratio" "" cg_hg_uv "HG conversion gain" uV/e
            cg_lg_uv "LG conversion gain" uV/e well_hg_ke "HG full well" ke well_lg_ke "LG full well" ke
            well_binned_ke "binned full well" ke sink_vgs "sink VGS" V sink_vdsat "sink VDSAT" V
            sink_headroom "sink headroom at the bottom" V
        } {
            set line [format "  %-34s %10.4g %s" $label [dict get $data $key] $unit]
            if {[dict exists $data ${key}_bound] && [dict get $data ${key}_bound]} {
                append line " (bound)"
            }
            lappend lines [string trimright $line]
        }
    }
    return "[join $lines \n]\n"
}

# Summarise the figures at every corner
proc ::pausize::pixel::summary {record} {
    set lines [list [format "%-11s %8s %8s %8s %8s %8s %8s %8s" corner "Csn fF" "Con fF" ratio \
        "HG uV/e" "LG uV/e" "col V" "gain"]]
    dict for {corner data} [dict get $record corners] {
        lappend lines [format "%-11s %8.2f %8.1f %8.3f %8.3f %8.4f %8.3f %8.4f" $corner \
            [dict get $data csn_fF] [dict get $data con_fF] [dict get $data ratio] \
            [dict get $data cg_hg_uv] [dict get $data cg_lg_uv] [dict get $data column_reset] \
            [dict get $data follower_gain]]
    }
    return "[join $lines \n]\n"
}

# Format one transistor line of the group
proc ::pausize::pixel::transistor_line {name device} {
    set line [format "X%s %s %s %s %s %s w=%s l=%s" $name [dict get $device d] [dict get $device g] \
        [dict get $device s] [dict get $device b] [dict get $device model] [dict get $device w] \
        [dict get $device l]]
    foreach key {ad as pd ps} {
        append line " $key=[dict get $device $key]"
    }
    return $line
}

# Write the schematic netlists of the group and the patch
proc ::pausize::pixel::netlist {folder record} {
    variable groups
    set cap_model $::pausize::mim::model
    set lines [list "* pixel_quad schematic, written by pausize netlist from the design record"]
    lappend lines ".subckt pixel_quad [join [dict get $record ports]]"
    dict for {name device} [dict get $record devices] {
        lappend lines [transistor_line $name $device]
    }
    dict for {name cap} [dict get $record caps] {
        lappend lines [format "X%s %s %s %s w=%s l=%s" $name [dict get $cap top] [dict get $cap bottom] \
            $cap_model [dict get $cap w] [dict get $cap l]]
    }
    dict for {name diode} [dict get $record diodes] {
        lappend lines [format "X%s %s %s sky130_fd_pr__diode_pw2nd_05v5 area=%s perim=%s" $name \
            [dict get $diode anode] [dict get $diode cathode] [dict get $diode area] \
            [dict get $diode perimeter]]
    }
    lappend lines ".ends pixel_quad"
    set quad [file join $folder pixel_quad.spice]
    set channel [open $quad w]
    puts $channel [join $lines \n]
    close $channel

    # Patch and strip: groups in rows from the bottom, a sink and a gain
    # select comparator at the foot of each line, and the reference diodes of
    # both bias lines
    set column [dict get $record column]
    set unit [dict get $column unit]
    set geometry [::pausize::devices::geometry $unit]
    set size [format "w=%s l=%s m=%d" [::pausize::devices::get $unit w] [::pausize::devices::get $unit l] \
        [dict get $column fingers]]
    foreach key {ad as pd ps} {
        append size [format " %s=%.4g" $key [dict get $geometry $key]]
    }
    set model [::pausize::devices::get $unit model]
    set bias_unit [dict get $column comparator_unit]
    set bias_geometry [::pausize::devices::geometry $bias_unit]
    set bias_size [format "w=%s l=%s" [::pausize::devices::get $bias_unit w] [::pausize::devices::get $bias_unit l]]
    foreach key {ad as pd ps} {
        append bias_size [format " %s=%.4g" $key [dict get $bias_geometry $key]]
    }
    set paths [list $quad]
    foreach {name pairs ports} [list pixel_patch $groups [dict get $record patch_ports] \
            pixel_strip 1 [dict get $record strip_ports]] {
        set lines [list "* $name schematic, written by pausize netlist from the design record"]
        lappend lines ".subckt $name [join $ports]"
        for {set group 0} {$group < $groups} {incr group} {
            for {set pair 0} {$pair < $pairs} {incr pair} {
                set low [expr {2 * $group}]
                set high [expr {$low + 1}]
                set left [expr {2 * $pair}]
                set right [expr {$left + 1}]
                lappend lines "Xg${group}_$pair vdd vss vrst rst$group sel$low sel$high lo$low lo$high\
                    bin$low bin$high col$left col$right pixel_quad"
            }
        }
        for {set line 0} {$line < 2 * $pairs} {incr line} {
            lappend lines "Xsink$line col$line ibias vss vss $model $size"
            lappend lines "Xgs$line col$line vthr azb cbias lg$line vdd vss gain_select"
        }
        lappend lines "Xref ibias ibias vss vss $model $size"
        lappend lines "Xcref cbias cbias vss vss [::pausize::devices::get $bias_unit model] $bias_size"
        lappend lines ".ends $name"
        set path [file join $folder $name.spice]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        lappend paths $path
    }
    return $paths

}
