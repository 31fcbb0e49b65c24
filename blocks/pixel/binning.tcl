# Binned readout bench

namespace eval ::pausize::pixel::binning {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable electron 1.602176634e-19
    variable pixels {00 01 10 11}

    # Patterns as name, share of the full binned range, charge weights of
    # pixels 00, 01, 10 and 11, and the delay of each pixel's pulse after
    # the one before in ns
    variable calibration {half 0.50 {1 2 3 4} 0}
    variable patterns {
        dark 0.02 {4 3 2 1} 0
        tenth 0.10 {1 1 1 17} 0
        quarter 0.25 {2 5 1 3} 30
        three_quarters 0.75 {4 3 2 1} 0
        full 1.00 {17 1 1 1} 0
    }

    # A pattern's total must differ from the calibration's by this share of
    # the calibration's total, and the set must reach from this low share of
    # the range up to this high share
    variable apart 0.1
    variable lowest 0.05
    variable highest 0.95

    # Timing of one pattern in ns
    #
    # The reset lasts 400 ns so that the column is back from the last
    # pattern's level before rst falls. The signal sample comes 1.6 us after
    # the last pulse, where a fall of the line over the full range has
    # settled within 10 uV, since a longer wait only adds the leakage of the
    # joined node.
    variable timing [dict create reset 400 hold 300 lead 20 pulse 100 settle 1600 check 300 gap 20]

    # Time step of the transient in ns
    #
    # A run at 0.2 ns moved the figure by less than 0.01 % at tt and ff_hot
    # and took three to four times as long.
    variable step 1.0

    # Largest spread of the four sense nodes at the signal sample and the
    # largest drift of the column over the settling check, in V
    variable spread_limit 1e-3
    variable drift_limit 1e-4
}
source [file join $::pausize::pixel::binning::here drive.tcl]
source [file join $::pausize::pixel::binning::root lib bench.tcl]

# Read the full binned range from the design record
#
# The range is the tt corner's binned full well at every corner, so that
# every corner is given the same charges.
proc ::pausize::pixel::binning::full_range {record} {
    if {![dict exists $record corners tt well_binned_ke]} {
        error "the design record has no binned full well at tt"
    }
    set range [dict get $record corners tt well_binned_ke]
    if {![::pausize::bench::finite $range] || $range <= 0} {
        error "the binned full well at tt is not a positive number: '$range'"
    }
    return [expr {1e3 * $range}]
}

# Share a total among the four pixels by the pattern's weights
proc ::pausize::pixel::binning::charges {total weights} {
    variable pixels
    if {[llength $weights] != [llength $pixels]} {
        error "weights {$weights} name [llength $weights] pixels, not [llength $pixels]"
    }
    set sum 0.0
    foreach weight $weights {
        if {![::pausize::bench::finite $weight] || $weight <= 0} {
            error "weight '$weight' is not a positive number"
        }
        set sum [expr {$sum + $weight}]
    }
    return [lmap weight $weights {expr {$total * $weight / $sum}}]
}

# Check that a pattern set reaches from near dark to the full range
proc ::pausize::pixel::binning::span {shares} {
    variable lowest
    variable highest
    set sorted [lsort -real $shares]
    if {[lindex $sorted 0] > $lowest || [lindex $sorted end] < $highest} {
        error [format "the patterns span %.3g to %.3g of the range, not %.3g to %.3g" \
            [lindex $sorted 0] [lindex $sorted end] $lowest $highest]
    }
}

# Lay out the patterns in time
#
# The result holds, for each pattern in order, its name, the fall of rst,
# the reset sample, the start of each pixel's pulse, the settling check and
# the signal sample, all in ns.
proc ::pausize::pixel::binning::plan {patterns} {
    variable timing
    variable pixels
    dict with timing {}
    set result {}
    set start 0.0
    foreach {name share weights stagger} $patterns {
        set fall [expr {$start + $reset}]
        set sample [expr {$fall + $hold}]
        set pulses {}
        foreach pixel $pixels {
            lappend pulses [expr {$sample + $lead + [llength $pulses] * $stagger}]
        }
        set signal [expr {[lindex $pulses end] + $pulse + $settle}]
        lappend result [dict create name $name fall $fall reset $sample pulses $pulses \
            early [expr {$signal - $check}] signal $signal]
        set start [expr {$signal + $gap}]
    }
    return $result
}

