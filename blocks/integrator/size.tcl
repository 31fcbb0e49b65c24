# Integrator sizing

namespace eval ::pausize::integrator {
    namespace path [linsert [namespace path] end ::pausize::size]
    variable targets [dict create \
        vdd 3.3 \
        vcm 1.3 \
        vout_low 1.3 \
        vout_mid 1.8 \
        vout_high 2.3 \
        ibias 2e-6 \
        itail 40e-6 \
        iboost 40e-6 \
        gmid_input 15.0 \
        gmid_tail 12.0 \
        gmid_ncascode 15.0 \
        gmid_pcascode 12.0 \
        gmid_mirror 11.0 \
        tau_max 1e-9 \
        switch_node_pF 0.2 \
        cap_density_fF 2.0 \
        cap_grow_um 0.15 \
        cs_pF 1.0 \
        cap_units_half 6 \
        cload_pF 0.25 \
        cwiring_pF 0.1 \
    ]

    # Transmission gates as nets, gate signals, switched capacitor and signal
    # range in volts
    variable gates [dict create \
        s1  {ct vcm phi1 phi1_n cs {1.3 1.3}} \
        s3  {ct vsum phi2 phi2_n cs {1.3 1.3}} \
        s2a {cba vin phi1d phi1d_n csa {0.3 3.0}} \
        s2b {cbb vin phi1d phi1d_n csb {0.3 3.0}} \
        s4a {cba vrefp selpa selpa_n csa {0.3 3.0}} \
        s5a {cba vrefn selna selna_n csa {0.3 3.0}} \
        s4b {cbb vrefp selpb selpb_n csb {0.3 3.0}} \
        s5b {cbb vrefn selnb selnb_n csb {0.3 3.0}} \
    ]
    variable ports {vdd vss vin vrefp vrefn vcm ibias phi1 phi1_n phi1d phi1d_n
        phi2 phi2_n phi2d phi2d_n phi2b daca dacb rst pd vout}
    variable limits [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
        signoff integrator.limits.toml]
}

