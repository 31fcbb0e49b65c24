# Column line settling and bias bench

namespace eval ::pausize::column::line {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable column_record [file join $root build column record.dict]
    variable pixel_record [file join $root build pixel record.dict]

    # Timing of the transient in ns
    #
    # Group row 0 is reset until the release, whose switches open in the
    # order rst, bin, lo. Row 1 takes its charge while it is not selected.
    # Row 0 stays selected for more than 1 us after the release, so that the
    # line is still over the last 0.5 us before the falling step even after
    # the reset's feedthrough.
    variable timing [dict create rst 100 bin 120 lo 140 inject 200 width 200 fall 1500 rise 5500 stop 9500]

    # Timing of the short runs that find the charge, in ns
    #
    # They leave out the rows beyond the patch, so the line settles within
    # tens of ns, and the levels that they read are the full run's, since
    # these do not depend on the line's capacitance.
    variable probe [dict create rst 100 bin 120 lo 140 inject 200 width 200 fall 500 rise 800 stop 850]

    # Longest time step of the transient in ns
    #
    # At tt a step of 20 ns gave a settling time of 1.1991 us and a rise of
    # 0.5319 us, with the full run in 3.0 s; a step of 5 ns gave 1.2005 us
    # and 0.5345 us in 9.8 s, 0.1 % and 0.5 % apart.
    variable step_ns 20.0
    variable options {}

    # Settling band as a share of the step, the stillness limit in V over
    # the last stretch of each window in ns, and the step in V with its
    # tolerance as a share
    variable band 1e-3
    variable still_V 1e-4
    variable still_ns 500.0
    variable step_V 1.0
    variable step_tolerance 0.02

    # The short runs stop once every line's step is within this share of
    # the target, or after this many runs
    variable probe_tolerance 5e-3
    variable probe_runs 4

    # Frequency of the AC read of the SEL device in Hz
    variable frequency 1e6

    # Ports of the patch and what drives them
    #
    # The comparator's ports are driven only when the netlist has them, and
    # its outputs are left open. Its auto-zero switches stay closed, as
    # while a line settles to a sample in readout.
    variable controls {^(rst|bin|lo|sel)\d+$}
    variable foot {^(xgs\d+_\S+|cbias|ibias|vthr|azb|lg\d+)$}
    variable outputs {^lg\d+$}
    variable figures {t_settle_us t_fall_us t_rise_us step_fall_v step_rise_v i_bias_ua v_top
        c_wiring_row_ff c_sel_ff c_row_ff c_added_pf c_line_pf}
}
source [file join $::pausize::column::line::root blocks pixel drive.tcl]
foreach name {bench mim} {
    source [file join $::pausize::column::line::root lib $name.tcl]
}

# Read the figures of the column and pixel records at a corner
#
# The charge that moves the line by the step is first estimated from the
# sense node's capacitance and the follower's gain.
proc ::pausize::column::line::design {column_path pixel_path corner} {
    variable step_V
    set column [::pausize::record::read $column_path]
    set pixel [::pausize::record::read $pixel_path]
    foreach key {{column current} {column rows} {column rows_patch} {threshold current}} {
        if {![dict exists $column {*}$key]} {
            error "design record '$column_path' has no '[join $key]'"
        }
    }
    foreach key {csn_fF follower_gain} {
        if {![dict exists $pixel corners $corner $key]} {
            error "design record '$pixel_path' has no $key at corner '$corner'"
        }
    }
    set result [dict create \
        current [dict get $column column current] \
        rows [dict get $column column rows] \
        rows_patch [dict get $column column rows_patch] \
        comparator [dict get $column threshold current] \
        charge_fC [expr {[dict get $pixel corners $corner csn_fF] * $step_V \
            / [dict get $pixel corners $corner follower_gain]}]]
    dict for {name value} $result {
        if {![::pausize::bench::finite $value] || $value <= 0} {
            error "design figure $name is not a positive number: '$value'"
        }
    }
    if {[dict get $result rows] <= [dict get $result rows_patch]} {
        error "a column of [dict get $result rows] rows is no longer than the patch"
    }
    return $result
}

