# Gain select bench

namespace eval ::pausize::column::gainsel {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # Row under test: pixel row 0, reset through group row 0
    variable reset_lines {rst0 bin0 bin1 lo0 lo1}
    variable select sel0

    # Schedule of one conversion in ns: reset, charge, high-gain sample 2 us
    # after the charge with the switches closed, reset again, reset sample
    # 2 us after the release, threshold step and the decision. Row lines
    # switch in 10 ns.
    variable release {rst0 200 bin0 220 bin1 220 lo0 240 lo1 240}
    variable reference_at 290
    variable inject {300 400}
    variable sample_at 2410
    variable switches_open 2420
    variable second_reset {2470 2670}
    variable reset_sample_at 4720
    variable threshold_at 4730
    variable decide_at 5030
    variable stop 5040
    variable edge 10.0

    # Calibration ramp: a constant current from 300 ns for 2.5 us, which
    # takes the sense node past the whole high-gain range at about half the
    # line's slew rate. It passes the range at about 2 us, before the deck's
    # second reset, which the calibration run goes through as well.
    variable ramp {300 2800}
    variable ramp_stop 2850
    variable ramp_reach 1.5

    # Search: the branch test at the threshold less and plus 3 % of the
    # range, then halving each comparator's bracket. The figure is the far
    # end of the last bracket, so it never reads below the trip's error.
    variable offset_pct 3.0
    variable wide_pct 50.0
    variable halvings 6

    # Largest time step of the transients in ns, and the deck's options
    #
    # The default charge tolerance of 10 fC let the reset level of the
    # column move by up to 2 mV from one run to the next, so the deck asks
    # for 0.01 fC. With it, steps of 5, 10, 20 and 100 ns gave last brackets
    # within one bracket, 0.094 % of the range, of each other at tt on the
    # first layout of the strip (worst trips 0.656, 0.562, 0.563 and 0.656 %).
    variable step_ns 20.0
    variable options ".option chgtol=1e-17"

    # A decision must be within this share of a rail to count as a branch
    variable rail_share 0.1

    variable figures {trip_err_pct right}
    variable vrst 1.5
}
source [file join $::pausize::column::gainsel::here column.tcl]

# Sense node of pixel row 0 on a column line, found through its SEL and
# follower, so that a layout fault that renames inner nets still finds it
proc ::pausize::column::gainsel::sense_node {cell line} {
    return [dict get [::pausize::column::line::pixel $cell col$line 0] sense]
}

# Lines of the patch, from its ports
proc ::pausize::column::gainsel::lines {cell} {
    set result {}
    foreach port [dict get $cell ports] {
        if {[regexp {^col(\d+)$} $port -> line]} {
            lappend result $line
        }
    }
    if {[llength $result] == 0} {
        error "the cell [dict get $cell name] has no column lines"
    }
    foreach line $result {
        if {"lg$line" ni [dict get $cell ports]} {
            error "the cell [dict get $cell name] has col$line but no lg$line"
        }
    }
    foreach port {vthr azb cbias ibias} {
        if {$port ni [dict get $cell ports]} {
            error "the cell [dict get $cell name] has no $port port"
        }
    }
    return [lsort -integer $result]
}

# Control line sources of the conversion
#
# Every group but group row 0 is held at reset, so that no node floats.
proc ::pausize::column::gainsel::controls {cell} {
    variable reset_lines
    variable release
    variable second_reset
    variable select
    variable edge
    set result {}
    foreach port [dict get $cell ports] {
        if {![regexp {^(rst|sel|lo|bin)\d+$} $port]} continue
        if {$port eq $select} {
            lappend result "V$port $port 0 {vdd}"
        } elseif {$port in $reset_lines} {
            set fall [dict get $release $port]
            lassign $second_reset start end
            set delay [expr {$fall - [dict get $release rst0]}]
            set points [list {0 1} [list $fall 0] [list $start 1] [list [expr {$end + $delay}] 0]]
            lappend result [::pausize::pixel::drive::control $port $points $edge]
        } elseif {[string match sel* $port]} {
            lappend result "V$port $port 0 0"
        } else {
            lappend result "V$port $port 0 {vdd}"
        }
    }
    return $result
}