proc ::pausize::integrator::choose {} {
    variable targets
    variable gates
    set record [dict create devices [dict create]]
    set itail [dict get $targets itail]
    set half [expr {$itail / 2.0}]

    # Tail and reference mirror
    set tail_unit [expr {$itail / [density n2 [dict get $targets gmid_tail] 0.3 0]}]
    set ratio [expr {int(round($itail / [dict get $targets ibias]))}]
    set reference [expr {max(1, int(ceil($tail_unit / $ratio)))}]
    set tail [expr {$reference * $ratio}]
    set boost [expr {int(round($tail * [dict get $targets iboost] / $itail))}]

    # Input pair and cascodes
    set input [fingers n1 $half [dict get $targets gmid_input] 0.6 0.3]
    set ncascode [fingers n1 $half [dict get $targets gmid_ncascode] 0.4 0.9]
    set pcascode [fingers p1 $half [dict get $targets gmid_pcascode] 0.5 0.4]
    set mirror [fingers p2 $half [dict get $targets gmid_mirror] 0.4 0]

    device record m1 n1 $input n1 vcm tail bias
    device record m2 n1 $input n2 vsum tail bias
    device record m3 n1 $ncascode x vbnc n1 bias
    device record m4 n1 $ncascode vout vbnc n2 bias
    device record m5 p1 $pcascode x vbpc p1 bias
    device record m6 p1 $pcascode vout vbpc p2 bias
    device record m7 p2 $mirror p1 x vdd bias
    device record m8 p2 $mirror p2 x vdd bias
    device record mtail n2 $tail tail vbn vss bias
    device record mboost n2 $boost boost vbn vss boost

    # Boost switch sized for a small drop at the boost current
    set boost_switch [expr {max(2, int(ceil([dict get $targets iboost] / 10e-6)))}]
    device record mbsw n05 $boost_switch tail phi2b boost switch

    # Bias branches
    device record mref n2 $reference vbn vbn vss bias
    device record mpdsw n05 1 ibias pd_n vbn switch
    device record mnb n2 $reference vbpc vbn vss bias
    device record mpb p8 1 vbpc vbpc vdd bias
    device record mpc p8 1 vbnc vbpc vdd bias
    device record mnc1 n2 1 vbnc vbnc nmid bias
    device record mnc2 n2 1 nmid nmid vss bias

    # Power-down clamps and inverters
    device record mclvbn n05 1 vbn pd vss clamp
    device record mclvbnc n05 1 vbnc pd vss clamp
    device record mclvbpc p05 1 vbpc pd_n vdd clamp
    device record mclx p05 1 x pd_n vdd clamp
    device record mpdinvn n05 1 pd_n pd vss logic
    device record mpdinvp p05 1 pd_n pd vdd logic

    # DAC selects, gated by phi2d so that no code joins vrefp to vrefn
    #
    # Each switch's NMOS gate comes from a NOR of the complements and its PMOS
    # gate from a NAND of the true signals, so both edges pass one gate.
    foreach half {a b} {
        inverter record inv$half dac${half}_n dac$half
        logic_gate record nandp$half nand selp${half}_n phi2d dac$half
        logic_gate record norp$half nor selp$half phi2d_n dac${half}_n
        logic_gate record nandn$half nand seln${half}_n phi2d dac${half}_n
        logic_gate record norn$half nor seln$half phi2d_n dac$half
    }

    # Capacitors from unit MiM squares, two equal halves of Cs and Ci
    #
    # The MiM model grows each side by 0.15 um, so the drawn side is that much
    # shorter than the square of the wanted capacitance.
    set units [dict get $targets cap_units_half]
    set density [dict get $targets cap_density_fF]
    set grow [dict get $targets cap_grow_um]
    set unit_fF [expr {1000.0 * [dict get $targets cs_pF] / (2 * $units)}]
    set side [expr {round(100.0 * (sqrt($unit_fF / $density) - $grow)) / 100.0}]
    set unit_fF [expr {($side + $grow) * ($side + $grow) * $density}]
    dict set record caps csa [dict create top ct bottom cba units $units]
    dict set record caps csb [dict create top ct bottom cbb units $units]
    dict set record caps ci [dict create top vsum bottom vout units [expr {2 * $units}]]
    dict set record cap_unit [dict create side $side fF $unit_fF]
    set farads [dict create \
        cs [expr {2 * $units * $unit_fF * 1e-15}] \
        csa [expr {$units * $unit_fF * 1e-15}] \
        csb [expr {$units * $unit_fF * 1e-15}]]

    # Transmission gates, each to its time constant with the capacitance it
    # switches at each corner
    #
    # The first layout with split halves extracted 135 fF of wiring on ct and
    # 128 fF and 136 fF on cba and cbb, and the switches' junctions add more,
    # so every plate carries a fixed allowance on top of its MiM capacitance.
    set corners [::pausize::corners::names]
    set node [expr {1e-12 * [dict get $targets switch_node_pF]}]
    dict for {gate spec} $gates {
        lassign $spec a b on off cap range
        set capacitance [dict get $farads $cap]
        lassign [transmission_gate $corners $range $capacitance [dict get $targets tau_max] $node] \
            nf pf tau resistance corner level
        device record ${gate}n n05 $nf $a $on $b switch
        device record ${gate}p p05 $pf $a $off $b switch
        dict set record gates $gate [dict create nets [list $a $b $on $off] cap $cap \
            ron $resistance tau $tau corner $corner level $level]
    }

    # Reset switch, NMOS only because both ends sit near vcm
    device record mrst n05 2 vout rst vsum switch
    return $record
}

# Solve the quiescent bias network at one corner
proc ::pausize::integrator::solve_bias {record corner} {
    variable targets
    set vdd [dict get $targets vdd]
    set devices [dict get $record devices]
    foreach name {mref mnb mpb mpc mnc1 mnc2} {
        set f($name) [dict get $devices $name fingers]
    }

    # Reference diode
    set ibias [dict get $targets ibias]
    set vbn [diode_vgs $corner n2 $f(mref) $ibias]

    # PMOS cascode bias from the weak diode
    set vbpc 1.8
    for {set i 0} {$i < 40} {incr i} {
        set id_pb [expr {$f(mnb) * [dict get [::pausize::table::at $corner n2 $vbn $vbpc 0] id]}]
        set vbpc_next [expr {$vdd - [diode_vgs $corner p8 $f(mpb) $id_pb]}]
        if {abs($vbpc_next - $vbpc) < 1e-6} break
        set vbpc $vbpc_next
    }

    # NMOS cascode bias from the diode stack
    set vbnc 2.0
    for {set i 0} {$i < 40} {incr i} {
        set point [::pausize::table::at $corner p8 [expr {$vdd - $vbpc}] [expr {$vdd - $vbnc}] 0]
        set id_nc [expr {$f(mpc) * [dict get $point id]}]
        set nmid [diode_vgs $corner n2 $f(mnc2) $id_nc]
        set vbnc_next [expr {$nmid + [diode_vgs $corner n2 $f(mnc1) $id_nc $nmid]}]
        if {abs($vbnc_next - $vbnc) < 1e-6} break
        set vbnc $vbnc_next
    }
    return [dict create vbn $vbn vbpc $vbpc vbnc $vbnc nmid $nmid \
        id_ref $ibias id_pb $id_pb id_nc $id_nc]
}

