# Gain select bench tests

package require tcltest 2

namespace eval ::gainsel::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. blocks column gainsel.tcl]
    variable cases [file join $here cases gainsel]

    # Charges of the synthetic comparators in fC
    variable qth 36.0
    variable qrange 45.0
}

set ::gainsel::test::standalone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {$::gainsel::test::standalone} {
    ::tcltest::configure -verbose {start pass error}
    ::tcltest::configure {*}$::argv
}
source $::gainsel::test::script

namespace eval ::gainsel::test {

# Read a whole file
proc readText {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Write the echoed lines of one synthetic comparator
#
# The trip lies at the given % of the range from the threshold, inside a
# bracket of the given width; the decisions of the two branch runs are in V.
proc comparator {line trip_pct {width_pct 0.375} {below 0.0} {above 3.3}} {
    variable qth
    variable qrange
    set trip [expr {$qth + $trip_pct / 100.0 * $qrange}]
    set low [expr {$trip - $width_pct / 200.0 * $qrange}]
    set high [expr {$trip + $width_pct / 200.0 * $qrange}]
    set q_below [expr {$qth - 0.03 * $qrange}]
    set q_above [expr {$qth + 0.03 * $qrange}]

    # Sense node drops of 1 V per range charge, column at 0.84 of it
    set lines [list "load $line 6.1e-12 8.1e-16" "calibration $line 1.425 $qth $qrange"]
    foreach {side q decision} [list below $q_below $below above $q_above $above] {
        set drop [expr {$q / $qrange}]
        lappend lines [format "branch %s %d %.6f %.6f 1.425 %.6f %.6f 1.18" $side $line $q $decision \
            [expr {1.425 - $drop}] [expr {1.18 - 0.84 * $drop}]]
    }
    lappend lines [format "bracket %d %.6f %.6f" $line $low $high]
    return $lines
}

# Work out the figures of a log of comparators
proc figures {log lines} {
    set data [::pausize::column::gainsel::read_log $log $lines]
    set result [::pausize::column::gainsel::results $data 3.3 0.8 1.0]
    return [list [format %.3f [dict get $result trip_err_pct]] [dict get $result right]]
}

# Join the lines of several comparators into a log
proc log {args} {
    set text {}
    foreach lines $args {
        lappend text {*}$lines
    }
    return [join $text \n]
}

# Limits and worst picks
test gainsel-1.1 {a bracket that reaches 2.01 % of the range reads above 2 %} -body {
    figures [log [comparator 0 1.8225 0.375]] 0
} -result {2.010 1}

test gainsel-1.2 {a bracket that reaches 1.99 % of the range reads below 2 %} -body {
    figures [log [comparator 0 1.8025 0.375]] 0
} -result {1.990 1}

test gainsel-1.3 {a trip below the threshold counts as much as one above it} -body {
    figures [log [comparator 0 -1.8225 0.375]] 0
} -result {2.010 1}

test gainsel-1.4 {trips on both sides give the worst in either order of the lines} -body {
    list [figures [log [comparator 0 -1.0 0.4] [comparator 1 0.5 0.4]] {0 1}] \
        [figures [log [comparator 0 0.5 0.4] [comparator 1 -1.0 0.4]] {0 1}]
} -result {{1.200 1} {1.200 1}}

# Branches
test gainsel-2.1 {a high-gain pick short of a full logic level is not a right branch} -body {
    figures [log [comparator 0 0.0 0.375 0.4]] 0
} -result {0.188 0}

test gainsel-2.2 {a low-gain pick below the threshold is not a right branch} -body {
    figures [log [comparator 0 0.0 0.375 3.3 3.3]] 0
} -result {0.188 0}

test gainsel-2.3 {a comparator that picks both branches the wrong way round is not right} -body {
    figures [log [comparator 0 0.0 0.375 3.3 0.0] [comparator 1 0.0]] {0 1}
} -result {0.188 0}

test gainsel-2.4 {one wrong line of eight makes the figure 0, first or last} -body {
    set result {}
    foreach wrong {0 7} {
        set logs {}
        foreach line {0 1 2 3 4 5 6 7} {
            if {$line == $wrong} {
                lappend logs [comparator $line 0.0 0.375 3.3 0.0]
            } else {
                lappend logs [comparator $line 0.0]
            }
        }
        lappend result [figures [log {*}$logs] {0 1 2 3 4 5 6 7}]
    }
    set result
} -result {{0.188 0} {0.188 0}}

# Missing and garbled logs
test gainsel-3.1 {a log without a line's bracket fails} -body {
    figures [log [lrange [comparator 0 0.0] 0 3]] 0
} -returnCodes error -result {the log has no bracket line of line 0}

test gainsel-3.2 {a garbled charge fails} -body {
    figures [string map {"calibration 0 1.425 36.0" "calibration 0 1.425 nan"} [log [comparator 0 0.0]]] 0
} -returnCodes error -match glob -result {qth of line 0 is not a number*}

test gainsel-3.3 {a line printed twice fails} -body {
    set lines [comparator 0 0.0]
    figures [log $lines [lrange $lines end end]] 0
} -returnCodes error -result {the log holds two bracket lines of line 0}

test gainsel-3.4 {a line the patch does not have fails} -body {
    figures [log [comparator 0 0.0] [comparator 8 0.0]] 0
} -returnCodes error -match glob -result {the log names line '8'*}

test gainsel-3.5 {a threshold charge past the range charge fails} -body {
    figures [string map {"1.425 36.0 45.0" "1.425 46.0 45.0"} [log [comparator 0 0.0]]] 0
} -returnCodes error -match glob -result {line 0: threshold charge 46.0 fC*}

test gainsel-3.6 {a bracket that runs backwards fails} -body {
    set lines [comparator 0 0.0]
    lset lines end "bracket 0 36.5 35.5"
    figures [log $lines] 0
} -returnCodes error -match glob -result {line 0: the last bracket runs from*}

test gainsel-3.7 {a sense node that falls less for more charge fails} -body {
    set lines [comparator 0 0.0]
    lset lines 3 "branch above 0 37.35 3.3 1.425 1.0 0.8 1.18"
    figures [log $lines] 0
} -returnCodes error -result {line 0: the sense node falls less for the larger charge}

test gainsel-3.8 {an empty log fails} -body {
    figures {} 0
} -returnCodes error -result {the log has no load line of line 0}

# Deck
test gainsel-4.1 {a patch without its gain select outputs is refused} -body {
    ::pausize::column::gainsel::lines [dict create name pixel_patch ports {vdd vss col0 col1 lg0 vthr azb cbias ibias}]
} -returnCodes error -result {the cell pixel_patch has col1 but no lg1}

test gainsel-4.2 {a patch without the threshold line is refused} -body {
    ::pausize::column::gainsel::lines [dict create name pixel_patch ports {vdd vss col0 lg0 azb cbias ibias}]
} -returnCodes error -result {the cell pixel_patch has no vthr port}

test gainsel-4.3 {the deck alters every line's charge in the search and prints every bracket} -body {
    set cell [dict create name pixel_patch ports {vdd vss vrst ibias cbias vthr azb rst0 sel0 lo0 lo1 bin0 bin1 col0 col1 lg0 lg1} \
        transistors {{x1 sky130_fd_pr__nfet_g5v0d10v5 n col0 sel0 sf00 vss {w=1 l=0.5}}
            {x2 sky130_fd_pr__nfet_03v3_nvt n vdd sn00 sf00 vss {w=1 l=0.6}}
            {x3 sky130_fd_pr__nfet_g5v0d10v5 n col1 sel0 sf01 vss {w=1 l=0.5}}
            {x4 sky130_fd_pr__nfet_03v3_nvt n vdd sn01 sf01 vss {w=1 l=0.6}}}]
    set load [dict create vrst 1.5 bias 6.5e-6 comparator 2e-6 threshold 0.67 threshold_fraction 0.8 \
        range 1.0 csn 42e-15 top 1.18 rows 1196 patch 8 wiring {col0 34e-15 col1 34e-15} vdd 3.3]
    set text [::pausize::column::gainsel::deck header.spice cells.spice $cell $load]
    list [regexp -all {alter vq0 dc} $text] [regexp -all {alter vq1 dc} $text] \
        [regexp -all -line {^echo "bracket} $text] [regexp -all -line {^tran } $text] \
        [regexp -all -line {^  tran } $text] [regexp -line {^Vsel0 sel0 0 \{vdd\}$} $text]
} -result {3 3 2 3 1 1}

test gainsel-4.4 {the deck reads one SEL device at both levels and sizes every line's load} -body {
    set cell [dict create name pixel_patch ports {vdd vss vrst ibias cbias vthr azb rst0 sel0 lo0 lo1 bin0 bin1 col0 col1 lg0 lg1} \
        transistors {{x1 sky130_fd_pr__nfet_g5v0d10v5 n col0 sel0 sf00 vss {w=1 l=0.5}}
            {x2 sky130_fd_pr__nfet_03v3_nvt n vdd sn00 sf00 vss {w=1 l=0.6}}
            {x3 sky130_fd_pr__nfet_g5v0d10v5 n col1 sel0 sf01 vss {w=1 l=0.5}}
            {x4 sky130_fd_pr__nfet_03v3_nvt n vdd sn01 sf01 vss {w=1 l=0.6}}}]
    set load [dict create vrst 1.5 bias 6.5e-6 comparator 2e-6 threshold 0.67 threshold_fraction 0.8 \
        range 1.0 csn 42e-15 top 1.18 rows 1196 patch 8 wiring {col0 34e-15 col1 36e-15} vdd 3.3]
    set text [::pausize::column::gainsel::deck header.spice cells.spice $cell $load]
    list [regexp -all -line {^Xsel_(top|bottom) line_\w+ 0 far_\w+ 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5$} $text] \
        [regexp -line {^Vline_bottom line_bottom 0 dc 0.18 ac 1$} $text] \
        [regexp -all -line {^let cadd = 1196 \* \((4.25e-15|4.5e-15) \+ csel\)$} $text]
} -result {2 1 2}

# Logged run at tt
test gainsel-5.1 {the logged run at tt gives its printed figures} -body {
    set log [readText [file join $cases tt_run.txt]]
    set printed [::pausize::bench::measures $log {trip_err_pct right}]
    list [figures $log {0 1}] [format %.3f [dict get $printed trip_err_pct]] [dict get $printed right]
} -result {{0.563 1} 0.563 1.0000}

# Trip of an ideal comparator: where the line's rise from the high-gain
# sample to the reset sample equals the threshold step, between the two
# branch runs
proc ideal_trip {data line step} {
    set below [dict get $data $line below]
    set above [dict get $data $line above]
    set rise_below [expr {[dict get $below reset_column] - [dict get $below column]}]
    set rise_above [expr {[dict get $above reset_column] - [dict get $above column]}]
    set q_below [dict get $below q]
    set q_above [dict get $above q]
    return [expr {$q_below + ($step - $rise_below) * ($q_above - $q_below) / ($rise_above - $rise_below)}]
}

test gainsel-5.2 {an ideal comparator at the threshold step trips within 0.1 % of the range of the threshold charge} -body {
    set data [::pausize::column::gainsel::read_log [readText [file join $cases tt_run.txt]] {0 1}]
    set result {}
    foreach line {0 1} {
        set trip [ideal_trip $data $line 0.6744]
        set calibration [dict get $data $line calibration]
        set off [expr {100.0 * ($trip - [dict get $calibration qth]) / [dict get $calibration qrange]}]
        puts [format "gainsel: line %d, an ideal comparator trips %+.3f %% of the range from the threshold" $line $off]
        lappend result [expr {abs($off) < 0.1}]
    }
    set result
} -result {1 1}

test gainsel-5.3 {each searched bracket lies within 1 % of the range of the ideal trip} -body {
    set data [::pausize::column::gainsel::read_log [readText [file join $cases tt_run.txt]] {0 1}]
    set result {}
    foreach line {0 1} {
        set trip [ideal_trip $data $line 0.6744]
        set bracket [dict get $data $line bracket]
        set qrange [dict get $data $line calibration qrange]
        set off [expr {100.0 * (([dict get $bracket low] + [dict get $bracket high]) / 2.0 - $trip) / $qrange}]
        puts [format "gainsel: line %d trips %+.3f %% of the range from the ideal comparator" $line $off]
        lappend result [expr {abs($off) < 1.0}]
    }
    set result
} -result {1 1}

cleanupTests
}
