# Settling bench tests

package require tcltest 2

namespace eval ::settle::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. blocks integrator settle.tcl]
    variable settle_deck [file join $here .. blocks integrator settle.sp]
    variable cases [file join $here cases settle]
    variable root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        settle-[pid]-[clock milliseconds]]
}

set ::settle::test::standalone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {$::settle::test::standalone} {
    ::tcltest::configure -verbose {start pass error}
    ::tcltest::configure {*}$::argv
}
source $::settle::test::script

namespace eval ::settle::test {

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

# Read the figures of one waveform case
proc figures {name} {
    variable cases
    ::pausize::settle::figures [::pausize::bench::waveform [file join $cases $name]]
}

# Read one column of a waveform case, with the time in ns
proc column {name vector} {
    variable cases
    set columns [dict get [::pausize::bench::waveform [file join $cases $name]] columns]
    set times [lmap time [dict get $columns time] {expr {1e9 * $time}}]
    return [list $times [dict get $columns $vector]]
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
        if {![dict exists $values $key]} {
            lappend misses "$key: missing"
            continue
        }
        set verdict [within [dict get $values $key] $expected $tolerance]
        if {$verdict ne "ok"} {
            lappend misses "$key: $verdict"
        }
    }
    expr {[llength $misses] ? [join $misses {; }] : "ok"}
}

