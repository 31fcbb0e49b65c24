# Noise bench tests

package require tcltest 2

namespace eval ::noise::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable repository [file dirname $here]
    variable script [file join $repository blocks integrator noise.tcl]
    variable cases [file join $here cases noise]
    variable root [file join $repository build tests noise-[pid]-[clock milliseconds]]
    variable boltzmann 1.380649e-23
}

set ::noise::test::standalone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {$::noise::test::standalone} {
    ::tcltest::configure -verbose {start pass error}
    ::tcltest::configure {*}$::argv
}
source $::noise::test::script

namespace eval ::noise::test {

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

# Compare a value with its hand value
proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +/- $tolerance"
}

# Compare a value with its hand value as a ratio
proc share {value expected tolerance} {
    if {abs($value / $expected - 1.0) <= $tolerance} {
        return ok
    }
    return [format "got %.5g, expected %.5g within %.0f %%" $value $expected [expr {100 * $tolerance}]]
}

# Write a netlist into the scratch folder and read it
proc netlist {name text} {
    variable root
    set path [file join $root $name.spice]
    writeText $path $text
    return [::pausize::bench::cell $path]
}

# Write the model header of tt, as the gm/ID tables use it
proc header {folder} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set path [file join $folder header.spice]
    writeText $path "* tt\n.lib $library tt\n.temp 27\n.param vdd=3.3\n"
    return $path
}

# Run one RC through the noise deck and read its summary
#
# The AC source sits in series with the resistor, so it grounds the
# resistor for the noise and gives the input-referred noise a finite gain.
proc rc {name resistance capacitance} {
    variable root
    set folder [file join $root $name]
    file mkdir $folder
    set testbench [join [list "* kT/C of one RC" ".temp 27" "Vin in 0 0 ac 1" \
        "Rnoise in vout $resistance" "Cnoise vout 0 $capacitance"] \n]
    set log [::pausize::bench::simulate $folder $name \
        [::pausize::noise::noise_deck $testbench "v(vout)" Vin]]
    return [list [::pausize::noise::contributions $log] [::pausize::bench::measures $log vout_v] $log]
}