# Write the deck of the whole search
#
# Each line's charge is the DC value of its own source, in fC, which the
# control script alters between runs. The calibration run drives the same
# sense nodes with a constant current instead.
proc ::pausize::column::gainsel::deck {header netlist cell load} {
    variable options
    variable inject
    variable ramp
    variable ramp_stop
    variable ramp_reach
    variable edge
    variable threshold_at
    variable switches_open
    variable reference_at
    variable sample_at
    variable reset_sample_at
    variable decide_at
    variable stop
    variable step_ns
    variable offset_pct
    variable wide_pct
    variable halvings
    set lines [lines $cell]
    dict with load {}

    set text [list "* gainsel: gain select trip search through pixel row 0" $options \
        ".include \"[file normalize $header]\"" ".include \"[file normalize $netlist]\"" \
        "Vdd vdd 0 {vdd}" "Vss vss 0 0" [format "Vreset vrst 0 %.4f" $vrst] \
        [format "Iibias vdd ibias %.6g" $bias] [format "Icbias vdd cbias %.6g" $comparator] \
        [format "Vthr vthr 0 pwl(0 0 %gn 0 %gn %.5f)" $threshold_at [expr {$threshold_at + 20}] $threshold] \
        [format "Vazb azb 0 pwl(0 0 %gn 0 %gn {vdd})" $switches_open [expr {$switches_open + $edge}]]]
    lappend text {*}[controls $cell]

    # Charge pulse and calibration ramp shapes, each of unit height
    lassign $inject start end
    lappend text [format "Vshape shape 0 pwl(0 0 %gn 0 %gn 1 %gn 1 %gn 0)" $start [expr {$start + $edge}] \
        $end [expr {$end + $edge}]]
    lassign $ramp ramp_start ramp_end
    lappend text [format "Vramp ramp 0 pwl(0 0 %gn 0 %gn 1 %gn 1 %gn 0)" $ramp_start \
        [expr {$ramp_start + $edge}] $ramp_end [expr {$ramp_end + $edge}]]
    set width [expr {($end - $start) * 1e-9}]
    set ramp_width [expr {($ramp_end - $ramp_start) * 1e-9}]
    set ramp_current [expr {$csn * $ramp_reach / $ramp_width}]

    # One SEL device off at the line's two levels, whose capacitance with the
    # extracted wiring sizes the rows beyond the patch
    lassign [dict get [::pausize::column::line::pixel $cell col[lindex $lines 0] 0] select] \
        - model - d - s - parameters
    foreach {key level} [list top $top bottom [expr {$top - 1.0}]] {
        lappend text [format "Vline_%s line_%s 0 dc %.6g ac 1" $key $key $level] \
            [format "Vfar_%s far_%s 0 dc %.6g" $key $key $vrst]
        set terminals [expr {$d eq "col[lindex $lines 0]" ? "line_$key 0 far_$key" : "far_$key 0 line_$key"}]
        lappend text "Xsel_$key $terminals 0 $model [join $parameters]"
    }

    foreach line $lines {
        set node [::pausize::bench::node $cell [sense_node $cell $line]]
        lappend text [format "Cadd%d col%d 0 1e-12" $line $line]
        lappend text "Vq$line q$line 0 dc 0" "Vr$line r$line 0 dc 0"
        lappend text [format "Bq%d %s 0 I=v(shape)*v(q%d)*%.6g+v(ramp)*v(r%d)" $line $node $line \
            [expr {1e-15 / $width}] $line]
    }
    lappend text "xdut [join [dict get $cell ports]] [dict get $cell name]"

    # Load: each line's share of its wiring a row and the SEL device, for
    # every row beyond the patch
    lappend text ".control" "set num_threads=1" "ac lin 1 1e6 1e6" \
        "let csel = -(imag(i(vline_top)) + imag(i(vline_bottom))) / (2 * 2 * pi * 1e6)"
    foreach line $lines {
        lappend text [format "let cadd = %d * (%.6g + csel)" $rows [expr {[dict get $wiring col$line] / $patch}]] \
            "alter cadd$line = \$&cadd" "echo \"load $line \$&cadd \$&csel\""
    }
    lappend text "destroy all"

    # Calibration: the charge at which each sense node has fallen by the
    # threshold and by the whole range
    foreach line $lines {
        lappend text [format "alter vr%d dc = %.6g" $line $ramp_current]
    }
    lappend text [format "tran %gn %gn" $step_ns $ramp_stop]
    foreach line $lines {
        set node [::pausize::bench::node $cell [sense_node $cell $line]]
        lappend text "meas tran level$line find v($node) at=${reference_at}n" \
            "let mark = level$line - $threshold_fraction * $range" \
            "meas tran tth$line when v($node)=\$&mark fall=1" \
            "let mark = level$line - $range" \
            "meas tran trange$line when v($node)=\$&mark fall=1" \
            [format "let qth = %.6g * (tth%d - %.6g)" [expr {$ramp_current * 1e15}] $line \
                [expr {($ramp_start + $edge / 2.0) * 1e-9}]] \
            [format "let qrange = %.6g * (trange%d - %.6g)" [expr {$ramp_current * 1e15}] $line \
                [expr {($ramp_start + $edge / 2.0) * 1e-9}]] \
            "set qth$line = \"\$&qth\"" "set qrange$line = \"\$&qrange\"" \
            "echo \"calibration $line \$&level$line \$qth$line \$qrange$line\""
    }
    lappend text "destroy all"
    foreach line $lines {
        lappend text "alter vr$line dc = 0"
    }

    # Branch test at both sides of the threshold
    foreach {side sign} {below -1 above 1} {
        foreach line $lines {
            lappend text "let q = \$qth$line + $sign * $offset_pct / 100 * \$qrange$line" "alter vq$line dc = \$&q" \
                "set q${side}$line = \"\$&q\""
        }
        lappend text [format "tran %gn %gn" $step_ns $stop]
        foreach line $lines {
            set node [::pausize::bench::node $cell [sense_node $cell $line]]
            lappend text "meas tran ${side}_lg$line find v(lg$line) at=${decide_at}n" \
                "meas tran ${side}_ref$line find v($node) at=${reference_at}n" \
                "meas tran ${side}_hg$line find v($node) at=${sample_at}n" \
                "meas tran ${side}_col$line find v(col$line) at=${sample_at}n" \
                "meas tran ${side}_rcol$line find v(col$line) at=${reset_sample_at}n"
            lappend text \
                "echo \"branch $side $line \$q${side}$line \$&${side}_lg$line \$&${side}_ref$line \$&${side}_hg$line\
                    \$&${side}_col$line \$&${side}_rcol$line\"" \
                "set ${side}_lg$line = \"\$&${side}_lg$line\""
        }
        lappend text "destroy all"
    }

    # Bracket each trip: within the branch offsets where both branches were
    # right, else on the side where the wrong branch was picked
    foreach line $lines {
        lappend text \
            "let low = \$qth$line - $offset_pct / 100 * \$qrange$line" \
            "let high = \$qth$line + $offset_pct / 100 * \$qrange$line" \
            "let below = \$below_lg$line" "let above = \$above_lg$line" \
            "if below > $vdd / 2" \
            "  let high = low" "  let low = \$qth$line - $wide_pct / 100 * \$qrange$line" \
            "end" \
            "if above < $vdd / 2" \
            "  let low = high" "  let high = \$qth$line + $wide_pct / 100 * \$qrange$line" \
            "end" \
            "set low$line = \"\$&low\"" "set high$line = \"\$&high\""
    }
    lappend text "repeat $halvings"
    foreach line $lines {
        lappend text "  let q = (\$low$line + \$high$line) / 2" "  alter vq$line dc = \$&q" "  set q$line = \"\$&q\""
    }
    lappend text [format "  tran %gn %gn" $step_ns $stop]
    foreach line $lines {
        lappend text "  meas tran decision$line find v(lg$line) at=${decide_at}n" \
            "  if decision$line > $vdd / 2" "    set high$line = \$q$line" "  else" "    set low$line = \$q$line" "  end"
    }
    lappend text "  destroy all" "end"
    foreach line $lines {
        lappend text "echo \"bracket $line \$low$line \$high$line\""
    }
    lappend text ".endc" ".end"
    return "[join $text \n]\n"
}