# Write the deck of one transient over every pattern
proc ::pausize::pixel::binning::deck {header path netlist load patterns range step} {
    variable electron
    variable timing
    variable pixels
    set times [plan $patterns]
    set lines [list "* pixel group binned readout" "" ".include \"[file normalize $header]\"" \
        ".include \"[file normalize $path]\"" ""]

    # Supplies, column loads and the group
    lappend lines {*}[::pausize::pixel::drive::supplies] {*}[::pausize::pixel::drive::loads {*}$load]
    lappend lines [::pausize::pixel::drive::instance $netlist] ""

    # Hold LO, BIN and row 0's select high and reset before every pattern
    set rst {{0 1}}
    foreach time $times {
        if {[llength $rst] > 1} {
            lappend rst [list [expr {[dict get $time fall] - [dict get $timing reset]}] 1]
        }
        lappend rst [list [dict get $time fall] 0]
    }
    set schedule [dict create rst $rst sel0 {{0 1}} sel1 {{0 0}} lo0 {{0 1}} lo1 {{0 1}} \
        bin0 {{0 1}} bin1 {{0 1}}]
    lappend lines {*}[::pausize::pixel::drive::controls $schedule] ""

    # Inject each pattern's charges
    foreach time $times {name share weights stagger} $patterns {
        set total [expr {$share * $range}]
        foreach pixel $pixels charge [charges $total $weights] start [dict get $time pulses] {
            lappend lines [::pausize::pixel::drive::inject ${name}_$pixel sn$pixel $start \
                [dict get $timing pulse] [expr {1e15 * $charge * $electron}]]
        }
    }
    lappend lines ""

    # Sample the column and the sense nodes
    foreach time $times {
        set name [dict get $time name]
        foreach {key at} [list reset [dict get $time reset] early [dict get $time early] \
                signal [dict get $time signal]] {
            lappend lines [format ".meas tran %s_%s find v(col0) at=%.6gn" $key $name $at]
        }
        lappend lines [format ".meas tran node_reset_%s find v(xdut.sn00) at=%.6gn" $name \
            [dict get $time reset]]
        foreach pixel $pixels {
            lappend lines [format ".meas tran node%s_%s find v(xdut.sn%s) at=%.6gn" $pixel $name \
                $pixel [dict get $time signal]]
        }
    }
    set stop [expr {[dict get [lindex $times end] signal] + [dict get $timing gap]}]
    lappend lines "" [format ".tran %gn %gn" $step $stop] "" ".control" "set num_threads=1" \
        ".endc" ".end" ""
    return [join $lines \n]
}

# Name the values that each pattern leaves in the log
proc ::pausize::pixel::binning::names {patterns} {
    variable pixels
    set result {}
    foreach {name share weights stagger} $patterns {
        lappend result reset_$name early_$name signal_$name node_reset_$name
        foreach pixel $pixels {
            lappend result node${pixel}_$name
        }
    }
    return $result
}

# Read each pattern's samples from a log
proc ::pausize::pixel::binning::samples {log patterns} {
    variable pixels
    set values [::pausize::bench::measures $log [names $patterns]]
    set result [dict create]
    foreach {name share weights stagger} $patterns {
        set nodes [lmap pixel $pixels {dict get $values node${pixel}_$name}]
        dict set result $name [dict create \
            reset [dict get $values reset_$name] \
            early [dict get $values early_$name] \
            signal [dict get $values signal_$name] \
            node_reset [dict get $values node_reset_$name] \
            nodes $nodes]
    }
    return $result
}

# Pair each pattern's total in electrons with its binned step in V
proc ::pausize::pixel::binning::steps {measured patterns range} {
    set result [dict create]
    foreach {name share weights stagger} $patterns {
        set sample [dict get $measured $name]
        set total [tcl::mathop::+ {*}[charges [expr {$share * $range}] $weights]]
        dict set result $name [list $total [expr {[dict get $sample reset] - [dict get $sample signal]}]]
    }
    return $result
}

