# Noise bench

namespace eval ::pausize::noise {
    variable here [file dirname [file normalize [info script]]]

    # Levels of the control nets in the phase 2 of the bench, 1 for vdd
    #
    # The code is the middle level, daca high and dacb low.
    variable levels {
        phi1 0 phi1_n 1 phi1d 0 phi1d_n 1 phi2 1 phi2_n 0 phi2d 1 phi2d_n 0
        daca 1 daca_n 0 dacb 0 dacb_n 1 rst 0 pd 0 pd_n 1
        selpa 1 selpa_n 0 selna 0 selna_n 1 selpb 0 selpb_n 1 selnb 1 selnb_n 0
        wake 0 wake_n 1 wake_clear 1
    }

    # Net pairs that a closed switch must join in phase 2
    variable required {{ct vsum} {cba vrefp} {cbb vrefn} {bank tail}}

    # Probe current, the highest on-resistance that counts as closed, and
    # the widest departure of a control net from its rail, in A, Ohm and V
    #
    # The series switches of the held lines pass vbpr and vbncr, where the
    # PMOS has little drive, and one read 194 kOhm at ss and -20 C. The probe
    # is small so that such a switch stays near its operating point.
    variable probe 1e-6
    variable ron_max 1e6
    variable level_tolerance 0.1

    # Output level held by the servo, and how far it may miss, in V
    variable vout_target 1.8
    variable vout_tolerance 0.05

    # Sweep of the noise analysis
    variable sweep {dec 20 1k 10g}

    # MiM halves of Cs and the feedback capacitor
    variable capacitors {csa {ct cba} csb {ct cbb} ci {vsum vout}}

    # Test frequency of the capacitance measurement, in Hz
    variable cap_frequency 1e6

    # Share of the total that a negative contribution, or the noise above the
    # sweep, may reach
    variable negative_share 0.01
    variable top_share 0.01

    variable boltzmann 1.380649e-23
}
source [file join $::pausize::noise::here .. .. lib bench.tcl]
source [file join $::pausize::noise::here .. .. lib mim.tcl]

# Find the closed switches of phase 2, grouped by the net pair they join
#
# A transistor is a switch when its gate is a control net, and it is closed
# when that net's level turns it on. The result maps each pair, sorted, to
# the names of its transistors.
proc ::pausize::noise::closed {netlist} {
    variable levels
    variable required
    set pairs [dict create]
    foreach transistor [dict get $netlist transistors] {
        lassign $transistor name model type d g s
        if {![dict exists $levels $g]} continue
        set on [expr {$type eq "n" ? [dict get $levels $g] == 1 : [dict get $levels $g] == 0}]
        if {!$on || $d eq $s} continue
        dict lappend pairs [lsort [list $d $s]] $name
    }
    foreach pair $required {
        if {![dict exists $pairs [lsort $pair]]} {
            error "no closed switch joins [join $pair { and }] in phase 2"
        }
    }
    return $pairs
}

# Control nets that switch gates use in the netlist
proc ::pausize::noise::controls {netlist} {
    variable levels
    set nets {}
    foreach transistor [dict get $netlist transistors] {
        set gate [lindex $transistor 4]
        if {[dict exists $levels $gate] && $gate ni $nets} {
            lappend nets $gate
        }
    }
    return [lsort $nets]
}

# Write the probe deck
#
# One DC sweep of three points drives every probe current one way, not at
# all, and the other way. Each closed switch is the only DC path between its
# two nets apart from current sources and off devices, so each probe's
# current returns through its own switch, and the probes run together. The
# sign-off runs ngspice in its HSPICE mode, where every point of a DC sweep
# starts with gmin stepping: a sweep of one pair at a time took 45 s to 60 s
# a run. The relative tolerance of 1e-5 resolves 1 uA through the bank
# switch's 95 Ohm. The MiM halves of Cs are copied onto a node of their own
# and measured with a small AC voltage at the corner's temperature and
# capacitor models.
proc ::pausize::noise::probe_deck {testbench netlist pairs} {
    variable probe
    variable cap_frequency
    set lines [list $testbench "" "* probes of the closed switches" ".option reltol=1e-5" \
        "Vselect select 0 0"]
    set index 0
    dict for {pair names} $pairs {
        incr index
        lassign $pair a b
        lappend lines [format "Bprobe%d %s %s i='%g * v(select)'" \
            $index [::pausize::bench::node $netlist $a] [::pausize::bench::node $netlist $b] $probe]
    }

    lappend lines "" "* copies of the MiM halves of Cs" "Vcopy copy 0 0 ac 1"
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor name top bottom parameters
        if {$top eq "ct" && $bottom in {cba cbb}} {
            lappend lines "Xcopy_$name copy 0 [join $parameters]"
        }
    }

    lappend lines "" ".control" "set num_threads=1" "dc Vselect -1 1 1" \
        "let held = v(vout)\[1\]" "echo \"vout_v = \$&held\""
    foreach net [controls $netlist] {
        lappend lines "let level = v([::pausize::bench::node $netlist $net])\[1\]" "echo \"level_$net = \$&level\""
    }
    set index 0
    dict for {pair names} $pairs {
        incr index
        lassign $pair a b
        lappend lines "let drop = v([::pausize::bench::node $netlist $a]) - v([::pausize::bench::node $netlist $b])" \
            "let up = drop\[2\]" "let down = drop\[0\]" \
            "echo \"probe${index}_up = \$&up\"" "echo \"probe${index}_down = \$&down\""
    }
    lappend lines "ac lin 1 $cap_frequency $cap_frequency" \
        "let cs = imag(-i(Vcopy)) / (2 * pi * $cap_frequency)" \
        "echo \"cs_f = \$&cs\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Work out each pair's on-resistance from its probe