# List the column lines of the cell, in order
proc ::pausize::column::line::lines {cell} {
    set result {}
    foreach port [dict get $cell ports] {
        if {[regexp {^col(\d+)$} $port -> index]} {
            lappend result [list $index $port]
        }
    }
    if {[llength $result] == 0} {
        error "cell [dict get $cell name] has no column line ports"
    }
    return [lmap pair [lsort -integer -index 0 $result] {lindex $pair 1}]
}

# Find the pixel of a row on a line: its SEL device and its sense node
#
# SEL joins the follower's source to the line and has the row's select on
# its gate; the follower joins its source to vdd. The extractor may swap
# drain and source, so both are tried.
proc ::pausize::column::line::pixel {cell line row} {
    set selects {}
    foreach device [dict get $cell transistors] {
        lassign $device name model type d g s
        if {$g eq "sel$row" && ($d eq $line || $s eq $line)} {
            lappend selects $device
        }
    }
    if {[llength $selects] != 1} {
        error "[llength $selects] SEL devices join row $row to $line, expected 1"
    }
    set select [lindex $selects 0]
    lassign $select name model type d g s
    set source [expr {$d eq $line ? $s : $d}]
    set followers {}
    foreach device [dict get $cell transistors] {
        lassign $device name model type d g s
        if {($d eq $source && $s eq "vdd") || ($s eq $source && $d eq "vdd")} {
            lappend followers $device
        }
    }
    if {[llength $followers] != 1} {
        error "[llength $followers] followers drive $source of row $row on $line, expected 1"
    }
    return [dict create select $select source $source sense [lindex $followers 0 4]]
}

# Sum the extracted capacitors on each line that the rows of the array add, in F
#
# A capacitor between two lines counts whole on both. Capacitors to the
# foot's own nets (the comparator's inner nets, its bias, threshold and
# switch lines, its output and the sinks' bias) appear once in a column and
# are left out. The line's capacitance to ground cannot be split between
# the rows and the foot, so it counts whole and errs high: col0's went from
# 24.1 fF to 28.7 fF when the comparator row was drawn, about 0.6 fF a row.
proc ::pausize::column::line::wiring {cell lines} {
    variable foot
    set result [dict create]
    foreach line $lines {
        dict set result $line 0.0
    }
    foreach text [dict get $cell lines] {
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] == 0 || ![string match -nocase c* [lindex $words 0]]} continue
        if {[llength $words] != 4 || [catch {::pausize::mim::number [lindex $words 3]} farads]
                || ![::pausize::bench::finite $farads]} {
            error "unreadable capacitor line: [string trim $text]"
        }
        set nets [lrange $words 1 2]
        if {[regexp $foot [lindex $nets 0]] || [regexp $foot [lindex $nets 1]]} continue
        foreach line [lsort -unique $nets] {
            if {[dict exists $result $line]} {
                dict set result $line [expr {[dict get $result $line] + $farads}]
            }
        }
    }
    return $result
}

# Plan every control line of the patch
#
# Group row 0 is reset and released; every other group is held at reset so
# that no node floats. Row 0 is selected, then row 1, then row 0 again. In
# the hold plan every select is off and every reset on.
proc ::pausize::column::line::schedule {cell timing plan} {
    variable controls
    dict with timing {}
    set result [dict create]
    foreach port [dict get $cell ports] {
        if {![regexp $controls $port]} continue
        regexp {^([a-z]+)(\d+)$} $port -> kind index
        if {$plan eq "hold"} {
            dict set result $port [list [list 0 [expr {$kind ne "sel"}]]]
            continue
        }
        switch -- $kind {
            rst {set points [expr {$index == 0 ? [list {0 1} [list $rst 0]] : {{0 1}}}]}
            bin {set points [expr {$index <= 1 ? [list {0 1} [list $bin 0]] : {{0 1}}}]}
            lo {set points [expr {$index <= 1 ? [list {0 1} [list $lo 0]] : {{0 1}}}]}
            sel {
                set points [switch -- $index {
                    0 {list {0 1} [list $fall 0] [list $rise 1]}
                    1 {list {0 0} [list $fall 1] [list $rise 0]}
                    default {list {0 0}}
                }]
            }
        }
        dict set result $port $points
    }
    return $result
}