# Read the echoed lines of the search
proc ::pausize::column::gainsel::read_log {log lines} {
    set result [dict create]
    foreach line $lines {
        foreach kind {load calibration below above bracket} {
            dict set result $line $kind {}
        }
    }
    foreach text [split $log \n] {
        set words [regexp -all -inline {\S+} $text]
        switch -- [lindex $words 0] {
            calibration {
                lassign $words - line level qth qrange
                set values [list level $level qth $qth qrange $qrange]
            }
            branch {
                lassign $words - side line q decision reference sample column reset_column
                set values [list q $q decision $decision reference $reference sample $sample \
                    column $column reset_column $reset_column]
            }
            bracket {
                lassign $words - line low high
                set values [list low $low high $high]
            }
            load {
                lassign $words - line added sel
                set values [list added $added sel $sel]
            }
            default continue
        }
        if {![dict exists $result $line]} {
            error "the log names line '$line', which the patch does not have: $text"
        }
        foreach {name value} $values {
            if {![::pausize::bench::finite $value]} {
                error "$name of line $line is not a number in: [string trim $text]"
            }
        }
        set kind [expr {[lindex $words 0] eq "branch" ? $side : [lindex $words 0]}]
        if {[dict get $result $line $kind] ne ""} {
            error "the log holds two $kind lines of line $line"
        }
        dict set result $line $kind $values
    }
    dict for {line kinds} $result {
        dict for {kind values} $kinds {
            if {$values eq ""} {
                error "the log has no $kind line of line $line"
            }
        }
    }
    return $result
}