#
# The source takes the probe current out of the pair's first net and drives
# it into the second, so the drop from first to second falls by I R.
proc ::pausize::noise::resistances {values pairs} {
    variable probe
    variable ron_max
    set result [dict create]
    set index 0
    dict for {pair names} $pairs {
        incr index
        set up [dict get $values probe${index}_up]
        set down [dict get $values probe${index}_down]
        set resistance [expr {($down - $up) / (2.0 * $probe)}]
        if {$resistance <= 0 || $resistance > $ron_max} {
            error [format "the switch from %s to %s probed at %g Ohm, not closed" {*}$pair $resistance]
        }
        dict set result $pair $resistance
    }
    return $result
}

# Check the operating point that the probes start from
proc ::pausize::noise::check_levels {values netlist vdd} {
    variable levels
    variable level_tolerance
    variable vout_target
    variable vout_tolerance
    foreach net [controls $netlist] {
        set want [expr {[dict get $levels $net] * $vdd}]
        set level [dict get $values level_$net]
        if {abs($level - $want) > $level_tolerance} {
            error [format "control net %s at %.3f V in phase 2, expected %.1f V" $net $level $want]
        }
    }
    set vout [dict get $values vout_v]
    if {abs($vout - $vout_target) > $vout_tolerance} {
        error [format "output at %.4f V, not held at %.2f V" $vout $vout_target]
    }
}

# Write the netlist with each closed switch replaced by its resistance
#
# Each transistor of a closed pair keeps its place with its gate moved to the
# rail that turns it off, so the junction and overlap capacitance stays on
# its nets, and one resistor of the probed value joins the pair.
proc ::pausize::noise::replaced {netlist pairs resistances} {
    foreach rail {vdd vss} {
        if {$rail ni [dict get $netlist ports]} {
            error "the cell has no port $rail to turn its switches off"
        }
    }
    set lines [dict get $netlist lines]
    set off [dict create]
    dict for {pair names} $pairs {
        foreach name $names {
            dict set off $name 1
        }
    }
    foreach transistor [dict get $netlist transistors] {
        lassign $transistor name model type d g s b parameters index
        if {![dict exists $off $name]} continue
        set rail [expr {$type eq "n" ? "vss" : "vdd"}]
        lset lines $index [join [list $name $d $rail $s $b $model {*}$parameters]]
    }
    set resistors {}
    set index 0
    dict for {pair resistance} $resistances {
        incr index
        lappend resistors [format "Rswitch%d %s %s %.6g" $index {*}$pair $resistance]
    }
    set ends [dict get $netlist ends]
    set lines [linsert $lines $ends {*}$resistors]
    return "[join $lines \n]\n"
}

# Write the noise deck
#
# The noise is taken across Ci unless another output and input source are
# named, as the tests do for a plain RC.
proc ::pausize::noise::noise_deck {testbench {output "v(vout, xdut.vsum)"} {source Vcm}} {
    variable sweep
    return [join [list $testbench "" ".control" "set num_threads=1" "set sqrnoise" \
        "op" "echo \"vout_v = \$&v(vout)\"" \
        "noise $output $source $sweep 1" \
        "setplot noise1" "let last = length(frequency) - 1" "let top = onoise_spectrum\[last\]" \
        "let top_hz = frequency\[last\]" \
        "echo \"top_v2hz = \$&top\"" "echo \"top_hz = \$&top_hz\"" "setplot noise2" \
        "echo \"noise: begin\"" "print all" "echo \"noise: end\"" ".endc" ".end" ""] \n]
}