# Run settle.tcl in its own folder against a fake ngspice
#
# The fake checks that it runs in batch mode in the run folder next to the
# deck, copies a waveform case there as settle_steps.txt unless the case is
# "", prints the log and exits with the given status. The result is the exit
# status, stdout and stderr of settle.tcl.
proc run {name wave log {status 0} {prepare {}}} {
    variable root
    variable script
    variable cases
    set folder [file join $root $name]
    set bin [file join $folder bin]
    file mkdir $bin
    writeText [file join $folder header.spice] ".param vdd=3.3\n.temp 27\n.option seed=1\n"
    writeText [file join $folder cells.spice] ".subckt integrator a\n.ends\n"
    set copy [expr {$wave eq "" ? "" : "cp '[file join $cases $wave]' settle_steps.txt\n"}]
    writeText [file join $bin ngspice] [join [list \
        "#!/bin/sh" \
        "if \[ \"\$1\" != -b \] || ! \[ \"\$2\" -ef settle.sp \]; then" \
        "    echo \"fake ngspice: called as \$* in \$(pwd)\"" \
        "    exit 2" \
        "fi" \
        "${copy}cat <<'LOG'" \
        [string trimright $log \n] \
        "LOG" \
        "exit $status" ""] \n]
    file attributes [file join $bin ngspice] -permissions 0755
    if {$prepare ne ""} {
        {*}$prepare $folder
    }

    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    set errors [file join $folder stderr.txt]
    set code 0
    try {
        if {[catch {exec [info nameofexecutable] $script 2> $errors} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            set code [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        set ::env(PATH) $path
    }
    puts "settle: $name exit status $code"
    return [list $code $output [string trim [readText $errors]]]
}

# Read the printed figures of a run that must pass
proc printed {output} {
    set result {}
    foreach {match key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $key $value
    }
    return $result
}

# Check that a run fails and prints no figure
proc refused {name wave log {status 0} {prepare {}}} {
    lassign [run $name $wave $log $status $prepare] code output errors
    return [list $code [dict size [printed $output]] $errors]
}

file mkdir $root
puts "settle: cases in $cases, run folders in $root"
set good [readText [file join $cases log_good.txt]]

# Edges of the 1 mV band
test settle-1.1 {a last excursion of 1.05 mV is past the band and sets the up time} -body {
    # The output falls from 2.30105 V at 90 ns to 2.3 V at 100 ns and
    # crosses 2.301 V at 90 + 10 * 0.05 / 1.05 ns.
    near [figures wave_outside.txt] [list t_up_ns [expr {90 + 10 * 0.05 / 1.05 - 50.25}]] 1e-6
} -result ok

test settle-1.2 {a last excursion of 0.95 mV stays in the band and leaves the earlier crossing} -body {
    # The output rises from 2.297 V at 70 ns to 2.3002 V at 80 ns and
    # crosses 2.299 V at 70 + 10 * 2 / 3.2 ns.
    near [figures wave_inside.txt] [list t_up_ns [expr {70 + 10 * 2 / 3.2 - 50.25}]] 1e-6
} -result ok

test settle-1.3 {an output that creeps out of the band and back is timed from its last exit} -body {
    # The output enters the band at 76.25 ns, leaves it at 113.3 ns, peaks
    # at 2.3015 V at 120 ns and re-enters at 2.301 V at 125 ns.
    near [figures wave_creep.txt] {t_up_ns 74.75} 1e-6
} -result ok

test settle-1.4 {end values and crossings between samples are interpolated} -body {
    # Up: 2.3 V at 246 ns and 2.3004 V at 248 ns give 2.30018 V at 246.9 ns,
    # and 2.296 V at 80 ns to 2.3 V at 90 ns crosses 2.29918 V at 87.95 ns.
    # Down: 1.3 V at 496 ns and 1.299 V at 498 ns give 1.29955 V, and 1.302 V
    # at 320 ns to 1.3 V at 330 ns crosses 1.30055 V at 327.25 ns.
    set values [figures wave_interpolated.txt]
    list [near $values {vout_up_v 2.30018 vout_down_v 1.29955} 1e-9] \
        [near $values [list t_up_ns [expr {80 + 10 * (2.29918 - 2.296) / 0.004 - 50.25}] \
            t_down_ns [expr {320 + 10 * (1.302 - 1.30055) / 0.002 - 300.25}]] 1e-6]
} -result {ok ok}

test settle-1.5 {a crossing lies on the line between its two samples} -body {
    # Samples at 60 ns (5 mV over) and 64 ns (0.5 mV under) cross the upper
    # edge at 60 + 4 * 4 / 5.5 ns.
    lassign [::pausize::settle::settling {0 60 64 100} {1.005 1.005 0.9995 1.0} 50.25 100] time final
    list [within $time [expr {60 + 4 * 4 / 5.5 - 50.25}] 1e-9] $final
} -result {ok 1.0}

test settle-1.6 {an output in the band from the rise on gives 0} -body {
    ::pausize::settle::settling {0 50 100 200 250} {1.0 1.0 1.0005 1.0 1.0} 50.25 246.9
} -result {0.0 1.0}

test settle-1.7 {an output that enters the band before the rise gives 0} -body {
    # The output falls from 1.01 V at 40 ns to 1.0 V at 50 ns and enters the
    # band at 49 ns.
    ::pausize::settle::settling {0 40 50 100 250} {1.01 1.01 1.0 1.0 1.0} 50.25 246.9
} -result {0.0 1.0}

# Slower of two unequal steps
# Build a two-step waveform in memory from breakpoints in ns and V
proc steps {up down} {
    set points [list 0 1.3 50.25 1.3 60 [expr {1.3 + $up}] 300.25 [expr {1.3 + $up}] \
        310 [expr {1.3 + $up + $down}] 500 [expr {1.3 + $up + $down}]]
    set times {}
    set levels {}
    foreach {time level} $points {
        lappend times [expr {1e-9 * $time}]
        lappend levels $level
    }
    dict create names {time v(vout)} columns [dict create time $times v(vout) $levels]
}

test settle-1.8 {a down step of 0.51 V is timed} -body {
    dict get [::pausize::settle::figures [steps 1.0 -0.51]] t_down_ns
} -match glob -result {9.*}

test settle-1.9 {a down step of 0.49 V fails} -body {
    ::pausize::settle::figures [steps 1.0 -0.49]
} -returnCodes error -result {the down step moved the output by -0.4900 V}

test settle-1.10 {an up step of 0.49 V fails} -body {
    ::pausize::settle::figures [steps 0.49 -0.49]
} -returnCodes error -result {the up step moved the output by 0.4900 V}

test settle-1.11 {an up step that moves the output down fails} -body {
    ::pausize::settle::figures [steps -1.0 1.0]
} -returnCodes error -result {the up step moved the output by -1.0000 V}

test settle-2.1 {the slower up step sets the settling time} -body {
    near [figures wave_outside.txt] \
        [list t_up_ns [expr {90 + 10 * 0.05 / 1.05 - 50.25}] t_down_ns 24.75 \
            t_settle_ns [expr {90 + 10 * 0.05 / 1.05 - 50.25}]] 1e-6
} -result ok

test settle-2.2 {the slower down step sets the settling time} -body {
    # The output rises from 1.298 V at 340 ns to 1.3 V at 350 ns and
    # crosses 1.299 V at 345 ns.
    near [figures wave_down_slower.txt] {t_up_ns 26.0 t_down_ns 44.75 t_settle_ns 44.75} 1e-6
} -result ok

# Bias line kicks
test settle-3.1 {vbn kicks more in the up window and its spike between the windows is left out} -body {
    # Up: 0.801 V at 50 ns between the samples at 49.9 ns and 50.1 ns, peak
    # 0.815 V. Down: 0.803 V at 300 ns, dip 0.796 V. A spike to 0.9 V at
    # 270 ns and a dip to 0.7 V at 40 ns lie outside both windows.
    lassign [column wave_outside.txt v(xdut.vbn)] times values
    list [within [::pausize::settle::kick $times $values 50.0 246.9] 0.014 1e-9] \
        [within [::pausize::settle::kick $times $values 300.0 496.9] 0.007 1e-9] \
        [near [figures wave_outside.txt] {kick_vbn_mv 14} 1e-6]
} -result {ok ok ok}

test settle-3.2 {vbnc kicks more in the down window} -body {
    lassign [column wave_outside.txt v(xdut.vbnc)] times values
    list [within [::pausize::settle::kick $times $values 50.0 246.9] 0.003 1e-9] \
        [within [::pausize::settle::kick $times $values 300.0 496.9] 0.025 1e-9] \
        [near [figures wave_outside.txt] {kick_vbnc_mv 25} 1e-6]
} -result {ok ok ok}

test settle-3.3 {a downward kick of vbpc counts by its size} -body {
    near [figures wave_outside.txt] {kick_vbpc_mv 10} 1e-6
} -result ok

# Waveforms that must fail
test settle-4.1 {a missing waveform file fails} -body {
    ::pausize::bench::waveform [file join $cases nothere.txt]
} -returnCodes error -match glob -result {no waveform file at '*nothere.txt'}

test settle-4.2 {an empty waveform file fails} -body {
    figures wave_empty.txt
} -returnCodes error -match glob -result {*wave_empty.txt is empty}

test settle-4.3 {a waveform without a header fails} -body {
    figures wave_no_header.txt
} -returnCodes error -match glob -result {*wave_no_header.txt has no header of time and vectors: '0.00000000e+00 *}

test settle-4.4 {a garbled vector name in the header fails} -body {
    figures wave_garbled_header.txt
} -returnCodes error -match glob -result {*has a garbled vector name in its header: 'v(vout'}

test settle-4.5 {a row with a missing field fails} -body {
    figures wave_fields.txt
} -returnCodes error -match glob -result {*wave_fields.txt line 14 has 4 fields, the header has 5}

test settle-4.6 {a field with a unit fails} -body {
    figures wave_text.txt
} -returnCodes error -match glob -result {*line 14: v(vout) is not a finite number: '2.3V'}

test settle-4.7 {a nan output fails} -body {
    figures wave_nan.txt
} -returnCodes error -match glob -result {*line 14: v(vout) is not a finite number: 'nan'}

test settle-4.8 {an infinite bias line fails} -body {
    figures wave_inf.txt
} -returnCodes error -match glob -result {*line 26: v(xdut.vbn) is not a finite number: '-inf'}

test settle-4.9 {time running backwards fails} -body {
    figures wave_backwards.txt
} -returnCodes error -match glob -result {*line 12: time 8.00000000e-08 is not after 9.00000000e-08}

test settle-4.10 {a repeated time fails} -body {
    figures wave_repeated.txt
} -returnCodes error -match glob -result {*line 12: time 8.00000000e-08 is not after 8.00000000e-08}

test settle-4.11 {a waveform that ends before the last end time fails} -body {
    figures wave_short.txt
} -returnCodes error -result {the waveform ends at 450 ns, before the last end time 496.9 ns}

test settle-4.12 {a waveform without v(vout) fails} -body {
    figures wave_no_vout.txt
} -returnCodes error -result {the waveform has no v(vout) column, only 'time v(xdut.vbn) v(xdut.vbnc) v(xdut.vbpc)'}

test settle-4.13 {a column that names no bias line fails} -body {
    figures wave_unnamed_line.txt
} -returnCodes error -result {cannot read a bias line name from column 'i(vdd)'}

# Active current read from the log
test settle-5.1 {the active current is read from a complete log} -body {
    ::pausize::bench::measures $good i_active_ua
} -result {i_active_ua 52.5}

test settle-5.2 {a log without the active current fails} -body {
    ::pausize::bench::measures [readText [file join $cases log_missing.txt]] i_active_ua
} -returnCodes error -result {0 lines of i_active_ua in the log, expected 1}

test settle-5.3 {a log with the active current twice fails} -body {
    ::pausize::bench::measures [readText [file join $cases log_twice.txt]] i_active_ua
} -returnCodes error -result {2 lines of i_active_ua in the log, expected 1}

test settle-5.4 {a nan active current fails} -body {
    ::pausize::bench::measures [readText [file join $cases log_nan.txt]] i_active_ua
} -returnCodes error -result {i_active_ua is not a number: 'nan'}

test settle-5.5 {an empty active current, as ngspice echoes a failed let, fails} -body {
    ::pausize::bench::measures [readText [file join $cases log_empty.txt]] i_active_ua
} -returnCodes error -result {i_active_ua is not a number: ''}

# Deck includes
test settle-6.1 {the includes of settle.sp point at the header and the netlist} -body {
    set text [::pausize::bench::deck [file join $here .. blocks integrator settle.sp] /nokit/header.spice \
        /nokit/cells.spice]
    regexp -all -inline -line {^\.include .*$} $text
} -result {{.include "/nokit/header.spice"} {.include "/nokit/cells.spice"}}

test settle-6.2 {a deck that includes the header twice fails} -body {
    set deck [file join $root twice.sp]
    writeText $deck "* twice\n.include \"header.spice\"\n.include \"header.spice\"\n.include \"cells.spice\"\n.end\n"
    ::pausize::bench::deck $deck h.spice c.spice
} -returnCodes error -match glob -result {*twice.sp must include header.spice and cells.spice once each}

test settle-6.3 {a deck without the netlist include fails} -body {
    set deck [file join $root header_only.sp]
    writeText $deck "* header only\n.include \"header.spice\"\n.end\n"
    ::pausize::bench::deck $deck h.spice c.spice
} -returnCodes error -match glob -result {*header_only.sp must include header.spice and cells.spice once each}

# Whole runs against a fake ngspice
test settle-7.1 {a run prints every figure of its waveform and the active current} -body {
    lassign [run figures wave_outside.txt $good] code output errors
    set values [printed $output]
    list $code $errors [lsort [dict keys $values]] \
        [near $values [list t_up_ns [expr {90 + 10 * 0.05 / 1.05 - 50.25}] t_down_ns 24.75 \
            t_settle_ns [expr {90 + 10 * 0.05 / 1.05 - 50.25}] vout_up_v 2.3 vout_down_v 1.3 \
            kick_vbn_mv 14 kick_vbnc_mv 25 kick_vbpc_mv 10 i_active_ua 52.5 i_clock_ua 15.1] 0.001] \
        [regexp -line {^settle: ngspice ran in [0-9.]+ s$} $output]
} -result {0 {} {i_active_ua i_clock_ua i_select_ua kick_vbn_mv kick_vbnc_mv kick_vbpc_mv t_down_ns t_settle_ns t_up_ns vout_down_v vout_up_v} ok 1}

test settle-7.2 {the deck written to the run folder includes the header and netlist} -body {
    set text [readText [file join $root figures settle.sp]]
    regexp -all -inline -line {^\.include .*$} $text
} -result [list ".include \"[file join $root figures header.spice]\"" \
    ".include \"[file join $root figures cells.spice]\""]

test settle-7.3 {an ngspice that exits with status 1 fails} -body {
    refused status-1 wave_outside.txt $good 1
} -match glob -result {1 0 {settle: ngspice exited with status 1, see *settle.log}}

test settle-7.4 {an error line in the log fails although ngspice exits with 0} -body {
    refused error-line wave_outside.txt "Error: no such vector xdut.vbn\n$good"
} -match glob -result {1 0 {settle: ngspice reported 'Error: no such vector xdut.vbn', see *}}

test settle-7.5 {a waveform left over from an earlier run is not read} -body {
    refused stale "" $good 0 [list apply {{folder} {
        file copy [file join $::settle::test::cases wave_outside.txt] [file join $folder settle_steps.txt]
    }}]
} -match glob -result {1 0 {settle: no waveform file at '*settle_steps.txt'}}

test settle-7.6 {a run whose log lacks the active current fails} -body {
    refused no-current wave_outside.txt [readText [file join $cases log_missing.txt]]
} -result {1 0 {settle: 0 lines of i_active_ua in the log, expected 1}}

test settle-7.10 {a run whose log lacks the clock current fails} -body {
    refused no-clock wave_outside.txt [regsub -line {^i_clock_ua = .*$} $good {}]
} -result {1 0 {settle: 0 lines of i_clock_ua in the log, expected 1}}

test settle-7.7 {a run with a garbled waveform fails} -body {
    refused garbled wave_fields.txt $good
} -match glob -result {1 0 {settle: *line 14 has 4 fields, the header has 5}}

test settle-7.8 {a run whose output never moves fails} -body {
    refused flat wave_flat.txt $good
} -result {1 0 {settle: the up step moved the output by 0.0000 V}}

test settle-7.9 {a run without SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        list [catch {exec [info nameofexecutable] $script} message] $message
    } finally {
        array set ::env $saved
    }
} -result {1 {settle: SIGNOFF_DIR is not set}}

# Clock current against C V f
#
# The deck's own measurement of the clock and select drivers runs on a
# capacitor at each source. Each of the nine clock and reset sources drives
# 0.1 pF to 1.0 pF in 0.1 pF steps, 4.5 pF in all, and rst toggles like the
# clocks here, so they draw 4.5 pF * 3.3 V * 10 MHz = 148.5 uA. The selects
# drive 1 pF each at 5 MHz, 33 uA. A factor of 2 or a swapped sign lies far
# outside 2 %.
test settle-9.1 {the deck's clock and select current is C V f of capacitors on its sources} -body {
    set text [readText $::settle::test::settle_deck]
    set first [string first "* mean current that the clock" $text]
    set last [string first {echo "i_select_ua} $text]
    if {$first < 0 || $last < 0} {
        error "settle.sp has no clock current measurement"
    }
    set last [expr {[string first \n $text $last] - 1}]
    set lines [list "* clock current of capacitors" ".option method=gear"]
    set index 0
    foreach source {Vphi1 Vphi1n Vphi1d Vphi1dn Vphi2 Vphi2n Vphi2d Vphi2dn Vrst} {
        incr index
        set node [string tolower [string range $source 1 end]]
        lappend lines "$source $node 0 pulse(0 3.3 [expr {5 * $index}]n 0.5n 0.5n 49.5n 100n)" \
            "C$node $node 0 [expr {0.1 * $index}]p"
    }
    lappend lines "Vdaca daca 0 pulse(0 3.3 3n 0.5n 0.5n 99.5n 200n)" "Cdaca daca 0 1p" \
        "Vdacb dacb 0 pulse(3.3 0 3n 0.5n 0.5n 99.5n 200n)" "Cdacb dacb 0 1p" \
        ".control" "set num_threads=1" "tran 0.1n 1100n" [string range $text $first $last] ".endc" ".end" ""
    set folder [file join $root clock]
    file mkdir $folder
    set log [::pausize::bench::simulate $folder clock [join $lines \n]]
    set values [::pausize::bench::measures $log {i_clock_ua i_select_ua}]
    list [within [dict get $values i_clock_ua] 148.5 2.97] [within [dict get $values i_select_ua] 33.0 0.66]
} -result {ok ok}

# Committed waveforms
test settle-8.1 {the waveform cases are what generate.tcl writes} -body {
    set folder [file join $root generated]
    file mkdir $folder
    exec [info nameofexecutable] [file join $cases generate.tcl] $folder
    set names [lsort [lmap path [glob -directory $folder wave_*.txt] {file tail $path}]]
    set committed [lsort [lmap path [glob -directory $cases wave_*.txt] {file tail $path}]]
    set differ {}
    foreach name $names {
        if {[readText [file join $folder $name]] ne [readText [file join $cases $name]]} {
            lappend differ $name
        }
    }
    list [expr {$names eq $committed}] [llength $names] $differ
} -result {1 18 {}}

file delete -force $root

}

if {$::settle::test::standalone} {
    set failed $::tcltest::numTests(Failed)
    ::tcltest::cleanupTests
    exit [expr {$failed > 0}]
}