# Drive the patch: supplies, bias, controls and the comparator's ports
proc ::pausize::column::line::circuit {cell design timing plan} {
    variable controls
    variable outputs
    set result [::pausize::pixel::drive::supplies]
    set lines [lines $cell]
    if {"ibias" ni [dict get $cell ports]} {
        error "cell [dict get $cell name] has no ibias port"
    }
    foreach port [dict get $cell ports] {
        if {$port in {vdd vss vrst} || $port in $lines || [regexp "$controls|$outputs" $port]} continue
        switch -- $port {
            ibias {lappend result [format "Iibias vdd ibias %.6g" [dict get $design current]]}
            cbias {lappend result [format "Icbias vdd cbias %.6g" [dict get $design comparator]]}
            vthr {lappend result "Vvthr vthr 0 0"}
            azb {lappend result "Vazb azb 0 0"}
            default {error "port '$port' of [dict get $cell name] has no drive in the bench"}
        }
    }
    dict for {name points} [schedule $cell $timing $plan] {
        lappend result [::pausize::pixel::drive::control $name $points]
    }
    lappend result [::pausize::pixel::drive::instance $cell]
    return $result
}

# Write the include lines of a deck
proc ::pausize::column::line::includes {title header netlist} {
    return [list "* column: $title" ".include \"[file normalize $header]\"" \
        ".include \"[file normalize $netlist]\"" ""]
}

# Inject each line's row 1 charge
proc ::pausize::column::line::injections {cell timing charges} {
    set result {}
    foreach line [lines $cell] {
        set sense [dict get [pixel $cell $line 1] sense]
        lappend result [::pausize::pixel::drive::inject _$line $sense [dict get $timing inject] \
            [dict get $timing width] [dict get $charges $line]]
    }
    return $result
}

