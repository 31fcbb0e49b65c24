# Feedback DAC step bench

namespace eval ::pausize::dac {
    variable here [file dirname [file normalize [info script]]]
    variable codes {00 01 10 11}
    variable halves {csa {ct cba} csb {ct cbb} ci {vsum vout}}
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}
source [file join $::pausize::dac::here .. .. lib mim.tcl]

# Read one setting from the environment
proc ::pausize::dac::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Read Cs/Ci from the MiM areas of the netlist
proc ::pausize::dac::ratio {netlist} {
    variable halves
    set areas [::pausize::mim::areas $netlist $halves]
    dict with areas {
        return [list [expr {($csa + $csb) / $ci}] $csa $csb $ci]
    }
}

# Point the bench's includes at the header and the netlist
proc ::pausize::dac::deck {bench header netlist} {
    set channel [open $bench]
    set text [read $channel]
    close $channel

    set found {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?(header|cells)\.spice"?\s*$} $line -> name]} {
            set name [string tolower $name]
            lappend found $name
            set path [expr {$name eq "header" ? $header : $netlist}]
            set line ".include \"[file normalize $path]\""
        }
        lappend lines $line
    }
    if {[lsort $found] ne {cells header}} {
        error "$bench must include header.spice and cells.spice once each"
    }
    return [join $lines \n]
}

# Run ngspice on the deck in the run folder and return its log
#
# ngspice can report an error and still exit with status 0, so the log is
# searched as well.
proc ::pausize::dac::simulate {folder text} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the PATH"
    }
    set deck [file join $folder dac.sp]
    set log [file join $folder dac.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set status 0
    if {[catch {exec {*}$ngspice -b $deck >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set channel [open $log]
    set output [read $channel]
    close $channel

    if {$status != 0} {
        error "ngspice exited with status $status, see $log"
    }
    set pattern {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|no such command|unable to open|too (few|many) parameters|undefined parameter}
    foreach line [split $output \n] {
        if {[regexp -nocase $pattern $line]} {
            error "ngspice reported '[string trim $line]', see $log"
        }
    }
    return $output
}

# Read the measured levels from a log
#
# Every name must appear exactly once with a finite value. A failed measure
# leaves its name out, and a repeated analysis prints it twice.
proc ::pausize::dac::measures {log} {
    variable codes
    variable number
    set names {level_p level_n}
    foreach code $codes {
        lappend names start_$code end_$code input_$code
    }
    set values [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*).*\$" $log]
        set count [expr {[llength $lines] / 2}]
        if {$count != 1} {
            error "$count lines of $name in the log, expected 1"
        }
        set value [lindex $lines 1]
        if {![regexp $number $value] || ![string is double -strict $value]} {
            error "$name is not a number: '$value'"
        }
        dict set values $name $value
    }
    return $values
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
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "no file at '$path'"
        }
    }

    # Read the capacitor ratio
    lassign [ratio $netlist] ratio csa csb ci
    puts [format "dac: Cs/Ci %.5f from Csa %.2f, Csb %.2f and Ci %.2f um2 of MiM" $ratio $csa $csb $ci]

    # Simulate the four codes
    set started [clock milliseconds]
    set log [simulate $folder [deck $bench $header $netlist]]
    puts [format "dac: ngspice ran in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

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