# Check that every input is there, since a check that cannot run fails
foreach path [list $script [file join $cases cell.spice] [file join $cases summary.txt]] {
    if {![file readable $path]} {
        error "noise: no file at '$path'"
    }
}
if {[auto_execok ngspice] eq ""} {
    error "noise: ngspice is not on the PATH"
}
if {![info exists ::env(PDK_ROOT)] || ![file readable \
        [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]} {
    error "noise: no SKY130 model library under PDK_ROOT"
}

file mkdir $root
puts "noise: cases in $cases, run folders in $root"
set cell [::pausize::bench::cell [file join $cases cell.spice]]
set summary [readText [file join $cases summary.txt]]
set kelvin 300.15

# kT/C of one RC
test noise-1.1 {one RC of 10 kOhm and 1 pF gives kT/C within 5 % at 27 C} -body {
    # kT/C = 1.380649e-23 * 300.15 / 1e-12 = 4.1440e-9 V2, 64.37 uV. The
    # sweep from 1 kHz to 10 GHz leaves out 0.1 % of it around the 15.9 MHz
    # pole, and a factor of 2 in V2 lies 41 % away in V.
    lassign [rc rc_10k 10k 1p] result
    share [expr {sqrt([dict get $result total])}] [expr {sqrt($boltzmann * $kelvin / 1e-12)}] 0.05
} -result ok

test noise-1.2 {the resistor's own part is found and carries the whole total} -body {
    lassign [rc rc_parts 10k 1p] result printed
    list [dict keys [dict get $result devices]] \
        [share [dict get $result devices rnoise] [dict get $result total] 0.001] $printed
} -result {rnoise ok {vout_v 0}}

test noise-1.3 {an RC whose pole lies at 3.2 GHz fails the check of the sweep's top} -body {
    # 50 Ohm and 1 pF put the pole at 3.18 GHz, and the sweep's end at
    # 10 GHz leaves out atan(0.318) / (pi / 2) = 20 % of kT/C.
    lassign [rc rc_fast 50 1p] result printed log
    set top [::pausize::bench::measures $log {top_v2hz top_hz}]
    ::pausize::noise::check_top [dict get $result total] [dict get $top top_v2hz] [dict get $top top_hz]
} -returnCodes error -match glob -result {the noise above 1e+10 Hz may reach *widen the sweep}

test noise-1.4 {the RC of 10 kOhm passes the check of the sweep's top} -body {
    lassign [rc rc_top 10k 1p] result printed log
    set top [::pausize::bench::measures $log {top_v2hz top_hz}]
    set beyond [::pausize::noise::check_top [dict get $result total] [dict get $top top_v2hz] \
        [dict get $top top_hz]]
    expr {$beyond < 0.01 * [dict get $result total]}
} -result 1

# Figures against a hand calculation
#
# A total of 4e-10 V2 across Ci, Cs of 1 pF, Cs/Ci of 2 and 300.15 K give
# sqrt(4e-10 / 4 + 4.14402e-9) = 65.146 uV at the input and 130.292 uV at
# the output. The groups of 3e-10 and 1e-10 V2 refer to 8.660 and 5.000 uV.
test noise-2.1 {figures give the hand values} -body {
    set result [::pausize::noise::figures {total 4e-10 groups {ota 3e-10 switch 1e-10}} 1e-12 2 300.15]
    list [within [dict get $result vn_in_uv] 65.1461 1e-4] [within [dict get $result vn_out_uv] 130.2923 1e-4] \
        [within [dict get $result vn_ci_uv] 20.0 1e-9] [within [dict get $result vn_ktc_uv] 64.3740 1e-4] \
        [within [dict get $result cs_pf] 1.0 1e-9] [dict get $result cs_ci]
} -result {ok ok ok ok ok 2}

test noise-2.2 {the output figure is the input figure times Cs/Ci} -body {
    set result [::pausize::noise::figures {total 4e-10 groups {ota 3e-10 switch 1e-10}} 1e-12 2 300.15]
    within [dict get $result vn_out_uv] [expr {2 * [dict get $result vn_in_uv]}] 1e-9
} -result ok

test noise-2.3 {the larger group ranks first in either order} -body {
    set orders {}
    foreach groups {{small 1e-10 large 3e-10} {large 3e-10 small 1e-10}} {
        set largest [dict get [::pausize::noise::figures [list total 4e-10 groups $groups] 1e-12 2 300.15] largest]
        lappend orders [dict keys $largest] [within [dict get $largest large] 8.66025 1e-5] \
            [within [dict get $largest small] 5.0 1e-9]
    }
    set orders
} -result {{large small} ok ok {large small} ok ok}

# Switch resistance against a hand V/I
test noise-3.1 {the probed on-resistance of one switch agrees with 5 mV over its current within 3 %} -setup {
    set kept $::pausize::noise::required
    set ::pausize::noise::required {{ct vsum}}
} -body {
    set folder [file join $root switch]
    file mkdir $folder
    set path [file join $cases switch.spice]
    set header [header $folder]
    set netlist [::pausize::bench::cell $path]
    set pairs [::pausize::noise::closed $netlist]

    # Probe the switch as the bench does
    set testbench [::pausize::bench::deck [file join $cases switch_probe.sp] $header $path]
    set log [::pausize::bench::simulate $folder noise_probe \
        [::pausize::noise::probe_deck $testbench $netlist $pairs]]
    set values [::pausize::bench::measures $log {vout_v cs_f level_phi2 probe1_up probe1_down}]
    ::pausize::noise::check_levels $values $netlist 3.3
    set probed [dict get [::pausize::noise::resistances $values $pairs] {ct vsum}]

    # Drive 5 mV across the switch in a plain operating point
    set testbench [::pausize::bench::deck [file join $cases switch_hand.sp] $header $path]
    set log [::pausize::bench::simulate $folder hand $testbench]
    set hand [expr {0.005 / [dict get [::pausize::bench::measures $log hand_current] hand_current]}]
    puts [format "noise: switch probed at %.2f Ohm, %.2f Ohm from 5 mV over its current" $probed $hand]
    list $pairs [share $probed $hand 0.03]
} -cleanup {
    set ::pausize::noise::required $kept
} -result {{{ct vsum} Xs3n} ok}

# Netlists
test noise-4.1 {the cell's switches of phase 2 are found by pair} -body {
    ::pausize::noise::closed $cell
} -result {{bank tail} {Xmbanka Xmbankb} {ct vsum} {Xs3n Xs3p} {cba vrefp} Xs4an {cbb vrefn} Xs5bn}

test noise-4.2 {a bank switch open in phase 2 fails} -body {
    set text [string map {"tail phi2 bank" "tail phi1 bank" "bank phi2 tail" "bank phi1 tail"} \
        [readText [file join $cases cell.spice]]]
    ::pausize::noise::closed [netlist open_bank $text]
} -returnCodes error -result {no closed switch joins bank and tail in phase 2}

test noise-4.3 {the cell is read whole} -body {
    list [dict get $cell name] [llength [dict get $cell ports]] [llength [dict get $cell transistors]] \
        [lmap capacitor [dict get $cell capacitors] {lindex $capacitor 0}] [dict get $cell ends] \
        [::pausize::noise::controls $cell]
} -result {integrator 10 9 {Xcsa Xcsb Xci} 15 {phi1 phi2 phi2_n selnb selpa}}

test noise-4.4 {a continuation line joins the device above it} -body {
    set netlist [netlist joined ".subckt integrator vss phi2\nXs3n ct phi2 vsum vss sky130_fd_pr__nfet_g5v0d10v5\n+ w=5 l=0.5 m=4\n.ends\n"]
    lindex [dict get $netlist transistors] 0
} -result {Xs3n sky130_fd_pr__nfet_g5v0d10v5 n ct phi2 vsum vss {w=5 l=0.5 m=4} 1}

# Lines that must not parse
foreach {number about line} {
    1 {an inductor} {L1 ct vss 1n}
    2 {a bipolar transistor} {Q1 vout n1 vss sky130_fd_pr__npn_05v5_W1p00L1p00}
    3 {a transistor without its bulk} {Xs3n ct phi2 vsum sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5}
    4 {a resistor} {R1 ct vss 1k}
    5 {a capacitor with a multiplier} {C1 ct vss 1p m=2}
} {
    test noise-4.5.$number "a netlist with $about fails" -body {
        netlist unparsed ".subckt integrator vss phi2\n$line\n.ends\n"
    } -returnCodes error -result "unparsed netlist line: $line"
}

test noise-4.6 {a continuation line with nothing before it fails} -body {
    netlist leading "+ w=5\n.subckt integrator vss\n.ends\n"
} -returnCodes error -result {continuation line with nothing before it: + w=5}

test noise-4.7 {a netlist without .ends fails} -body {
    netlist unended ".subckt integrator vss phi2\nXs3n ct phi2 vsum vss sky130_fd_pr__nfet_g5v0d10v5 w=5\n"
} -returnCodes error -match glob -result {no complete subcircuit in *unended.spice}

test noise-4.8 {a second subcircuit fails} -body {
    netlist second ".subckt integrator vss\n.ends\n.subckt other vss\n.ends\n"
} -returnCodes error -result {netlist line after .ends: .subckt other vss}

test noise-4.10 {a subcircuit opened inside the first fails} -body {
    netlist nested ".subckt integrator vss\n.subckt other vss\n.ends\n"
} -returnCodes error -result {second subcircuit in the netlist: .subckt other vss}

test noise-4.9 {a continuation past a comment line joins the device, as ngspice reads it} -body {
    # ngspice 45 skips comment and blank lines between a line and its
    # continuation.
    set netlist [netlist commented ".subckt integrator vss phi2\nXs3n ct phi2 vsum vss sky130_fd_pr__nfet_g5v0d10v5\n* switch size\n+ w=5 l=0.5 m=4\n.ends\n"]
    lindex [dict get $netlist transistors] 0 7
} -result {w=5 l=0.5 m=4}

test noise-3.2 {two switches in series, probed together, each agree with 5 mV over its current within 3 %} -setup {
    set kept $::pausize::noise::required
    set ::pausize::noise::required {{ct vsum} {tail vsum}}
} -body {
    set folder [file join $root series]
    file mkdir $folder
    set path [file join $cases series.spice]
    set header [header $folder]
    set netlist [::pausize::bench::cell $path]
    set pairs [::pausize::noise::closed $netlist]

    # Probe both switches as the bench does
    set testbench [::pausize::bench::deck [file join $cases series_probe.sp] $header $path]
    set log [::pausize::bench::simulate $folder noise_probe \
        [::pausize::noise::probe_deck $testbench $netlist $pairs]]
    set values [::pausize::bench::measures $log {vout_v probe1_up probe1_down probe2_up probe2_down}]
    set probed [::pausize::noise::resistances $values $pairs]

    # Drive 5 mV across each switch in turn in a plain operating point
    set testbench [::pausize::bench::deck [file join $cases series_hand.sp] $header $path]
    set log [::pausize::bench::simulate $folder hand $testbench]
    set currents [::pausize::bench::measures $log {hand_first hand_second}]
    set first [expr {0.005 / [dict get $currents hand_first]}]
    set second [expr {0.005 / [dict get $currents hand_second]}]
    puts [format "noise: switches probed at %.2f Ohm and %.2f Ohm, %.2f Ohm and %.2f Ohm from 5 mV over each current" \
        [dict get $probed {ct vsum}] [dict get $probed {tail vsum}] $first $second]
    list [dict keys $pairs] [share [dict get $probed {ct vsum}] $first 0.03] \
        [share [dict get $probed {tail vsum}] $second 0.03] [expr {$second > 1.5 * $first}]
} -cleanup {
    set ::pausize::noise::required $kept
} -result {{{ct vsum} {tail vsum}} ok ok 1}

# Noise summaries
test noise-5.1 {a summary of a real run gives the total and each device's part} -body {
    # The log is ngspice 45's of one switch, one transistor and three
    # resistors at tt, written by tests/cases/noise/generate.tcl.
    set result [::pausize::noise::contributions $summary]
    list [dict get $result total] [dict get $result devices]
} -result {1.088277e-06 {xdut.xm2 1.830541e-07 xdut.xs3n 2.209844e-12 xdut.rswitch1 3.241498e-10 rheldn 9.016256e-07 rload 3.270847e-09}}

foreach {number about from to message} {
    1 {a nan part} {onoise_total_rheldn = 9.016256e-07} {onoise_total_rheldn = nan}
        {noise value is not a number: onoise_total_rheldn = nan}
    2 {a nan input total} {inoise_total = 2.999556e-03} {inoise_total = nan}
        {noise value is not a number: inoise_total = nan}
    3 {no onoise_total} "onoise_total = 1.088277e-06\n" ""
        {the noise summary has no onoise_total}
    4 {a line that does not parse} {onoise_total_rload = 3.270847e-09} {onoise_total_rload 3.270847e-09}
        {unparsed noise line: onoise_total_rload 3.270847e-09}
    5 {an error line inside} "noise: end" "Error: no such vector\nnoise: end"
        {unparsed noise line: Error: no such vector}
    6 {no summary} "noise: begin" ""
        {the log holds no complete noise summary}
} {
    test noise-5.2.$number "a summary with $about fails" -body {
        ::pausize::noise::contributions [string map [list $from $to] $summary]
    } -returnCodes error -result $message
}

test noise-5.3 {a log cut short inside its summary fails} -body {
    ::pausize::noise::contributions [string range $summary 0 [string first "noise: end" $summary]-1]
} -returnCodes error -result {the log holds no complete noise summary}

test noise-5.4 {a log with two summaries fails} -body {
    ::pausize::noise::contributions "$summary\n$summary"
} -returnCodes error -result {the log holds two noise summaries}

test noise-5.5 {a summary with onoise_total twice fails} -body {
    ::pausize::noise::contributions [string map {"onoise_total = 1.088277e-06\n"
        "onoise_total = 1.088277e-06\nonoise_total = 2.0e-08\n"} $summary]
} -returnCodes error -match glob -result {*onoise_total*}

test noise-5.6 {the committed summary is what its generator writes} -body {
    set folder [file join $root generated]
    exec [info nameofexecutable] [file join $cases generate.tcl] $folder
    set pattern {noise: begin.*noise: end}
    regexp $pattern [readText [file join $folder summary.txt]] fresh
    regexp $pattern $summary committed
    expr {$fresh eq $committed}
} -result 1

# Probes
set pairs [::pausize::noise::closed $cell]
set probes {probe1_up -0.0008 probe1_down 0.0008 probe2_up -0.00813 probe2_down 0.00813
    probe3_up -0.004034 probe3_down 0.004034 probe4_up -0.002 probe4_down 0.002}

test noise-6.1 {each pair's probe gives its resistance in the order of the pairs} -body {
    set result {}
    dict for {pair resistance} [::pausize::noise::resistances $probes $pairs] {
        lappend result $pair [format %.1f $resistance]
    }
    set result
} -result {{bank tail} 800.0 {ct vsum} 8130.0 {cba vrefp} 4034.0 {cbb vrefn} 2000.0}

foreach {number about up down message} {
    1 {of 0 Ohm} 0.01 0.01 {the switch from ct to vsum probed at 0 Ohm, not closed}
    2 {of -1 kOhm} 0.001 -0.001 {the switch from ct to vsum probed at -1000 Ohm, not closed}
    3 {of 1.001 MOhm} -1.001 1.001 {the switch from ct to vsum probed at 1.001e+06 Ohm, not closed}
} {
    test noise-6.2.$number "a probe $about fails" -body {
        ::pausize::noise::resistances [dict merge $probes [list probe2_up $up probe2_down $down]] $pairs
    } -returnCodes error -result $message
}

test noise-6.3 {a probe of 0.999 MOhm passes} -body {
    set result [::pausize::noise::resistances [dict merge $probes {probe2_up -0.999 probe2_down 0.999}] $pairs]
    within [dict get $result {ct vsum}] 999000 1e-6
} -result ok

# Levels of the operating point
set levels {level_phi1 0 level_phi2 3.3 level_phi2_n 0 level_selnb 3.3 level_selpa 3.3 vout_v 1.8}

foreach {number about name value message} {
    1 {phi2 0.101 V under vdd} level_phi2 3.199 {control net phi2 at 3.199 V in phase 2, expected 3.3 V}
    2 {phi1 0.101 V over vss} level_phi1 0.101 {control net phi1 at 0.101 V in phase 2, expected 0.0 V}
    3 {the output 51 mV high} vout_v 1.851 {output at 1.8510 V, not held at 1.80 V}
    4 {the output 51 mV low} vout_v 1.749 {output at 1.7490 V, not held at 1.80 V}
} {
    test noise-7.1.$number "an operating point with $about fails" -body {
        ::pausize::noise::check_levels [dict merge $levels [list $name $value]] $cell 3.3
    } -returnCodes error -result $message
}

test noise-7.2 {an operating point just inside every tolerance passes} -body {
    ::pausize::noise::check_levels [dict merge $levels {level_phi2 3.201 level_phi1 0.099 vout_v 1.849}] $cell 3.3
    ::pausize::noise::check_levels [dict merge $levels {level_selpa 3.201 vout_v 1.751}] $cell 3.3
} -result {}

# Parts against the total
foreach {number about groups message} {
    1 {a negative group of 1.05 % of the total} {ota 1.0105e-10 switch -1.05e-12}
        {switch gives negative noise, -1.05e-12 V2 of 1e-10 V2}
    2 {parts that add up to 1.02 of the total} {ota 0.82e-10 switch 0.2e-10}
        {the parts add up to 1.02e-10 V2 against a total of 1e-10 V2}
    3 {parts that add up to 0.98 of the total} {ota 0.78e-10 switch 0.2e-10}
        {the parts add up to 9.8e-11 V2 against a total of 1e-10 V2}
} {
    test noise-8.1.$number "$about fails" -body {
        ::pausize::noise::figures [list total 1e-10 groups $groups] 1e-12 2 300.15
    } -returnCodes error -result $message
}

test noise-8.2 {a negative group of 0.95 % and parts that add up to 1.009 pass} -body {
    list [dict exists [::pausize::noise::figures {total 1e-10 groups {ota 1.0095e-10 switch -0.95e-12}} 1e-12 2 300.15] \
        vn_in_uv] \
        [dict exists [::pausize::noise::figures {total 1e-10 groups {ota 0.809e-10 switch 0.2e-10}} 1e-12 2 300.15] \
        vn_in_uv]
} -result {1 1}

foreach {number about total cs ratio kelvin message} {
    1 {a total of 0} 0 1e-12 2 300.15 {the noise across Ci is 0 V2}
    2 {Cs of 0} 1e-10 0 2 300.15 {Cs 0 F, Cs/Ci 2 and T 300.15 K must be positive}
    3 {a negative Cs/Ci} 1e-10 1e-12 -2 300.15 {Cs 1e-12 F, Cs/Ci -2 and T 300.15 K must be positive}
    4 {T of 0} 1e-10 1e-12 2 0 {Cs 1e-12 F, Cs/Ci 2 and T 0 K must be positive}
} {
    test noise-8.3.$number "$about fails" -body {
        ::pausize::noise::figures [list total $total groups [list ota $total]] $cs $ratio $kelvin
    } -returnCodes error -result $message
}

# Netlist of the noise run
test noise-9.1 {closed switches turn off and one resistor per pair goes before .ends} -body {
    set text [::pausize::noise::replaced $cell [::pausize::noise::closed $cell] \
        {{bank tail} 79.8 {ct vsum} 813 {cba vrefp} 403.4 {cbb vrefn} 200}]
    set expected [readText [file join $cases cell_replaced.spice]]
    set misses {}
    foreach got [split $text \n] want [split $expected \n] {
        if {$got ne $want} {
            lappend misses "'$got' for '$want'"
        }
    }
    expr {[llength $misses] ? [join $misses {; }] : "ok"}
} -result ok

# Noise source names
foreach {number part device} {
    1 .m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5 {xdut.xm1 {}}
    2 .m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5.id {xdut.xm1 id}
    3 .m.xdut.xs3p.msky130_fd_pr__pfet_g5v0d10v5.1overf {xdut.xs3p 1overf}
    4 _r.xdut.rswitch1 {xdut.rswitch1 {}}
    5 _r.xdut.rswitch1_thermal {xdut.rswitch1 thermal}
    6 _rheldn {rheldn {}}
    7 _rheldn_1overf {rheldn 1overf}
} {
    test noise-10.1.$number "the noise source $part belongs to [lindex $device 0]" -body {
        ::pausize::noise::device_of $part
    } -result $device
}

foreach {number part} {1 .m.xdut.xm1 2 _c.xdut.c0 3 .m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5.i-d} {
    test noise-10.2.$number "a garbled noise source $part fails" -body {
        ::pausize::noise::device_of $part
    } -returnCodes error -result "unparsed noise source: $part"
}

# Groups
test noise-11.1 {fingers in either order share a group, and resistors have their own} -body {
    ::pausize::noise::groups {xdut.xmbanka 1.0 xdut.xm1 3.0 xdut.xmbankb 2.0 xdut.rswitch1 4.0
        rheldn 5.0 xsrc 6.0} $cell
} -result {{nfet_g5v0d10v5 bank tail gate phi2} 3.0 {nfet_g5v0d10v5 n1 tail gate vcm} 3.0 xdut.rswitch1 4.0 rheldn 5.0 xsrc 6.0}

test noise-11.3 {a switch resistor is labelled with the pair it joins} -body {
    ::pausize::noise::groups {xdut.rswitch1 4.0 xdut.rswitch2 1.0} $cell {Rswitch1 {ct vsum} Rswitch2 {bank tail}}
} -result {{switch ct-vsum} 4.0 {switch bank-tail} 1.0}

test noise-11.2 {transistors of two models on the same nets form two groups} -body {
    set netlist [netlist models [join {
        ".subckt integrator vss vcm"
        "Xm1 n1 vcm tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=5"
        "Xm1b n1 vcm tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=5"
        ".ends" ""} \n]]
    dict size [::pausize::noise::groups {xdut.xm1 1.0 xdut.xm1b 2.0} $netlist]
} -result 2

file delete -force $root

}

if {$::noise::test::standalone} {
    set failed $::tcltest::numTests(Failed)
    ::tcltest::cleanupTests
    exit [expr {$failed > 0}]
}