# Write the deck of a short run that reads the levels of both rows
#
# Row 1's level is read as row 0's select starts to rise. Row 2's follower
# source stands for an unselected follower.
proc ::pausize::column::line::probe_deck {header netlist cell design charges} {
    variable probe
    variable step_ns
    set lines [includes "levels of rows 0 and 1 without the column load" $header $netlist]
    lappend lines {*}[circuit $cell $design $probe select] {*}[injections $cell $probe $charges]
    set fall [dict get $probe fall]
    set rise [dict get $probe rise]
    set source [dict get [pixel $cell [lindex [lines $cell] 0] 2] source]
    lappend lines ".control" "set num_threads=1" "set numdgt=10" [format "tran %gn %gn 0 %gn" $step_ns [dict get $probe stop] $step_ns] \
        "meas tran far find v([::pausize::bench::node $cell $source]) at=${fall}n"
    foreach line [lines $cell] {
        lappend lines "meas tran top_$line find v($line) at=${fall}n" \
            "meas tran low_$line find v($line) at=${rise}n"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Read both rows' levels of every line and the unselected follower's level
proc ::pausize::column::line::probe_read {log lines} {
    set names {far}
    foreach line $lines {
        lappend names top_$line low_$line
    }
    set values [::pausize::bench::measures $log $names]
    set result [dict create far [dict get $values far] top {} low {} step {}]
    foreach line $lines {
        set top [dict get $values top_$line]
        set low [dict get $values low_$line]
        dict set result top $line $top
        dict set result low $line $low
        dict set result step $line [expr {$top - $low}]
    }
    return $result
}

# Pick each line's next charge from its runs so far, as {charge step} pairs
#
# The first correction scales the charge to the target step; later ones
# take the secant of the last two runs, since the sense node's capacitance
# grows as it falls.
proc ::pausize::column::line::next_charge {runs} {
    variable step_V
    foreach run $runs {
        lassign $run charge step
        if {![::pausize::bench::finite $step] || $step < 0.2 * $step_V || $step > 5.0 * $step_V} {
            error [format "%.3f fC moved the line by %s V, too far from %.2f V to correct" \
                $charge $step $step_V]
        }
    }
    if {[llength $runs] == 1} {
        lassign [lindex $runs 0] charge step
        return [expr {$charge * $step_V / $step}]
    }
    lassign [lindex $runs end-1] q0 s0
    lassign [lindex $runs end] q1 s1
    if {$s1 == $s0} {
        error [format "charges of %.3f and %.3f fC moved the line alike" $q0 $q1]
    }
    return [expr {$q1 + ($step_V - $s1) * ($q1 - $q0) / ($s1 - $s0)}]
}

# Check whether every line's last run is within the probe's tolerance
proc ::pausize::column::line::found {history} {
    variable step_V
    variable probe_tolerance
    dict for {line runs} $history {
        if {abs([lindex $runs end 1] - $step_V) > $probe_tolerance * $step_V} {
            return 0
        }
    }
    return 1
}

# Write the deck of one SEL device alone, off, at each line level
#
# The device is copied from the netlist with its gate and body at 0 V and
# its far terminal at an unselected follower's level. The current of an AC
# volt on the line terminal is its capacitance on the line.
proc ::pausize::column::line::select_deck {header netlist cell far levels} {
    variable frequency
    set line [lindex [lines $cell] 0]
    lassign [dict get [pixel $cell $line 0] select] name model type d g s b parameters
    set lines [includes "SEL device $name of $line, off" $header $netlist]
    set reads {}
    dict for {key level} $levels {
        lappend lines [format "Vline_%s line_%s 0 dc %.9g ac 1" $key $key $level] \
            [format "Vfar_%s far_%s 0 dc %.9g" $key $key $far]
        set terminals [expr {$d eq $line ? "line_$key 0 far_$key" : "far_$key 0 line_$key"}]
        lappend lines "Xsel_$key $terminals 0 $model [join $parameters]"
        lappend reads "let c_sel_$key = -imag(i(Vline_$key)) / (2 * pi * $frequency)" "print c_sel_$key"
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=10" \
        [format "ac lin 1 %g %g" $frequency $frequency] {*}$reads ".endc" ".end" ""
    return [join $lines \n]
}

# Size the capacitor that stands for the rows beyond the patch on each line
#
# A row adds its share of the line's extracted wiring and one SEL device.
# The SEL capacitance is the mean of its reads at the two levels of the
# step, between which the line spends its time.
proc ::pausize::column::line::loads {wiring selects design} {
    set sel 0.0
    dict for {key farads} $selects {
        if {![::pausize::bench::finite $farads] || $farads <= 0} {
            error "the SEL capacitance at the $key level is '$farads', not a positive number"
        }
        set sel [expr {$sel + $farads / [dict size $selects]}]
    }
    set rows [dict get $design rows]
    set patch [dict get $design rows_patch]
    set result [dict create]
    dict for {line farads} $wiring {
        if {$farads <= 0} {
            error "line $line has no extracted wiring capacitance"
        }
        set row [expr {$farads / $patch + $sel}]
        dict set result $line [dict create wiring [expr {$farads / $patch}] sel $sel row $row \
            added [expr {($rows - $patch) * $row}] total [expr {$rows * $row}]]
    }
    return $result
}

# Write the deck of the full run
#
# Each line carries its added capacitor, and each row 1 sense node loses
# its own charge. Every line's waveform is written for the settling times.
proc ::pausize::column::line::transient_deck {header netlist cell design loads charges} {
    variable timing
    variable step_ns
    variable options
    set lines [includes "row select steps with the full column load" $header $netlist]
    lappend lines {*}[circuit $cell $design $timing select] {*}[injections $cell $timing $charges]
    foreach line [lines $cell] {
        lappend lines [format "Cadd_%s %s 0 %.6g" $line $line [dict get $loads $line added]]
    }
    if {$options ne ""} {
        lappend lines ".options $options"
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %gn %gn 0 %gn" $step_ns [dict get $timing stop] $step_ns] \
        "wrdata column_lines.txt [join [lmap line [lines $cell] {string cat v( $line )}]]\
            [join [lmap name [senses $cell] {string cat v( $name )}]]" \
        ".endc" ".end" ""
    return [join $lines \n]
}

# Name the sense nodes of rows 0 and 1 on every line, as {line {0 node 1 node}}
proc ::pausize::column::line::sense_nodes {cell} {
    set result [dict create]
    foreach line [lines $cell] {
        foreach row {0 1} {
            dict set result $line $row [::pausize::bench::node $cell [dict get [pixel $cell $line $row] sense]]
        }
    }
    return $result
}

# List the sense nodes that the waveform holds
proc ::pausize::column::line::senses {cell} {
    set result {}
    dict for {line rows} [sense_nodes $cell] {
        lappend result {*}[dict values $rows]
    }
    return $result
}

# Measure the span of a waveform over a window
proc ::pausize::column::line::span {times values start end} {
    set low [::pausize::bench::value $times $values $start]
    set high $low
    set last [::pausize::bench::value $times $values $end]
    set low [expr {min($low, $last)}]
    set high [expr {max($high, $last)}]
    set first [expr {[lsearch -sorted -increasing -real -bisect $times $start] + 1}]
    set final [lsearch -sorted -increasing -real -bisect $times $end]
    if {$final >= 0 && [lindex $times $final] == $end} {
        incr final -1
    }
    foreach level [lrange $values $first $final] {
        set low [expr {min($low, $level)}]
        set high [expr {max($high, $level)}]
    }
    return [expr {$high - $low}]
}

# Check that a line is still over the last stretch of a window
#
# The line is taken less its pixel's own drift, the reference values,
# where the bench gives them.
proc ::pausize::column::line::still {times values end line window {reference {}}} {
    variable still_V
    variable still_ns
    set moved [span $times [tracked $values $reference] [expr {$end - $still_ns}] $end]
    if {$moved > $still_V} {
        error [format "%s is still moving at the end of the %s window: %.4f mV over the last %.2f us,\
            more than %.4f mV" $line $window [expr {1e3 * $moved}] [expr {1e-3 * $still_ns}] \
            [expr {1e3 * $still_V}]]
    }
    return $moved
}

# Take reference values from a line's values, point by point
proc ::pausize::column::line::tracked {values reference} {
    if {$reference eq ""} {
        return $values
    }
    if {[llength $reference] != [llength $values]} {
        error "the reference has [llength $reference] points, the line [llength $values]"
    }
    return [lmap value $values offset $reference {expr {$value - $offset}}]
}

# Time one step of a line from the 50 % point of the new row's SEL edge
#
# The step runs from the level at the switch to the level at the end of
# the window. The line is judged less its pixel's drift, the reference
# values, against its level at the end. The time is the last crossing of
# the band's edge before the end, interpolated between samples; it is 0
# when the line never leaves the band after the edge.
proc ::pausize::column::line::settling {times values switch end {reference {}}} {
    variable band
    set edge $::pausize::pixel::drive::edge_ns
    set middle [expr {$switch + $edge / 2.0}]
    set start [::pausize::bench::value $times $values $switch]
    set level [::pausize::bench::value $times $values $end]
    set width [expr {$band * abs($level - $start)}]
    set values [tracked $values $reference]
    set final [::pausize::bench::value $times $values $end]

    # Find the last sample outside the band before the end
    set outside -1
    for {set index [lsearch -sorted -increasing -real -bisect $times $end]} {$index >= 0} {incr index -1} {
        if {[lindex $times $index] >= $end} continue
        if {abs([lindex $values $index] - $final) > $width} {
            set outside $index
            break
        }
    }
    if {$outside < 0 || [lindex $times $outside] < $middle} {
        set time 0.0
    } else {
        set t0 [lindex $times $outside]
        set t1 [lindex $times $outside+1]
        set v0 [lindex $values $outside]
        set v1 [lindex $values $outside+1]
        set target [expr {$v0 > $final ? $final + $width : $final - $width}]
        set time [expr {max(0.0, $t0 + ($target - $v0) * ($t1 - $t0) / ($v1 - $v0) - $middle)}]
    }
    return [dict create time $time start $start final $level step [expr {$level - $start}]]
}

# Scale a selected pixel's sense node into the line's drift
#
# The gain is the line's step over the sense nodes' step between the two
# rows, so the reference follows the pixel's own leakage.
proc ::pausize::column::line::drift {columns line senses fall rise stop times} {
    if {$senses eq ""} {
        return {}
    }
    foreach row {0 1} {
        set name v([dict get $senses $line $row])
        if {![dict exists $columns $name]} {
            error "the waveform has no $name column for $line"
        }
        set sense($row) [dict get $columns $name]
    }
    set values [dict get $columns v($line)]
    set line_step [expr {[::pausize::bench::value $times $values $stop] - [::pausize::bench::value $times $values $rise]}]
    set sense_step [expr {[::pausize::bench::value $times $sense(0) $stop] - [::pausize::bench::value $times $sense(1) $rise]}]
    if {abs($sense_step) < 0.1} {
        error [format "the sense nodes of %s are %.4f V apart, too close to scale the drift" $line $sense_step]
    }
    set gain [expr {$line_step / $sense_step}]
    if {$gain <= 0.5 || $gain >= 1.0} {
        error [format "the follower of %s moves its line %.4f times its sense node" $line $gain]
    }
    set reference {}
    foreach time $times first $sense(0) second $sense(1) {
        set selected [expr {$time > $fall && $time <= $rise ? $second : $first}]
        lappend reference [expr {$gain * $selected}]
    }
    return [dict create gain $gain reference $reference]
}

# Work out both steps of every line from the waveform, times in us
#
# Each line must be still before the falling step and at the end of both
# windows, and each step must be the target step within its tolerance and
# go its own way. Where the sense nodes of rows 0 and 1 are given, each line
# is judged less its selected pixel's drift, because the photodiode's leak
# at 85 C moves a held sense node by about 0.5 mV/us.
proc ::pausize::column::line::figures {wave lines {senses {}}} {
    variable timing
    variable still_ns
    variable step_V
    variable step_tolerance
    set columns [dict get $wave columns]
    set times [lmap time [dict get $columns time] {expr {1e9 * $time}}]
    dict with timing {}
    if {[lindex $times 0] > 0 || [lindex $times end] < $stop} {
        error [format "the waveform spans %g to %g ns, not 0 to %g ns" [lindex $times 0] \
            [lindex $times end] $stop]
    }

    set result [dict create lines [dict create]]
    set worst [dict create fall {-1 {}} rise {-1 {}}]
    foreach line $lines {
        if {![dict exists $columns v($line)]} {
            error "the waveform has no v($line) column, only '[join [dict get $wave names]]'"
        }
        set values [dict get $columns v($line)]
        set drift [drift $columns $line $senses $fall $rise $stop $times]
        set reference [expr {$drift eq "" ? {} : [dict get $drift reference]}]
        still $times $values $fall $line "row 0" $reference
        foreach {direction switch end} [list fall $fall $rise rise $rise $stop] {
            still $times $values $end $line $direction $reference
            set step [settling $times $values $switch $end $reference]
            set size [expr {[dict get $step step] * ($direction eq "fall" ? -1 : 1)}]
            if {abs($size - $step_V) > $step_tolerance * $step_V} {
                error [format "the %s step of %s is %.4f V, not %.2f V within %g %%" $direction $line \
                    $size $step_V [expr {100 * $step_tolerance}]]
            }
            dict set result lines $line $direction [dict merge $step [dict create size $size]]
            if {$drift ne ""} {
                dict set result lines $line gain [dict get $drift gain]
            }
            if {[dict get $step time] > [lindex [dict get $worst $direction] 0]} {
                dict set worst $direction [list [dict get $step time] $line]
            }
        }
    }
    foreach direction {fall rise} {
        lassign [dict get $worst $direction] time line
        dict set result t_${direction}_us [expr {1e-3 * $time}]
        dict set result step_${direction}_v [dict get $result lines $line $direction size]
        dict set result ${direction}_line $line
    }
    set slower [expr {[dict get $result t_fall_us] >= [dict get $result t_rise_us] ? "fall" : "rise"}]
    dict set result t_settle_us [dict get $result t_${slower}_us]
    dict set result slowest [list $slower [dict get $result ${slower}_line]]
    return $result
}

# Write the deck of the bias sinks with every line held at one level
proc ::pausize::column::line::bias_deck {header netlist cell design level} {
    variable timing
    set lines [includes "bias sinks with every SEL off" $header $netlist]
    lappend lines {*}[circuit $cell $design $timing hold]
    set reads {}
    foreach line [lines $cell] {
        lappend lines [format "Vhold_%s %s 0 %.9g" $line $line $level]
        lappend reads "let i_$line = -i(Vhold_$line)" "print i_$line"
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "op" {*}$reads ".endc" ".end" ""
    return [join $lines \n]
}

# Read the sink currents and pick the largest, in A
proc ::pausize::column::line::bias_read {log lines} {
    set values [::pausize::bench::measures $log [lmap line $lines {string cat i_ $line}]]
    set largest {}
    foreach line $lines {
        set current [dict get $values i_$line]
        if {$current <= 0} {
            error [format "the sink of %s draws %.4g A, not a positive current" $line $current]
        }
        if {$largest eq "" || $current > [lindex $largest 1]} {
            set largest [list $line $current]
        }
    }
    return [dict create line [lindex $largest 0] current [lindex $largest 1] \
        currents [lmap line $lines {dict get $values i_$line}]]
}

# Run the bench in the signoff run folder
proc ::pausize::column::line::main {arguments} {
    variable column_record
    variable pixel_record
    variable step_ns
    variable options
    variable step_V
    variable probe_runs
    variable figures

    # Take a step or options of a comparison run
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
    set cell [::pausize::bench::cell $path]
    set lines [lines $cell]
    set design [design $column_record $pixel_record $corner]
    puts [format "column: %s at %s, %d lines, sink %.3g A, comparator %.3g A, step %g ns" \
        [dict get $cell name] $corner [llength $lines] [dict get $design current] \
        [dict get $design comparator] $step_ns]

    # Find each row 1 charge that steps its line by the target
    set charges [dict create]
    set history [dict create]
    foreach line $lines {
        dict set charges $line [dict get $design charge_fC]
    }
    for {set run 1} {1} {incr run} {
        set log [::pausize::bench::simulate $folder column_probe$run \
            [probe_deck $header $path $cell $design $charges]]
        set levels [probe_read $log $lines]
        foreach line $lines {
            dict lappend history $line [list [dict get $charges $line] [dict get $levels step $line]]
        }
        set steps [dict values [dict get $levels step]]
        puts [format "column: run %d steps %.4f to %.4f V for %.3f to %.3f fC" $run \
            [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps] \
            [tcl::mathfunc::min {*}[dict values $charges]] [tcl::mathfunc::max {*}[dict values $charges]]]
        if {[found $history]} break
        if {$run >= $probe_runs} {
            error "the steps are not within the probe's tolerance of $step_V V after $run runs"
        }
        dict for {line runs} $history {
            dict set charges $line [next_charge $runs]
        }
    }
    set top [tcl::mathfunc::max {*}[dict values [dict get $levels top]]]
    puts [format "column: lines with row 0 at %.4f to %.4f V, unselected follower at %.4f V" \
        [tcl::mathfunc::min {*}[dict values [dict get $levels top]]] $top [dict get $levels far]]

    # Size the load of the rows beyond the patch
    set log [::pausize::bench::simulate $folder column_select [select_deck $header $path $cell \
        [dict get $levels far] [dict create top $top bottom [expr {$top - $step_V}]]]]
    set selects [::pausize::bench::measures $log {c_sel_top c_sel_bottom}]
    set loads [loads [wiring $cell $lines] [dict create top [dict get $selects c_sel_top] \
        bottom [dict get $selects c_sel_bottom]] $design]
    puts [format "column: SEL %.4f fF at %.4f V, %.4f fF at %.4f V" \
        [expr {1e15 * [dict get $selects c_sel_top]}] $top \
        [expr {1e15 * [dict get $selects c_sel_bottom]}] [expr {$top - $step_V}]]
    foreach line $lines {
        set load [dict get $loads $line]
        puts [format "column: %s a row %.4f fF wiring and %.4f fF SEL, %.4f pF added for %d rows" \
            $line [expr {1e15 * [dict get $load wiring]}] [expr {1e15 * [dict get $load sel]}] \
            [expr {1e12 * [dict get $load added]}] [expr {[dict get $design rows] - [dict get $design rows_patch]}]]
    }

    # Run both steps and time them
    set wave [file join $folder column_lines.txt]
    file delete $wave
    ::pausize::bench::simulate $folder column_tran [transient_deck $header $path $cell $design $loads $charges]
    set result [figures [::pausize::bench::waveform $wave] $lines [sense_nodes $cell]]
    foreach line $lines {
        set fall [dict get $result lines $line fall]
        set rise [dict get $result lines $line rise]
        puts [format "column: %s fall %.4f to %.4f V in %.4f us, rise to %.4f V in %.4f us, follower gain %.4f" \
            $line [dict get $fall start] [dict get $fall final] [expr {1e-3 * [dict get $fall time]}] \
            [dict get $rise final] [expr {1e-3 * [dict get $rise time]}] [dict get $result lines $line gain]]
    }
    lassign [dict get $result slowest] direction slowest
    puts "column: slowest is the $direction step of $slowest"

    # Read the sinks at the highest level in use
    set level [tcl::mathfunc::max {*}[lmap line $lines {dict get $result lines $line rise final}]]
    set log [::pausize::bench::simulate $folder column_bias [bias_deck $header $path $cell $design $level]]
    set bias [bias_read $log $lines]
    puts [format "column: sinks at %.4f V draw %s uA, the largest on %s" $level \
        [join [lmap current [dict get $bias currents] {format %.4f [expr {1e6 * $current}]}] {, }] \
        [dict get $bias line]]

    # Print the figures once all of them are known
    set heaviest [lindex [lsort -real -decreasing -stride 2 -index 1 \
        [concat {*}[lmap line $lines {list $line [dict get $loads $line added]}]]] 0]
    set load [dict get $loads $heaviest]
    dict set result i_bias_ua [expr {1e6 * [dict get $bias current]}]
    dict set result v_top $level
    dict set result c_wiring_row_ff [expr {1e15 * [dict get $load wiring]}]
    dict set result c_sel_ff [expr {1e15 * [dict get $load sel]}]
    dict set result c_row_ff [expr {1e15 * [dict get $load row]}]
    dict set result c_added_pf [expr {1e12 * [dict get $load added]}]
    dict set result c_line_pf [expr {1e12 * [dict get $load total]}]
    foreach name $figures {
        if {![::pausize::bench::finite [dict get $result $name]]} {
            error "figure $name is not a number: '[dict get $result $name]'"
        }
    }
    puts "column: load figures of $heaviest, the most heavily loaded line"
    puts [format "column: bench ran in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    foreach name $figures {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pausize::column::line::main $::argv} message]} {
        puts stderr "column: $message"
        exit 1
    }
    exit 0
}