# Work out the binned charge and error of every pattern
#
# The calibration and each pattern are given as {total step}, the total in
# electrons and the step in V. The result holds the gain in V per electron,
# each pattern's read charge and error in %, the worst error and its sign.
proc ::pausize::pixel::binning::figures {calibration patterns} {
    variable apart
    lassign $calibration reference step
    foreach value [list $reference $step] {
        if {![::pausize::bench::finite $value]} {
            error "the calibration holds '$value', not a number"
        }
    }
    if {$reference <= 0} {
        error "the calibration total of $reference electrons is not positive"
    }
    if {$step <= 0} {
        error [format "the calibration step of %.4g mV is not positive" [expr {1e3 * $step}]]
    }
    if {[dict size $patterns] == 0} {
        error "no pattern besides the calibration"
    }
    set gain [expr {$step / $reference}]

    set result [dict create gain $gain patterns {}]
    set worst -1.0
    set signed 0.0
    dict for {name pattern} $patterns {
        lassign $pattern total step
        foreach value [list $total $step] {
            if {![::pausize::bench::finite $value]} {
                error "pattern $name holds '$value', not a number"
            }
        }
        if {$total <= 0} {
            error "pattern $name has a total of $total electrons"
        }
        if {abs($total - $reference) < $apart * $reference} {
            error [format "pattern %s at %.4g electrons is within %g %% of the calibration's total" \
                $name $total [expr {100.0 * $apart}]]
        }
        if {$step <= 0} {
            error [format "pattern %s has a step of %.4g mV" $name [expr {1e3 * $step}]]
        }
        set read [expr {$step / $gain}]
        set error [expr {100.0 * ($read - $total) / $total}]
        dict set result patterns $name [dict create total $total step $step read $read error $error]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            set signed $error
        }
    }
    dict set result worst $worst
    dict set result signed $signed
    return $result
}

# Check that the ideal load stands for the sink at a pattern's level
#
# The ideal load sinks its current at any column level, where the sized
# sink needs its VDSAT. A column below it returns a message, and the run's
# figure is then printed as 100 %, so that the row fails with a figure
# rather than with a run that gives none.
proc ::pausize::pixel::binning::below_floor {name sample floor} {
    if {[dict get $sample signal] < $floor} {
        return [format "pattern %s takes the column to %.4f V, below the sink's VDSAT of %.4f V" \
            $name [dict get $sample signal] $floor]
    }
    return ""
}

# Take the figure of a run, 100 % where a pattern fell below the floor
proc ::pausize::pixel::binning::judged {worst breaches} {
    if {[llength $breaches] > 0} {
        return 100.0
    }
    return $worst
}

# Check that the follower stands for the readout
#
# Four sense nodes that have not shared their charge, or a column still
# moving at the signal sample, are faults of the readout that the error of
# the binned charge shows, so they only return a warning each.
proc ::pausize::pixel::binning::check {name sample} {
    variable spread_limit
    variable drift_limit
    set warnings {}
    set nodes [dict get $sample nodes]
    set spread [expr {[tcl::mathfunc::max {*}$nodes] - [tcl::mathfunc::min {*}$nodes]}]
    if {$spread > $spread_limit} {
        lappend warnings [format "pattern %s leaves the sense nodes %.3g mV apart" $name [expr {1e3 * $spread}]]
    }
    set drift [expr {[dict get $sample signal] - [dict get $sample early]}]
    if {abs($drift) > $drift_limit} {
        lappend warnings [format "pattern %s: the column still moves %.3g mV before the signal sample" \
            $name [expr {1e3 * $drift}]]
    }
    return $warnings
}

# Read the options of a run
#
# -step sets the transient's time step in ns, for a comparison run, and
# -record reads another design record.
proc ::pausize::pixel::binning::options {arguments} {
    variable root
    variable step
    set result [dict create step $step record [file join $root build pixel record.dict]]
    if {[llength $arguments] % 2} {
        error "usage: binning.tcl ?-step NS? ?-record PATH?"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -step {
                if {![::pausize::bench::finite $value] || $value <= 0} {
                    error "time step '$value' is not a positive number of ns"
                }
                dict set result step $value
            }
            -record {
                dict set result record $value
            }
            default {
                error "unknown option '$option', expected -step or -record"
            }
        }
    }
    return $result
}

