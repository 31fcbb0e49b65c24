# Power-down and wake-up bench

namespace eval ::pausize::power {
    variable here [file dirname [file normalize [info script]]]

    # Waveforms that the deck writes in the run folder
    variable wave power_wave.txt

    # Release of pd in the wake-up run and the clock period, in ns
    variable t0 100.0
    variable period 100.0

    # Sampling points in each cycle, 0.1 ns before phi2 and phi1 fall, in ns
    variable phase2_end 96.9
    variable phase1_end 46.9

    # Window of the final value after t0, in ns
    variable final_from 2500.0
    variable final_to 3000.0

    # Band of a settled output or line, and the agreement of the final cycles,
    # in V
    variable band 1e-3
    variable agree 0.5e-3

    # Reset level and the least rise of the output that counts as a step, in V
    variable vcm 1.3
    variable step_floor 0.5

    variable lines {vbn vbnc vbpc}
}
source [file join $::pausize::power::here .. .. lib bench.tcl]

# Sample a waveform at one point of every cycle from t0 to the final window's end
#
# The result is a flat list of time after t0 and value, in ns and V.
proc ::pausize::power::samples {times values offset} {
    variable t0
    variable period
    variable final_to
    set result {}
    for {set cycle 0} {$cycle * $period + $offset < $final_to} {incr cycle} {
        set at [expr {$cycle * $period + $offset}]
        lappend result $at [::pausize::bench::value $times $values [expr {$t0 + $at}]]
    }
    return $result
}

# Take the mean and spread of the samples in the final window
proc ::pausize::power::final {samples} {
    variable final_from
    variable final_to
    set values {}
    foreach {at value} $samples {
        if {$at >= $final_from && $at < $final_to} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no samples in the final window"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [list $mean $spread]
}

# Find the first sample after which every sample lies in the band of a level
#
# The result is that sample's time after t0, in ns.
proc ::pausize::power::settled {samples level band} {
    set first ""
    foreach {at value} $samples {
        if {abs($value - $level) > $band} {
            set first ""
        } elseif {$first eq ""} {
            set first $at
        }
    }
    if {$first eq ""} {
        error [format "the last sample lies outside %.3g V of %.6f V" $band $level]
    }
    return $first
}

# Work out the figures of a waveform
#
# The wake-up time runs from t0 to the end of the first phase 2 after which
# every end-of-phase output lies in the band of the final value, the mean
# end-of-phase output of the final window. With rst held high the output
# never integrates, so only the lines are timed.
proc ::pausize::power::figures {wave held} {
    variable t0
    variable phase2_end
    variable phase1_end
    variable band
    variable agree
    variable vcm
    variable step_floor
    variable lines
    set names [dict get $wave names]
    set columns [dict get $wave columns]
    foreach name [list v(vout) {*}[lmap line $lines {string cat v(xdut. $line )}]] {
        if {![dict exists $columns $name]} {
            error "the waveform has no $name column, only '[join $names]'"
        }
    }
    set times [lmap time [dict get $columns time] {expr {1e9 * $time}}]
    if {[lindex $times 0] > 0.0} {
        error [format "the waveform starts at %g ns, after 0 ns" [lindex $times 0]]
    }

    # Time the output against its own final cycles
    set result [dict create]
    set outputs [samples $times [dict get $columns v(vout)] $phase2_end]
    lassign [final $outputs] level spread
    if {!$held} {
        if {$spread > $agree} {
            error [format "the final end-of-phase outputs spread by %.3f mV, more than %.3f mV" \
                [expr {1000.0 * $spread}] [expr {1000.0 * $agree}]]
        }
        if {$level - $vcm < $step_floor} {
            error [format "the final output %.4f V lies less than %.2f V above vcm" $level $step_floor]
        }
        dict set result t_wake_us [expr {[settled $outputs $level $band] / 1000.0}]
    }
    dict set result vout_final_v $level

    # Time each held line at the end of phase 1
    foreach line $lines {
        set samples [samples $times [dict get $columns v(xdut.$line)] $phase1_end]
        lassign [final $samples] level spread
        if {$spread > $band} {
            error [format "%s spreads by %.3f mV over the final cycles" $line [expr {1000.0 * $spread}]]
        }
        dict set result t_${line}_us [expr {[settled $samples $level $band] / 1000.0}]
        dict set result ${line}_final_v $level
    }
    return $result
}

# Read one setting of the run from the environment
proc ::pausize::power::choice {name default allowed} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        return [list $default 0]
    }
    set text $::env($key)
    foreach value $allowed {
        if {[::pausize::bench::finite $text] && $text == $value} {
            return [list $value 1]
        }
    }
    error "$key is '$text', expected one of [join $allowed {, }]"
}

# Run the bench in the signoff run folder
#
# The run's settings come from signoff's --at, which also writes them into
# the header. Without them, the deck gets the defaults of the sign-off run.
proc ::pausize::power::main {arguments} {
    variable here
    variable wave
    set bench [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $here power.sp]}]
    lassign [::pausize::bench::environment] folder header netlist
    lassign [choice rst_held 0 {0 1}] held given_held
    lassign [choice stop_phase 1 {1 2}] phase given_phase

    # Add the settings that the header lacks
    set text [::pausize::bench::deck $bench $header $netlist]
    set settings {}
    if {!$given_held} {
        lappend settings ".param rst_held=$held"
    }
    if {!$given_phase} {
        lappend settings ".param stop_phase=$phase"
    }
    if {[llength $settings]} {
        if {![regsub {\n\.control\n} $text "\n[join $settings \n]\n\n.control\n" text]} {
            error "$bench has no .control section"
        }
    }

    # Simulate and read the figures
    set path [file join $folder $wave]
    file delete $path
    set log [::pausize::bench::simulate $folder power $text]
    set figures [figures [::pausize::bench::waveform $path] $held]
    set figures [dict merge $figures [::pausize::bench::measures $log {i_active_static_ua i_off_na i_final_ua}]]

    # Print the figures once all of them are known
    dict for {name value} $figures {
        puts [format [expr {[string match *_v $name] ? "%s = %.6f" : "%s = %.4f"}] $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pausize::power::main $::argv} message]} {
        puts stderr "power: $message"
        exit 1
    }
    exit 0
}
