# Binned readout bench tests

package require tcltest 2

namespace eval ::binning::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. blocks pixel binning.tcl]
    variable cases [file join $here cases binning]
    variable root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        binning-[pid]-[clock milliseconds]]
    variable ports {vdd vss vrst rst sel0 sel1 lo0 lo1 bin0 bin1 col0 col1}

    # Range of the run that wrote good_run.txt, and a synthetic gain in V/e
    variable logged_range 9840472.719565409
    variable range 9.84e6
    variable gain 8.2e-8
}

set ::binning::test::standalone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {$::binning::test::standalone} {
    ::tcltest::configure -verbose {start pass error}
    ::tcltest::configure {*}$::argv
}
source $::binning::test::script

namespace eval ::binning::test {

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

# Give the bench's calibration and patterns as one list
proc patterns {} {
    concat $::pausize::pixel::binning::calibration $::pausize::pixel::binning::patterns
}

# Read out the bench's patterns synthetically
#
# Each step is the gain times the sum of the pattern's charges, and stops
# growing at the given share of the range. A pattern named in errors reads
# that many % high or low.
proc readout {{clip 1.0} {errors {}}} {
    variable range
    variable gain
    set result [dict create]
    foreach {name share weights stagger} [patterns] {
        set total [expr {$share * $range}]
        set sum [tcl::mathop::+ {*}[::pausize::pixel::binning::charges $total $weights]]
        set step [expr {$gain * min($sum, $clip * $range)}]
        if {[dict exists $errors $name]} {
            set step [expr {$step * (1.0 + [dict get $errors $name] / 100.0)}]
        }
        dict set result $name [list $total $step]
    }
    return $result
}

# Work out the figures of a readout with the bench's calibration
proc figures {readout} {
    set name [lindex $::pausize::pixel::binning::calibration 0]
    ::pausize::pixel::binning::figures [dict get $readout $name] [dict remove $readout $name]
}

# Print a figure rounded for comparison
proc rounded {result key} {
    format %.4f [dict get $result $key]
}

# Read the samples of the logged run
proc logged {{log ""}} {
    variable cases
    variable logged_range
    if {$log eq ""} {
        set log [readText [file join $cases good_run.txt]]
    }
    set measured [::pausize::pixel::binning::samples $log [patterns]]
    figures [::pausize::pixel::binning::steps $measured [patterns] $logged_range]
}

# Change one value of the logged run
proc edited {name value} {
    variable cases
    set log [readText [file join $cases good_run.txt]]
    set count [regsub -line "^($name\\s*=\\s*)\\S+" $log "\\1$value" log]
    if {$count != 1} {
        error "good_run.txt holds $name $count times"
    }
    return $log
}

# A sample of one pattern for the readout checks
proc sample {args} {
    dict merge [dict create reset 1.3 early 0.9 signal 0.9 node_reset 1.5 nodes {1.0 1.0 1.0 1.0}] $args
}

# Write a header of ideal parts for the group
#
# Switches are 1 kOhm when on, the follower is a gain of 0.88 that stops
# below clip volts at its gate, and the photodiode is a fixed capacitor.
proc header {clip} {
    join [list \
        "* ideal parts for the pixel group" \
        ".param vdd=3.3" \
        ".temp 27" \
        ".subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1" \
        "S1 d s g b ideal" \
        ".model ideal sw vt=1.65 vh=0.1 ron=1k roff=1e16" \
        ".ends" \
        ".subckt sky130_fd_pr__nfet_03v3_nvt d g s b w=1 l=1" \
        "B1 s b v = 0.88 * max(v(g, b), $clip)" \
        ".ends" \
        ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1" \
        "C1 c0 c1 {2e-15 * w * l}" \
        ".ends" \
        ".subckt sky130_fd_pr__diode_pw2nd_05v5 a c area=1 perim=1" \
        "C1 c a {0.84e-15 * area}" \
        ".ends" ""] \n
}

# Write the group with the schematic's connections and the given follower model
proc cell {ports follower} {
    set switch sky130_fd_pr__nfet_g5v0d10v5
    set lines [list "* pixel_quad of ideal parts" ".subckt pixel_quad [join $ports]"]
    foreach row {0 1} {
        foreach column {0 1} {
            set pixel $row$column
            lappend lines \
                "Xlo$pixel on$pixel lo$row sn$pixel vss $switch w=0.84 l=0.5" \
                "Xbin$pixel fj bin$row on$pixel vss $switch w=0.84 l=0.5" \
                "Xsf$pixel vdd sn$pixel sf$pixel vss $follower w=1 l=0.6" \
                "Xsel$pixel sf$pixel sel$row col$column vss $switch w=1 l=0.5" \
                "Xc0$pixel sn$pixel vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6" \
                "Xc1$pixel on$pixel vss sky130_fd_pr__cap_mim_m3_1 w=17 l=10.1" \
                "Xpd$pixel vss sn$pixel sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20"
        }
    }
    lappend lines "Xrst vrst rst fj vss $switch w=0.84 l=0.5" ".ends pixel_quad" ""
    return [join $lines \n]
}

# Find the sense node level at which the ideal group has taken a share of the range
proc level {share} {
    variable range
    set capacitance [expr {4e-15 * (2.0 * 2.6 * 2.6 + 2.0 * 17 * 10.1 + 0.84 * 25)}]
    expr {1.5 - $share * $range * $::pausize::pixel::binning::electron / $capacitance}
}

# Run the bench script on the ideal group in its own folder
#
# The group can be given other ports or another follower model.
proc run {name clip args} {
    variable root
    variable script
    variable range
    variable ports
    set options [dict merge [dict create -ports $ports -model sky130_fd_pr__nfet_03v3_nvt] $args]
    set folder [file join $root $name]
    file mkdir $folder
    writeText [file join $folder header.spice] [header $clip]
    writeText [file join $folder cells.spice] [cell [dict get $options -ports] [dict get $options -model]]
    writeText [file join $folder record.dict] [list ports $ports devices {} caps {} \
        column {unit n2 fingers 1 current 2.5e-6 c_column 2.408e-12} \
        corners [list tt [list well_binned_ke [expr {1e-3 * $range}] sink_vdsat 0.12]]]

    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(SIGNOFF_CORNER) tt
    set start [clock milliseconds]
    set status 0
    if {[catch {exec [info nameofexecutable] $script -record [file join $folder record.dict] 2>@1} \
            output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts "binning: $name ran in [expr {[clock milliseconds] - $start}] ms, exit status $status"
    set figures [dict create]
    foreach {match key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return [list $status $figures [lindex [split [string trim $output] \n] end]]
}

file mkdir $root
puts "binning: run folders in $root"

# Charges of a pattern in both orders
test binning-1.1 {unequal charges in both orders sum to the total} -body {
    set forward [::pausize::pixel::binning::charges 4.92e6 {1 2 3 4}]
    set reversed [::pausize::pixel::binning::charges 4.92e6 {4 3 2 1}]
    list [expr {$forward eq [lreverse $reversed]}] [format %.3f [tcl::mathop::+ {*}$forward]] \
        [format %.3f [tcl::mathop::+ {*}$reversed]]
} -result {1 4920000.000 4920000.000}

test binning-1.2 {unequal charges in both orders read the same sum and error} -body {
    variable range
    variable gain
    set curve {{charge} {expr {$::binning::test::gain * $charge * (1.0 - 0.02 * $charge / 9.84e6)}}}
    set calibration [list 4.92e6 [apply $curve 4.92e6]]
    set readout [dict create]
    foreach name {forward reversed} weights {{1 2 3 4} {4 3 2 1}} {
        set sum [tcl::mathop::+ {*}[::pausize::pixel::binning::charges 2.46e6 $weights]]
        dict set readout $name [list 2.46e6 [apply $curve $sum]]
    }
    set result [::pausize::pixel::binning::figures $calibration $readout]
    set forward [dict get $result patterns forward]
    set reversed [dict get $result patterns reversed]
    list [rounded $forward read] [rounded $reversed read] [rounded $forward error] [rounded $reversed error]
} -result {2472424.2424 2472424.2424 0.5051 0.5051}

# Errors either side of the 2 % limit
test binning-2.1 {a pattern read 2.01 % high gives a figure above 2 %} -body {
    set result [figures [readout 1.0 {tenth 2.01}]]
    list [rounded $result worst] [expr {[dict get $result worst] > 2}]
} -result {2.0100 1}

test binning-2.2 {a pattern read 1.99 % high gives a figure below 2 %} -body {
    set result [figures [readout 1.0 {three_quarters 1.99}]]
    list [rounded $result worst] [expr {[dict get $result worst] < 2}]
} -result {1.9900 1}

test binning-2.3 {the worst error is picked first or last, low or high} -body {
    lmap errors {{dark -3 full 1} {dark 1 full -3} {dark 3 full -1} {dark -1 full 3}} {
        set result [figures [readout 1.0 $errors]]
        list [rounded $result worst] [rounded $result signed]
    }
} -result {{3.0000 -3.0000} {3.0000 -3.0000} {3.0000 3.0000} {3.0000 3.0000}}

# Readouts the calibration must not hide
test binning-3.1 {a readout that clips at 80 % of the range gives a figure above 2 %} -body {
    set result [figures [readout 0.8]]
    list [rounded $result worst] [rounded [dict get $result patterns three_quarters] error] \
        [rounded [dict get $result patterns dark] error]
} -result {20.0000 0.0000 0.0000}

test binning-3.2 {patterns all at the calibration's total are refused} -body {
    variable gain
    set step [expr {$gain * 4.92e6}]
    ::pausize::pixel::binning::figures [list 4.92e6 $step] \
        [dict create forward [list 4.92e6 $step] reversed [list 4.92e6 $step]]
} -returnCodes error -result {pattern forward at 4.92e+06 electrons is within 10 % of the calibration's total}

test binning-3.3 {the bench's patterns reach from near dark to the full range, others are refused} -body {
    set shares [lmap {name share weights stagger} [patterns] {set share}]
    list [::pausize::pixel::binning::span $shares] \
        [catch {::pausize::pixel::binning::span {0.5 0.25 0.75}} message] $message
} -result {{} 1 {the patterns span 0.25 to 0.75 of the range, not 0.05 to 0.95}}

# Steps at or below zero
test binning-4.1 {a pattern with no step fails} -body {
    figures [dict replace [readout] quarter [list 2.46e6 0.0]]
} -returnCodes error -result {pattern quarter has a step of 0 mV}

test binning-4.2 {a calibration with a falling column step fails} -body {
    figures [dict replace [readout] half [list 4.92e6 -0.4]]
} -returnCodes error -result {the calibration step of -400 mV is not positive}

# Logs read back
test binning-5.1 {the logged run at tt gives its figures} -body {
    set result [logged]
    list [rounded $result worst] [rounded $result signed] \
        [format %.5f [expr {1e6 * [dict get $result gain]}]] [rounded [dict get $result patterns dark] error]
} -result {0.6105 -0.6105 0.08180 0.4028}

test binning-5.1.1 {the calibration's step at the sense node is its charge over a hand sum of the group} -body {
    # Each pixel: C1 2 (17 + 0.15)(10.1 + 0.15) = 351.6 fF, C0 15.1 fF, the
    # photodiode 21.4 fF, its wiring 5.4 fF and 20.2 fF, about 3 fF of device
    # junctions and overlaps. The group node: 13.0 fF of wiring and 1.5 fF of
    # the five junctions on it.
    variable cases
    variable logged_range
    set log [readText [file join $cases good_run.txt]]
    set values [::pausize::bench::measures $log {node_reset_half node00_half}]
    set step [expr {[dict get $values node_reset_half] - [dict get $values node00_half]}]
    set charge [expr {0.5 * $logged_range * 1.602176634e-19}]
    set hand [expr {(4 * (351.6 + 15.1 + 21.4 + 5.4 + 20.2 + 3.0) + 13.0 + 1.5) * 1e-15}]
    set read [expr {$charge / $step}]
    puts [format "binning.test: group %.1f fF from the calibration, %.1f fF by hand" [expr {1e15 * $read}] \
        [expr {1e15 * $hand}]]
    expr {abs($read / $hand - 1.0) < 0.03}
} -result 1

test binning-5.2 {a log without the signal sample of the full pattern fails} -body {
    logged [regsub -line {^signal_full\s*=.*$} [readText [file join $cases good_run.txt]] {}]
} -returnCodes error -result {0 lines of signal_full in the log, expected 1}

test binning-5.3 {a garbled reset sample fails} -body {
    logged [edited reset_dark 1.3094e+0x]
} -returnCodes error -result {reset_dark is not a number: '1.3094e+0x'}

test binning-5.4 {a nan sense node fails} -body {
    logged [edited node11_half nan]
} -returnCodes error -result {node11_half is not a number: 'nan'}

test binning-5.5 {a log with every value printed twice fails} -body {
    set log [readText [file join $cases good_run.txt]]
    logged $log$log
} -returnCodes error -result {2 lines of reset_half in the log, expected 1}

test binning-5.6 {a signal sample above the reset sample fails} -body {
    logged [edited signal_tenth 1.31]
} -returnCodes error -match glob -result {pattern tenth has a step of -0.56* mV}

# Checks of one readout
test binning-6.1 {sense nodes 0.99 mV apart pass and 1.01 mV apart give a warning} -body {
    set near [sample nodes {1.0 1.00099 1.0 1.0}]
    set far [sample nodes {1.0 1.0 1.0 1.00101}]
    list [::pausize::pixel::binning::check near $near] [::pausize::pixel::binning::check far $far]
} -result {{} {{pattern far leaves the sense nodes 1.01 mV apart}}}

test binning-6.2 {a column moving 0.099 mV passes and 0.101 mV gives a warning} -body {
    list [::pausize::pixel::binning::check still [sample early 0.900099]] \
        [::pausize::pixel::binning::check moving [sample early 0.900101]]
} -result {{} {{pattern moving: the column still moves -0.101 mV before the signal sample}}}

test binning-6.3 {a column 1 mV below the sink's VDSAT is named and 1 mV above it is not} -body {
    list [::pausize::pixel::binning::below_floor low [sample early 0.119 signal 0.119] 0.12] \
        [::pausize::pixel::binning::below_floor high [sample early 0.121 signal 0.121] 0.12]
} -result {{pattern low takes the column to 0.1190 V, below the sink's VDSAT of 0.1200 V} {}}

test binning-6.4 {a run with a pattern below the floor prints 100 %, one without prints its error} -body {
    list [::pausize::pixel::binning::judged 0.5 {full}] [::pausize::pixel::binning::judged 0.5 {}]
} -result {100.0 0.5}

# The deck
test binning-7.1 {the deck names every device once and samples every value once} -body {
    variable ports
    variable range
    set netlist [dict create name pixel_quad ports $ports]
    set text [::pausize::pixel::binning::deck header.spice cells.spice $netlist {2.5e-6 2.408e-12} [patterns] \
        $range 1.0]
    set devices {}
    set measures {}
    foreach line [split $text \n] {
        if {[regexp {^\.meas tran (\S+) } $line -> name]} {
            lappend measures $name
        } elseif {[regexp {^([A-Za-z]\S*) } $line -> name]} {
            lappend devices [string tolower $name]
        }
    }
    list [expr {[llength $devices] == [llength [lsort -unique $devices]]}] \
        [expr {[lsort $measures] eq [lsort [::pausize::pixel::binning::names [patterns]]]}] \
        [regexp -all -line {^\.tran 1n } $text]
} -result {1 1 1}

# The bench on a group of ideal parts
test binning-8.1 {a group of ideal parts reads every pattern within 0.01 %} -body {
    lassign [run ideal 0] status figures
    list $status [expr {[dict get $figures sum_err_pct] < 0.01}] [dict get $figures range_ke]
} -result {0 1 9840.0}

test binning-8.2 {a follower that stops at 80 % of the range gives a figure above 2 %} -body {
    lassign [run clipped [level 0.8]] status figures
    list $status [format %.1f [dict get $figures sum_err_pct]] [format %.1f [dict get $figures err_full_pct]]
} -result {0 20.0 -20.0}

test binning-8.3 {a follower of a model the header lacks stops ngspice and prints no figure} -body {
    lassign [run no-model 0 -model sky130_fd_pr__nfet_01v8] status figures last
    list $status [dict exists $figures sum_err_pct] $last
} -match glob -result {1 0 {binning: ngspice *}}

test binning-8.4 {a group without col1 is refused before ngspice runs} -body {
    variable ports
    lassign [run no-col1 0 -ports [lrange $ports 0 end-1]] status figures last
    list $status [dict exists $figures sum_err_pct] $last
} -match glob -result {1 0 {binning: the cell's ports {* col0} are not the design record's {* col0 col1}}}

file delete -force $root

}

if {$::binning::test::standalone} {
    set failed $::tcltest::numTests(Failed)
    ::tcltest::cleanupTests
    exit [expr {$failed > 0}]
}
