# HG/LG gain bench tests

package require tcltest 2

namespace eval ::gain::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. blocks pixel gain.tcl]
    variable cases [file join $here cases gain]
    variable root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        gain-[pid]-[clock milliseconds]]

    # Column load of the cross-check, the sized bias and line
    variable load {2.5e-6 2.408e-12}

    # Gains from S and device charges of the small cell, in F
    variable gains {s 1.0 o 0.25 f 0.8 vss 0.0 vdd 0.0 lo 0.0 col 0.7}
    variable charges {x1 10e-15 x2 0.5e-15 x3 6e-15 x4 0.2e-15 x5 40e-15}
}

set ::gain::test::standalone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {$::gain::test::standalone} {
    ::tcltest::configure {*}$::argv
}
source $::gain::test::script

namespace eval ::gain::test {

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

# Read a case's netlist, edited by a string map, from the scratch folder
proc cell {name {map {}}} {
    variable root
    variable cases
    set path [file join $root $name]
    writeText $path [string map $map [readText [file join $cases $name]]]
    return [::pausize::bench::cell $path]
}

# Sum a set of the small cell and give the total and parts in fF
proc sum {set {gains {}} {charges {}}} {
    if {$gains eq ""} {
        set gains $::gain::test::gains
    }
    if {$charges eq ""} {
        set charges $::gain::test::charges
    }
    set result [::pausize::pixel::gain::capacitance [cell small.spice] $set $gains $charges]
    set parts [dict create]
    foreach part [dict get $result parts] {
        dict set parts [lindex $part 0] [format %.3f [expr {1e15 * [lindex $part 1]}]]
    }
    return [list [format %.3f [expr {1e15 * [dict get $result total]}]] $parts]
}

# Give the figure for a simulated ratio against an estimate of 10
proc figure {ratio} {
    set steps [dict create hg [list col [expr {$ratio * 2e-3}] node 0.02] lg {col 2e-3 node 0.002}]
    set result [::pausize::pixel::gain::results $steps 40e-15 400e-15 40e-15 400e-15]
    return [dict get $result ratio_err_pct]
}

# Write the model header of tt as the sign-off writes it
#
# The models are included one file each, because reading the whole kit
# library through .lib takes ten times as long.
proc header {folder} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines {"* tt" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"}
    foreach name {
        continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom
        continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes
        continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells
        rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin
    } {
        lappend lines ".include [file join $kit $name.spice]"
    }
    lappend lines ".option seed=1" ".temp 27" ".param vdd=3.3" ""
    set path [file join $folder header.spice]
    writeText $path [join $lines \n]
    return $path
}

# Check that every input is there, since a check that cannot run fails
foreach name {small.spice pixel_quad.spice tran_tt.txt} {
    if {![file readable [file join $cases $name]]} {
        error "gain: no file at '[file join $cases $name]'"
    }
}
if {[auto_execok ngspice] eq ""} {
    error "gain: ngspice is not on the PATH"
}
if {![info exists ::env(PDK_ROOT)] || ![file readable \
        [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]]} {
    error "gain: no SKY130 models under PDK_ROOT"
}

file mkdir $root
puts "gain: cases in $cases, scratch folder $root"
set quad [::pausize::bench::cell [file join $cases pixel_quad.spice]]
set log [readText [file join $cases tran_tt.txt]]

# Hand sums of the small cell
test gain-1.1 {the sense node alone sums its devices and weighted wiring} -body {
    lindex [sum {s}] 0
} -result 20.150

test gain-1.2 {each wire counts C (1 - w) of its other end} -body {
    set parts [lindex [sum {s}] 1]
    lmap name {cw0 cw1 cw2 cw4} {dict get $parts $name}
} -result {2.000 0.300 0.750 0.400}

test gain-1.3 {a wire with both ends on S counts nothing} -body {
    lassign [sum {s o} [dict replace $gains o 1.0]] total parts
    list $total [dict exists $parts cw2] [dict get $parts cw3] [dict get $parts x5]
} -result {64.400 0 5.000 40.000}

# Inputs that must fail
test gain-2.1 {a net of S missing from the netlist fails} -body {
    sum {s q}
} -returnCodes error -result {net q of S is not in the netlist}

test gain-2.2 {a garbled capacitor line fails} -body {
    ::pausize::pixel::gain::wires [cell small.spice {1.5e-15 1.5e-1x5}]
} -returnCodes error -result {unreadable capacitor line: Cw1 s f 1.5e-1x5}

test gain-2.3 {a netlist line that no parser knows fails} -body {
    cell small.spice {"Cw5 col f 3e-15" "Cw5 col f 3e-15\nR1 s vss 1k"}
} -returnCodes error -result {unparsed netlist line: R1 s vss 1k}

test gain-2.4 {a device on S without its AC result fails} -body {
    sum {s} {} [dict remove $charges x3]
} -returnCodes error -result {device x3 on S has no AC result}

test gain-2.5 {a gain from S above 1.05 or below 0 fails on a net of the sum, not elsewhere} -body {
    list [catch {sum {s} [dict replace $gains f 1.06]} message] $message \
        [catch {sum {s} [dict replace $gains lo -0.01]} message] $message \
        [lindex [sum {s} [dict replace $gains col -0.3]] 0]
} -result {1 {net f has a gain of 1.06 from S, outside 0.0 to 1.05}\
    1 {net lo has a gain of -0.01 from S, outside 0.0 to 1.05} 20.150}

test gain-2.6 {a column step under 0.5 mV fails, one just over it passes} -body {
    set values {hg_col_before 0 hg_col_after 0.02 hg_node_before 0 hg_node_after 0.023
        lg_col_before 1e-6 lg_col_after 4.99e-4 lg_node_before 0 lg_node_after 0.0006}
    list [catch {::pausize::pixel::gain::steps $values} message] $message \
        [format %.3f [expr {1e3 * [dict get [::pausize::pixel::gain::steps \
            [dict replace $values lg_col_after 5.02e-4]] lg col]}]]
} -result {1 {the column step of case lg is 0.498 mV, below 0.500 mV} 0.501}

# Largest parts, in both orders
test gain-3.1 {the largest parts are picked when they come last} -body {
    ::pausize::pixel::gain::largest {{a 1e-15} {b 2e-15} {c 7e-15} {d 5e-15}} 3
} -result {{c 7e-15} {d 5e-15} {b 2e-15}}

test gain-3.2 {the largest parts are picked when they come first} -body {
    ::pausize::pixel::gain::largest {{d 5e-15} {c 7e-15} {b 2e-15} {a 1e-15}} 3
} -result {{c 7e-15} {d 5e-15} {b 2e-15}}

# The figure either side of the 5 % limit
test gain-4.1 {a ratio 5.01 % high lands above 5 %} -body {
    set value [figure 10.501]
    list [format %.2f $value] [expr {$value > 5}]
} -result {5.01 1}

test gain-4.2 {a ratio 5.01 % low lands above 5 %} -body {
    set value [figure 9.499]
    list [format %.2f $value] [expr {$value > 5}]
} -result {5.01 1}

test gain-4.3 {a ratio 4.99 % high lands below 5 %} -body {
    set value [figure 10.499]
    list [format %.2f $value] [expr {$value < 5}]
} -result {4.99 1}

test gain-4.4 {a ratio 4.99 % low lands below 5 %} -body {
    set value [figure 9.501]
    list [format %.2f $value] [expr {$value < 5}]
} -result {4.99 1}

# Logs read back
test gain-5.1 {the transient log of tt gives both steps} -body {
    set steps [::pausize::pixel::gain::steps \
        [::pausize::bench::measures $log [::pausize::pixel::gain::transient_names $quad]]]
    lmap {case kind} {hg col hg node lg col lg node} {format %.4f [expr {1e3 * [dict get $steps $case $kind]}]}
} -result {19.8403 23.0660 2.0668 2.4051}

test gain-5.1.1 {the HG step at the sense node is the charge over a hand sum of Csn} -body {
    # C0 2 (2.6 + 0.15)^2 = 15.125 fF, the photodiode 21.36 fF at 1.5 V, the
    # extracted wiring of sn00 5.41 fF, and about 1.1 fF of LO's source
    # junction and overlap and of the follower's overlap and bootstrapped gate
    set steps [::pausize::pixel::gain::steps \
        [::pausize::bench::measures $log [::pausize::pixel::gain::transient_names $quad]]]
    set hand [expr {(15.125 + 21.36 + 5.41 + 1.1) * 1e-15}]
    set read [expr {1e-15 / [dict get $steps hg node]}]
    puts [format "gain.test: Csn %.2f fF from the HG step, %.2f fF by hand" [expr {1e15 * $read}] [expr {1e15 * $hand}]]
    expr {abs($read / $hand - 1.0) < 0.03}
} -result 1

test gain-5.2 {a log without the LG sample after the injection fails} -body {
    regsub -line {^lg_col_after .*$} $log {} cut
    ::pausize::bench::measures $cut [::pausize::pixel::gain::transient_names $quad]
} -returnCodes error -result {0 lines of lg_col_after in the log, expected 1}

test gain-5.3 {a log with a garbled sense node sample fails} -body {
    regsub -line {^(hg_node_after\s+=\s+)\S+$} $log {\1nan} garbled
    ::pausize::bench::measures $garbled [::pausize::pixel::gain::transient_names $quad]
} -returnCodes error -result {hg_node_after is not a number: 'nan'}

test gain-5.4 {a log with every value printed twice fails} -body {
    ::pausize::bench::measures $log$log [::pausize::pixel::gain::transient_names $quad]
} -returnCodes error -result {2 lines of hg_col_before in the log, expected 1}

# States of the two cases
test gain-6.1 {HG pins on00 and fj, LG joins on00 to S and pins fj} -body {
    set transient [::pausize::bench::measures $log [::pausize::pixel::gain::transient_names $quad]]
    set states [::pausize::pixel::gain::states $quad $transient]
    lmap case {hg lg} {
        set pins [dict get $states $case pins]
        list [dict get $states $case set] [dict exists $pins on00] [dict exists $pins fj] \
            [dict exists $pins sn00] [dict size $pins]
    }
} -result {{sn00 1 1 0 8} {{sn00 on00} 0 1 0 6}}

test gain-6.2 {a case whose switches leave on00 apart from S fails} -body {
    set transient [::pausize::bench::measures $log [::pausize::pixel::gain::transient_names $quad]]
    ::pausize::pixel::gain::state $quad {rst 0 sel0 1 sel1 0 lo0 0 lo1 0 bin0 0 bin1 0} \
        {sn00 on00} $transient lg
} -returnCodes error -result {in case lg the closed switches join sn00 to {sn00}, not to {on00 sn00}}

test gain-6.3 {a case whose switches join more than S goes on without pinning the extra nets} -body {
    set transient [::pausize::bench::measures $log [::pausize::pixel::gain::transient_names $quad]]
    set state [::pausize::pixel::gain::state $quad {rst 0 sel0 1 sel1 0 lo0 1 lo1 0 bin0 1 bin1 0} \
        {sn00 on00} $transient lg]
    set pins [dict get $state pins]
    list [dict exists $pins fj] [dict exists $pins on01] [dict exists $pins sn01] [dict exists $pins sn10]
} -result {0 0 0 1}

# The AC read against the sum, on the extracted group
#
# The follower and LO each add about 1 % to Csn, so the sum must meet the AC
# read within 0.1 % for a term counted twice to show.
test gain-7.1 {the AC read of each set agrees with its sum within 0.1 %} -body {
    set folder [file join $root cross]
    file mkdir $folder
    set header [header $folder]
    set netlist [file join $cases pixel_quad.spice]
    set transient [::pausize::bench::measures $log [::pausize::pixel::gain::transient_names $quad]]
    set states [::pausize::pixel::gain::states $quad $transient]
    set operating [::pausize::pixel::gain::operating_read \
        [::pausize::bench::simulate $folder cross_op \
            [::pausize::pixel::gain::operating_deck $header $netlist $quad $load $states]] \
        $quad [dict keys $states]]
    set charges [::pausize::pixel::gain::device_read \
        [::pausize::bench::simulate $folder cross_devices \
            [::pausize::pixel::gain::device_deck $header $netlist $quad $states $operating]] \
        $quad $states]
    set sums [::pausize::pixel::gain::sums $quad $states $operating $charges]
    lmap case {hg lg} {
        set summed [dict get $sums $case total]
        set read [dict get $operating $case c_ac]
        puts [format "gain: %s %.3f fF summed, %.3f fF by AC" $case [expr {1e15 * $summed}] \
            [expr {1e15 * $read}]]
        expr {abs($read / $summed - 1.0) < 0.001}
    }
} -result {1 1}

test gain-8.1 {a cross-check within its limit returns its miss in %} -body {
    format %.3f [::pausize::pixel::gain::cross_check Csn 40e-15 40.4e-15]
} -result 1.000

test gain-8.2 {a cross-check past its limit warns and still returns its miss} -body {
    format %.3f [::pausize::pixel::gain::cross_check Ctotal 400e-15 800e-15]
} -output "gain: warning: Ctotal by AC is 800.000 fF, 100.00 % from the sum of 400.000 fF\n" -result 100.000

test gain-8.3 {a cross-check with no number fails} -body {
    ::pausize::pixel::gain::cross_check Csn 40e-15 nan
} -returnCodes error -result {Csn by AC is 'nan' against a sum of '40e-15'}

file delete -force $root

}

if {$::gain::test::standalone} {
    set failed $::tcltest::numTests(Failed)
    ::tcltest::cleanupTests
    exit [expr {$failed > 0}]
}