# Read the integrated noise of the noise deck's log, in V2
#
# The result holds the total under total and each device's part under
# devices. Every line between the markers must be a total of the output or
# input noise, or one part of it.
proc ::pausize::noise::contributions {log} {
    set inside 0
    set total {}
    set devices [dict create]
    set seen 0
    foreach line [split $log \n] {
        set text [string trim $line]
        if {$text eq "noise: begin"} {
            if {$seen} {
                error "the log holds two noise summaries"
            }
            set inside 1
            set seen 1
            continue
        }
        if {$text eq "noise: end"} {
            set inside 0
            continue
        }
        if {!$inside || $text eq ""} continue
        if {![regexp {^(inoise|onoise)_total(\S*)\s*=\s*(\S+)$} $text -> kind part value]} {
            error "unparsed noise line: $text"
        }
        if {![::pausize::bench::finite $value]} {
            error "noise value is not a number: $text"
        }
        if {$kind eq "inoise"} continue
        if {$part eq ""} {
            if {$total ne ""} {
                error "the noise summary gives onoise_total twice"
            }
            set total $value
            continue
        }
        lassign [device_of $part] device component
        if {$component eq ""} {
            if {[dict exists $devices $device]} {
                error "the noise summary gives $device twice"
            }
            dict set devices $device $value
        }
    }
    if {!$seen || $inside} {
        error "the log holds no complete noise summary"
    }
    if {$total eq ""} {
        error "the noise summary has no onoise_total"
    }
    return [dict create total $total devices $devices]
}

# Split a noise vector's name into the device and the noise source
#
# After onoise_total, a transistor reads .m.PATH.mMODEL with .SOURCE for each
# of its sources, and a resistor _r.PATH in a subcircuit or _NAME at the top
# level, with _thermal or _1overf for its sources.
proc ::pausize::noise::device_of {part} {
    set part [string tolower $part]
    if {[regexp {^\.m\.(.+)\.m(sky130_\w+)(?:\.(\w+))?$} $part -> path model component]} {
        return [list $path $component]
    }
    if {[regexp {^_r\.([\w.]+?)(?:_(1overf|thermal))?$} $part -> path component]} {
        return [list $path $component]
    }
    if {[regexp {^_(r\w+?)(?:_(1overf|thermal))?$} $part -> path component]} {
        return [list $path $component]
    }
    error "unparsed noise source: $part"
}

# Group the devices' parts by the cell's nets
#
# Fingers of one model with the same gate and channel nets form one group.
# Each switch resistor is labelled with the pair it joins, from switches, and
# each testbench device is a group of its own. The result maps each group's
# label to its summed V2.
proc ::pausize::noise::groups {devices netlist {switches {}}} {
    set labels [dict create]
    foreach transistor [dict get $netlist transistors] {
        lassign $transistor name model type d g s
        set channel [lsort [list $d $s]]
        regsub {^.*__} $model {} short
        dict set labels xdut.[string tolower $name] "$short [lindex $channel 0] [lindex $channel 1] gate $g"
    }
    dict for {name pair} $switches {
        dict set labels xdut.[string tolower $name] "switch [join $pair -]"
    }
    set result [dict create]
    dict for {device value} $devices {
        if {[dict exists $labels $device]} {
            set label [dict get $labels $device]
        } else {
            set label $device
        }
        set sum [expr {[dict exists $result $label] ? [dict get $result $label] : 0.0}]
        dict set result $label [expr {$sum + $value}]
    }
    return $result
}

# Check that the sweep reaches past the noise bandwidth
#
# Above the last point the density falls at least as fast as one pole, so
# the part left out is at most the density there times its frequency. It
# must stay under a hundredth of the total.
proc ::pausize::noise::check_top {total density frequency} {
    variable top_share
    set beyond [expr {$density * $frequency}]
    if {$beyond > $top_share * $total} {
        error [format "the noise above %.3g Hz may reach %.3g V2 of %.3g V2, widen the sweep" \
            $frequency $beyond $total]
    }
    return $beyond
}