# Work out each comparator's trip, branches and the figures
#
# The trip error is the far end of the last bracket from the threshold
# charge, in % of the range. A branch counts only at a full logic level.
proc ::pausize::column::gainsel::results {data vdd threshold_fraction range} {
    variable rail_share
    set worst 0.0
    set right 1
    set lines {}
    dict for {line kinds} $data {
        dict with kinds {}
        if {[dict get $load added] <= 0 || [dict get $load sel] <= 0} {
            error "line $line: the rows beyond the patch add [dict get $load added] F"
        }
        set qth [dict get $calibration qth]
        set qrange [dict get $calibration qrange]
        if {$qrange <= 0 || $qth <= 0 || $qth >= $qrange} {
            error "line $line: threshold charge $qth fC and range charge $qrange fC are out of order"
        }
        set low [dict get $bracket low]
        set high [dict get $bracket high]
        if {$high < $low} {
            error "line $line: the last bracket runs from $low fC down to $high fC"
        }
        set trip [expr {($low + $high) / 2.0}]
        set error_pct [expr {100.0 * ($trip - $qth) / $qrange}]
        set far [expr {100.0 * max(abs($low - $qth), abs($high - $qth)) / $qrange}]
        set worst [expr {max($worst, $far)}]
        set low_ok [expr {[dict get $below decision] < $rail_share * $vdd}]
        set high_ok [expr {[dict get $above decision] > (1.0 - $rail_share) * $vdd}]
        set line_right [expr {$low_ok && $high_ok}]
        if {!$line_right} {
            set right 0
        }

        # Threshold charge from the two settled branch runs, as a cross-check
        # of the calibration ramp
        set drop_below [expr {[dict get $below reference] - [dict get $below sample]}]
        set drop_above [expr {[dict get $above reference] - [dict get $above sample]}]
        if {$drop_above <= $drop_below} {
            error "line $line: the sense node falls less for the larger charge"
        }
        set target [expr {$threshold_fraction * $range}]
        set settled [expr {[dict get $below q] + ($target - $drop_below) * ([dict get $above q] - [dict get $below q])
            / ($drop_above - $drop_below)}]
        lappend lines $line [dict create trip_pct $error_pct far_pct $far right $line_right \
            check_pct [expr {100.0 * ($settled - $qth) / $qrange}] qth $qth qrange $qrange \
            step [expr {[dict get $below reset_column] - [dict get $below column]}] \
            added [dict get $load added] sel [dict get $load sel] \
            below [dict get $below decision] above [dict get $above decision]]
    }
    return [dict create trip_err_pct $worst right $right lines $lines]
}

