# Open-loop bench tests

package require tcltest 2

namespace eval ::openloop::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable bench [file join $here .. blocks integrator openloop.sp]
    variable cases [file join $here cases openloop]
    variable root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        openloop-[pid]-[clock milliseconds]]
    variable ports {vdd vss vin vrefp vrefn vcm ibias phi1 phi1_n phi1d phi1d_n phi2 phi2_n phi2d phi2d_n
        daca dacb rst pd vout}
}

set ::openloop::test::standalone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {$::openloop::test::standalone} {
    ::tcltest::configure -verbose {start pass error}
    ::tcltest::configure {*}$::argv
}

namespace eval ::openloop::test {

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
# The output follows a pwl() of (vcm - vsum) with slope 10^(gain/20) over
# 0.5 V wide output segments centred on 1.3, 1.8 and 2.3 V, so each servo
# level sits mid-segment. The outer segments leave 0 V and 3.3 V at a small
# slope rather than flat, so the DC servo never sees zero gain. The held bias
# lines and their branches exist as nodes for the bench's ties.
proc stub {gain13 gain18 gain23 pole} {
    variable ports
    lassign [lmap gain [list $gain13 $gain18 $gain23] {expr {pow(10.0, $gain / 20.0)}}] a1 a2 a3
    set x155 [expr {-0.25 / $a2}]
    set x205 [expr {0.25 / $a2}]
    set x105 [expr {$x155 - 0.5 / $a1}]
    set x255 [expr {$x205 + 0.5 / $a3}]
    set x000 [expr {$x105 - 1.05 / $a1}]
    set x330 [expr {$x255 + 0.75 / $a3}]
    set points {}
    foreach {x y} [list -2 -0.5 $x000 0.0 $x105 1.05 $x155 1.55 $x205 2.05 $x255 2.55 $x330 3.3 2 3.8] {
        lappend points [format %.9e,%g $x $y]
    }
    set resistance 1e3
    set capacitance [expr {1.0 / (2.0 * acos(-1) * $resistance * $pole)}]
    return [join [list \
        "* integrator stub, gains $gain13 $gain18 $gain23 dB, pole $pole Hz" \
        ".subckt integrator [join $ports]" \
        "Rsum vsum vss 1g" \
        "Rbias ibias vss 100k" \
        {*}[lmap line {vbn vbr vbnc vbncr vbpc vbpr} {string cat "R$line $line vss 1g"}] \
        "Bgain raw vss v = pwl(v(vcm)-v(vsum), [join $points {, }])" \
        "Rpole raw slow $resistance" \
        [format "Cpole slow vss %.6e" $capacitance] \
        "Ebuf vout vss slow vss 1" \
        ".ends" ""] \n]
}

# Build the deck from the bench as it stands
#
# The two g5v0d10v5 PMOS of the reference mirror become an ideal mirror (a
# 1 V source for the diode device and a unity CCCS for the output device).
# Loading the kit costs about 10 s a run, and the stub draws nothing from
# ibias that would need a real device.
proc deck {name cell} {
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
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            lappend lines @threads@
        }
    }
    if {[llength $diodes] != 1 || [llength $outputs] != 1 || $diodes ne $outputs} {
        error "openloop: $bench has no two-device g5v0d10v5 PMOS mirror to replace"
    }
    set threads [lsearch -exact $lines @threads@]
    if {$threads < 0} {
        error "openloop: $bench has no .control block"
    }

    # Add the thread limit only when the bench lacks it
    if {[lsearch -regexp $lines {^\s*set\s+num_threads\s*=\s*1\s*$}] >= 0} {
        set lines [lreplace $lines $threads $threads]
    } else {
        lset lines $threads "set num_threads=1"
    }

    return [join [list "* openloop case $name" ".param vdd=3.3" $cell {*}$lines] \n]
}

# Run one case in its own folder
proc run {name cell} {
    variable root
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "openloop: ngspice is not on the PATH"
    }
    set folder [file join $root $name]
    file mkdir $folder
    writeText [file join $folder deck.sp] [deck $name $cell]

    set start [clock milliseconds]
    set status 0
    set previous [pwd]
    cd $folder
    try {
        if {[catch {exec {*}$ngspice -b deck.sp >& run.log} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $message
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $previous
    }
    puts "openloop: $name ran in [expr {[clock milliseconds] - $start}] ms, exit status $status"
    return [list $status [readText [file join $folder run.log]]]
}

# Read both figures from a run log
proc parse {status log} {
    if {$status != 0} {
        error "openloop: ngspice exited with status $status"
    }
    set result {}
    foreach key {gain_db ugf_mhz} {
        set matches [regexp -all -inline -line "^$key = (.*)\$" $log]
        set count [expr {[llength $matches] / 2}]
        if {$count != 1} {
            error "openloop: $count $key lines in the log, expected 1"
        }
        set value [string trim [lindex $matches 1]]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "openloop: $key is not a number: '$value'"
        }
        dict set result $key $value
    }
    return $result
}

