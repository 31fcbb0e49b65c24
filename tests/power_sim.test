# Power bench against a second simulation and the sizing's estimate

package require tcltest 2

namespace eval ::power_sim::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable script [file join $root blocks integrator power.tcl]
    variable deck [file join $root blocks integrator power.sp]
    variable netlist [file join $root build integrator integrator.spice]
    variable record [file join $root build integrator record.dict]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        power-sim-[pid]-[clock milliseconds]]

    # Reset held after pd falls and the end of the first phase 2 after it, in us
    variable rst_hold 0.63
    variable phase2_end 0.067
}

set ::power_sim::test::standalone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {$::power_sim::test::standalone} {
    ::tcltest::configure -verbose {start pass error}
    ::tcltest::configure {*}$::argv
}

namespace eval ::power_sim::test {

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

# Write the model header of tt, as the gm/ID tables use it
#
# Each setting of the run becomes a parameter, as signoff's --at writes it.
proc header {folder {settings {}}} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set path [file join $folder header.spice]
    set text "* tt\n.lib $library tt\n.temp 27\n.param vdd=3.3\n"
    foreach {key value} $settings {
        append text ".param [string tolower $key]=$value\n"
    }
    writeText $path $text
    return $path
}

# Start the power bench on the schematic in its own folder
#
# The bench runs in the background, and wait collects its figures.
proc start {name settings} {
    variable scratch
    variable script
    variable netlist
    set folder [file join $scratch $name]
    file mkdir $folder
    set environment [list SIGNOFF_DIR=$folder SIGNOFF_HEADER=[header $folder $settings] \
        SIGNOFF_NETLIST=$netlist]
    foreach {key value} $settings {
        lappend environment SIGNOFF_$key=$value
    }
    puts "power_sim: starting the $name run"
    return [open |[list env {*}$environment [info nameofexecutable] $script 2>@1] r]
}

