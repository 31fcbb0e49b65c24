# Feedback DAC step bench

namespace eval ::pausize::dac {
    variable here [file dirname [file normalize [info script]]]
    variable codes {00 01 10 11}
    variable halves {csa {ct cba} csb {ct cbb} ci {vsum vout}}
}
source [file join $::pausize::dac::here .. .. lib mim.tcl]
source [file join $::pausize::dac::here .. .. lib bench.tcl]

# Read Cs/Ci from the MiM areas of the netlist
proc ::pausize::dac::ratio {netlist} {
    variable halves
    set areas [::pausize::mim::areas $netlist $halves]
    dict with areas {
        return [list [expr {($csa + $csb) / $ci}] $csa $csb $ci]
    }
}

# Read the measured levels from a log
proc ::pausize::dac::measures {log} {
    variable codes
    set names {level_p level_n}
    foreach code $codes {
        lappend names start_$code end_$code input_$code
    }
    return [::pausize::bench::measures $log $names]
}

# Work out each code's step and error in mV, and the worst error
proc ::pausize::dac::figures {values ratio} {
    variable codes
    set high [dict get $values level_p]
    set low [dict get $values level_n]
    set result [dict create]
    set worst -1.0
    foreach code $codes {
        switch $code {
            00 {set reference $low}
            11 {set reference $high}
            default {set reference [expr {($high + $low) / 2.0}]}
        }
        set step [expr {[dict get $values end_$code] - [dict get $values start_$code]}]
        set expected [expr {$ratio * ([dict get $values input_$code] - $reference)}]
        set error [expr {1000.0 * ($step - $expected)}]
        dict set result step_${code}_mv [expr {1000.0 * $step}]
        dict set result expected_${code}_mv [expr {1000.0 * $expected}]
        dict set result err_${code}_mv $error
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    dict set result step_err_mv $worst
    return $result
}

# Run the bench in the signoff run folder
proc ::pausize::dac::main {arguments} {
    variable here
    set bench [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $here dac.sp]}]
    lassign [::pausize::bench::environment] folder header netlist

    # Read the capacitor ratio
    lassign [ratio $netlist] ratio csa csb ci
    puts [format "dac: Cs/Ci %.5f from Csa %.2f, Csb %.2f and Ci %.2f um2 of MiM" $ratio $csa $csb $ci]

    # Simulate the four codes
    set log [::pausize::bench::simulate $folder dac [::pausize::bench::deck $bench $header $netlist]]

    # Print the figures once all of them are known
    set figures [figures [measures $log] $ratio]
    puts [format "cs_ci = %.5f" $ratio]
    dict for {name value} $figures {
        puts [format "%s = %.3f" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pausize::dac::main $::argv} message]} {
        puts stderr "dac: $message"
        exit 1
    }
    exit 0
}
