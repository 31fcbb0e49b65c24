# Column line bench tests

package require tcltest 2

namespace eval ::column::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. blocks column column.tcl]
    variable cases [file join $here cases column]
    variable root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        column-[pid]-[clock milliseconds]]
    variable lines {col0 col1 col2 col3 col4 col5 col6 col7}

    # Conductance that the line sees from the follower at the low level of
    # the step and SEL's resistance there, at tt, from the sizing record
    variable conductance 119.3e-6
    variable resistance 2.24e3
}

set ::column::test::standalone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {$::column::test::standalone} {
    ::tcltest::configure -verbose {start pass error}
    ::tcltest::configure {*}$::argv
}
source $::column::test::script
source [file join $::column::test::here .. lib devices.tcl]
source [file join $::column::test::here cases waveform.tcl]

namespace eval ::column::test {

# Read and write whole files
proc readText {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc writeText {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Points of one line: row 0 at 1.2 V, row 1 at a low level
#
# Each step runs straight to 10 mV from its end level and reaches it 20 ns
# later, so the band's edge, 1 mV from the end, is crossed 18 ns after the
# first of those points. The times count from the 50 % point of the SEL
# edge, 1 ns after the switch. A drift {start level} takes row 1 from its
# level at start to the given level at the end of its window.
proc points {fall_ns rise_ns {low 0.2} {drift {}}} {
    set timing $::pausize::column::line::timing
    set fall [dict get $timing fall]
    set rise [dict get $timing rise]
    set near [expr {$fall + 1.0 + $fall_ns - 18.0}]
    set back [expr {$rise + 1.0 + $rise_ns - 18.0}]
    set result [list 0 1.2 $fall 1.2 $near [expr {$low + 0.01}] [expr {$near + 20}] $low]
    if {$drift eq ""} {
        lappend result $rise $low
    } else {
        lassign $drift start level
        lappend result $start $low $rise $level
    }
    lappend result $back 1.19 [expr {$back + 20}] 1.2 [dict get $timing stop] 1.2
    return $result
}

# Write a waveform of every line and read its figures
#
# Each line's fall and rise times are given in ns; a line left out takes
# the times of the default.
proc figures {name times {default {1000 500}} {extra {}}} {
    variable root
    variable lines
    set wave [dict create]
    foreach line $lines {
        set pair [expr {[dict exists $times $line] ? [dict get $times $line] : $default}]
        dict set wave v($line) [points {*}$pair]
    }
    set wave [dict merge $wave $extra]
    set ::folder $root
    write $name.txt [::lines $wave]
    set result [::pausize::column::line::figures \
        [::pausize::bench::waveform [file join $root $name.txt]] $lines]
    return [list [format %.3f [dict get $result t_settle_us]] [lindex [dict get $result slowest] 0] \
        [lindex [dict get $result slowest] 1]]
}

# Write a log that prints each name with its value
proc log {values} {
    set text "Note: Compatibility modes selected: hs a\n\n"
    foreach {name value} $values {
        append text "$name = $value\n"
    }
    return $text
}

# Values of the short run's log, every line stepping from 1.18 V by 1 V
proc probe_values {} {
    variable lines
    set result [list far 1.694]
    foreach line $lines {
        lappend result top_$line 1.18 low_$line 0.18
    }
    return $result
}

# Sink currents of the bias log, in A
proc currents {values} {
    variable lines
    set result {}
    foreach line $lines value $values {
        lappend result i_$line $value
    }
    return $result
}

# Read the figures that a bench run printed
proc printed {text} {
    return [::pausize::bench::measures $text $::pausize::column::line::figures]
}

# Check that every input is there, since a check that cannot run fails
if {![file readable [file join $cases run_tt.txt]]} {
    error "column: no file at '[file join $cases run_tt.txt]'"
}
if {[auto_execok ngspice] eq ""} {
    error "column: ngspice is not on the PATH"
}
if {![info exists ::env(PDK_ROOT)] || ![file readable \
        [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]]} {
    error "column: no SKY130 models under PDK_ROOT"
}
file mkdir $root
puts "column: cases in $cases, scratch folder $root"
set run [readText [file join $cases run_tt.txt]]

# Settling times on synthetic waveforms
test column-1.1 {a step that settles at 1.99 us reads below 2 us} -body {
    lassign [figures just_inside {} {1990 500}] time
    list $time [expr {$time < 2.0}]
} -result {1.990 1}

test column-1.2 {a step that settles at 2.01 us reads above 2 us} -body {
    lassign [figures just_outside {} {2010 500}] time
    list $time [expr {$time > 2.0}]
} -result {2.010 1}

test column-1.3 {a slower rise gives the settling time} -body {
    figures rise_slower {col3 {1200 1600}} {1000 500}
} -result {1.600 rise col3}

test column-1.4 {a slower fall gives the settling time} -body {
    figures fall_slower {col3 {1600 1200}} {1000 500}
} -result {1.600 fall col3}

test column-1.5 {the slowest line is found first or last} -body {
    list [figures slow_first {col0 {1700 500}}] [figures slow_last {col7 {1700 500}}]
} -result {{1.700 fall col0} {1.700 fall col7}}

# Waveforms that must fail
test column-2.1 {a line still moving at the end of the falling window fails} -body {
    figures drifting {} {1000 500} [dict create v(col4) [points 1000 500 0.2 {5000 0.1998}]]
} -returnCodes error -result {col4 is still moving at the end of the fall window: 0.2000 mV over the last 0.50 us, more than 0.1000 mV}

test column-2.2 {a line that moves 0.09 mV over the last 0.5 us passes} -body {
    figures creeping {} {1000 500} [dict create v(col4) [points 800 500 0.2 {5000 0.19991}]]
} -result {1.000 fall col0}

test column-2.3 {a line still moving before the falling step fails} -body {
    set early [lreplace [points 1000 500] 2 3 1000 1.2 1500 1.1998]
    figures early {} {1000 500} [dict create v(col2) $early]
} -returnCodes error -result {col2 is still moving at the end of the row 0 window: 0.2000 mV over the last 0.50 us, more than 0.1000 mV}

test column-2.4 {a step 3 % short of 1 V fails} -body {
    figures short {} {1000 500} [dict create v(col1) [points 1000 500 0.23]]
} -returnCodes error -result {the fall step of col1 is 0.9700 V, not 1.00 V within 2 %}

test column-2.5 {a missing waveform fails} -body {
    ::pausize::column::line::figures [::pausize::bench::waveform [file join $root nothere.txt]] $lines
} -returnCodes error -match glob -result {no waveform file at *nothere.txt'}

test column-2.6 {a waveform with a garbled field fails} -body {
    figures garbled {} {1000 500}
    set ::folder $root
    write garbled.txt [edit [split [string trimright [readText [file join $root garbled.txt]] \n] \n] 1500 4 nan]
    ::pausize::bench::waveform [file join $root garbled.txt]
} -returnCodes error -match glob -result {*v(col3) is not a finite number: 'nan'}

test column-2.7 {a waveform without one of the lines fails} -body {
    set ::folder $root
    set wave [dict create]
    foreach line [lrange $lines 0 end-1] {
        dict set wave v($line) [points 1000 500]
    }
    write six.txt [::lines $wave]
    ::pausize::column::line::figures [::pausize::bench::waveform [file join $root six.txt]] $lines
} -returnCodes error -match glob -result {the waveform has no v(col7) column, *}

# Logs of the short runs
test column-3.1 {the short run's log gives every line's step} -body {
    set levels [::pausize::column::line::probe_read [log [probe_values]] $lines]
    list [format %.4f [dict get $levels far]] [lsort -unique [lmap step [dict values [dict get $levels step]] \
        {format %.4f $step}]]
} -result {1.6940 1.0000}

test column-3.2 {a short run's log without one level fails} -body {
    ::pausize::column::line::probe_read [log [dict remove [probe_values] low_col5]] $lines
} -returnCodes error -result {0 lines of low_col5 in the log, expected 1}

test column-3.3 {a short run's log with a garbled level fails} -body {
    ::pausize::column::line::probe_read [log [dict replace [probe_values] top_col2 1.18x]] $lines
} -returnCodes error -result {top_col2 is not a number: '1.18x'}

test column-3.4 {an empty log fails} -body {
    ::pausize::column::line::probe_read "" $lines
} -returnCodes error -result {0 lines of far in the log, expected 1}

test column-3.5 {the charge is scaled once, then corrected along the secant} -body {
    list [format %.3f [::pausize::column::line::next_charge {{50.0 0.8}}]] \
        [format %.3f [::pausize::column::line::next_charge {{50.0 0.8} {62.5 0.95}}]]
} -result {62.500 66.667}

# Logs of the bias sinks
test column-4.1 {rising currents give the last line's} -body {
    set bias [::pausize::column::line::bias_read [log [currents {6.50e-6 6.51e-6 6.52e-6 6.53e-6
        6.54e-6 6.55e-6 6.56e-6 6.57e-6}]] $lines]
    list [dict get $bias line] [dict get $bias current]
} -result {col7 6.57e-6}

test column-4.2 {falling currents give the first line's} -body {
    set bias [::pausize::column::line::bias_read [log [currents {6.57e-6 6.56e-6 6.55e-6 6.54e-6
        6.53e-6 6.52e-6 6.51e-6 6.50e-6}]] $lines]
    list [dict get $bias line] [dict get $bias current]
} -result {col0 6.57e-6}

test column-4.3 {a bias log without one line fails} -body {
    ::pausize::column::line::bias_read [log [dict remove [currents [lrepeat 8 6.5e-6]] i_col4]] $lines
} -returnCodes error -result {0 lines of i_col4 in the log, expected 1}

test column-4.4 {a bias log with a garbled current fails} -body {
    ::pausize::column::line::bias_read [log [dict replace [currents [lrepeat 8 6.5e-6]] i_col6 inf]] $lines
} -returnCodes error -result {i_col6 is not a number: 'inf'}

# The run at tt against hand figures
#
# run_tt.txt is the printed output of one bench run at tt; its README says
# how it was made.
test column-5.1 {the settling time meets the hand figure within 25 %} -body {
    variable conductance
    variable resistance
    set figures [printed $run]
    set current [expr {1e-6 * [dict get $figures i_bias_ua]}]
    set capacitance [expr {1e-12 * [dict get $figures c_line_pf]}]
    set linear [expr {$current / $conductance}]
    set slew [expr {$capacitance * ([dict get $figures step_fall_v] - $linear) / $current}]
    set tau [expr {$capacitance * (1.0 / $conductance + $resistance)}]
    set hand [expr {1e6 * ($slew + $tau * log($linear / 1e-3))}]
    set measured [dict get $figures t_settle_us]
    puts [format "column: settling %.4f us measured, %.4f us by hand, %.1f us of it slewing" \
        $measured $hand [expr {1e6 * $slew}]]
    expr {abs($measured / $hand - 1.0) < 0.25}
} -result 1

test column-5.2 {the bias current meets an operating point of the mirror alone within 1 %} -body {
    set figures [printed $run]
    if {![regexp {sink (\S+) A} $run -> source]} {
        error "run_tt.txt names no sink current"
    }
    set folder [file join $root mirror]
    file mkdir $folder
    writeText [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set deck [list "* sink mirror alone" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach name {
        continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom
        continuous/models_global continuous/models_fet corners/tt corners/tt/specialized_cells
    } {
        lappend deck ".include [file join $kit $name.spice]"
    }
    set model [::pausize::devices::get n2 model]
    set size [format "w=%s l=%s" [::pausize::devices::get n2 w] [::pausize::devices::get n2 l]]
    dict for {key value} [::pausize::devices::geometry n2] {
        append size " $key=$value"
    }
    lappend deck ".temp 27" "Vdd vdd 0 3.3" "Iibias vdd ibias $source" \
        [format "Vout out 0 %.6f" [dict get $figures v_top]]
    set reads {}
    foreach finger {1 2} {
        lappend deck "Xdiode$finger ibias ibias 0 0 $model $size" "Xout$finger out ibias 0 0 $model $size"
        lappend reads "@m.xout$finger.m$model\[id\]"
    }
    lappend deck ".control" "set num_threads=1" "op" "let i_out = [join $reads { + }]" "print i_out" \
        ".endc" ".end" ""
    set ::env(SPICE_USERINIT_DIR) $folder
    try {
        set log [::pausize::bench::simulate $folder mirror [join $deck \n]]
    } finally {
        unset ::env(SPICE_USERINIT_DIR)
    }
    set mirror [dict get [::pausize::bench::measures $log i_out] i_out]
    set bench [expr {1e-6 * [dict get $figures i_bias_ua]}]
    puts [format "column: sink %.4f uA in the bench, %.4f uA in the mirror alone at %.4f V" \
        [expr {1e6 * $bench}] [expr {1e6 * $mirror}] [dict get $figures v_top]]
    expr {abs($bench / $mirror - 1.0) < 0.01}
} -result 1

# Wiring of the rows
test column-7.1 {the line's wiring leaves out the foot's own nets and counts the rows' and ground whole} -body {
    set cell [dict create lines [list "* wiring" "C1 col0 vss 1e-15" "C2 col0 xgs0_g1 2e-15" \
        "C3 vthr col0 3e-15" "C4 col0 sel0 4e-15" "C5 col0 col1 5e-15" "C6 lg1 col1 6e-15" "C7 ibias col1 7e-15"]]
    set result [::pausize::column::line::wiring $cell {col0 col1}]
    list [format %.1f [expr {1e15 * [dict get $result col0]}]] [format %.1f [expr {1e15 * [dict get $result col1]}]]
} -result {10.0 5.0}

test column-7.2 {a garbled capacitor on a line fails} -body {
    ::pausize::column::line::wiring [dict create lines [list "C1 col0 vss 1e-15x"]] {col0}
} -returnCodes error -result {unreadable capacitor line: C1 col0 vss 1e-15x}

# Lines judged less their pixel's drift
#
# Row 0's sense node sits at 1.4 V and row 1's 1 V / 0.85 lower, so the
# follower's gain reads 0.85. A drifting line takes row 1 from 0.2 V at
# 5000 ns to its level at the end of the window.
proc tracked {name line_drift sense_drift {apart {}}} {
    variable root
    variable lines
    set timing $::pausize::column::line::timing
    set rise [dict get $timing rise]
    set wave [dict create]
    set senses [dict create]
    set low [expr {1.4 - 1.0 / 0.85}]
    if {$apart ne ""} {
        set low [expr {1.4 - $apart}]
    }
    foreach line $lines {
        set drift [expr {$line eq "col4" ? [list 5000 [expr {0.2 + $line_drift}]] : {}}]
        dict set wave v($line) [points 1000 500 0.2 $drift]
        dict set wave v(a_$line) [list 0 1.4 [dict get $timing stop] 1.4]
        set end [expr {$line eq "col4" ? $low + $sense_drift : $low}]
        dict set wave v(b_$line) [list 0 $low 5000 $low $rise $end [dict get $timing stop] $end]
        dict set senses $line [dict create 0 a_$line 1 b_$line]
    }
    set ::folder $root
    write $name.txt [::lines $wave]
    set result [::pausize::column::line::figures \
        [::pausize::bench::waveform [file join $root $name.txt]] $lines $senses]
    return [list [format %.3f [dict get $result t_settle_us]] [format %.3f [dict get $result lines col4 gain]]]
}

test column-6.1 {a line that drifts with its pixel's sense node is judged less the drift} -body {
    tracked with_pixel 0.0002 [expr {0.0002 / 0.85}]
} -result {1.000 0.850}

test column-6.2 {a line that drifts while its pixel's sense node holds still fails} -body {
    tracked without_pixel 0.0002 0.0
} -returnCodes error -match glob -result {col4 is still moving at the end of the fall window: *}

test column-6.3 {sense nodes too close to scale the drift fail} -body {
    tracked close 0.0 0.0 0.05
} -returnCodes error -result {the sense nodes of col0 are 0.0500 V apart, too close to scale the drift}

test column-6.4 {a waveform without a pixel's sense node fails} -body {
    set ::folder $root
    set wave [dict create]
    set senses [dict create]
    foreach line $lines {
        dict set wave v($line) [points 1000 500]
        dict set senses $line [dict create 0 a_$line 1 b_$line]
    }
    write nosense.txt [::lines $wave]
    ::pausize::column::line::figures [::pausize::bench::waveform [file join $root nosense.txt]] $lines $senses
} -returnCodes error -result {the waveform has no v(a_col0) column for col0}

file delete -force $root

}

if {$::column::test::standalone} {
    set failed $::tcltest::numTests(Failed)
    ::tcltest::cleanupTests
    exit [expr {$failed > 0}]
}
