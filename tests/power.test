# Power bench tests

package require tcltest 2

namespace eval ::power::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. blocks integrator power.tcl]
    variable cases [file join $here cases power]
    variable root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        power-[pid]-[clock milliseconds]]
}

set ::power::test::standalone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {$::power::test::standalone} {
    ::tcltest::configure -verbose {start pass error}
    ::tcltest::configure {*}$::argv
}
source $::power::test::script

namespace eval ::power::test {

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
proc figures {name {held 0}} {
    variable cases
    ::pausize::power::figures [::pausize::bench::waveform [file join $cases $name]] $held
}

# Sample one column of a waveform case at the end of a phase
proc sampled {name vector offset} {
    variable cases
    set columns [dict get [::pausize::bench::waveform [file join $cases $name]] columns]
    set times [lmap time [dict get $columns time] {expr {1e9 * $time}}]
    ::pausize::power::samples $times [dict get $columns $vector] $offset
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

# List the run settings and the .control line of a deck in their order
proc settings {path} {
    lsearch -all -inline -regexp [split [readText $path] \n] {^\.(param (rst_held|stop_phase)=|control$)}
}

# Run power.tcl in its own folder against a fake ngspice
#
# The fake checks that it runs in batch mode in the run folder next to the
# deck, copies a waveform case there as power_wave.txt unless the case is
# "", prints the log and exits with the given status. The run settings come
# from a dict of environment variables, and any SIGNOFF_RST_HELD or
# SIGNOFF_STOP_PHASE of the caller is left out. The result is the exit
# status, stdout and stderr of power.tcl.
proc run {name wave log {status 0} {prepare {}} {environment {}}} {
    variable root
    variable script
    variable cases
    set folder [file join $root $name]
    set bin [file join $folder bin]
    file mkdir $bin
    writeText [file join $folder header.spice] ".param vdd=3.3\n.temp 27\n.option seed=1\n"
    writeText [file join $folder cells.spice] ".subckt integrator a\n.ends\n"
    set copy [expr {$wave eq "" ? "" : "cp '[file join $cases $wave]' power_wave.txt\n"}]
    writeText [file join $bin ngspice] [join [list \
        "#!/bin/sh" \
        "if \[ \"\$1\" != -b \] || ! \[ \"\$2\" -ef power.sp \]; then" \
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
    set kept [concat [array get ::env SIGNOFF_RST_HELD] [array get ::env SIGNOFF_STOP_PHASE]]
    unset -nocomplain ::env(SIGNOFF_RST_HELD) ::env(SIGNOFF_STOP_PHASE)
    array set ::env $environment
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
        unset -nocomplain ::env(SIGNOFF_RST_HELD) ::env(SIGNOFF_STOP_PHASE)
        array set ::env $kept
    }
    puts "power: $name exit status $code"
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
proc refused {name wave log {status 0} {prepare {}} {environment {}}} {
    lassign [run $name $wave $log $status $prepare $environment] code output errors
    return [list $code [dict size [printed $output]] $errors]
}

file mkdir $root
puts "power: cases in $cases, run folders in $root"
set good [readText [file join $cases log_good.txt]]

# Figures of a settling wake-up
#
# The output sits at vcm through cycle 5 and steps to about 2.3 V from
# cycle 6. Its final value is (2.3 + 2.3002 + 2.3004 + 2.3003 + 2.3001) / 5
# = 2.3002 V. Cycle 10 ends 1.7 mV low at 2.2985 V and cycle 11 0.7 mV low
# at 2.2995 V, so t_wake is 1196.9 ns. Each line's final value is its level
# plus the mean of a 0, 0.4, 0.8, 0.4, 0 mV ripple, 0.32 mV, and its time
# the end of phase 1 in the cycle that reaches the level: vbn at 546.9 ns,
# vbnc at 946.9 ns and vbpc, whose ripple is negative, at 1646.9 ns.
set figures_good {
    t_wake_us 1.1969 vout_final_v 2.3002 t_vbn_us 0.5469 vbn_final_v 0.80032 t_vbnc_us 0.9469
    vbnc_final_v 1.50032 t_vbpc_us 1.6469 vbpc_final_v 2.19968
}

test power-1.1 {a settling wake-up gives every figure its hand value} -body {
    set values [figures wave_good.txt]
    list [lsort [dict keys $values]] [near $values $figures_good 1e-6]
} -result {{t_vbn_us t_vbnc_us t_vbpc_us t_wake_us vbn_final_v vbnc_final_v vbpc_final_v vout_final_v} ok}

test power-1.2 {the output is sampled at 96.9 ns into each cycle up to 3000 ns after t0} -body {
    # Cycle 0 samples at 96.9 ns and cycle 29 at 2996.9 ns, 30 samples.
    # Cycle 6 reads 2.25 V, where 95 ns would read 2.2498 V on the creep.
    set samples [sampled wave_good.txt v(vout) 96.9]
    list [expr {[llength $samples] / 2}] [within [lindex $samples 0] 96.9 1e-9] \
        [within [lindex $samples end-1] 2996.9 1e-9] [within [lindex $samples 13] 2.25 1e-9]
} -result {30 ok ok ok}

test power-1.3 {an output 1.05 mV off in cycle 22 moves the wake-up time to cycle 23} -body {
    # 2.30125 V lies 1.05 mV above the final 2.3002 V, so cycle 23 at
    # 2396.9 ns is the first of the settled run.
    near [figures wave_outside.txt] {t_wake_us 2.3969 vout_final_v 2.3002} 1e-6
} -result ok

test power-1.4 {an output 0.95 mV off in cycle 22 leaves the wake-up time at cycle 11} -body {
    # 2.30115 V lies 0.95 mV above the final 2.3002 V.
    near [figures wave_inside.txt] {t_wake_us 1.1969 vout_final_v 2.3002} 1e-6
} -result ok

# Agreement and step of the final output
test power-2.1 {final outputs that spread by 0.51 mV fail} -body {
    # The final samples run from 2.29995 V to 2.30046 V.
    figures wave_spread_over.txt
} -returnCodes error -result {the final end-of-phase outputs spread by 0.510 mV, more than 0.500 mV}

test power-2.2 {final outputs that spread by 0.49 mV pass} -body {
    # (2.29995 + 3 * 2.3002 + 2.30044) / 5 = 2.300198 V, 0.698 mV above
    # cycle 11 and 1.698 mV above cycle 10.
    near [figures wave_spread_under.txt] {t_wake_us 1.1969 vout_final_v 2.300198} 1e-6
} -result ok

test power-2.3 {an output that creeps 0.5 mV a cycle never settles and fails} -body {
    # Cycles 25 to 29 run from 2.2995 V to 2.3015 V.
    figures wave_ramp.txt
} -returnCodes error -result {the final end-of-phase outputs spread by 2.000 mV, more than 0.500 mV}

test power-2.4 {a final output 0.4998 V above vcm fails} -body {
    # 2.3002 - 0.5004 = 1.7998 V.
    figures wave_step_under.txt
} -returnCodes error -result {the final output 1.7998 V lies less than 0.50 V above vcm}

test power-2.5 {a final output 0.5008 V above vcm passes} -body {
    # 2.3002 - 0.4994 = 1.8008 V, and every stepped cycle moves with it.
    near [figures wave_step_over.txt] {t_wake_us 1.1969 vout_final_v 1.8008} 1e-6
} -result ok

test power-2.6 {an output at vcm fails the agreement when rst is not held} -body {
    # The final samples run from 1.3 V to 1.3006 V.
    figures wave_held.txt 0
} -returnCodes error -result {the final end-of-phase outputs spread by 0.600 mV, more than 0.500 mV}

test power-2.7 {an output at vcm passes untimed when rst is held} -body {
    # (1.3 + 1.3003 + 1.3006 + 1.3003 + 1.3) / 5 = 1.30024 V.
    set values [figures wave_held.txt 1]
    list [lsort [dict keys $values]] [near $values {vout_final_v 1.30024 t_vbn_us 0.5469 t_vbpc_us 1.6469} 1e-6]
} -result {{t_vbn_us t_vbnc_us t_vbpc_us vbn_final_v vbnc_final_v vbpc_final_v vout_final_v} ok}

# Held lines
test power-3.1 {each line is sampled at 46.9 ns into each cycle up to 3000 ns after t0} -body {
    # Cycle 0 samples at 46.9 ns and cycle 29 at 2946.9 ns, 30 samples. vbn
    # reads 0.8 / 6 V in cycle 0, where 96.9 ns would read 2 mV less.
    set samples [sampled wave_good.txt v(xdut.vbn) 46.9]
    list [expr {[llength $samples] / 2}] [within [lindex $samples 0] 46.9 1e-9] \
        [within [lindex $samples end-1] 2946.9 1e-9] [within [lindex $samples 1] [expr {0.8 / 6}] 1e-8]
} -result {30 ok ok ok}

test power-3.2 {vbpc settling last keeps its own time and the others theirs} -body {
    near [figures wave_good.txt] {t_vbn_us 0.5469 t_vbnc_us 0.9469 t_vbpc_us 1.6469} 1e-6
} -result ok

test power-3.3 {vbn settling last keeps its own time and the others theirs} -body {
    # vbn reaches 0.8 V in cycle 18 at 1846.9 ns, 42 mV above cycle 17, and
    # vbpc 2.2 V in cycle 4 at 446.9 ns, 220 mV below cycle 3.
    near [figures wave_vbn_latest.txt] {t_vbn_us 1.8469 t_vbnc_us 0.9469 t_vbpc_us 0.4469 t_wake_us 1.1969
        vbn_final_v 0.80032 vbpc_final_v 2.19968} 1e-6
} -result ok

test power-3.4 {a line that spreads by 1.05 mV in the final window fails} -body {
    figures wave_line_spread_over.txt
} -returnCodes error -result {vbnc spreads by 1.050 mV over the final cycles}

test power-3.5 {a line that spreads by 0.95 mV in the final window passes} -body {
    # 1.5 + (0 + 0.4 + 0.95 + 0.4 + 0) / 5 mV = 1.50035 V.
    near [figures wave_line_spread_under.txt] {t_vbnc_us 0.9469 vbnc_final_v 1.50035} 1e-6
} -result ok

# Waveforms that must fail
test power-4.1 {a missing waveform file fails} -body {
    ::pausize::bench::waveform [file join $cases nothere.txt]
} -returnCodes error -match glob -result {no waveform file at '*nothere.txt'}

test power-4.2 {an empty waveform file fails} -body {
    figures wave_empty.txt
} -returnCodes error -match glob -result {*wave_empty.txt is empty}

test power-4.3 {a waveform without v(xdut.vbnc) fails and names it} -body {
    figures wave_no_vbnc.txt
} -returnCodes error -result {the waveform has no v(xdut.vbnc) column, only 'time v(vout) v(xdut.vbn) v(xdut.vbpc)'}

test power-4.4 {a field with a unit fails} -body {
    figures wave_text.txt
} -returnCodes error -match glob -result {*wave_text.txt line 93: v(vout) is not a finite number: '2.3V'}

test power-4.5 {a row with a missing field fails} -body {
    figures wave_fields.txt
} -returnCodes error -match glob -result {*wave_fields.txt line 93 has 4 fields, the header has 5}

test power-4.6 {a waveform that ends before t0 + 3000 ns fails} -body {
    figures wave_short.txt
} -returnCodes error -result {no data at 3096.9 ns, the waveform spans 0.0 to 3046.9 ns}

# Currents read from the log
set currents {i_active_static_ua i_off_na i_final_ua}

test power-5.1 {the three currents are read from a complete log} -body {
    ::pausize::bench::measures $good $currents
} -result {i_active_static_ua 48.75 i_off_na 3.125 i_final_ua 49.5}

test power-5.2 {a log without the off current fails} -body {
    ::pausize::bench::measures [readText [file join $cases log_missing.txt]] $currents
} -returnCodes error -result {0 lines of i_off_na in the log, expected 1}

test power-5.3 {a log with the off current twice fails} -body {
    ::pausize::bench::measures [readText [file join $cases log_twice.txt]] $currents
} -returnCodes error -result {2 lines of i_off_na in the log, expected 1}

test power-5.4 {a nan off current fails} -body {
    ::pausize::bench::measures [readText [file join $cases log_nan.txt]] $currents
} -returnCodes error -result {i_off_na is not a number: 'nan'}

test power-5.5 {an empty off current, as ngspice echoes a failed let, fails} -body {
    ::pausize::bench::measures [readText [file join $cases log_empty.txt]] $currents
} -returnCodes error -result {i_off_na is not a number: ''}

# Whole runs against a fake ngspice
test power-6.1 {a run prints every figure of its waveform and the three currents} -body {
    lassign [run figures wave_good.txt $good] code output errors
    set values [printed $output]
    list $code $errors [lsort [dict keys $values]] \
        [near $values [list {*}$figures_good i_active_static_ua 48.75 i_off_na 3.125 i_final_ua 49.5] 1e-6] \
        [regexp -line {^power: ngspice ran in [0-9.]+ s$} $output]
} -result {0 {} {i_active_static_ua i_final_ua i_off_na t_vbn_us t_vbnc_us t_vbpc_us t_wake_us vbn_final_v vbnc_final_v vbpc_final_v vout_final_v} ok 1}

test power-6.2 {without the run settings the deck gets their defaults before .control} -body {
    set deck [file join $root figures power.sp]
    list [settings $deck] [regexp -all -inline -line {^\.include .*$} [readText $deck]]
} -result [list {{.param rst_held=0} {.param stop_phase=1} .control} \
    [list ".include \"[file join $root figures header.spice]\"" ".include \"[file join $root figures cells.spice]\""]]

test power-6.3 {a run with rst held prints no wake-up time and passes an output at vcm} -body {
    # The output's final value is 1.30024 V, as in power-2.7.
    lassign [run held wave_held.txt $good 0 {} {SIGNOFF_RST_HELD 1}] code output errors
    set values [printed $output]
    list $code $errors [lsort [dict keys $values]] [near $values {vout_final_v 1.30024 i_off_na 3.125} 1e-6]
} -result {0 {} {i_active_static_ua i_final_ua i_off_na t_vbn_us t_vbnc_us t_vbpc_us vbn_final_v vbnc_final_v vbpc_final_v vout_final_v} ok}

test power-6.4 {a run given rst_held leaves that setting to the header} -body {
    settings [file join $root held power.sp]
} -result {{.param stop_phase=1} .control}

test power-6.5 {a run given both settings adds neither} -body {
    lassign [run both wave_good.txt $good 0 {} {SIGNOFF_RST_HELD 0 SIGNOFF_STOP_PHASE 2}] code
    list $code [settings [file join $root both power.sp]]
} -result {0 .control}

test power-6.6 {an output at vcm fails when rst is not held} -body {
    refused not-held wave_held.txt $good
} -result {1 0 {power: the final end-of-phase outputs spread by 0.600 mV, more than 0.500 mV}}

test power-6.7 {SIGNOFF_RST_HELD of 2 fails} -body {
    refused held-2 wave_good.txt $good 0 {} {SIGNOFF_RST_HELD 2}
} -result {1 0 {power: SIGNOFF_RST_HELD is '2', expected one of 0, 1}}

test power-6.8 {a garbled SIGNOFF_STOP_PHASE fails} -body {
    refused phase-garbled wave_good.txt $good 0 {} {SIGNOFF_STOP_PHASE garbled}
} -result {1 0 {power: SIGNOFF_STOP_PHASE is 'garbled', expected one of 1, 2}}

test power-6.8.1 {a hexadecimal SIGNOFF_RST_HELD fails} -body {
    refused held-hex wave_good.txt $good 0 {} {SIGNOFF_RST_HELD 0x1}
} -result {1 0 {power: SIGNOFF_RST_HELD is '0x1', expected one of 0, 1}}

test power-6.9 {an ngspice that exits with status 1 fails} -body {
    refused status-1 wave_good.txt $good 1
} -match glob -result {1 0 {power: ngspice exited with status 1, see *power.log}}

test power-6.10 {an error line in the log fails although ngspice exits with 0} -body {
    refused error-line wave_good.txt "Error: no such vector xdut.vbnc\n$good"
} -match glob -result {1 0 {power: ngspice reported 'Error: no such vector xdut.vbnc', see *}}

test power-6.11 {a waveform left over from an earlier run is not read} -body {
    refused stale "" $good 0 [list apply {{folder} {
        file copy [file join $::power::test::cases wave_good.txt] [file join $folder power_wave.txt]
    }}]
} -match glob -result {1 0 {power: no waveform file at '*power_wave.txt'}}

test power-6.12 {a run whose log lacks the off current fails} -body {
    refused no-off wave_good.txt [readText [file join $cases log_missing.txt]]
} -result {1 0 {power: 0 lines of i_off_na in the log, expected 1}}

test power-6.13 {a run with a garbled waveform fails} -body {
    refused garbled wave_text.txt $good
} -match glob -result {1 0 {power: *line 93: v(vout) is not a finite number: '2.3V'}}

test power-6.14 {a run without SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        list [catch {exec [info nameofexecutable] $script} message] $message
    } finally {
        array set ::env $saved
    }
} -result {1 {power: SIGNOFF_DIR is not set}}

# Committed waveforms
test power-7.1 {the waveform cases are what generate.tcl writes} -body {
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
} -result {1 17 {}}

file delete -force $root

}

if {$::power::test::standalone} {
    set failed $::tcltest::numTests(Failed)
    ::tcltest::cleanupTests
    exit [expr {$failed > 0}]
}