# Run a case and read its figures
proc measure {name cell} {
    parse {*}[run $name $cell]
}

# Compare a figure with its hand value
proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +/- $tolerance"
}

# Estimate the unity-gain frequency of one pole
proc ugfHand {gain pole} {
    expr {pow(10.0, $gain / 20.0) * $pole / 1e6}
}

file mkdir $root
puts "openloop: bench [file normalize $bench], run folders in $root"

# Least gain of the three levels
test openloop-1.1 {least gain at 1.8 V is reported} -body {
    within [dict get [measure order-80-75-85 [stub 80 75 85 2e3]] gain_db] 75 0.05
} -result ok

test openloop-1.2 {least gain at 1.3 V is reported} -body {
    within [dict get [measure order-75-80-85 [stub 75 80 85 2e3]] gain_db] 75 0.05
} -result ok

test openloop-1.3 {least gain at 2.3 V is reported} -body {
    within [dict get [measure order-85-80-75 [stub 85 80 75 2e3]] gain_db] 75 0.05
} -result ok

# Figures either side of the 70 dB limit
test openloop-2.1 {gain just below 70 dB is neither rounded nor clamped} -body {
    within [dict get [measure below-limit [stub 75 69.9 80 2e3]] gain_db] 69.9 0.05
} -result ok

test openloop-2.2 {gain just above 70 dB is neither rounded nor clamped} -body {
    within [dict get [measure above-limit [stub 80 75 70.1 2e3]] gain_db] 70.1 0.05
} -result ok

# Unity-gain frequency from the 1.8 V gain and the pole
test openloop-3.1 {unity-gain frequency near 20 MHz follows the 1.8 V gain} -body {
    set expected [ugfHand 80 2e3]
    within [dict get [measure ugf-20mhz [stub 70 80 90 2e3]] ugf_mhz] $expected [expr {0.05 * $expected}]
} -result ok

test openloop-3.2 {unity-gain frequency near 200 MHz follows the 1.8 V gain} -body {
    set expected [ugfHand 66 1e5]
    within [dict get [measure ugf-200mhz [stub 90 66 75 1e5]] ugf_mhz] $expected [expr {0.05 * $expected}]
} -result ok

# Phase margin of a single pole is 90 degrees
test openloop-3.3 {phase margin of a one-pole stub is 90 degrees} -body {
    set log [lindex [run pm-one-pole [stub 70 80 90 2e3]] 1]
    regexp -line {^pm_deg = (\S+)$} $log -> margin
    within $margin 90 1.0
} -result ok

# Missing or garbled results
test openloop-4.1 {cell without a vsum node gives no gain} -body {
    measure nosum [readText [file join $cases nosum.spice]]
} -returnCodes error -result {openloop: 0 gain_db lines in the log, expected 1}

test openloop-4.5 {cell without the held bias lines stops ngspice} -body {
    measure unheld [string map [list "Rvbn vbn vss 1g\n" "" "Rvbr vbr vss 1g\n" ""] [stub 80 75 85 2e3]]
} -returnCodes error -result {openloop: ngspice exited with status 1}

test openloop-4.2 {cell with a port missing stops ngspice} -body {
    measure ports [readText [file join $cases ports.spice]]
} -returnCodes error -result {openloop: ngspice exited with status 1}

test openloop-4.3 {unity gain beyond the 1 GHz sweep gives no frequency} -body {
    measure ugf-beyond [stub 80 80 80 1e6]
} -returnCodes error -result {openloop: ugf_mhz is not a number: ''}

test openloop-4.4 {log cut off before the least gain fails} -body {
    parse 0 [readText [file join $cases truncated_run.txt]]
} -returnCodes error -result {openloop: 0 gain_db lines in the log, expected 1}

# Output held within 50 mV of each level, or the figures are withheld
#
# The stub's output flattens above a ceiling, so the servo cannot lift it to
# 2.3 V. A ceiling 40 mV short still counts as held, 60 mV short does not.
proc clipped {ceiling} {
    set cell [stub 80 80 80 2e3]
    regexp -line {v = (pwl\(.*\))$} $cell -> transfer
    set limited "min($transfer, $ceiling + 1e-3 * ($transfer - $ceiling))"
    return [string map [list "v = $transfer" "v = $limited"] $cell]
}

test openloop-5.1 {an output 40 mV short of 2.3 V still gives the figures} -body {
    dict exists [measure held-40mv [clipped 2.26]] gain_db
} -result 1

test openloop-5.2 {an output 60 mV short of 2.3 V withholds the figures} -body {
    measure short-60mv [clipped 2.24]
} -returnCodes error -result {openloop: 0 gain_db lines in the log, expected 1}

file delete -force $root

}

if {$::openloop::test::standalone} {
    set failed $::tcltest::numTests(Failed)
    ::tcltest::cleanupTests
    exit [expr {$failed > 0}]
}
