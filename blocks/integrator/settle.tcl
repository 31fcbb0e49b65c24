# Settling bench

namespace eval ::pausize::settle {
    variable here [file dirname [file normalize [info script]]]

    # Waveforms that the deck writes in the run folder
    variable steps settle_steps.txt

    # Band around the end value that counts as settled, in V
    variable band 1e-3

    # Each step's phase 2 start, the 50 % point of the phi2 rise and the time
    # of the end value, in ns
    variable windows {
        up {start 50.0 rise 50.25 end 246.9}
        down {start 300.0 rise 300.25 end 496.9}
    }
}
source [file join $::pausize::settle::here .. .. lib bench.tcl]

# Work out the settling time of one step and its end value
#
# The time runs from the rise to the last crossing of the band edge before
# the end time, after which every sample up to the end stays in the band.
# It is 0 when the output is in the band from the rise on.
proc ::pausize::settle::settling {times values rise end} {
    variable band
    set final [::pausize::bench::value $times $values $end]

    # Find the last sample outside the band before the end
    set outside -1
    for {set index [lsearch -sorted -increasing -real -bisect $times $end]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            set outside $index
            break
        }
    }
    if {$outside < 0} {
        return [list 0.0 $final]
    }

    # Interpolate the crossing of the band edge on that sample's side
    #
    # The next sample is in the band or lies past the end time, where the
    # line passes through the end value, so the edge lies between the two.
    set t0 [lindex $times $outside]
    set t1 [lindex $times $outside+1]
    set v0 [lindex $values $outside]
    set v1 [lindex $values $outside+1]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    set crossing [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    if {$crossing <= $rise} {
        return [list 0.0 $final]
    }
    return [list [expr {$crossing - $rise}] $final]
}

# Measure a line's largest departure in a window
#
# The departure is taken from the line's value at the window's start.
proc ::pausize::settle::kick {times values start end} {
    set reference [::pausize::bench::value $times $values $start]
    set largest [expr {abs([::pausize::bench::value $times $values $end] - $reference)}]
    set first [expr {[lsearch -sorted -increasing -real -bisect $times $start] + 1}]
    set last [lsearch -sorted -increasing -real -bisect $times $end]
    foreach level [lrange $values $first $last] {
        set departure [expr {abs($level - $reference)}]
        if {$departure > $largest} {
            set largest $departure
        }
    }
    return $largest
}

# Work out the figures of a waveform
proc ::pausize::settle::figures {wave} {
    variable windows
    set names [dict get $wave names]
    set columns [dict get $wave columns]
    if {![dict exists $columns v(vout)]} {
        error "the waveform has no v(vout) column, only '[join $names]'"
    }
    set times [lmap time [dict get $columns time] {expr {1e9 * $time}}]

    # Check that the data cover every window
    set first [dict get $windows up start]
    set last [dict get $windows down end]
    if {[lindex $times 0] > $first} {
        error [format "the waveform starts at %g ns, after the first phase 2 at %g ns" [lindex $times 0] $first]
    }
    if {[lindex $times end] < $last} {
        error [format "the waveform ends at %g ns, before the last end time %g ns" [lindex $times end] $last]
    }

    # Time both steps
    #
    # Each step must move the output by more than half a volt its own way,
    # so that an output that never moves cannot pass as settled.
    set result [dict create]
    set ends [dict create]
    set output [dict get $columns v(vout)]
    dict for {direction window} $windows {
        dict with window {
            lassign [settling $times $output $rise $end] time final
            set moved [expr {$final - [::pausize::bench::value $times $output $start]}]
        }
        if {($direction eq "up" && $moved < 0.5) || ($direction eq "down" && $moved > -0.5)} {
            error [format "the %s step moved the output by %.4f V" $direction $moved]
        }
        dict set result t_${direction}_ns $time
        dict set ends vout_${direction}_v $final
    }
    dict set result t_settle_ns [expr {max([dict get $result t_up_ns], [dict get $result t_down_ns])}]
    set result [dict merge $result $ends]

    # Measure each bias line's kick over both windows
    foreach name [lrange $names 1 end] {
        if {$name eq "v(vout)"} {
            continue
        }
        if {![regexp {^v\(xdut\.(\w+)\)$} $name -> line]} {
            error "cannot read a bias line name from column '$name'"
        }
        set largest 0.0
        dict for {direction window} $windows {
            dict with window {
                set largest [expr {max($largest, [kick $times [dict get $columns $name] $start $end])}]
            }
        }
        dict set result kick_${line}_mv [expr {1000.0 * $largest}]
    }
    return $result
}

# Run the bench in the signoff run folder
proc ::pausize::settle::main {arguments} {
    variable here
    variable steps
    variable band
    variable windows
    set bench [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $here settle.sp]}]
    lassign [::pausize::bench::environment] folder header netlist

    # Simulate both steps and the active current
    set path [file join $folder $steps]
    file delete $path
    set log [::pausize::bench::simulate $folder settle [::pausize::bench::deck $bench $header $netlist]]

    # Read the figures and the current
    set figures [figures [::pausize::bench::waveform $path]]
    set figures [dict merge $figures [::pausize::bench::measures $log {i_active_ua i_clock_ua i_select_ua}]]

    # Print the figures once all of them are known
    dict for {name value} $figures {
        puts [format [expr {[string match *_v $name] ? "%s = %.6f" : "%s = %.3f"}] $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pausize::settle::main $::argv} message]} {
        puts stderr "settle: $message"
        exit 1
    }
    exit 0
}