# Solve the OTA at one corner with the output at vout
proc ::pausize::integrator::solve_ota {record corner bias vout} {
    variable targets
    set vdd [dict get $targets vdd]
    set vcm [dict get $targets vcm]
    set devices [dict get $record devices]
    foreach name {m1 m3 m5 m7 mtail} {
        set f($name) [dict get $devices $name fingers]
    }
    set vbn [dict get $bias vbn]
    set vbnc [dict get $bias vbnc]
    set vbpc [dict get $bias vbpc]

    # Iterate the node voltages from a first guess
    set tail 0.3
    set n 0.9
    set x 2.0
    set p 2.9
    set vn_out 0.9
    set p_out 2.9
    for {set i 0} {$i < 60} {incr i} {
        set itail [expr {$f(mtail) * [dict get [::pausize::table::at $corner n2 $vbn $tail 0] id]}]
        set id [expr {$itail / 2.0}]
        set tail_next [expr {$vcm - [vgs $corner n1 $f(m1) $id [expr {$n - $tail}] $tail]}]
        set n [expr {$vbnc - [vgs $corner n1 $f(m3) $id [expr {max(0.0, $x - $n)}] $n]}]
        set vn_out [expr {$vbnc - [vgs $corner n1 $f(m3) $id [expr {max(0.0, $vout - $vn_out)}] $vn_out]}]
        set p [expr {$vbpc + [vgs $corner p1 $f(m5) $id [expr {max(0.0, $p - $x)}] [expr {$vdd - $p}]]}]
        set x [expr {$vdd - [vgs $corner p2 $f(m7) $id [expr {$vdd - $p}] 0]}]
        set p_out [expr {$vbpc + [vgs $corner p1 $f(m5) $id [expr {max(0.0, $p_out - $vout)}] [expr {$vdd - $p_out}]]}]
        if {abs($tail_next - $tail) < 1e-7} break
        set tail [expr {0.5 * ($tail + $tail_next)}]
    }
    return [dict create tail $tail n1 $n n2 $vn_out x $x p1 $p p2 $p_out \
        itail $itail vout $vout]
}

# Terminal voltages of every biased device at one corner, as magnitudes
proc ::pausize::integrator::terminals {record bias ota} {
    variable targets
    set vdd [dict get $targets vdd]
    set vcm [dict get $targets vcm]
    set nodes [dict merge $bias $ota]
    dict set nodes vdd $vdd
    dict set nodes vss 0.0
    dict set nodes vcm $vcm
    dict set nodes vsum $vcm
    dict set nodes boost 0.0

    set result [dict create]
    dict for {name device} [dict get $record devices] {
        if {[dict get $device role] ni {bias}} continue
        foreach terminal {d g s b} {
            set v($terminal) [dict get $nodes [dict get $device $terminal]]
        }
        if {[::pausize::devices::get [dict get $device unit] type] eq "n"} {
            set vgs [expr {$v(g) - $v(s)}]
            set vds [expr {$v(d) - $v(s)}]
            set vsb [expr {$v(s) - $v(b)}]
        } else {
            set vgs [expr {$v(s) - $v(g)}]
            set vds [expr {$v(s) - $v(d)}]
            set vsb [expr {$v(b) - $v(s)}]
        }
        dict set result $name [list $vgs $vds $vsb]
    }
    return $result
}

# Predict every biased device at one corner from its own terminal voltages
proc ::pausize::integrator::predict {record corner} {
    variable targets
    set bias [solve_bias $record $corner]
    set ota [solve_ota $record $corner $bias [dict get $targets vout_mid]]
    set predictions [dict create]
    dict for {name voltages} [terminals $record $bias $ota] {
        lassign $voltages vgs vds vsb
        set unit [dict get $record devices $name unit]
        set fingers [dict get $record devices $name fingers]
        set point [::pausize::table::at $corner $unit $vgs $vds $vsb]
        set entry [dict create vgs $vgs vds $vds vsb $vsb]
        foreach quantity {id gm gds gmb cgg} {
            dict set entry $quantity [expr {$fingers * [dict get $point $quantity]}]
        }
        dict set entry vdsat [dict get $point vdsat]
        dict set predictions $name $entry
    }
    return [dict create nodes [dict merge $bias $ota] devices $predictions]
}