# Run the bench in the signoff run folder
proc ::pausize::pixel::binning::main {arguments} {
    variable calibration
    variable patterns
    set options [options $arguments]
    lassign [::pausize::bench::environment] folder header path
    set corner [::pausize::bench::setting SIGNOFF_CORNER]

    # Read the range, the column load and the sink's VDSAT
    set record_path [dict get $options record]
    set record [::pausize::record::read $record_path]
    set range [full_range $record]
    set load [::pausize::pixel::drive::column_load $record_path]
    if {![dict exists $record corners $corner sink_vdsat]} {
        error "the design record has no sink VDSAT at $corner"
    }
    set floor [dict get $record corners $corner sink_vdsat]
    span [concat [lindex $calibration 1] [lmap {name share weights stagger} $patterns {set share}]]
    puts [format "binning: full range %.1f ke, the binned full well at tt, used at %s" \
        [expr {1e-3 * $range}] $corner]

    # Simulate every pattern in one transient
    set netlist [::pausize::bench::cell $path]
    set ports [dict get $netlist ports]
    if {$ports ne [dict get $record ports]} {
        error "the cell's ports {$ports} are not the design record's {[dict get $record ports]}"
    }
    set all [concat $calibration $patterns]
    set started [clock milliseconds]
    set log [::pausize::bench::simulate $folder binning [deck $header $path $netlist $load $all $range \
        [dict get $options step]]]
    set measured [samples $log $all]

    # Check and report each pattern's readout
    set lowest Inf
    set spread 0.0
    set drift 0.0
    set breaches {}
    foreach {name share weights stagger} $all {
        set sample [dict get $measured $name]
        set breach [below_floor $name $sample $floor]
        if {$breach ne ""} {
            puts "binning: $breach"
            lappend breaches $name
        }
        foreach warning [check $name $sample] {
            puts "binning: warning: $warning"
        }
        set nodes [dict get $sample nodes]
        set spread [expr {max($spread, [tcl::mathfunc::max {*}$nodes] - [tcl::mathfunc::min {*}$nodes])}]
        set drift [expr {max($drift, abs([dict get $sample signal] - [dict get $sample early]))}]
        set total [expr {$share * $range}]
        set drop [expr {[dict get $sample reset] - [dict get $sample signal]}]
        set node [expr {[dict get $sample node_reset] - [lindex [dict get $sample nodes] 0]}]
        set shares [lmap charge [charges $total $weights] {format %.1f [expr {1e-3 * $charge}]}]
        puts [format "binning: %s, %.1f ke as %s ke, column %.4f to %.4f V, sense node %.4f to %.4f V,\
            follower gain %s" $name [expr {1e-3 * $total}] [join $shares /] [dict get $sample reset] \
            [dict get $sample signal] [dict get $sample node_reset] [lindex [dict get $sample nodes] 0] \
            [expr {$node > 0 ? [format %.4f [expr {$drop / $node}]] : "unknown"}]]
        set lowest [expr {min($lowest, [dict get $sample signal])}]
    }
    puts [format "binning: lowest column %.4f V, sink VDSAT %.4f V at %s" $lowest $floor $corner]
    set steps [steps $measured $all $range]
    set name [lindex $calibration 0]
    set result [figures [dict get $steps $name] [dict remove $steps $name]]
    puts [format "binning: %d patterns read in %.1f s" [expr {[llength $all] / 4}] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]

    # Print the figures once all of them are known
    puts [format "cg_binned_uv = %.5f" [expr {1e6 * [dict get $result gain]}]]
    puts [format "node_spread_mv = %.4f" [expr {1e3 * $spread}]]
    puts [format "column_drift_mv = %.4f" [expr {1e3 * $drift}]]
    puts [format "range_ke = %.1f" [expr {1e-3 * $range}]]
    dict for {name pattern} [dict get $result patterns] {
        puts [format "total_%s_ke = %.2f" $name [expr {1e-3 * [dict get $pattern total]}]]
        puts [format "err_%s_pct = %.4f" $name [dict get $pattern error]]
    }
    if {[llength $breaches] > 0} {
        puts [format "binning: the ideal load does not stand for the sink in pattern %s, so sum_err_pct is\
            printed as 100 %% in place of %.4f %%" [join $breaches {, }] [dict get $result worst]]
    }
    puts [format "sum_err_signed_pct = %.4f" [dict get $result signed]]
    puts [format "sum_err_pct = %.4f" [judged [dict get $result worst] $breaches]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pausize::pixel::binning::main $::argv} message]} {
        puts stderr "binning: $message"
        exit 1
    }
    exit 0
}