# Collect the printed figures of a run that must pass
proc wait {pipe} {
    set output [read $pipe]
    if {[catch {close $pipe} message]} {
        error "the run failed: $output $message"
    }
    set figures [dict create]
    foreach {match key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

# Supply current of the off state from one operating point, in nA
#
# The deck is the bench's own with its control section replaced, so that
# the sources are the same. With wake_run set, the operating point at 0 s
# has pd and rst high and the clocks in phase 1, the state of the off
# current's window.
proc operating_point {name cells} {
    variable scratch
    variable deck
    set folder [file join $scratch $name]
    file mkdir $folder
    set text [::pausize::bench::deck $deck [header $folder] $cells]
    set control [string first "\n.control\n" $text]
    if {$control < 0} {
        error "$deck has no .control section"
    }
    set text [string range $text 0 $control]
    append text ".param rst_held=0\n.param stop_phase=1\n\n.control\nset num_threads=1\n" \
        "alterparam wake_run=1\nreset\nop\nlet i_op_na = -1e9 * i(vdd)\n" \
        "echo \"i_op_na = \$&i_op_na\"\n.endc\n.end\n"
    set log [::pausize::bench::simulate $folder $name $text]
    return [dict get [::pausize::bench::measures $log i_op_na] i_op_na]
}

# Write a copy of the schematic with the power-down inverter's input cut
#
# The copy takes the inverter's gates off pd, so that its input floats, as
# the power-down fault of the layout leaves it. The bench's shunt on every
# node must give that netlist an operating point.
proc cut_netlist {} {
    variable scratch
    variable netlist
    set folder [file join $scratch cut_netlist]
    file mkdir $folder
    set lines {}
    set count 0
    foreach line [split [readText $netlist] \n] {
        if {[regexp {^Xmpdinv[np] } $line]} {
            set fields [split $line " "]
            lset fields 2 pd_cut
            set line [join $fields " "]
            incr count
        }
        lappend lines $line
    }
    if {$count != 2} {
        error "found $count devices of the power-down inverter in $netlist, expected 2"
    }
    set path [file join $folder cells.spice]
    writeText $path [join $lines \n]
    return $path
}

# Compare a figure with its estimate as a ratio
proc ratio {value estimate low high} {
    set ratio [expr {double($value) / $estimate}]
    if {$ratio >= $low && $ratio <= $high} {
        return ok
    }
    return [format "got %.4g against %.4g, a ratio of %.3f outside %.2f to %.2f" $value $estimate \
        $ratio $low $high]
}

# Check that every input is there, since a check that cannot run fails
foreach path [list $netlist $record $deck $script] {
    if {![file readable $path]} {
        error "power_sim: no file at '$path' (run make first)"
    }
}
if {[auto_execok ngspice] eq ""} {
    error "power_sim: ngspice is not on the PATH"
}
if {![info exists ::env(PDK_ROOT)]} {
    error "power_sim: PDK_ROOT is not set"
}
source [file join $root lib bench.tcl]
set channel [open $record]
set design [read $channel]
close $channel

# Run the bench twice and the operating point meanwhile
file mkdir $scratch
set normal [start normal {}]
set held [start held {RST_HELD 1}]
set i_op [operating_point off_op $netlist]
set i_cut [operating_point cut_op [cut_netlist]]
set figures [wait $normal]
set held_figures [wait $held]
puts "power_sim: bench $figures"
puts "power_sim: rst held $held_figures"
puts "power_sim: off state operating point $i_op nA, with the inverter's input cut $i_cut nA"

# Off current against the operating point
test power-sim-1.1 {the off current lies within a factor 1.6 of the off state's operating point at tt} -body {
    # The current still decays through the window, which ends 2 us after pd
    # rises, so the bench lies above the operating point: by 27 % on the
    # schematic and 25 % on the extracted layout at tt in runs of this work.
    # A factor of 2, a wrong sign or a window in the active part of the run
    # lies outside.
    ratio [dict get $figures i_off_na] $i_op [expr {1 / 1.6}] 1.6
} -result ok

test power-sim-1.2 {with the inverter's input cut the off state solves and draws over ten times the limit} -body {
    # The shunt holds the floating input near vss, so the inverter's output
    # stands high: the PMOS clamps let go and the ibias branch stays closed,
    # and the reference current of about 2 uA flows into the clamped vbr.
    expr {$i_cut > 1000.0}
} -result 1

# Line charging against the sizing's estimate
foreach line {vbn vbnc vbpc} {
    test power-sim-2.$line "with rst held, $line charges within a factor 1.6 of the estimate at tt" -body {
        # The bench times the line at the end of phase 1 in each cycle, so its
        # figure comes in steps of 0.1 us.
        set estimate [dict get $design corners tt startup $line t_us]
        ratio [dict get $held_figures t_${line}_us] $estimate [expr {1 / 1.6}] 1.6
    } -result ok
}

test power-sim-2.level {with rst held, each line stands within 10 mV of its start-up level in the record} -body {
    set misses {}
    foreach line {vbn vbnc vbpc} {
        set level [dict get $design corners tt startup $line level]
        set bench [dict get $held_figures ${line}_final_v]
        if {abs($bench - $level) > 0.01} {
            lappend misses [format "%s %.4f V against %.4f V" $line $bench $level]
        }
    }
    expr {[llength $misses] ? [join $misses {; }] : "ok"}
} -result ok

# Wake-up against the estimate
test power-sim-3.1 {the wake-up time lies within a factor 1.5 of the estimate at tt} -body {
    # The output settles at the end of the first phase 2 after rst falls, or
    # after the slowest line has charged if that is later.
    set lines [lmap line {vbn vbnc vbpc} {dict get $design corners tt startup $line t_us}]
    set estimate [expr {max($rst_hold, [tcl::mathfunc::max {*}$lines]) + $phase2_end}]
    ratio [dict get $figures t_wake_us] $estimate [expr {1 / 1.5}] 1.5
} -result ok

file delete -force $scratch

}

if {$::power_sim::test::standalone} {
    set failed $::tcltest::numTests(Failed)
    ::tcltest::cleanupTests
    exit [expr {$failed > 0}]
}