# Figures of the OTA at one corner
proc ::pausize::integrator::figures {record corner prediction} {
    variable targets
    set devices [dict get $prediction devices]
    set gm1 [dict get $devices m2 gm]
    set gds_n [expr {[dict get $devices m2 gds] * [dict get $devices m4 gds] \
        / ([dict get $devices m4 gm] + [dict get $devices m4 gmb])}]
    set gds_p [expr {[dict get $devices m8 gds] * [dict get $devices m6 gds] \
        / [dict get $devices m6 gm]}]
    set gain [expr {$gm1 / ($gds_n + $gds_p)}]

    # Phase 2 load: next stage, Ci in series with Cs and the input, wiring
    set unit [expr {1e-15 * [dict get $record cap_unit fF]}]
    set cs [expr {([dict get $record caps csa units] + [dict get $record caps csb units]) * $unit}]
    set ci [expr {[dict get $record caps ci units] * $unit}]
    set input [dict get $devices m2 cgg]
    set series [expr {$ci * ($cs + $input) / ($ci + $cs + $input)}]
    set cload [expr {1e-12 * ([dict get $targets cload_pF] + [dict get $targets cwiring_pF]) + $series}]
    set ugf [expr {$gm1 / (2 * acos(-1) * $cload)}]
    set current [expr {[dict get $prediction nodes itail] + [dict get $prediction nodes id_ref] \
        + [dict get $prediction nodes id_pb] + [dict get $prediction nodes id_nc]}]
    return [dict create gain_db [expr {20 * log10($gain)}] ugf_hz $ugf \
        gm1_us [expr {1e6 * $gm1}] i_static_ua [expr {1e6 * $current}] \
        cload_pf [expr {1e12 * $cload}]]
}

# Size the integrator and predict it at every corner
proc ::pausize::integrator::size {} {
    set record [choose]
    dict set record ports $::pausize::integrator::ports
    foreach corner [::pausize::corners::names] {
        set prediction [predict $record $corner]
        dict set record corners $corner $prediction
        dict set record corners $corner figures [figures $record $corner $prediction]
    }
    dict set record left_out [lsort [dict keys [dict filter [dict get $record devices] \
        script {name device} {expr {[dict get $device role] ne "bias"}}]]]
    return $record
}

# Write the design record as a text report
proc ::pausize::integrator::report {record} {
    set lines [list "Integrator design record, written by pausize size from the gm/ID tables" ""]
    lappend lines [format "%-9s %-4s %7s  %-8s %-7s %-7s %-7s" device unit fingers role d g s]
    dict for {name device} [dict get $record devices] {
        lappend lines [format "%-9s %-4s %7d  %-8s %-7s %-7s %-7s" $name \
            [dict get $device unit] [dict get $device fingers] [dict get $device role] \
            [dict get $device d] [dict get $device g] [dict get $device s]]
    }
    dict for {name cap} [dict get $record caps] {
        lappend lines [format "%-9s mim  %7d  units of %.2f um square (%.1f fF), top %s, bottom %s" $name \
            [dict get $cap units] [dict get $record cap_unit side] [dict get $record cap_unit fF] \
            [dict get $cap top] [dict get $cap bottom]]
    }
    lappend lines "" "Switches: worst time constant with the switched capacitance at its corner"
    dict for {gate data} [dict get $record gates] {
        lassign [dict get $data nets] a b
        lappend lines [format "  %-4s %-5s to %-6s %-4s %7.0f Ohm %6.3f ns at %s, %.2f V" $gate $a $b \
            [dict get $data cap] [dict get $data ron] [expr {1e9 * [dict get $data tau]}] \
            [dict get $data corner] [dict get $data level]]
    }
    lappend lines "" "Left out of the predictions (no bias current): [join [dict get $record left_out] {, }]"
    dict for {corner data} [dict get $record corners] {
        lappend lines "" "Corner $corner" \
            [format "  %-9s %9s %9s %9s %7s %7s %7s %7s" device "id uA" "gm uS" "gds nS" vgs vds vsb vdsat]
        dict for {name entry} [dict get $data devices] {
            lappend lines [format "  %-9s %9.3f %9.2f %9.2f %7.3f %7.3f %7.3f %7.3f" $name \
                [expr {1e6 * [dict get $entry id]}] [expr {1e6 * [dict get $entry gm]}] \
                [expr {1e9 * [dict get $entry gds]}] [dict get $entry vgs] [dict get $entry vds] \
                [dict get $entry vsb] [dict get $entry vdsat]]
        }
        set nodes {}
        dict for {node value} [dict get $data nodes] {
            if {[string match id_* $node] || $node eq "itail"} continue
            lappend nodes [format "%s %.3f" $node $value]
        }
        lappend lines "  nodes (V): [join $nodes {, }]"
    }
    return "[join $lines \n]\n"
}

# Summarise the figures at every corner
proc ::pausize::integrator::summary {record} {
    set lines [list [format "%-9s %9s %9s %9s %9s %9s" corner "gain dB" "gm1 uS" "load pF" "ugf MHz" "I uA"]]
    dict for {corner data} [dict get $record corners] {
        set figures [dict get $data figures]
        lappend lines [format "%-9s %9.1f %9.1f %9.3f %9.1f %9.1f" $corner \
            [dict get $figures gain_db] [dict get $figures gm1_us] [dict get $figures cload_pf] \
            [expr {[dict get $figures ugf_hz] / 1e6}] [dict get $figures i_static_ua]]
    }
    return "[join $lines \n]\n"
}