# Combine the parts into the figures
#
# The noise across Ci is referred to the input by Cs/Ci, and kT/Cs of the
# phase 1 sampling is added in quadrature.
proc ::pausize::noise::figures {summary cs ratio kelvin} {
    variable boltzmann
    variable negative_share
    set total [dict get $summary total]
    if {$total <= 0} {
        error "the noise across Ci is $total V2"
    }
    set sum 0.0
    dict for {group value} [dict get $summary groups] {
        if {$value < -$negative_share * $total} {
            error [format "%s gives negative noise, %.3g V2 of %.3g V2" $group $value $total]
        }
        set sum [expr {$sum + $value}]
    }
    if {abs($sum - $total) > 0.01 * $total} {
        error [format "the parts add up to %.4g V2 against a total of %.4g V2" $sum $total]
    }
    if {$cs <= 0 || $ratio <= 0 || $kelvin <= 0} {
        error "Cs $cs F, Cs/Ci $ratio and T $kelvin K must be positive"
    }
    set sampled [expr {$boltzmann * $kelvin / $cs}]
    set input [expr {sqrt($total / ($ratio * $ratio) + $sampled)}]
    set result [dict create vn_in_uv [expr {1e6 * $input}] \
        vn_out_uv [expr {1e6 * $input * $ratio}] \
        vn_ci_uv [expr {1e6 * sqrt($total)}] vn_ktc_uv [expr {1e6 * sqrt($sampled)}] \
        cs_pf [expr {1e12 * $cs}] cs_ci $ratio]

    # Rank the groups, referred to the input
    set ranked [lsort -stride 2 -index 1 -real -decreasing [dict get $summary groups]]
    set largest {}
    foreach {group value} [lrange $ranked 0 5] {
        lappend largest $group [expr {1e6 * sqrt(max(0.0, $value)) / $ratio}]
    }
    dict set result largest $largest
    return $result
}

# Run the bench in the signoff run folder
proc ::pausize::noise::main {arguments} {
    variable here
    variable capacitors
    variable vout_target
    variable vout_tolerance
    set bench [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $here noise.sp]}]
    lassign [::pausize::bench::environment] folder header path
    set vdd [::pausize::bench::setting SIGNOFF_VDD]
    set temp [::pausize::bench::setting SIGNOFF_TEMP]
    foreach {name value} [list SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp] {
        if {![::pausize::bench::finite $value]} {
            error "$name is not a number: '$value'"
        }
    }

    # Find the closed switches and the capacitor ratio
    set netlist [::pausize::bench::cell $path]
    set pairs [closed $netlist]
    set areas [::pausize::mim::areas $path $capacitors]
    set ratio [expr {([dict get $areas csa] + [dict get $areas csb]) / [dict get $areas ci]}]
    puts [format "noise: %d closed switch pairs, Cs/Ci %.5f from the MiM areas" [dict size $pairs] $ratio]

    # Probe the switches
    set testbench [::pausize::bench::deck $bench $header $path]
    set log [::pausize::bench::simulate $folder noise_probe [probe_deck $testbench $netlist $pairs]]
    set names {vout_v cs_f}
    foreach net [controls $netlist] {
        lappend names level_$net
    }
    for {set index 1} {$index <= [dict size $pairs]} {incr index} {
        lappend names probe${index}_up probe${index}_down
    }
    set values [::pausize::bench::measures $log $names]
    check_levels $values $netlist $vdd
    set resistances [resistances $values $pairs]
    dict for {pair resistance} $resistances {
        puts [format "noise: switch %s to %s, %.1f Ohm" {*}$pair $resistance]
    }

    # Run the noise analysis with the switches replaced
    set replacement [file join [file normalize $folder] noise_cells.spice]
    set channel [open $replacement w]
    puts -nonewline $channel [replaced $netlist $pairs $resistances]
    close $channel
    set testbench [::pausize::bench::deck $bench $header $replacement]
    set log [::pausize::bench::simulate $folder noise [noise_deck $testbench]]
    set vout [dict get [::pausize::bench::measures $log vout_v] vout_v]
    if {abs($vout - $vout_target) > $vout_tolerance} {
        error [format "output at %.4f V in the noise run, not held at %.2f V" $vout $vout_target]
    }
    set summary [contributions $log]
    set top [::pausize::bench::measures $log {top_v2hz top_hz}]
    check_top [dict get $summary total] [dict get $top top_v2hz] [dict get $top top_hz]
    set switches [dict create]
    set index 0
    dict for {pair resistance} $resistances {
        dict set switches Rswitch[incr index] $pair
    }
    dict set summary groups [groups [dict get $summary devices] $netlist $switches]

    # Print the figures once all of them are known
    set result [figures $summary [dict get $values cs_f] $ratio [expr {$temp + 273.15}]]
    set rank 0
    foreach {group value} [dict get $result largest] {
        incr rank
        if {$rank > 3} break
        puts [format "noise: contributor %d, %s, %.2f uV at the input" $rank $group $value]
        puts [format "contributor%d_uv = %.3f" $rank $value]
    }
    foreach name {vn_ci_uv vn_ktc_uv vn_out_uv cs_pf cs_ci vn_in_uv} {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pausize::noise::main $::argv} message]} {
        puts stderr "noise: $message"
        exit 1
    }
    exit 0
}