# Read the load of the testbench from the design records and the wiring
#
# The line's level at reset, from the column record, sets where the SEL
# device is read.
proc ::pausize::column::gainsel::load {root corner cell} {
    set column [::pausize::record::read [file join $root build column record.dict]]
    set pixel [::pausize::record::read [file join $root build pixel record.dict]]
    set lines [lmap line [lines $cell] {string cat col $line}]
    return [dict create \
        vrst $::pausize::column::gainsel::vrst \
        bias [dict get $column column current] \
        comparator [dict get $column threshold current] \
        threshold [dict get $column threshold step_V] \
        threshold_fraction [dict get $column threshold fraction] \
        range [dict get $column threshold range_V] \
        csn [expr {1e-15 * [dict get $pixel corners $corner csn_fF]}] \
        top [dict get $column corners $corner line_top] \
        rows [expr {[dict get $column column rows] - [dict get $column column rows_patch]}] \
        patch [dict get $column column rows_patch] \
        wiring [::pausize::column::line::wiring $cell $lines]]
}

# Run the bench in the signoff run folder
proc ::pausize::column::gainsel::main {arguments} {
    variable root
    variable step_ns
    variable options
    variable figures
    foreach {option value} $arguments {
        switch -- $option {
            -step {set step_ns $value}
            -options {set options $value}
            default {error "unknown option '$option', expected -step or -options"}
        }
    }
    set started [clock milliseconds]
    lassign [::pausize::bench::environment] folder header path
    set corner [::pausize::bench::setting SIGNOFF_CORNER]
    set vdd [::pausize::bench::setting SIGNOFF_VDD]
    set cell [::pausize::bench::cell $path]
    set load [load $root $corner $cell]
    dict set load vdd $vdd
    puts [format "gainsel: %s at %s, threshold step %.4f V, step %g ns" \
        [dict get $cell name] $corner [dict get $load threshold] $step_ns]

    set log [::pausize::bench::simulate $folder gainsel [deck $header $path $cell $load]]
    set data [read_log $log [lines $cell]]
    set result [results $data $vdd [dict get $load threshold_fraction] [dict get $load range]]
    foreach {line values} [dict get $result lines] {
        dict with values {}
        puts [format "gainsel: line %d threshold %.3f fC of %.3f fC, trip %+.3f %% (bracket to %.3f %%),\
            settled check %+.3f %%, column %.4f V below reset, decisions %.3f V and %.3f V, right %d,\
            %.4f pF added" $line $qth $qrange $trip_pct $far_pct $check_pct $step $below $above $right \
            [expr {1e12 * $added}]]
    }
    puts [format "gainsel: bench ran in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    foreach name $figures {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pausize::column::gainsel::main $::argv} message]} {
        puts stderr "gainsel: $message"
        exit 1
    }
    exit 0
}
