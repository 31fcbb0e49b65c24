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
        itail_hold 8e-6 \
        itail_bank 44e-6 \
        itail_cascode 40e-6 \
        phase2_duty 0.47 \
        gmid_input 16.2 \
        gmid_ncascode 15.0 \
        gmid_pcascode 12.0 \
        gmid_mirror 7.0 \
        tau_max 1e-9 \
        switch_node_pF 0.2 \
        cap_density_fF 2.0 \
        cap_grow_um 0.15 \
        cs_pF 1.0 \
        cap_units_half 6 \
        cap_units_decouple 8 \
        cload_pF 0.25 \
        cwiring_pF 0.1 \
        cwiring_vsum_pF 0.15 \
        step_V 1.0 \
        settle_band_V 1e-3 \
        settle_limit_ns 45.0 \
        settle_margin 0.1 \
        startup_ratio 8 \
        startup_band_V 1e-3 \
        noise_gamma 1.0 \
        noise_limit_uV 150.0 \
        noise_margin 0.1 \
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
        phi2 phi2_n phi2d phi2d_n daca dacb rst pd vout}
    variable limits [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
        signoff integrator.limits.toml]
}

proc ::pausize::integrator::choose {} {
    variable targets
    variable gates
    set record [dict create devices [dict create]]
    set ibias [dict get $targets ibias]
    set half [expr {[dict get $targets itail_cascode] / 2.0}]
    set phase2 [expr {[dict get $targets itail_hold] + [dict get $targets itail_bank]}]

    # Tail banks as multiples of the reference finger
    set reference 1
    set hold [expr {int(round([dict get $targets itail_hold] / $ibias))}]
    set bank [expr {int(round([dict get $targets itail_bank] / $ibias))}]

    # Input pair at the phase 2 current, cascodes and mirror
    set input [fingers n1 [expr {$phase2 / 2.0}] [dict get $targets gmid_input] 0.6 0.3]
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

    # Tail that follows the phases
    #
    # The bank joins the tail only while phi2 is high. Its switch sits in the
    # drain, sized for a small drop at the bank current.
    device record mtail n2 $hold tail vbn vss bias
    device record mbank n2 $bank bank vbn vss bank
    set bank_switch [expr {max(2, int(ceil([dict get $targets itail_bank] / 10e-6)))}]
    device record mbanksw n05 $bank_switch tail phi2 bank switch

    # Compensation of the tail's step
    #
    # When the bank switches on, the tail falls, and the input device's gate
    # draws charge from the summing node that Ci must supply, about 12 mV at
    # the output at tt. A device of a third of the pair's fingers, its gate
    # on the summing node and its channel on the bank node, which rises by
    # the tail voltage at the same edge, returns that charge at every corner.
    set compensation [expr {max(1, int(round($input / 3.0)))}]
    device record mcomp n1 $compensation bank vsum bank compensation

    # Bias branches, each feeding its line through a switch
    device record mref n2 $reference vbr vbr vss bias
    device record mpdsw n05 1 ibias pd_n vbr switch
    device record mnb n2 $reference vbpr vbr vss bias
    device record mpb p8 1 vbpr vbpr vdd bias
    device record mpc p8 1 vbncr vbpr vdd bias
    device record mnc1 n2 1 vbncr vbncr nmid bias
    device record mnc2 n2 1 nmid nmid vss bias

    # Hold switches, open through phase 2 and while the lines start up
    #
    # Each bias line floats on its decoupling capacitor from the fall of phi1
    # to its next rise. The kicks that the bank and the output steps give the
    # lines then stay constant through phase 2 instead of decaying through
    # the 2 uA branches, which had the output creep for about 100 ns. A second
    # switch in series opens the path while wake is high.
    device record mholdn n05 1 vbn phi1 holdn switch
    device record mholdns n05 1 holdn wake_n vbr switch
    device record mholdnc p05 1 vbnc phi1_n holdnc switch
    device record mholdncs p05 1 holdnc wake vbncr switch
    device record mholdpc p05 1 vbpc phi1_n holdpc switch
    device record mholdpcs p05 1 holdpc wake vbpr switch

    # Start-up latch
    #
    # wake is set while pd is high and cleared when rst falls with pd low, so
    # the start-up branches run in the reset that follows a power-down and in
    # no conversion's 30 ns reset. Cutting the branches disturbs the
    # reference nodes for some tens of nanoseconds: in a probe of this work
    # with the branches run in every reset, vbn stood 25 mV low in the first
    # phase 2 and the settle bench gave 60 ns at tt.
    nor record nclear wake_clear rst pd
    nor record nwake wake wake_clear wake_n
    nor record nwaken wake_n pd wake

    # Start-up branches of the held lines
    #
    # While wake is high each line is fed by its own start-up branch alone, a
    # mirror of its reference branch at eight times the current into eight
    # times the diode fingers of that branch, so it charges at 16 uA to the
    # reference's level. The line must not be joined to its reference node
    # meanwhile: the branch would then source and sink the same current. In
    # power-down the switches stay closed, so that every start-up node sits on
    # a clamped line while the clamped mirror gates hold the branches off.
    set ratio [dict get $targets startup_ratio]
    set f [dict map {name device} [dict get $record devices] {dict get $device fingers}]

    # Each branch drives a diode node of its own, and a transmission gate
    # joins that node to the line. The source's switch sits in its drain, so
    # it adds no mirror error. A diode hung on the line itself would draw
    # charge from the line as its switch opened: in a probe of this work,
    # with the switch in the diode's source, vbn fell by 40 mV when rst fell.
    #
    # The sources of vbn and vbnc mirror the diode node of vbpc, which stands
    # at the level of vbpr at 16 uA. On vbpr their 16 gates would be charged
    # by 2 uA alone, and vbn and vbnc only began to charge after about 0.5 us.
    device record msupc n2 [expr {$ratio * [dict get $f mnb]}] supc vbr vss startup
    transmission_pair record msupcs supcd supc
    device record msupcd p8 [expr {$ratio * [dict get $f mpb]}] supcd supcd vdd startup
    transmission_pair record msupcl vbpc supcd

    device record msun p8 [expr {$ratio * [dict get $f mpb]}] sun supcd vdd startup
    device record msunsw n05 1 sun wake sund switch
    device record msund n2 [expr {$ratio * [dict get $f mref]}] sund sund vss startup
    transmission_pair record msunl vbn sund

    device record msunc p8 [expr {$ratio * [dict get $f mpc]}] sunc supcd vdd startup
    transmission_pair record msuncs sunc suncd
    device record msunc1 n2 [expr {$ratio * [dict get $f mnc1]}] suncd suncd suncm startup
    device record msunc2 n2 [expr {$ratio * [dict get $f mnc2]}] suncm suncm vss startup
    transmission_pair record msuncl vbnc suncd

    # Power-down clamps and inverter
    device record mclvbn n05 1 vbn pd vss clamp
    device record mclvbr n05 1 vbr pd vss clamp
    device record mclvbnc n05 1 vbnc pd vss clamp
    device record mclvbncr n05 1 vbncr pd vss clamp
    device record mclvbpc p05 1 vbpc pd_n vdd clamp
    device record mclvbpr p05 1 vbpr pd_n vdd clamp
    device record mclx p05 1 x pd_n vdd clamp
    device record mpdinvn n05 1 pd_n pd vss logic
    device record mpdinvp p05 1 pd_n pd vdd logic

    # DAC selects, gated by phi2d so that no code joins vrefp to vrefn
    #
    # Each select passes phi2d or phi2d_n through a transmission gate while
    # its code is chosen and is held off by one device otherwise. The switch
    # gates are then charged from the clock lines like those of the sampling
    # switches. daca and dacb may change only while phi2d is low.
    foreach half {a b} {
        inverter record inv$half dac${half}_n dac$half
        foreach {select code other} [list selp$half dac$half dac${half}_n \
                seln$half dac${half}_n dac$half] {
            device record ${select}_tn n05 1 $select $code phi2d logic
            device record ${select}_tp p05 1 $select $other phi2d logic
            device record ${select}_off n05 1 $select $other vss logic
            device record ${select}_n_tn n05 1 ${select}_n $code phi2d_n logic
            device record ${select}_n_tp p05 1 ${select}_n $other phi2d_n logic
            device record ${select}_n_off p05 1 ${select}_n $code vdd logic
        }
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

    # Decoupling of the held bias lines, in the places of the array's dummies
    set decouple [dict get $targets cap_units_decouple]
    dict set record caps cdvbn [dict create top vbn bottom vss units $decouple]
    dict set record caps cdvbnc [dict create top vbnc bottom vss units $decouple]
    dict set record caps cdvbpc [dict create top vbpc bottom vdd units $decouple]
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

    # Reset switches, NMOS only because every end sits near vcm
    #
    # The output is pulled to vcm as well as shorted to the summing node,
    # because the phase 1 tail current cannot slew it back by 1 V in reset.
    device record mrst n05 2 vout rst vsum switch
    device record mrstout n05 2 vout rst vcm switch
    return $record
}

# Add a transmission gate of one finger each, closed while wake is high
proc ::pausize::integrator::transmission_pair {recordVar name a b} {
    upvar 1 $recordVar record
    device record ${name}n n05 1 $a wake $b switch
    device record ${name}p p05 1 $a wake_n $b switch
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
    if {$i == 40} {
        error "vbpc did not settle in 40 steps at $corner"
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
    if {$i == 40} {
        error "vbnc did not settle in 40 steps at $corner"
    }
    return [dict create vbn $vbn vbr $vbn vbpc $vbpc vbpr $vbpc vbnc $vbnc vbncr $vbnc \
        nmid $nmid id_ref $ibias id_pb $id_pb id_nc $id_nc]
}

# Gate charge of a set of fingers per volt at one operating point
proc ::pausize::integrator::gate_cap {corner unit fingers vgs vds vsb} {
    return [expr {$fingers * [dict get [::pausize::table::at $corner $unit $vgs $vds $vsb] cgg]}]
}

# Levels, currents and charging times of the start-up branches at one corner
#
# Each line is solved as its start-up branch leaves it while wake is high.
# The chain charges in turn: vbr at 2 uA from its clamp, then vbpc with the
# diode node that feeds the other two sources, then vbn and vbnc. Each line's
# time is its slew at the branch current and then the diode's time constant
# from the edge of its linear range down to the band. The stages are added in
# series, which errs long, and junction and wiring capacitance are left out,
# which errs short.
proc ::pausize::integrator::solve_startup {record corner bias prediction} {
    variable targets
    set vdd [dict get $targets vdd]
    set ibias [dict get $targets ibias]
    set band [dict get $targets startup_band_V]
    set devices [dict get $record devices]
    foreach name [dict keys $devices] {
        set f($name) [dict get $devices $name fingers]
    }
    set predicted [dict get $prediction devices]
    set vbr [dict get $bias vbr]
    set vbpr [dict get $bias vbpr]
    set unit [expr {1e-15 * [dict get $record cap_unit fF] * [cap_factor $corner]}]

    # vbpc: the copy of mnb from copies of mpb, whose node also feeds the
    # gates of the vbn and vbnc sources
    #
    # Each source's drain sits within a switch's drop of its line, so the
    # line's level stands for it.
    set vbpc_ref [dict get $bias vbpc]
    set vbn_ref [dict get $bias vbn]
    set vbnc_ref [dict get $bias vbnc]
    set i_vbpc [expr {$f(msupc) * [dict get [::pausize::table::at $corner n2 $vbr $vbpc_ref 0] id]}]
    set vbpc [expr {$vdd - [diode_vgs $corner p8 $f(msupcd) $i_vbpc]}]
    set vsg [expr {$vdd - $vbpc}]
    set gm_vbpc [expr {$f(msupcd) * [dict get [::pausize::table::at $corner p8 $vsg $vsg 0] gm]}]
    set c_vbpc [expr {[dict get $record caps cdvbpc units] * $unit \
        + [dict get $predicted m5 cgg] + [dict get $predicted m6 cgg] \
        + [gate_cap $corner p8 $f(msupcd) $vsg $vsg 0] \
        + [gate_cap $corner p8 $f(msun) $vsg [expr {$vdd - $vbn_ref}] 0] \
        + [gate_cap $corner p8 $f(msunc) $vsg [expr {$vdd - $vbnc_ref}] 0]}]

    # vbn: the copy of mpb into copies of mref
    set i_vbn [expr {$f(msun) * [dict get [::pausize::table::at $corner p8 $vsg [expr {$vdd - $vbn_ref}] 0] id]}]
    set vbn [diode_vgs $corner n2 $f(msund) $i_vbn]
    set gm_vbn [expr {$f(msund) * [dict get [::pausize::table::at $corner n2 $vbn $vbn 0] gm]}]
    set c_vbn [expr {[dict get $record caps cdvbn units] * $unit \
        + ($f(mtail) + $f(mbank)) * [dict get $predicted mtail cgg] / $f(mtail) \
        + [gate_cap $corner n2 $f(msund) $vbn $vbn 0]}]

    # vbnc: the copy of mpc into copies of the mnc1 and mnc2 stack
    set i_vbnc [expr {$f(msunc) * [dict get [::pausize::table::at $corner p8 $vsg [expr {$vdd - $vbnc_ref}] 0] id]}]
    set middle [diode_vgs $corner n2 $f(msunc2) $i_vbnc]
    set upper [diode_vgs $corner n2 $f(msunc1) $i_vbnc $middle]
    set vbnc [expr {$middle + $upper}]
    set gm_vbnc [expr {$f(msunc1) * [dict get [::pausize::table::at $corner n2 $upper $upper $middle] gm]}]
    set c_vbnc [expr {[dict get $record caps cdvbnc units] * $unit \
        + [dict get $predicted m3 cgg] + [dict get $predicted m4 cgg] \
        + [gate_cap $corner n2 $f(msunc1) $upper $upper $middle]}]

    # Reference nodes, from their clamps at 2 uA
    set c_vbr [expr {[dict get $predicted mref cgg] + [dict get $predicted mnb cgg] \
        + [gate_cap $corner n2 $f(msupc) $vbr $vbpc 0]}]
    set c_vbpr [expr {[dict get $predicted mpb cgg] + [dict get $predicted mpc cgg]}]
    set t_vbr [expr {$c_vbr * $vbr / $ibias}]
    set t_vbpr [expr {$c_vbpr * ($vdd - $vbpr) / $ibias}]

    # Charging of each line in turn
    set result [dict create t_vbr_us [expr {1e6 * $t_vbr}] t_vbpr_us [expr {1e6 * $t_vbpr}]]
    set lead $t_vbr
    foreach {line level reference current gm capacitance swing} [list \
            vbpc $vbpc $vbpc_ref $i_vbpc $gm_vbpc $c_vbpc [expr {$vdd - $vbpc}] \
            vbn $vbn $vbn_ref $i_vbn $gm_vbn $c_vbn $vbn \
            vbnc $vbnc $vbnc_ref $i_vbnc $gm_vbnc $c_vbnc $vbnc] {
        set tau [expr {$capacitance / $gm}]
        set slew [expr {$capacitance * $swing / $current}]
        set approach [expr {$tau * log(max(1.0, $current / $gm / $band))}]
        set time [expr {$lead + $slew + $approach}]
        dict set result $line [dict create level $level error_mv [expr {1000.0 * ($level - $reference)}] \
            i_ua [expr {1e6 * $current}] c_pf [expr {1e12 * $capacitance}] tau_ns [expr {1e9 * $tau}] \
            t_us [expr {1e6 * $time}]]
        if {$line eq "vbpc"} {
            set lead $time
        }
    }
    return $result
}

# Rise of the held vbn line when the bank switches on
#
# The bank's gate holds more charge with its drain at the source, as it is
# while off, than in saturation at the tail voltage. The difference, the
# integral of cgg over the gate voltage at the two drain voltages, lands on
# the floating line. The drain overlap's share is left out, so the rise errs
# low.
proc ::pausize::integrator::bank_kick {record corner vbn tail} {
    set steps 40
    set charge 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set vgs [expr {$vbn * ($i + 0.5) / $steps}]
        set off [dict get [::pausize::table::at $corner n2 $vgs 0.025 0] cgg]
        set on [dict get [::pausize::table::at $corner n2 $vgs $tail 0] cgg]
        set charge [expr {$charge + ($off - $on) * $vbn / $steps}]
    }
    set devices [dict get $record devices]
    set point [::pausize::table::at $corner n2 $vbn $tail 0]
    set fingers [expr {[dict get $devices mtail fingers] + [dict get $devices mbank fingers]}]
    set line [expr {$fingers * [dict get $point cgg]}]
    set unit [expr {1e-15 * [dict get $record cap_unit fF] * [cap_factor $corner]}]
    set line [expr {$line + [dict get $record caps cdvbn units] * $unit}]
    return [expr {[dict get $devices mbank fingers] * $charge / $line}]
}

# Voltage of the bank node in phase 2
#
# The bank's drain reaches the tail through its switch, so it sits below the
# tail by the switch's drop at the bank current. The drop is searched within
# 0.1 V first, and over the whole tail voltage when it is larger.
proc ::pausize::integrator::bank_node {record corner vbn tail} {
    foreach low [list [expr {max(0.0, $tail - 0.1)}] 0.0] steps {24 40} {
        if {$low == 0.0 || [bank_excess $record $corner $vbn $tail $low] < 0} break
    }
    set high $tail
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[bank_excess $record $corner $vbn $tail $middle] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Current that the bank sinks beyond what its switch passes, at one bank node
proc ::pausize::integrator::bank_excess {record corner vbn tail node} {
    variable targets
    set bank [dict get $record devices mbank]
    set switch [dict get $record devices mbanksw]
    set sunk [expr {[dict get $bank fingers] \
        * [dict get [::pausize::table::at $corner [dict get $bank unit] $vbn $node 0] id]}]
    set passed [expr {[dict get $switch fingers] * [dict get [::pausize::table::at $corner \
        [dict get $switch unit] [expr {[dict get $targets vdd] - $node}] [expr {$tail - $node}] $node] id]}]
    return [expr {$sunk - $passed}]
}

# Solve the OTA at one corner with the output at vout, in phase 1 or 2
#
# In phase 2 the bank adds its current from below its switch, with vbn raised
# by the bank's kick unless kick is 0, as in a DC operating point.
proc ::pausize::integrator::solve_ota {record corner bias vout {phase 1} {kick 1}} {
    variable solved
    set key [list $corner $vout $phase $kick $bias [dict get $record devices]]
    if {![info exists solved]} {
        set solved [dict create]
    }
    if {![dict exists $solved $key]} {
        dict set solved $key [solve_ota_once $record $corner $bias $vout $phase $kick]
    }
    return [dict get $solved $key]
}

# Solve the OTA once, as solve_ota without its memory of earlier solutions
proc ::pausize::integrator::solve_ota_once {record corner bias vout phase kick} {
    variable targets
    set vdd [dict get $targets vdd]
    set vcm [dict get $targets vcm]
    set devices [dict get $record devices]
    foreach name {m1 m3 m5 m7 mtail mbank} {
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
        set gate [expr {$phase == 2 && $kick ? $vbn + [bank_kick $record $corner $vbn $tail] : $vbn}]
        set itail [expr {$f(mtail) * [dict get [::pausize::table::at $corner n2 $gate $tail 0] id]}]
        set bank 0.0
        if {$phase == 2} {
            set bank [bank_node $record $corner $gate $tail]
            set itail [expr {$itail + $f(mbank) * [dict get [::pausize::table::at $corner n2 $gate $bank 0] id]}]
        }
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
    if {$i == 60} {
        error "the OTA's operating point did not settle in 60 steps at $corner"
    }
    return [dict create tail $tail n1 $n n2 $vn_out x $x p1 $p p2 $p_out bank $bank \
        itail $itail vout $vout vbn_held $gate]
}

# Terminal voltages of the devices of the given roles at one corner, as magnitudes
proc ::pausize::integrator::terminals {record bias ota {roles bias}} {
    variable targets
    set vdd [dict get $targets vdd]
    set vcm [dict get $targets vcm]
    set nodes [dict merge $bias $ota]
    dict set nodes vdd $vdd
    dict set nodes vss 0.0
    dict set nodes vcm $vcm
    dict set nodes vsum $vcm

    set result [dict create]
    dict for {name device} [dict get $record devices] {
        if {[dict get $device role] ni $roles} continue
        set levels [lmap terminal {d g s b} {dict get $nodes [dict get $device $terminal]}]
        dict set result $name [magnitudes [::pausize::devices::get [dict get $device unit] type] {*}$levels]
    }
    return $result
}

# Predict every biased device at one corner from its own terminal voltages
#
# Phase 1 has the holds closed and the bank off. Phase 2 adds the bank at its
# mirror current, without the kick of a switching edge, as in an operating
# point with the held lines tied to their branches.
proc ::pausize::integrator::predict {record corner {phase 1}} {
    variable targets
    set bias [solve_bias $record $corner]
    set ota [solve_ota $record $corner $bias [dict get $targets vout_mid] $phase 0]
    set roles [expr {$phase == 2 ? {bias bank} : {bias}}]
    set predictions [dict create]
    dict for {name voltages} [terminals $record $bias $ota $roles] {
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

# Settling of a 1 V step in phase 2 at one corner
#
# The summing node first jumps by the step times Cs over the capacitance on
# it, and Ci carries that jump to the output the wrong way. The output then
# slews at the phase 2 tail current until the pair's input is within its
# linear range, I/gm, and settles with the closed-loop time constant from
# there to the band. The MiM capacitors are taken at the corner's setting.
# The unity-gain frequency is that with the kick of vbn; the GBW without it,
# as the DC operating points of the benches have it, is given by gbw.
proc ::pausize::integrator::settling {record corner bias} {
    variable targets
    set vcm [dict get $targets vcm]
    set fingers [dict get $record devices m2 fingers]
    foreach kick {0 1} {
        set ota [solve_ota $record $corner $bias [dict get $targets vout_mid] 2 $kick]
        set tail [dict get $ota tail]
        set point [::pausize::table::at $corner n1 [expr {$vcm - $tail}] \
            [expr {[dict get $ota n2] - $tail}] $tail]
        set gm($kick) [expr {$fingers * [dict get $point gm]}]
    }
    set gm1 $gm(1)
    set input [expr {$fingers * [dict get $point cgg]}]
    set itail [dict get $ota itail]

    # Feedback factor and load
    set unit [expr {1e-15 * [dict get $record cap_unit fF] * [cap_factor $corner]}]
    set cs [expr {([dict get $record caps csa units] + [dict get $record caps csb units]) * $unit}]
    set ci [expr {[dict get $record caps ci units] * $unit}]
    set summing [expr {$cs + $input + 1e-12 * [dict get $targets cwiring_vsum_pF]}]
    set beta [expr {$ci / ($ci + $summing)}]
    set outside [expr {1e-12 * ([dict get $targets cload_pF] + [dict get $targets cwiring_pF])}]
    set cload [expr {$outside + $ci * $summing / ($ci + $summing)}]

    # Slewing, then linear settling to the band
    set step [dict get $targets step_V]
    set jump [expr {$step * $cs / ($ci + $summing)}]
    set wrong [expr {$jump * $ci / ($ci + $outside)}]
    set linear [expr {$itail / $gm1 / $beta}]
    set slew_rate [expr {$itail / $cload}]
    set slewing [expr {max(0.0, $step + $wrong - $linear) / $slew_rate}]
    set tau [expr {$cload / ($beta * $gm1)}]
    set band [dict get $targets settle_band_V]
    set settling [expr {$tau * log(max(1.0, min($linear, $step) / $band))}]
    return [dict create gm1_phase2_us [expr {1e6 * $gm1}] itail_phase2_ua [expr {1e6 * $itail}] \
        gm1_static_us [expr {1e6 * $gm(0)}] cs_pf [expr {1e12 * $cs}] ci_pf [expr {1e12 * $ci}] \
        beta $beta cload_phase2_pf [expr {1e12 * $cload}] \
        ugf_hz [expr {$gm1 / (2 * acos(-1) * $cload)}] \
        tau_ns [expr {1e9 * $tau}] \
        t_slew_ns [expr {1e9 * $slewing}] t_linear_ns [expr {1e9 * $settling}] \
        t_settle_ns [expr {1e9 * ($slewing + $settling)}]]
}

# Noise per sample at one corner
#
# The pair and the mirror are taken in phase 2 without the kick, as in the
# noise bench's operating point. Across Ci they give 2 gamma kT (1 + gm7/gm1)
# (1 - beta)^2 / (beta CL), the thermal noise of both halves within the
# closed-loop bandwidth, and kT/Cs of the phase 1 sampling is added at the
# input. The cascodes, the bank, the switches and the held lines are left
# out, so the estimate errs low.
proc ::pausize::integrator::noise {record corner bias settle} {
    variable targets
    set boltzmann 1.380649e-23
    set kelvin [expr {[dict get [::pausize::corners::get $corner] temp] + 273.15}]
    set vdd [dict get $targets vdd]
    set ota [solve_ota $record $corner $bias [dict get $targets vout_mid] 2 0]
    set id [expr {[dict get $ota itail] / 2.0}]
    set mirror [dict get $record devices m8]
    set per_finger [expr {$id / [dict get $mirror fingers]}]
    set vsd [expr {$vdd - [dict get $ota p2]}]
    set vsg [::pausize::table::vgs_for_id $corner [dict get $mirror unit] $per_finger $vsd 0]
    set gm7 [expr {[dict get $mirror fingers] \
        * [dict get [::pausize::table::at $corner [dict get $mirror unit] $vsg $vsd 0] gm]}]
    set gm1 [expr {1e-6 * [dict get $settle gm1_static_us]}]
    set beta [dict get $settle beta]
    set cload [expr {1e-12 * [dict get $settle cload_phase2_pf]}]
    set cs [expr {1e-12 * [dict get $settle cs_pf]}]
    set ratio [expr {[dict get $settle cs_pf] / [dict get $settle ci_pf]}]
    set ci [expr {2 * [dict get $targets noise_gamma] * $boltzmann * $kelvin * (1 + $gm7 / $gm1) \
        * (1 - $beta) ** 2 / ($beta * $cload)}]
    set sampled [expr {$boltzmann * $kelvin / $cs}]
    return [dict create vn_ci_uv [expr {1e6 * sqrt($ci)}] vn_ktc_uv [expr {1e6 * sqrt($sampled)}] \
        vn_in_uv [expr {1e6 * sqrt($ci / $ratio ** 2 + $sampled)}] mirror_ratio [expr {$gm7 / $gm1}]]
}

# Figures of the OTA at one corner
#
# The gain is that of phase 1, at the lower tail current. The mean current
# counts the reference, both bias branches, the tail and the bank for the
# part of the cycle that phi2 is high.
proc ::pausize::integrator::figures {record corner prediction} {
    variable targets
    set devices [dict get $prediction devices]
    set gm1 [dict get $devices m2 gm]
    set gds_n [expr {[dict get $devices m2 gds] * [dict get $devices m4 gds] \
        / ([dict get $devices m4 gm] + [dict get $devices m4 gmb])}]
    set gds_p [expr {[dict get $devices m8 gds] * [dict get $devices m6 gds] \
        / [dict get $devices m6 gm]}]
    set gain [expr {$gm1 / ($gds_n + $gds_p)}]

    # Phase 2 settling and the mean current
    set nodes [dict get $prediction nodes]
    set result [settling $record $corner $nodes]
    set static [expr {[dict get $nodes itail] + [dict get $nodes id_ref] \
        + [dict get $nodes id_pb] + [dict get $nodes id_nc]}]
    set bank [expr {1e-6 * [dict get $result itail_phase2_ua] - [dict get $nodes itail]}]
    set mean [expr {$static + [dict get $targets phase2_duty] * $bank}]
    dict set result gain_db [expr {20 * log10($gain)}]
    dict set result gm1_us [expr {1e6 * $gm1}]
    dict set result i_static_ua [expr {1e6 * $static}]
    dict set result i_mean_ua [expr {1e6 * $mean}]
    dict set result noise [noise $record $corner $nodes $result]
    return $result
}

# Check the settling and noise margins at the worst corner of each
proc ::pausize::integrator::margin {record} {
    variable targets
    set result [dict create]
    foreach {name limit_key margin_key} {settle settle_limit_ns settle_margin noise noise_limit_uV noise_margin} {
        set limit [expr {[dict get $targets $limit_key] * (1.0 - [dict get $targets $margin_key])}]
        set worst {}
        set largest -1.0
        dict for {corner data} [dict get $record corners] {
            set figures [dict get $data figures]
            set value [expr {$name eq "settle" ? [dict get $figures t_settle_ns] \
                : [dict get $figures noise vn_in_uv]}]
            if {$value > $largest} {
                set largest $value
                set worst $corner
            }
        }
        dict set result $name [dict create corner $worst value $largest limit $limit kept [expr {$largest <= $limit}]]
    }
    return $result
}

# Read the wiring of the OTA's load from an extracted netlist, in pF
#
# In phase 2 the top plate ct joins the summing node, so its wiring counts
# there. Wiring from vout to the summing node or to ct acts across Ci.
proc ::pausize::integrator::wiring {path} {
    set wires [::pausize::mim::wiring $path]
    set total [dict create vout 0.0 vsum 0.0 ct 0.0]
    foreach wire $wires {
        lassign $wire a b value
        foreach net [lsort -unique [list $a $b]] {
            if {[dict exists $total $net]} {
                dict set total $net [expr {[dict get $total $net] + $value}]
            }
        }
    }
    foreach net {vout vsum ct} {
        if {[dict get $total $net] <= 0} {
            error "the netlist has no wiring on $net"
        }
    }
    set across [expr {[::pausize::mim::coupling $wires vout vsum] + [::pausize::mim::coupling $wires vout ct]}]
    set joined [::pausize::mim::coupling $wires ct vsum]
    return [dict create \
        vout [expr {1e-3 * ([dict get $total vout] - $across)}] \
        vsum [expr {1e-3 * ([dict get $total vsum] + [dict get $total ct] - $across - 2 * $joined)}] \
        ci [expr {1e-3 * $across}]]
}

# GBW of phase 2 without the kick, gm1/(2 pi CL), from the record's predictions
#
# CL is the next stage, the wiring of vout, and Ci with the wiring across it
# in series with the summing node: Cs, the input device's gate and the node's
# wiring. Without wiring read back from a layout, the allowances stand in.
proc ::pausize::integrator::gbw {record corner {wiring {}}} {
    variable targets
    if {$wiring eq {}} {
        set wiring [dict create vout [dict get $targets cwiring_pF] \
            vsum [dict get $targets cwiring_vsum_pF] ci 0.0]
    }
    if {![dict exists $record corners $corner phase2 devices m2]} {
        error "the design record has no phase 2 prediction of m2 at $corner; size it again"
    }
    set device [dict get $record corners $corner phase2 devices m2]
    set unit [expr {1e-15 * [dict get $record cap_unit fF] * [cap_factor $corner]}]
    set cs [expr {([dict get $record caps csa units] + [dict get $record caps csb units]) * $unit}]
    set ci [expr {[dict get $record caps ci units] * $unit + 1e-12 * [dict get $wiring ci]}]
    set summing [expr {$cs + [dict get $device cgg] + 1e-12 * [dict get $wiring vsum]}]
    set load [expr {1e-12 * ([dict get $targets cload_pF] + [dict get $wiring vout]) \
        + $ci * $summing / ($ci + $summing)}]
    return [dict create gbw_hz [expr {[dict get $device gm] / (2 * acos(-1) * $load)}] \
        cload_pf [expr {1e12 * $load}]]
}

# Add the wiring read back from a layout and the GBW with it at every corner
proc ::pausize::integrator::wire {record wiring} {
    dict set record wiring $wiring
    foreach corner [dict keys [dict get $record corners]] {
        dict set record corners $corner gbw wired_hz [dict get [gbw $record $corner $wiring] gbw_hz]
    }
    return $record
}

# Size the integrator and predict it at every corner
proc ::pausize::integrator::size {} {
    set record [choose]
    dict set record ports $::pausize::integrator::ports
    foreach corner [::pausize::corners::all] {
        set prediction [predict $record $corner]
        dict set record corners $corner $prediction
        dict set record corners $corner phase2 [predict $record $corner 2]
        dict set record corners $corner figures [figures $record $corner $prediction]
        dict set record corners $corner gbw [dict create prelayout_hz \
            [dict get [gbw $record $corner] gbw_hz]]
        dict set record corners $corner startup \
            [solve_startup $record $corner [dict get $prediction nodes] $prediction]
    }
    dict set record left_out [lsort [dict keys [dict filter [dict get $record devices] \
        script {name device} {expr {[dict get $device role] ne "bias"}}]]]
    dict set record margin [margin $record]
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
    if {[dict exists $record wiring]} {
        set wiring [dict get $record wiring]
        lappend lines "" [format "Wiring read back from the layout: %.1f fF on vout, %.1f fF on the summing\
            node, %.1f fF across Ci" [expr {1e3 * [dict get $wiring vout]}] \
            [expr {1e3 * [dict get $wiring vsum]}] [expr {1e3 * [dict get $wiring ci]}]]
    }
    dict for {corner data} [dict get $record corners] {
        foreach {title prediction} [list "Corner $corner, phase 1 (holds closed, bank off)" $data \
                "Corner $corner, phase 2 (bank on, without the kick)" [dict get $data phase2]] {
            lappend lines "" $title \
                [format "  %-9s %9s %9s %9s %7s %7s %7s %7s" device "id uA" "gm uS" "gds nS" vgs vds vsb vdsat]
            dict for {name entry} [dict get $prediction devices] {
                lappend lines [format "  %-9s %9.3f %9.2f %9.2f %7.3f %7.3f %7.3f %7.3f" $name \
                    [expr {1e6 * [dict get $entry id]}] [expr {1e6 * [dict get $entry gm]}] \
                    [expr {1e9 * [dict get $entry gds]}] [dict get $entry vgs] [dict get $entry vds] \
                    [dict get $entry vsb] [dict get $entry vdsat]]
            }
            set nodes {}
            dict for {node value} [dict get $prediction nodes] {
                if {[string match id_* $node] || $node eq "itail"} continue
                lappend nodes [format "%s %.3f" $node $value]
            }
            lappend lines "  nodes (V): [join $nodes {, }]"
        }
        set line [format "  GBW in phase 2 without the kick %.1f MHz with the wiring allowances" \
            [expr {1e-6 * [dict get $data gbw prelayout_hz]}]]
        if {[dict exists $data gbw wired_hz]} {
            append line [format ", %.1f MHz with the wiring read back" \
                [expr {1e-6 * [dict get $data gbw wired_hz]}]]
        }
        lappend lines $line
        set noise [dict get $data figures noise]
        lappend lines [format "  noise estimate %.1f uV at the input: %.1f uV across Ci from the pair and the mirror\
            (gm7/gm1 %.2f), kT/Cs %.1f uV" [dict get $noise vn_in_uv] [dict get $noise vn_ci_uv] \
            [dict get $noise mirror_ratio] [dict get $noise vn_ktc_uv]]
        set startup [dict get $data startup]
        lappend lines [format "  reference nodes charge in %.3f us (vbr) and %.3f us (vbpr)" \
            [dict get $startup t_vbr_us] [dict get $startup t_vbpr_us]]
        foreach line {vbn vbnc vbpc} {
            set entry [dict get $startup $line]
            lappend lines [format "  start-up of %-4s %.4f V (%+.2f mV), %.2f uA into %.3f pF, tau %.1f ns,\
                charged in %.3f us" $line [dict get $entry level] [dict get $entry error_mv] \
                [dict get $entry i_ua] [dict get $entry c_pf] [dict get $entry tau_ns] [dict get $entry t_us]]
        }
    }
    return "[join $lines \n]\n"
}

# Summarise the figures at every corner
proc ::pausize::integrator::summary {record} {
    set lines [list [format "%-11s %7s %7s %7s %7s %7s %7s %7s %7s %7s %7s" corner "gain dB" \
        "gm1 uS" "load pF" "ugf MHz" "slew ns" "lin ns" "settle" "I1 uA" "mean uA" "noise"]]
    dict for {corner data} [dict get $record corners] {
        set figures [dict get $data figures]
        lappend lines [format "%-11s %7.1f %7.1f %7.3f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f" $corner \
            [dict get $figures gain_db] [dict get $figures gm1_phase2_us] \
            [dict get $figures cload_phase2_pf] [expr {[dict get $figures ugf_hz] / 1e6}] \
            [dict get $figures t_slew_ns] [dict get $figures t_linear_ns] \
            [dict get $figures t_settle_ns] [dict get $figures i_static_ua] \
            [dict get $figures i_mean_ua] [dict get $figures noise vn_in_uv]]
    }
    lappend lines "" [format "%-11s %-5s %9s %9s %8s %8s %8s %9s" corner line "level V" "error mV" \
        "I uA" "C pF" "tau ns" "charge us"]
    dict for {corner data} [dict get $record corners] {
        foreach line {vbn vbnc vbpc} {
            set entry [dict get $data startup $line]
            lappend lines [format "%-11s %-5s %9.4f %9.2f %8.2f %8.3f %8.1f %9.3f" $corner $line \
                [dict get $entry level] [dict get $entry error_mv] [dict get $entry i_ua] \
                [dict get $entry c_pf] [dict get $entry tau_ns] [dict get $entry t_us]]
        }
    }
    lappend lines ""
    dict for {name margin} [dict get $record margin] {
        lassign [expr {$name eq "settle" ? {settling ns 45} : {{noise of the pair, mirror and kT/Cs} uV 150}}] label unit limit
        lappend lines [format "%s at %s %.1f %s against %.1f %s (%s %s less 10 %%): %s" $label \
            [dict get $margin corner] [dict get $margin value] $unit [dict get $margin limit] $unit \
            $limit $unit [expr {[dict get $margin kept] ? "margin kept" : "margin missed"}]]
    }
    return "[join $lines \n]\n"
}
