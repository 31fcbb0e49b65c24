# Feedback DAC step bench tests

package require tcltest 2

namespace eval ::dac::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. blocks integrator dac.tcl]
    variable bench [file join $here .. blocks integrator dac.sp]
    variable cases [file join $here cases dac]
    variable root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        dac-[pid]-[clock milliseconds]]
    variable ports {vdd vss vin vrefp vrefn vcm ibias phi1 phi1_n phi1d phi1d_n phi2 phi2_n phi2d phi2d_n
        daca dacb rst pd vout}

    # Levels of the bench, for the hand calculation
    variable vrefp 1.725
    variable vrefn 0.875
    variable inputs {00 1.475 01 2.0 10 2.15 11 2.725}
}

set ::dac::test::standalone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {$::dac::test::standalone} {
    ::tcltest::configure {*}$::argv
}
source $::dac::test::script

namespace eval ::dac::test {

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

# Write a behavioural integrator stub
#
# Capacitors are counted in 5 um x 5 um MiM units of 50 fF. An error in mV
# can be added to any code's step. A 10 fF capacitor then kicks the top
# plate while phi2d is high, gated by that code's selects, and moves the
# output by exactly that much.
proc stub {csa csb ci {errors {}}} {
    variable ports
    set lines [list \
        "* integrator stub, Csa $csa, Csb $csb and Ci $ci units, errors {$errors} mV" \
        ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1" \
        "C1 c0 c1 {2e-15*w*l}" \
        ".ends" \
        ".subckt integrator [join $ports]" \
        ".model clocked sw vt=1.65 vh=0.1 ron=100 roff=1e12" \
        ".model inverted sw vt=-1.65 vh=0.1 ron=100 roff=1e12" \
        "S1 ct vcm phi1 vss clocked" \
        "S2 cba vin phi1d vss clocked" \
        "S3 cbb vin phi1d vss clocked" \
        "S4 ct vsum phi2 vss clocked" \
        "S5 cba refa phi2d vss clocked" \
        "S6 cbb refb phi2d vss clocked" \
        "S7 refa vrefp daca vss clocked" \
        "S8 refa vrefn vss daca inverted" \
        "S9 refb vrefp dacb vss clocked" \
        "S10 refb vrefn vss dacb inverted" \
        "S11 vout vsum rst vss clocked" \
        "Xcsa ct cba sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=$csa" \
        "Xcsb ct cbb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=$csb" \
        "Xci vsum vout sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=$ci" \
        "Eamp vout vss vcm vsum 1e5" \
        "Rbias ibias vss 100k"]

    # Gate each code's kick by its selects
    if {[dict size $errors] > 0} {
        set terms {}
        dict for {code error} $errors {
            set kick [expr {-1e-3 * $error * $ci * 50e-15 / 10e-15}]
            set gates {}
            foreach bit [split $code {}] select {daca dacb} {
                lappend gates [expr {$bit ? "v($select,vss)/3.3" : "(1-v($select,vss)/3.3)"}]
            }
            lappend terms "[format %.9g $kick]*[join $gates *]"
        }
        lappend lines \
            "Bkick kick vss v = ([join $terms { + }]) * v(phi2d,vss)/3.3" \
            "Ckick kick ct 10f"
    }
    lappend lines ".ends" ""
    return [join $lines \n]
}

# Build the test deck from the bench as it stands
#
# The two g5v0d10v5 PMOS of the reference mirror become an ideal mirror (a
# 1 V source for the diode device and a unity CCCS for the output device),
# so that no kit models are loaded.
proc deck {} {
    variable bench
    set diodes {}
    set outputs {}
    set lines {}
    foreach line [split [readText $bench] \n] {
        if {[regexp {^\s*X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__pfet_g5v0d10v5\M} $line \
                -> drain gate source]} {
            if {$drain eq $gate} {
                lappend diodes $drain
                lappend lines "Vmirror $source $drain 1"
            } else {
                lappend outputs $gate
                lappend lines "Fmirror $source $drain Vmirror 1"
            }
            continue
        }
        lappend lines $line
    }
    if {[llength $diodes] != 1 || [llength $outputs] != 1 || $diodes ne $outputs} {
        error "dac: $bench has no two-device g5v0d10v5 PMOS mirror to replace"
    }
    return [join $lines \n]
}

# Run the bench script on one case in its own folder
#
# A cell of "" leaves the netlist out, and a deck of "" takes the test deck.
proc run {name cell {text ""}} {
    variable root
    variable script
    set folder [file join $root $name]
    file mkdir $folder
    writeText [file join $folder header.spice] ".param vdd=3.3\n.temp 27\n.option seed=1\n"
    writeText [file join $folder bench.sp] [expr {$text eq "" ? [deck] : $text}]
    set netlist [file join $folder cells.spice]
    if {$cell ne ""} {
        writeText $netlist $cell
    }

    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) $netlist
    set start [clock milliseconds]
    set status 0
    if {[catch {exec [info nameofexecutable] $script [file join $folder bench.sp] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts "dac: $name ran in [expr {[clock milliseconds] - $start}] ms, exit status $status"
    return [list $status $output]
}

# Read the printed figures of a run that must pass
proc figures {name cell} {
    lassign [run $name $cell] status output
    if {$status != 0} {
        error "dac: $name failed: $output"
    }
    set result {}
    foreach {match key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $key $value
    }
    return $result
}

# Check that a run fails and withholds the figure
proc refused {name cell {text ""}} {
    lassign [run $name $cell $text] status output
    set printed [regexp -line {^step_err_mv =} $output]
    return [list $status $printed [lindex [split [string trim $output] \n] end]]
}

# Compare a figure with its hand value
proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +/- $tolerance"
}

# Compare several figures at once
proc near {values checks tolerance} {
    set misses {}
    foreach {key expected} $checks {
        set verdict [within [dict get $values $key] $expected $tolerance]
        if {$verdict ne "ok"} {
            lappend misses "$key: $verdict"
        }
    }
    expr {[llength $misses] ? [join $misses {; }] : "ok"}
}

# Work out (Cs/Ci)(vin - vref) in closed form, in mV
proc hand {ratio code} {
    variable vrefp
    variable vrefn
    variable inputs
    set reference [dict get [dict create 00 $vrefn 01 [expr {($vrefp + $vrefn) / 2}] \
        10 [expr {($vrefp + $vrefn) / 2}] 11 $vrefp] $code]
    expr {1000.0 * $ratio * ([dict get $inputs $code] - $reference)}
}

file mkdir $root
puts "dac: bench [file normalize $bench], run folders in $root"

# Exact capacitors
test dac-1.1 {an exact stub leaves every code's error near 0} -body {
    near [figures exact [stub 10 10 20]] \
        {err_00_mv 0 err_01_mv 0 err_10_mv 0 err_11_mv 0 step_err_mv 0 cs_ci 1} 0.1
} -result ok

test dac-1.2 {steps of the exact stub match the hand calculation} -body {
    set values [figures hand [stub 10 10 20]]
    near $values [list step_00_mv [hand 1 00] step_01_mv [hand 1 01] step_10_mv [hand 1 10] \
        step_11_mv [hand 1 11]] 0.5
} -result ok

test dac-1.3 {a ratio of 0.8 is read from the netlist and used} -body {
    set values [figures ratio-0.8 [stub 10 10 25]]
    near $values [list cs_ci 0.8 step_00_mv [hand 0.8 00] step_11_mv [hand 0.8 11] step_err_mv 0] 0.5
} -result ok

# Errors either side of the 10 mV limit
test dac-2.1 {a step 10.2 mV short in code 10 lands above 10 mV} -body {
    set values [figures over-limit [stub 10 10 20 {10 -10.2}]]
    list [near $values {err_10_mv -10.2 step_err_mv 10.2 err_01_mv 0} 0.1] \
        [expr {[dict get $values step_err_mv] > 10}]
} -result {ok 1}

test dac-2.2 {a step 9.8 mV long in code 01 lands below 10 mV} -body {
    set values [figures under-limit [stub 10 10 20 {01 9.8}]]
    list [near $values {err_01_mv 9.8 step_err_mv 9.8 err_10_mv 0} 0.1] \
        [expr {[dict get $values step_err_mv] < 10}]
} -result {ok 1}

# Worst of two unequal errors, in both orders
test dac-3.1 {the larger error in code 11 is picked} -body {
    near [figures worst-11 [stub 10 10 20 {00 4 11 -7}]] {err_00_mv 4 err_11_mv -7 step_err_mv 7} 0.1
} -result ok

test dac-3.2 {the larger error in code 00 is picked} -body {
    near [figures worst-00 [stub 10 10 20 {00 -7 11 4}]] {err_00_mv -7 err_11_mv 4 step_err_mv 7} 0.1
} -result ok

# Unequal halves of Cs
test dac-4.1 {halves of 0.4 pF and 0.6 pF shift only the middle codes by 85 mV} -body {
    near [figures unequal-halves [stub 8 12 20]] \
        {cs_ci 1 err_00_mv 0 err_01_mv -85 err_10_mv 85 err_11_mv 0 step_err_mv 85} 0.2
} -result ok

# Inputs that must fail
test dac-5.1 {a netlist without Csb fails} -body {
    refused one-half [readText [file join $cases one_half.spice]]
} -result {1 0 {dac: no MiM capacitor from ct to cbb}}

test dac-5.2 {a missing netlist fails} -body {
    refused no-netlist ""
} -match glob -result {1 0 {dac: no file at *cells.spice'}}

test dac-5.3 {a garbled capacitor line fails} -body {
    refused garbled [readText [file join $cases garbled.spice]]
} -match glob -result {1 0 {dac: unreadable capacitor line: Xcsb ct cbb *}}

test dac-5.4 {a cell with the ports of the boosted tail stops ngspice} -body {
    refused old-ports [readText [file join $cases old_ports.spice]]
} -match glob -result {1 0 {dac: ngspice *}}

test dac-5.5 {a run cut short of the last phase 2 fails} -body {
    refused cut-short [stub 10 10 20] [string map {".tran 0.2n 400n" ".tran 0.2n 350n"} [deck]]
} -match glob -result {1 0 {dac: *end_11*}}

# Logs read back
test dac-6.1 {a complete log gives the steps and errors of the exact stub} -body {
    set values [::pausize::dac::measures [readText [file join $cases good_run.txt]]]
    set result [::pausize::dac::figures $values 1.0]
    lmap key {step_00_mv err_00_mv step_11_mv err_11_mv step_err_mv} {format %.3f [dict get $result $key]}
} -result {599.975 -0.025 999.967 -0.033 0.033}

test dac-6.2 {a log without the end of code 10 fails} -body {
    ::pausize::dac::measures [readText [file join $cases missing_code.txt]]
} -returnCodes error -result {0 lines of end_10 in the log, expected 1}

test dac-6.3 {a log with a nan start of code 01 fails} -body {
    ::pausize::dac::measures [readText [file join $cases nan_code.txt]]
} -returnCodes error -result {start_01 is not a number: 'nan'}

test dac-6.4 {a log with every measurement printed twice fails} -body {
    set log [readText [file join $cases good_run.txt]]
    ::pausize::dac::measures $log$log
} -returnCodes error -result {2 lines of level_p in the log, expected 1}

file delete -force $root

}

if {$::dac::test::standalone} {
    set failed $::tcltest::numTests(Failed)
    ::tcltest::cleanupTests
    exit [expr {$failed > 0}]
}
